"""Model parameters from block simulations at the corner."""

import dataclasses
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

from . import corner, reset_charge
from .residue import ResidueError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "ip" / "tutsig.sp"

R1_STEP = 0.2  # V above VCM at the VIN pin
A0_FREQUENCY = 1.0  # Hz
LOOP_SWEEP = (1e4, 1e9)
NOISE_BAND = (100.0, 50e3)
NOISE_SPOT = 10e3
NOISE_STOP = 60e3  # the sweep runs past the band, which is integrated to its edge
A2_FREQUENCY = 10e3

# Reset clocks of the amp2 deck, timed as the constants deck's edges (10.5 ns + k 100 ns) with CLK
# held low: CLR for the first autozero clock, AZ released at edge 3, X read 0.2 ns before edge 4
# (the frame's edge 0).
CLEAR = (10.9e-9, 110.9e-9)
RELEASE = 310.9e-9
READ = 410.3e-9
EDGE = 0.3e-9
AMP2_STOP = 410.5e-9
HOLD_TOLERANCE = 10e-3  # V: amp2's output with its gates held, against its autozero level

NO_FIRST_NEWTON = ["* Newton from zero failed on every operating point of the front end: going straight to",
                   "* gmin stepping saves 10-25% of the deck's time", ".option noopiter"]

FAILED = ("transient op", "timestep too small")  # log lines that mean a failed analysis


class ParametersError(ResidueError):
    """A model parameter that can't be measured (a missing netlist, a failed simulation or a garbled record)."""


@dataclasses.dataclass(frozen=True)
class Netlist:
    """The netlist under test: the header (models, corner, the cells' include), the other
    subcircuits, the body of subckt tutsig, and the text of the listed cells."""

    header: list
    subcircuits: list
    top: list
    cells: str


def _blocks(lines):
    """{name: lines} of the .subckt blocks among joined lines."""
    blocks, block = {}, None
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            block = [line]
        elif block is not None:
            block.append(line)
            if words[0] == ".ends":
                blocks[block[0].lower().split()[1]] = block
                block = None
    return blocks


def _cell_files(path, seen):
    """The .subckt blocks of a cell file and of the files that it includes, in order."""
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise ParametersError(f"no cell file {path}")
    found, block = [], None
    for line in corner._join(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if block is not None:
            block.append(line)
            if key == ".ends":
                found.append(block)
                block = None
        elif key == ".subckt":
            block = [line]
        elif key == ".include" and len(words) == 2:
            found += _cell_files(path.parent / words[1].strip("'\""), seen)
        else:
            raise ParametersError(f"{path}: a line outside every subcircuit: {line}")
    if block is not None:
        raise ParametersError(f"{path}: subckt {block[0].split()[1]} has no .ends")
    return found


def run_netlist(folder):
    """The netlist of a signoff run, from its run.sp and cells.spice."""
    folder = Path(folder)
    run = folder / "run.sp"
    if not run.is_file():
        raise ParametersError(f"no run deck {run}")
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise ParametersError(f"no cell netlist {cells}")
    header, subcircuits, top = corner.split_run(run.read_text())
    return Netlist(header, subcircuits, top, cells.read_text())


def command_netlist(header_path, netlist_path, top_path=TOP):
    """The netlist of a signoff command bench: its header, its cells, and the top level with the
    cells that the netlist already defines left out."""
    for path in (header_path, netlist_path):
        if not Path(path).is_file():
            raise ParametersError(f"no file {path}")
    cells = Path(netlist_path).read_text()
    defined = set(_blocks(corner._join(cells)))
    if "tutsig" in defined:
        raise ParametersError(f"{netlist_path} defines subckt tutsig: the top level is not a cell")
    kept = [block for block in _cell_files(top_path, set()) if block[0].lower().split()[1] not in defined]
    tops = [block for block in kept if block[0].lower().split()[1] == "tutsig"]
    if len(tops) != 1:
        raise ParametersError(f"{top_path} does not define subckt tutsig once")
    header = corner._join(Path(header_path).read_text()) + [f".include {Path(netlist_path).resolve()}"]
    return Netlist(header, [line for block in kept for line in block], tops[0][1:-1], cells)


def _temperature(header):
    found = [line.split() for line in header if line.lower().startswith(".temp")]
    if not found or len(found[-1]) != 2:
        raise ParametersError("the header sets no temperature (.temp)")
    try:
        return float(found[-1][1])
    except ValueError:
        raise ParametersError(f"the header's temperature is not a number: {found[-1][1]}") from None


def _rename(line, old, new):
    """An instance line with net `old` renamed `new` (ParametersError if it has no such net)."""
    words = line.split()
    if old not in words[1:]:
        raise ParametersError(f"instance {words[0]} has no net {old}")
    return " ".join([words[0]] + [new if word == old else word for word in words[1:]])


def _deck(title, netlist, fixture, control):
    return "\n".join([title, *netlist.header, *netlist.subcircuits, "", *fixture, "",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      *control, "quit", ".endc", ".end"]) + "\n"


def input_deck(netlist):
    """R1 for G = 0..7: the front end with VG held at VCM and VIN 0.2 V above it, DAC1 parked."""
    fixture = [
        "* The front end, its test switch closed and DAC1 parked",
        *corner.copy_lines(netlist.top, ["xafe"], "r"),
        "Vr_vdda r_vdda 0 {vdd}",
        "Vr_vcm r_vcm 0 {vcm}",
        f"Vr_vin r_vin 0 {{vcm+{R1_STEP}}}",
        "Vr_vg r_vg 0 {vcm}",
        "Vr_vrefp r_vrefp 0 {vrefp}",
        "Vr_vrefn r_vrefn 0 {vrefn}",
        "Vr_tsel r_tsel 0 0",
        "Vr_d1n r_d1n 0 0",
        "Vr_d1p r_d1p 0 {vdd}",
        "Ir_ib1 r_vdda r_ib1 {ibias}",
        "* One-hot range select from a swept level: each DC point starts from the last",
        "Vr_range r_range 0 0",
        *(f"Br_gsel{g} r_gsel{g} 0 V = abs(V(r_range) - {g}) < 0.5 ? {{vdd}} : 0" for g in range(8)),
        *NO_FIRST_NEWTON,
    ]
    control = ["dc vr_range 0 7 1", "wrdata params_input.txt v(r_vin) v(r_vg) i(vr_vin)"]
    return _deck("Tutsig model parameters: input path resistance by range", netlist, fixture, control)


def ota1_deck(netlist, vdd):
    """OTA1 in integrator 1 at G = 0, DAC1 parked: offset, open-loop gain, loop gain at V1, noise."""
    fixture = corner.copy_lines(netlist.top, ["xafe", "xc1", "xrst", "xmd1n", "xmd1p", "xmd2n", "xmd2p", "xr3*", "xw"], "a")
    fixture[0] = _rename(fixture[0], "a_v1", "a_out")
    fixture = [
        "* Integrator 1: OTA1 drives a_out, its load hangs on a_v1",
        *fixture,
        "Va_vdda a_vdda 0 {vdd}",
        "Va_vcm a_vcm 0 dc {vcm} ac 0",
        "Va_vin a_vin 0 {vcm}",
        "Va_vrefp a_vrefp 0 {vrefp}",
        "Va_vrefn a_vrefn 0 {vrefn}",
        "Va_tsel a_tsel 0 0",
        "Va_gsel0 a_gsel0 0 {vdd}",
        *(f"Va_gsel{g} a_gsel{g} 0 0" for g in range(1, 8)),
        "Va_d1n a_d1n 0 0",
        "Va_d1p a_d1p 0 {vdd}",
        "Va_rsti a_rsti 0 0",
        "Ia_ib1 a_vdda a_ib1 {ibias}",
        "* amp2's virtual ground for R3; amp2 itself and its switch's few fF on V1 are left out",
        "Va_x a_x 0 {vcm}",
        "* Nets that only the wire loads touch",
        *(f"Va_{net} a_{net} 0 0" for net in ("v2", "q", "d2n", "d2p")),
        "* Loop probe at V1: series voltage, then shunt current",
        "Va_probe a_v1 a_out dc 0 ac 0",
        "Ia_probe 0 a_out dc 0 ac 0",
        "* DC hold: 1 GH from V1 to VG shorts C1 at DC only (open above a few Hz), so V1 = VG",
        "La_hold a_v1 a_vg 1e9",
        *NO_FIRST_NEWTON,
    ]
    low, high = LOOP_SWEEP
    control = [
        "* offset with C1's reset switch closed",
        f"alter va_rsti dc={vdd}",
        "op",
        "wrdata params_ota1_op.txt v(a_vg) v(a_vcm) v(a_v1)",
        "alter va_rsti dc=0",
        "* open-loop gain, the stimulus on the VCM pin (OTA1's INP)",
        "alter va_vcm acmag=1",
        f"ac lin 1 {A0_FREQUENCY:g} {A0_FREQUENCY:g}",
        "wrdata params_ota1_gain.txt v(a_out) v(a_vcm) v(a_vg)",
        "alter va_vcm acmag=0",
        "* loop gain by double injection",
        "alter va_probe acmag=1",
        f"ac dec 20 {low:g} {high:g}",
        "wrdata params_ota1_loopv.txt v(a_v1)",
        "alter va_probe acmag=0",
        "alter ia_probe acmag=1",
        f"ac dec 20 {low:g} {high:g}",
        "wrdata params_ota1_loopi.txt i(va_probe)",
        "alter ia_probe acmag=0",
        "* noise referred to INP; the last argument keeps every device's contribution",
        f"noise v(a_out) va_vcm dec 20 {NOISE_BAND[0]:g} {NOISE_STOP:g} 1",
        "setplot previous",
        "wrdata params_ota1_noise.txt all",
    ]
    return _deck("Tutsig model parameters: OTA1 in integrator 1", netlist, fixture, control)


def amp2_deck(netlist, vdd):
    """amp2 in integrator 2, the quantizer on V2 and DAC2 parked: gain after autozero, and X - V1
    at the end of the reset clocks."""
    fixture = corner.copy_lines(netlist.top, ["xamp2", "xq", "xc2", "xr3*", "xr4*", "xmdn", "xmdp", "xw"], "b")
    quantizer = next(k for k, line in enumerate(fixture) if line.split()[0] == "xq_b")
    fixture[quantizer] = _rename(fixture[quantizer], "b_az", "b_azq")
    release = f"PWL(0 {{vdd}} {RELEASE * 1e9:.1f}n {{vdd}} {(RELEASE + EDGE) * 1e9:.1f}n 0)"
    start, end = (t * 1e9 for t in CLEAR)
    fixture = [
        "* Integrator 2 with its quantizer and DAC2",
        *fixture,
        "Vb_vdda b_vdda 0 {vdd}",
        "* V1: OTA1 is a follower of VCM in reset",
        "Vb_v1 b_v1 0 dc {vcm} ac 0",
        "Vb_vrefp b_vrefp 0 {vrefp}",
        "Vb_vrefn b_vrefn 0 {vrefn}",
        "Ib_ib2 b_ib2 0 {ibias}",
        "Ib_ib3 b_ib3 0 {ibias}",
        "* CLK held low: the quantizer keeps its parked state, and no latch edge meets a long time step",
        "Vb_clk b_clk 0 0",
        "Vb_park b_park 0 {vdd}",
        "Vb_rsti b_rsti 0 {vdd}",
        "* amp2's AZ takes a DC offset for the gain run; the quantizer's stays in autozero there",
        "Vb_az b_az b_azs dc 0",
        f"Vb_azs b_azs 0 {release}",
        f"Vb_azq b_azq 0 {release}",
        f"Vb_clr b_clr 0 PWL(0 0 {start:.1f}n 0 {start + EDGE * 1e9:.1f}n {{vdd}} {end:.1f}n {{vdd}} {end + EDGE * 1e9:.1f}n 0)",
        "* Nets that only the wire loads touch",
        "Vb_vg b_vg 0 {vcm}",
        "Vb_vcm b_vcm 0 {vcm}",
        "Vb_rst b_rst 0 0",
        "Vb_rstb b_rstb 0 0",
        "* Gate holds for the gain run: 1 GH chokes to the autozeroed levels, open (1e15) otherwise",
        "Vb_holdn b_holdn 0 0",
        "Rb_holdn b_holdn b_holdn2 1e15",
        "Lb_holdn b_holdn2 xamp2_b.gn 1e9",
        "Vb_holdp b_holdp 0 0",
        "Rb_holdp b_holdp b_holdp2 1e15",
        "Lb_holdp b_holdp2 xamp2_b.gp 1e9",
        "",
        "* Start the park flip-flop parked, as the reset clocks leave it: with CLK low its operating",
        "* point is either state, and at ss it came up with DAC2 on",
        ".nodeset v(xq_b.fps)=0 v(xq_b.fpx)={vdd}",
        "* trtol 1 (default 7): at 7 the residue was up to 26 uV off a run in 0.1 ns steps, at 1 within 6 uV",
        ".options trtol=1",
    ]
    control = [
        "* autozero state",
        "op",
        "wrdata params_amp2_op.txt v(xamp2_b.gn) v(xamp2_b.gp) v(b_v2) v(b_x) v(b_d2n) v(b_d2p)",
        "let gate_n = v(xamp2_b.gn)",
        "let gate_p = v(xamp2_b.gp)",
        "set gate_n_level = \"$&gate_n\"",
        "set gate_p_level = \"$&gate_p\"",
        "* gain with the gates held where autozero left them",
        "alter vb_holdn dc=$gate_n_level",
        "alter vb_holdp dc=$gate_p_level",
        "alter rb_holdn=1",
        "alter rb_holdp=1",
        f"alter vb_az dc={-vdd}",
        "op",
        "wrdata params_amp2_hold.txt v(b_v2) v(b_x)",
        "alter vb_v1 acmag=1",
        f"ac lin 1 {A2_FREQUENCY:g} {A2_FREQUENCY:g}",
        "wrdata params_amp2_gain.txt v(b_v2) v(b_x)",
        "alter vb_v1 acmag=0",
        "alter vb_az dc=0",
        "alter rb_holdn=1e15",
        "alter rb_holdp=1e15",
        "* reset clocks from the autozero state",
        f"tran 1n {AMP2_STOP * 1e9:.1f}n",
        "wrdata params_amp2_tran.txt v(b_x) v(b_v1) v(b_az) v(b_d2n) v(b_d2p)",
    ]
    return _deck("Tutsig model parameters: amp2 in integrator 2", netlist, fixture, control)


# Records

def read_record(path, names, rows=1):
    """(header, columns) of a wrdata record of at least `rows` finite rows.

    Its header is the scale and then `names`, each twice (real, imaginary) for a complex vector."""
    path = Path(path)
    if not path.is_file():
        raise ParametersError(f"no record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise ParametersError(f"{path} holds too few rows")
    header = [word.lower() for word in lines[0]]
    if header[1:] != [name.lower() for name in names]:
        raise ParametersError(f"{path}: the header is not the scale and {' '.join(names)}")
    try:
        table = [[float(word) for word in line] for line in lines[1:]]
    except ValueError:
        raise ParametersError(f"{path}: a value is not a number") from None
    if any(len(row) != len(header) for row in table) or not all(math.isfinite(v) for row in table for v in row):
        raise ParametersError(f"{path}: a row is short or a value is not finite")
    return header, [list(column) for column in zip(*table)]


def _columns(path, names, rows=1):
    """{name: column} of real vectors, the scale as "scale"."""
    header, columns = read_record(path, names, rows)
    return {"scale": columns[0], **{name.lower(): column for name, column in zip(names, columns[1:])}}


def _complex(path, names, rows=1):
    """(scale, {name: complex column}) of complex vectors."""
    doubled = [name for name in names for _ in (0, 1)]
    header, columns = read_record(path, doubled, rows)
    result = {name.lower(): [complex(re, im) for re, im in zip(columns[1 + 2 * k], columns[2 + 2 * k])]
              for k, name in enumerate(names)}
    return columns[0], result


def input_resistances(path):
    """R1 for G = 0..7 from the input deck's DC sweep: (VIN - VG)/I, I into the VIN pin."""
    columns = _columns(path, ["v(r_vin)", "v(r_vg)", "i(vr_vin)"], rows=8)
    if [round(level, 6) for level in columns["scale"]] != list(range(8)):
        raise ParametersError(f"{path}: the sweep is not the ranges 0..7")
    result = []
    for g in range(8):
        drop = columns["v(r_vin)"][g] - columns["v(r_vg)"][g]
        current = -columns["i(vr_vin)"][g]
        if not drop > 0 or not current > 0:
            raise ParametersError(f"G={g}: no current from VIN into the ladder ({drop:g} V, {current:g} A)")
        result.append(drop / current)
    return result


def offset(path):
    columns = _columns(path, ["v(a_vg)", "v(a_vcm)", "v(a_v1)"])
    vg, vcm, v1 = columns["v(a_vg)"][0], columns["v(a_vcm)"][0], columns["v(a_v1)"][0]
    if abs(v1 - vg) > 1e-3:
        raise ParametersError(f"OTA1 is not a follower in reset: V1 - VG is {(v1 - vg) * 1e3:.2f} mV")
    return vg - vcm


def open_loop_gain(path):
    """|V(out) / (V(INP) - V(INN))| at the single frequency of the record."""
    _, columns = _complex(path, ["v(a_out)", "v(a_vcm)", "v(a_vg)"])
    difference = columns["v(a_vcm)"][0] - columns["v(a_vg)"][0]
    if difference == 0:
        raise ParametersError(f"{path}: no differential input")
    return abs(columns["v(a_out)"][0] / difference)


def loop_gain(voltage_path, current_path):
    """(frequency, T) from double injection at V1: T = (1 - vb - i)/(vb + i), vb the load side's
    voltage in the voltage run and i the current into the load in the current run."""
    frequency, voltage = _complex(voltage_path, ["v(a_v1)"], rows=10)
    frequency_i, current = _complex(current_path, ["i(va_probe)"], rows=10)
    if frequency != frequency_i:
        raise ParametersError("the two loop-gain sweeps are not on the same frequencies")
    result = []
    for vb, i in zip(voltage["v(a_v1)"], current["i(va_probe)"]):
        i2 = -i
        if vb + i2 == 0:
            raise ParametersError("the loop-gain records give no return ratio")
        result.append((1 - vb - i2) / (vb + i2))
    return frequency, result


def unity_gain(frequency, gain):
    """The frequency where |gain| first falls through 1, log-log interpolated."""
    magnitude = [abs(value) for value in gain]
    if not magnitude[0] > 1:
        raise ParametersError(f"the loop gain is below 1 at {frequency[0]:g} Hz already")
    for k in range(1, len(magnitude)):
        if magnitude[k] <= 1 < magnitude[k - 1]:
            if magnitude[k] == 0:
                raise ParametersError(f"the loop gain is zero at {frequency[k]:g} Hz")
            share = math.log(magnitude[k - 1]) / math.log(magnitude[k - 1] / magnitude[k])
            return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    raise ParametersError(f"the loop gain does not fall through 1 below {frequency[-1]:g} Hz")


def amp2_gain(path):
    _, columns = _complex(path, ["v(b_v2)", "v(b_x)"])
    if columns["v(b_x)"][0] == 0:
        raise ParametersError(f"{path}: X does not move")
    return abs(columns["v(b_v2)"][0] / columns["v(b_x)"][0])


def _at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise ParametersError(f"the record does not reach {instant * 1e9:.1f} ns")
    k = next(k for k in range(1, len(time)) if time[k] >= instant)
    share = (instant - time[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def autozero_residue(path, vdd):
    """X - V1 at READ, with AZ released at RELEASE and DAC2 parked throughout."""
    columns = _columns(path, ["v(b_x)", "v(b_v1)", "v(b_az)", "v(b_d2n)", "v(b_d2p)"], rows=20)
    time = columns["scale"]
    if not (_at(time, columns["v(b_az)"], RELEASE - 1e-9) > vdd / 2 > _at(time, columns["v(b_az)"], RELEASE + 2e-9)):
        raise ParametersError("AZ is not released where the deck puts it")
    if max(columns["v(b_d2n)"]) > vdd / 2 or min(columns["v(b_d2p)"]) < vdd / 2:
        raise ParametersError("DAC2 was not parked through the reset clocks")
    return _at(time, columns["v(b_x)"], READ) - _at(time, columns["v(b_v1)"], READ)


def _parked(path, vdd):
    columns = _columns(path, ["v(xamp2_b.gn)", "v(xamp2_b.gp)", "v(b_v2)", "v(b_x)", "v(b_d2n)", "v(b_d2p)"])
    if not (columns["v(b_d2n)"][0] < vdd / 2 < columns["v(b_d2p)"][0]):
        raise ParametersError("the quantizer's operating point leaves DAC2 unparked")
    return columns["v(b_v2)"][0]


def _held(path, autozeroed):
    columns = _columns(path, ["v(b_v2)", "v(b_x)"])
    if abs(columns["v(b_v2)"][0] - autozeroed) > HOLD_TOLERANCE:
        raise ParametersError(f"with its gates held amp2's output is {(columns['v(b_v2)'][0] - autozeroed) * 1e3:.1f} mV "
                              "from its autozero level")


# Noise

@dataclasses.dataclass(frozen=True)
class NoiseEstimate:
    en1: float  # V/rtHz, white equivalent over NOISE_BAND, without the left-out resistors
    spot: float  # V/rtHz at NOISE_SPOT, the same
    resistors: float  # V/rtHz at NOISE_SPOT, the left-out resistors alone
    total: float  # V/rtHz at NOISE_SPOT, everything that .noise counts


def _contributors(names):
    """The device totals among noise vector names: those that are no generator of another, such as
    onoise_r.x1.rbody_thermal of onoise_r.x1.rbody."""
    present = set(names)

    def generator(name):
        return any(name[:k] in present for k in range(len(name)) if name[k] in "._" and k > len("onoise"))

    return [name for name in names if not generator(name)]


def _segment(f1, s1, f2, s2):
    """Integral of a density that goes as a power of frequency from (f1, s1) to (f2, s2)."""
    if s1 <= 0 or s2 <= 0:
        return (s1 + s2) / 2 * (f2 - f1)
    exponent = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(exponent + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)


def band_integral(frequency, density, band):
    """Integral of a power density over band, power-law between points."""
    low, high = band
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ParametersError(f"the noise sweep does not cover {low:g}..{high:g} Hz")
    total = 0.0
    for k in range(1, len(frequency)):
        f1, f2 = frequency[k - 1], frequency[k]
        if f2 <= low or f1 >= high:
            continue
        a, b = max(f1, low), min(f2, high)
        exponent = math.log(density[k] / density[k - 1]) / math.log(f2 / f1) if density[k - 1] > 0 and density[k] > 0 else 0.0
        sa = density[k - 1] * (a / f1) ** exponent
        sb = density[k - 1] * (b / f1) ** exponent
        total += _segment(a, sa, b, sb)
    return total


def noise_estimate(path, left_out):
    """OTA1's input-referred noise from the noise record, without the resistors whose instance
    paths are in `left_out` (their 4kT/R is the model's)."""
    path = Path(path)
    if not path.is_file():
        raise ParametersError(f"no record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 10:
        raise ParametersError(f"{path} holds too few rows")
    header = [word.lower() for word in lines[0]]
    try:
        table = [[float(word) for word in line] for line in lines[1:]]
    except ValueError:
        raise ParametersError(f"{path}: a value is not a number") from None
    if any(len(row) != len(header) for row in table) or not all(math.isfinite(v) for row in table for v in row):
        raise ParametersError(f"{path}: a row is short or a value is not finite")
    columns = {}
    for k, name in enumerate(header):
        columns.setdefault(name, [row[k] for row in table])
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise ParametersError(f"{path} has no {name}")
    frequency = columns["frequency"]
    devices = _contributors([name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"])
    if not devices:
        raise ParametersError(f"{path} holds no device contributions (the noise run's summary argument)")
    for k, output in enumerate(columns["onoise_spectrum"]):
        summed = math.sqrt(sum(columns[name][k] ** 2 for name in devices))
        if not abs(summed - output) <= 1e-4 * output:
            raise ParametersError(f"{path}: the devices' contributions do not add up to the output noise at {frequency[k]:g} Hz")

    def resistor(name):
        body = name[len("onoise") + 1:]
        return body.startswith("r.") and body[2:].rpartition(".")[0] in left_out

    excluded = [name for name in devices if resistor(name)]
    found = {body[2:].rpartition(".")[0] for body in (name[len("onoise") + 1:] for name in excluded)}
    if found != set(left_out):
        raise ParametersError(f"{path}: no noise from resistor {sorted(set(left_out) - found)[0]}")
    gains = [output / referred for output, referred in zip(columns["onoise_spectrum"], columns["inoise_spectrum"])]
    kept = [sum(columns[name][k] ** 2 for name in devices if name not in excluded) / gains[k] ** 2 for k in range(len(frequency))]
    left = [sum(columns[name][k] ** 2 for name in excluded) / gains[k] ** 2 for k in range(len(frequency))]
    spot = next((k for k, f in enumerate(frequency) if abs(f / NOISE_SPOT - 1) < 1e-6), None)
    if spot is None:
        raise ParametersError(f"the noise sweep has no point at {NOISE_SPOT:g} Hz")
    # ngspice's own inoise_total weights each step's output noise by the gain at its upper end,
    # 12% high in power here where the noise gain falls as 1/f, so the input density is integrated
    en1 = math.sqrt(band_integral(frequency, kept, NOISE_BAND) / (NOISE_BAND[1] - NOISE_BAND[0]))
    return NoiseEstimate(en1, math.sqrt(kept[spot]), math.sqrt(left[spot]), columns["inoise_spectrum"][spot])


def left_out_resistors(netlist, fixture_top):
    """Instance paths in the OTA1 deck of the resistors that the model adds by hand.

    These are the ladder and R2 (the poly resistors joined to afe_core's LT or VG through resistors)
    and R3."""
    afe = _blocks(netlist.subcircuits).get("afe")
    if afe is None:
        raise ParametersError("the netlist has no subckt afe")
    cores = [line.split()[0].lower() for line in afe[1:-1]
             if line.split() and [w for w in line.split() if "=" not in w][-1].lower() == "afe_core"]
    if len(cores) != 1:
        raise ParametersError("subckt afe holds no single afe_core")
    core = _blocks(corner._join(netlist.cells)).get("afe_core") or _blocks(netlist.subcircuits).get("afe_core")
    if core is None:
        raise ParametersError("the netlist has no subckt afe_core")
    ports = [word.lower() for word in core[0].split()[2:] if "=" not in word]
    if "lt" not in ports or "vg" not in ports:
        raise ParametersError("subckt afe_core has no ports LT and VG")
    resistors = []
    for line in core[1:-1]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 4 and words[0].lower().startswith("x") and words[-1].lower() == "sky130_fd_pr__res_high_po":
            resistors.append((words[0].lower(), words[1].lower(), words[2].lower()))
    group = {}

    def root(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    for _, a, b in resistors:
        group[root(a)] = root(b)
    signal = {root("lt"), root("vg")}
    paths = {f"xafe_a.{cores[0]}.{name}" for name, a, _ in resistors if root(a) in signal}
    if not paths:
        raise ParametersError("afe_core holds no poly resistor on LT or VG")
    r3 = [line.split()[0].lower() for line in fixture_top if line.split()[0].lower().startswith("xr3")]
    if not r3:
        raise ParametersError("the OTA1 deck holds no copy of R3")
    return paths | set(r3)


# Runs

def _simulate(folder, deck_name, text):
    """Write and run one deck in folder, and return its CPU seconds."""
    folder = Path(folder)
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise ParametersError("ngspice is not installed") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise ParametersError(f"ngspice failed on {deck_name} (exit {done.returncode}, see {log.name})")
    for line in log.read_text().splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or any(text in lowered for text in FAILED):
            raise ParametersError(f"ngspice on {deck_name}: {line.strip()}")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


@dataclasses.dataclass(frozen=True)
class Parameters:
    R1_0: float  # ohm, VIN pin to VG, switches included
    R1_1: float
    R1_2: float
    R1_3: float
    R1_4: float
    R1_5: float
    R1_6: float
    R1_7: float
    R2_P: float  # ohm, DAC1 to VREFP with its switch, settled
    R2_N: float  # ohm, DAC1 to VREFN
    R3: float
    R4_P: float  # ohm, DAC2 to VREFP
    R4_N: float
    C1: float  # F
    C2: float
    R_RST1: float  # ohm, C1's reset switch
    Q_RST1: float  # C, left on VG's plate of C1 as the reset switch opens
    TAU1: float  # s, clock edge to DAC1 step
    TAU2: float
    SKEW1: float  # s, step to y = +1 less step to y = -1
    SKEW2: float
    VOS1: float  # V, VG - VCM with OTA1 a follower
    A0: float  # V/V
    UGF: float  # Hz, loop gain in integrator 1
    A2: float  # V/V
    AZ2: float  # V, X - V1 at the end of the reset clocks
    EN1: float  # V/rtHz, white equivalent over 100 Hz to 50 kHz
    TEMP_C: float
    noise: NoiseEstimate = dataclasses.field(compare=False)
    seconds: tuple = dataclasses.field(compare=False)  # (deck, CPU seconds)

    def model_parameters(self):
        """{model parameter name: value}, in SI units."""
        return {field.name: getattr(self, field.name) for field in dataclasses.fields(self)
                if field.name not in ("noise", "seconds")}

    def sv_overrides(self):
        return ", ".join(f".{name}({value:g})" if name == "TEMP_C" else f".{name}({value:.7g})"
                         for name, value in self.model_parameters().items())

    def lines(self):
        r1 = ", ".join(f"{getattr(self, f'R1_{g}') / 1e3:.3f}" for g in range(8))
        return [
            f"params: R1 for G 0..7 (VIN pin to VG, switches included): {r1} k",
            f"params: R2 {self.R2_P / 1e3:.3f} k to VREFP, {self.R2_N / 1e3:.3f} k to VREFN, R4 {self.R4_P / 1e3:.3f} k "
            f"and {self.R4_N / 1e3:.3f} k (settled, with their switches), R3 {self.R3 / 1e3:.3f} k, "
            f"C1 {self.C1 * 1e12:.4f} p, C2 {self.C2 * 1e12:.4f} p",
            f"params: C1's reset switch {self.R_RST1:.1f} ohm, {self.Q_RST1 * 1e15:+.3f} fC onto VG as it opens",
            f"params: tau DAC1 {self.TAU1 * 1e9:.3f} ns, DAC2 {self.TAU2 * 1e9:.3f} ns; skew (step to y +1 less step to y -1) "
            f"DAC1 {self.SKEW1 * 1e12:+.1f} ps, DAC2 {self.SKEW2 * 1e12:+.1f} ps",
            f"params: OTA1 offset {self.VOS1 * 1e6:+.2f} uV, A0 {self.A0:.0f} ({20 * math.log10(self.A0):.2f} dB), "
            f"loop unity gain {self.UGF / 1e6:.2f} MHz",
            f"params: amp2 gain {self.A2:.1f} ({20 * math.log10(self.A2):.2f} dB), autozero residue X - V1 {self.AZ2 * 1e6:+.2f} uV",
            f"params: EN1 {self.EN1 * 1e9:.2f} nV/rtHz white equivalent over 100 Hz-50 kHz ({self.noise.spot * 1e9:.2f} at 10 kHz), "
            "an estimate from .noise; the resistors' 4kT/R is added in the model by hand",
            f"params: left out of EN1, the ladder, R2 and R3 give {self.noise.resistors * 1e9:.2f} nV/rtHz at 10 kHz in .noise "
            f"({self.noise.total * 1e9:.2f} with them)",
            f"params: temperature {self.TEMP_C:g} C",
            "params: CPU seconds " + ", ".join(f"{deck} {seconds:.1f}" for deck, seconds in self.seconds),
        ]


def measure(folder, netlist, constants=None):
    """The Parameters of `netlist`, with its decks and records in `folder`.

    The loop constants are measured too unless given (a post script that has them already)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ParametersError(f"no folder {folder}")
    vdd = corner._parameter(netlist.header, "vdd")
    temperature = _temperature(netlist.header)
    seconds = []

    seconds.append(("input", _simulate(folder, "params_input.sp", input_deck(netlist))))
    r1 = input_resistances(folder / "params_input.txt")

    deck = ota1_deck(netlist, vdd)
    left_out = left_out_resistors(netlist, corner.copy_lines(netlist.top, ["xr3*"], "a"))
    seconds.append(("ota1", _simulate(folder, "params_ota1.sp", deck)))
    vos1 = offset(folder / "params_ota1_op.txt")
    a0 = open_loop_gain(folder / "params_ota1_gain.txt")
    ugf = unity_gain(*loop_gain(folder / "params_ota1_loopv.txt", folder / "params_ota1_loopi.txt"))
    noise = noise_estimate(folder / "params_ota1_noise.txt", left_out)

    seconds.append(("amp2", _simulate(folder, "params_amp2.sp", amp2_deck(netlist, vdd))))
    _held(folder / "params_amp2_hold.txt", _parked(folder / "params_amp2_op.txt", vdd))
    a2 = amp2_gain(folder / "params_amp2_gain.txt")
    az2 = autozero_residue(folder / "params_amp2_tran.txt", vdd)

    if constants is None:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        constants = corner.measure_parts(folder, netlist.header, netlist.subcircuits, netlist.top)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds.append(("constants", after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))

    deck = reset_charge.deck(netlist.header, netlist.subcircuits, netlist.top)
    seconds.append(("reset switch", _simulate(folder, "reset_charge.sp", deck)))
    switch = reset_charge.analyse(folder / "reset_charge.txt", constants.c1)

    return Parameters(*r1, R2_P=constants.r2_p, R2_N=constants.r2_n, R3=constants.r3, R4_P=constants.r4_p,
                      R4_N=constants.r4_n, C1=constants.c1, C2=constants.c2, R_RST1=switch.resistance,
                      Q_RST1=switch.charge,
                      TAU1=constants.tau1, TAU2=constants.tau2, SKEW1=constants.skew1, SKEW2=constants.skew2,
                      VOS1=vos1, A0=a0, UGF=ugf, A2=a2, AZ2=az2, EN1=noise.en1, TEMP_C=temperature,
                      noise=noise, seconds=tuple(seconds))


def from_run(folder, constants=None):
    """Parameters beside a signoff run: its run.sp's header and subcircuits, in its folder."""
    return measure(folder, run_netlist(folder), constants)


def from_command():
    """Parameters in a signoff command bench, from SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParametersError(f"{missing[0]} is not set: not run by a signoff command bench")
    folder, header, netlist = (os.environ[name] for name in names)
    return measure(folder, command_netlist(header, netlist))


def main(argv):
    if len(argv) > 1:
        print("usage: python3 -m tutsig.params [FOLDER] (a run folder, or a signoff command bench's environment)",
              file=sys.stderr)
        return 2
    try:
        found = from_run(argv[0]) if argv else from_command()
    except ResidueError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("\n".join(found.lines()))
    print(f"params: overrides {found.sv_overrides()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
