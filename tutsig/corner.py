"""Loop constants of the netlist under test."""

import dataclasses
import math
import os
import statistics
import subprocess
import sys
from pathlib import Path

from .residue import Constants, ResidueError

PERIOD = 100e-9
FIRST_EDGE = 10.5e-9  # CLK crosses VDD/2 at 10.5 ns + k T
RUNS = range(8, 18)  # edges of whole runs of two like decisions (from edge 6 in the stimulus), less a margin
STOP = 1.81e-6
RAMP = (0.2e-6, 1.2e-6, 0.5)  # the capacitor ramp: start, end, volts
RAMP_WINDOW = (0.4e-6, 1.0e-6)
R3_STEP = 0.25  # V across the R3 copy
VECTORS = ["v(k_clk)", "i(vvg)", "i(vx)", "i(vr3o)", "i(vc1b)", "i(vc2b)", "v(k_d1n)", "v(k_d1p)"]


class ConstantsError(ResidueError):
    """A constant that can't be measured (a missing netlist, a failed simulation or a garbled record)."""


def _join(text):
    """Lines with continuations joined and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_run(text):
    """(header, subcircuits, top) of a run.sp, from the lines up to `.include cells.spice`, every
    .subckt block, and the body lines of subckt tutsig."""
    lines = _join(text)
    try:
        cut = next(i for i, line in enumerate(lines) if line.strip().lower().startswith(".include cells.spice"))
    except StopIteration:
        raise ConstantsError("run.sp has no '.include cells.spice' line: not a signoff run deck") from None
    header, subcircuits, top, block = lines[:cut + 1], [], None, None
    for line in lines[cut + 1:]:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".param":
            header.append(line)
        elif words[0] == ".subckt":
            block = [line]
        elif words[0] == ".ends" and block is not None:
            block.append(line)
            subcircuits += block
            if block[0].lower().split()[1] == "tutsig":
                top = block[1:-1]
            block = None
        elif block is not None:
            block.append(line)
    if top is None:
        raise ConstantsError("run.sp holds no subckt tutsig")
    return header, subcircuits, top


def copy_lines(top, names, prefix):
    """The top level's instance lines whose names are in `names` (a trailing * matches a prefix), with
    each net renamed prefix_net (VSSA to ground) and each instance name suffixed."""
    chosen = []
    for name in names:
        found = [line for line in top if line.split() and (line.split()[0].lower() == name
                 or name.endswith("*") and line.split()[0].lower().startswith(name[:-1]))]
        if not found:
            raise ConstantsError(f"subckt tutsig has no instance {name}")
        chosen += found
    result = []
    for line in chosen:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        nets = ["0" if net.lower() == "vssa" else f"{prefix}_{net.lower()}" for net in positional[:-1]]
        result.append(" ".join([f"{words[0]}_{prefix}", *nets, positional[-1], *parameters]))
    return result


def deck(run_text):
    return deck_of(*split_run(run_text))


def deck_of(header, subcircuits, top):
    """The constants deck from a run deck's model header, subcircuits and top level."""
    # Copy the top level's own lines by instance name, so that the deck simulates exactly the run's
    # netlist (an extracted afe_core included). xq is clocked as in the converter, with its input
    # stepped so that the decisions come in runs of two. VG and R4's far end X are held at VCM by
    # sources whose currents are recorded, and R3, C1 and C2 get copies of their own.
    fixture = copy_lines(top, ["xafe", "xq", "xmdn", "xmdp", "xr4*", "xw"], "k")
    rising = " ".join(f"{t}n {v}" for t, v in ((0, "{vcm}"), (RAMP[0] * 1e9, "{vcm}"), (RAMP[1] * 1e9, f"{{vcm+{RAMP[2]}}}")))
    lines = [
        "Tutsig loop constants of the netlist under test",
        *header,
        *subcircuits,
        "",
        "* DAC1 and DAC2 driven by the quantizer, with their switches and loads",
        *fixture,
        "Vvdda k_vdda 0 {vdd}",
        "Vvcm k_vcm 0 {vcm}",
        "Vvin k_vin 0 {vcm}",
        "Vvrefp k_vrefp 0 {vrefp}",
        "Vvrefn k_vrefn 0 {vrefn}",
        "Vvg k_vg 0 {vcm}",
        "Vx k_x 0 {vcm}",
        "Vtsel k_tsel 0 0",
        "Vgsel0 k_gsel0 0 {vdd}",
        *(f"Vgsel{g} k_gsel{g} 0 0" for g in range(1, 8)),
        "Vrst k_rst 0 0",
        "Vrstb k_rstb 0 {vdd}",
        "Iib1 k_vdda k_ib1 {ibias}",
        "Iib3 k_ib3 0 {ibias}",
        "Vclk k_clks 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)",
        "Rclk k_clks k_clk 50",
        "* The logic's outputs: AZ for edges 1..3, PARK until edge 4, RSTI until edge 5",
        "Vrsti k_rsti 0 PWL(0 {vdd} 511n {vdd} 511.3n 0)",
        "Vpark k_park 0 PWL(0 {vdd} 411n {vdd} 411.3n 0)",
        "Vaz k_az 0 PWL(0 0 111n 0 111.3n {vdd} 411n {vdd} 411.3n 0)",
        "* V2 through 60 k, 50 mV either side of its autozero level, in runs of two clocks from edge 6",
        "Vin0 k_in0 0 PWL(0 {vcm} 570.5n {vcm} 571n {vcm-0.05})",
        "Vin1 k_in1 k_in0 PULSE(0 0.1 570.5n 0.5n 0.5n 199.5n 400n)",
        "Rin k_in1 k_v2 60k",
        "",
        "* R3, C1 and C2",
        *copy_lines(top, ["xr3*"], "r3"),
        f"Vr3i r3_v1 0 {{vcm+{R3_STEP}}}",
        "Vr3o r3_x 0 {vcm}",
        *copy_lines(top, ["xc1"], "c1"),
        f"Vc1a c1_vg 0 PWL({rising})",
        "Vc1b c1_v1 0 {vcm}",
        *copy_lines(top, ["xc2"], "c2"),
        f"Vc2a c2_x 0 PWL({rising})",
        "Vc2b c2_v2 0 {vcm}",
        "",
        "* Tight tolerances: at ngspice's default reltol the DAC charge a transition was off by the",
        "* equivalent of 0.3 ns, and tau by 0.4 ns, against reltol = 1e-5",
        ".options reltol=1e-5",
        f".tran 0.05n {STOP * 1e9:.1f}n 0 0.25n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata constants.txt " + " ".join(VECTORS),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ConstantsError(f"no record {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 100:
        raise ConstantsError(f"{path} holds too few samples")
    names = [word.lower() for word in rows[0]]
    if names != ["time", *VECTORS]:
        raise ConstantsError(f"{path}: the header is not time and {' '.join(VECTORS)}")
    try:
        columns = list(zip(*[[float(word) for word in row] for row in rows[1:]]))
    except (ValueError, TypeError):
        raise ConstantsError(f"{path}: a value is not a number") from None
    if any(len(row) != len(names) for row in rows[1:]) or not all(map(math.isfinite, (v for c in columns for v in c))):
        raise ConstantsError(f"{path}: a row is short or a value is not finite")
    return dict(zip(names, columns))


def _integral(time, values, start, end):
    """Trapezoidal integral of a sampled signal over [start, end], linear between samples."""
    if not time[0] <= start < end <= time[-1]:
        raise ConstantsError(f"the record does not cover {start * 1e9:.1f}..{end * 1e9:.1f} ns")

    def at(t):
        k = next(i for i in range(1, len(time)) if time[i] >= t)
        share = (t - time[k - 1]) / (time[k] - time[k - 1])
        return values[k - 1] + share * (values[k] - values[k - 1])

    points = [(start, at(start))] + [(t, v) for t, v in zip(time, values) if start < t < end] + [(end, at(end))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def _mean(time, values, start, end):
    return _integral(time, values, start, end) / (end - start)


def _edges(time, clock, level):
    """Rising crossings of `level`, linearly interpolated."""
    return [time[k - 1] + (level - clock[k - 1]) / (clock[k] - clock[k - 1]) * (time[k] - time[k - 1])
            for k in range(1, len(time)) if clock[k - 1] < level <= clock[k]]


def dac_step(time, current, edges, span):
    """DacStep of a DAC whose decisions come in runs of two at `edges` (each run's first edge, then
    its second, and so on)."""
    if len(edges) < 6 or len(edges) % 2:
        raise ConstantsError("the DAC's record holds too few whole runs of two decisions")
    starts, seconds = edges[0::2], edges[1::2]

    # Read the levels in each run's second clock. A DAC's current settles over about a clock after each
    # step (DAC1 to within 0.2% only after 100 ns), so a pattern that steps every clock reads levels
    # that a run of like decisions never holds.
    levels = [_mean(time, current, t + 40e-9, t + 90e-9) for t in seconds]
    delays, signs = [], []
    early = 10e-9

    # Take each step's charge-equivalent time against the level that follows it, over two clocks. This
    # is the time at which an ideal step would carry the same charge, the delay that the loop identity
    # holds, and it takes in the switches' thresholds and R2's own capacitance as a gate edge does not.
    for k in range(1, len(starts)):
        before, after = levels[k - 1], levels[k]
        step = before - after
        if abs(step) < 1e-9:
            raise ConstantsError(f"the DAC current does not step at the edge at {starts[k] * 1e9:.1f} ns")
        lag = _mean(time, current, starts[k] + 40e-9, starts[k] + 90e-9) - after
        if abs(lag) > 0.05 * abs(step):
            raise ConstantsError(f"the DAC's run at {starts[k] * 1e9:.1f} ns holds no like decisions")
        charge = _integral(time, [value - after for value in current], starts[k] - early, starts[k] + 190e-9)
        delays.append(charge / step - early)
        signs.append(step > 0)
    if any(a == b for a, b in zip(signs, signs[1:])):
        raise ConstantsError("the DAC's runs of decisions do not alternate")
    high = statistics.fmean(level for level, up in zip(levels[1:], signs) if not up)
    low = statistics.fmean(level for level, up in zip(levels[1:], signs) if up)
    rises = [d for d, up in zip(delays, signs) if up]
    falls = [d for d, up in zip(delays, signs) if not up]
    tau = (statistics.fmean(rises) + statistics.fmean(falls)) / 2  # mean of rising and falling steps
    if not 0 < tau < PERIOD / 2:
        raise ConstantsError(f"a DAC step time of {tau * 1e9:.2f} ns is outside the first half clock")
    return DacStep(span / abs(high - low), high, low, tau, statistics.fmean(rises) - statistics.fmean(falls))


@dataclasses.dataclass(frozen=True)
class DacStep:
    resistance: float  # the reference span over the settled levels' difference, switches in series, ohm
    high: float  # settled current levels, A
    low: float
    tau: float  # charge-equivalent step time after the edge, s
    down_less_up: float  # that time for steps down in current less that for steps up, s


@dataclasses.dataclass(frozen=True)
class Measured:
    r2: float  # DAC1 resistance with its switches, ohm
    r4: float  # DAC2 resistance with its switches, ohm
    r3: float
    c1: float
    c2: float
    tau1: float  # DAC1 step time, s
    tau2: float
    skew1: float  # DAC1 step time to y = +1 less that to y = -1, s
    skew2: float  # the same for DAC2
    r2_p: float = math.nan  # DAC1 to VREFP (y = -1), settled, ohm
    r2_n: float = math.nan  # DAC1 to VREFN (y = +1)
    r4_p: float = math.nan  # DAC2 to VREFP (y = +1)
    r4_n: float = math.nan  # DAC2 to VREFN (y = -1)

    def constants(self):
        return Constants(r2c1=self.r2 * self.c1, r3c2=self.r3 * self.c2, r3_r4=self.r3 / self.r4, tau=self.tau1, period=PERIOD)

    def lines(self):
        c = self.constants()
        return [f"constants: R2 {self.r2 / 1e3:.3f} k (with its switches; {self.r2_p / 1e3:.3f} k to VREFP, "
                f"{self.r2_n / 1e3:.3f} k to VREFN), C1 {self.c1 * 1e12:.4f} p, R3 {self.r3 / 1e3:.3f} k",
                f"constants: R4 {self.r4 / 1e3:.3f} k (with its switches; {self.r4_p / 1e3:.3f} k to VREFP, "
                f"{self.r4_n / 1e3:.3f} k to VREFN), C2 {self.c2 * 1e12:.4f} p",
                f"constants: R2 C1 {c.r2c1 * 1e9:.2f} ns, R3 C2 {c.r3c2 * 1e9:.2f} ns, R3/R4 {c.r3_r4:.5f}, "
                f"tau {self.tau1 * 1e9:.3f} ns (DAC2 {self.tau2 * 1e9:.3f} ns; DAC1's y = +1 state {-self.skew1 * 1e12:+.1f} ps "
                f"longer than ideal a transition pair)",
                f"constants: a2/(b1 c2) {c.a:.5f}, tau/T {c.tau_t:.5f}, w {c.w:.5f} (decimator 2.375)"]


def analyse(record, vdd, span, halves=None):
    """Measured of a constants record.

    `halves` are VREFP - VCM and VCM - VREFN (span/2 each if not given), for the DACs' resistances to
    each reference."""
    upper, lower = halves if halves is not None else (span / 2, span / 2)
    columns = _read(record)
    time = columns["time"]
    edges = _edges(time, columns["v(k_clk)"], vdd / 2)
    expected = [FIRST_EDGE + k * PERIOD for k in range(len(edges))]
    if len(edges) < max(RUNS) + 1 or any(abs(t - e) > 2e-9 for t, e in zip(edges, expected)):
        raise ConstantsError("the clock's edges are not where the stimulus puts them")
    window = [edges[k] for k in RUNS]
    dac1 = dac_step(time, columns["i(vvg)"], window, span)
    # DAC2's current into X rises at y = +1, where DAC1's falls, so its skew changes sign
    dac2 = dac_step(time, columns["i(vx)"], window, span)
    r3 = R3_STEP / abs(_mean(time, columns["i(vr3o)"], 0.1e-6, STOP - 0.1e-6))
    slope = RAMP[2] / (RAMP[1] - RAMP[0])
    c1 = abs(_mean(time, columns["i(vc1b)"], *RAMP_WINDOW)) / slope
    c2 = abs(_mean(time, columns["i(vc2b)"], *RAMP_WINDOW)) / slope
    # Current into VG is positive from VREFP (y = -1), and into X from VREFP (y = +1)
    return Measured(dac1.resistance, dac2.resistance, r3, c1, c2, dac1.tau, dac2.tau, dac1.down_less_up,
                    -dac2.down_less_up, upper / abs(dac1.high), lower / abs(dac1.low), upper / abs(dac2.high),
                    lower / abs(dac2.low))


def _parameter(header, name):
    for line in header:
        for word in line.split()[1:] if line.lower().startswith(".param") else []:
            key, _, value = word.partition("=")
            if key.lower() == name:
                try:
                    result = float(value)
                except ValueError:
                    raise ConstantsError(f"run.sp's {name} is not a number: {value}") from None
    try:
        return result
    except NameError:
        raise ConstantsError(f"run.sp sets no {name}") from None


def measure(folder):
    """The Measured constants of the run in `folder`, from an ngspice run there."""
    folder = Path(folder)
    run = folder / "run.sp"
    if not run.is_file():
        raise ConstantsError(f"no run deck {run}")
    return measure_parts(folder, *split_run(run.read_text()))


def measure_parts(folder, header, subcircuits, top):
    """The Measured constants of a netlist given as a run deck's parts, from an ngspice run in `folder`."""
    folder = Path(folder)
    vdd, span = _parameter(header, "vdd"), _parameter(header, "vrefp") - _parameter(header, "vrefn")
    halves = (_parameter(header, "vrefp") - _parameter(header, "vcm"), _parameter(header, "vcm") - _parameter(header, "vrefn"))

    # write and run constants.sp
    (folder / "constants.sp").write_text(deck_of(header, subcircuits, top))
    (folder / "constants.txt").unlink(missing_ok=True)
    with open(folder / "constants.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "constants.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ConstantsError(f"ngspice failed on constants.sp (exit {done.returncode}, see constants.log)")
    errors = [line for line in (folder / "constants.log").read_text().splitlines() if line.lower().startswith("error")]
    if errors:
        raise ConstantsError(f"ngspice reported errors on constants.sp: {errors[0]}")
    return analyse(folder / "constants.txt", vdd, span, halves)


def main(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("usage: python3 -m tutsig.corner FOLDER (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        measured = measure(folder)
    except ResidueError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("\n".join(measured.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
