"""Model parameter tests."""

import cmath
import math
import os
import stat

import pytest

from tutsig import corner, params

VDD = 1.8
SPAN = 1.0
CELLS = """* The cells of bench probe
.subckt afe_core VDDA VSSA LT VCM VG V1 DN IB1 G0 G1 G2 G3 G4 G5 G6 G7 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7
X36 t1 LT VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
X88 t1 t2 VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
X0 n9 VG VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
X153 n9 DN VSSA sky130_fd_pr__res_high_po w=2.2 l=134.29
X108 xota_n1a xota_g VSSA sky130_fd_pr__res_high_po w=1 l=45
X180 V1 xota_nz VSSA sky130_fd_pr__res_high_po w=1 l=42
Xmf17 xota_c1 VG xota_tail VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 m=8
Xsg0 VG G0 t2 VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
.ends afe_core
.subckt amp2 VDDA VSSA X OUT VREF AZ CLR IB2
XMN OUT GN VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=1
.ends amp2
"""
RUN = """* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.param vcm=0.9
.param vrefp=1.4
.param vrefn=0.4
.param ibias=1e-05
.include cells.spice
.subckt afe VDDA VSSA VIN VCM VREFP VREFN VG V1 TSEL GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7 D1N D1P IB1
xcore VDDA VSSA LT VCM VG V1 DN IB1 G0 G1 G2 G3 G4 G5 G6 G7 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 afe_core
.ends afe
.subckt tutsig VDDA VSSA VIN VCM VREFP VREFN IBIAS CLK RSTI AZ CLR PARK TSEL
+ GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7 Q
xafe VDDA VSSA VIN VCM VREFP VREFN VG V1 TSEL GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7
+ D1N D1P IB1 afe
xamp2 VDDA VSSA X V2 V1 AZ CLR IB2 amp2
xq VDDA VSSA V2 CLK AZ RSTI PARK IB3 Q D1N D1P D2N D2P quantizer
xc1 VG V1 sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
xrst VG V1 RST RSTB VDDA VSSA sw_tgb wn=20 wp=20 nlen=0.3
xmd1n RSTB RSTI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmd1p RSTB RSTI VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmd2n RST RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmd2p RST RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15
xr3a V1 r3a VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr3b r3a X VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4a D2O X VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xc2 X V2 sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
xmdn D2O D2N VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xmdp D2O D2P VREFP VDDA sky130_fd_pr__pfet_01v8 w=7.5 l=0.15
xw VSSA VG V1 X V2 Q D1N D1P D2N D2P VCM VREFP VREFN RST RSTB tutsig_wires
.ends tutsig
xtop vdda 0 vin vcm vrefp vrefn ibias clk rsti az clr park tsel g0 g1 g2 g3 g4 g5 g6 g7 q tutsig
.tran 100n 10u
"""


@pytest.fixture
def netlist(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "cells.spice").write_text(CELLS)
    return params.run_netlist(tmp_path)


def instance(text, name):
    found = [line for line in text.splitlines() if line.split() and line.split()[0] == name]
    assert len(found) == 1, name
    return found[0].split()


# Decks

def test_input_deck_holds_vg_and_sweeps_the_range(netlist):
    text = params.input_deck(netlist)
    assert instance(text, "xafe_r")[1:9] == ["r_vdda", "0", "r_vin", "r_vcm", "r_vrefp", "r_vrefn", "r_vg", "r_v1"]
    assert "Vr_vin r_vin 0 {vcm+0.2}" in text and "Vr_vg r_vg 0 {vcm}" in text
    assert "Vr_d1n r_d1n 0 0" in text and "Vr_d1p r_d1p 0 {vdd}" in text and "Vr_tsel r_tsel 0 0" in text
    assert "Br_gsel7 r_gsel7 0 V = abs(V(r_range) - 7) < 0.5 ? {vdd} : 0" in text
    assert "dc vr_range 0 7 1" in text and "set num_threads=1" in text
    assert ".include cells.spice" in text and "xtop" not in text and "100n 10u" not in text


def test_ota1_deck_breaks_the_loop_at_v1(netlist):
    text = params.ota1_deck(netlist, VDD)
    afe = instance(text, "xafe_a")
    assert afe[7:9] == ["a_vg", "a_out"]
    assert instance(text, "xc1_a")[1:3] == ["a_vg", "a_v1"] and instance(text, "xr3a_a")[1] == "a_v1"
    assert "Va_probe a_v1 a_out dc 0 ac 0" in text and "La_hold a_v1 a_vg 1e9" in text
    assert f"alter va_rsti dc={VDD}" in text and "Va_gsel0 a_gsel0 0 {vdd}" in text
    assert "noise v(a_out) va_vcm dec 20 100 60000 1" in text and ".option noopiter" in text
    assert ".option klu" not in text.lower()  # KLU breaks .noise


def test_amp2_deck_parks_and_releases(netlist):
    text = params.amp2_deck(netlist, VDD)
    assert instance(text, "xq_b")[5] == "b_azq" and instance(text, "xamp2_b")[6] == "b_az"
    assert ".nodeset v(xq_b.fps)=0 v(xq_b.fpx)={vdd}" in text
    assert "Vb_azs b_azs 0 PWL(0 {vdd} 310.9n {vdd} 311.2n 0)" in text
    assert "Lb_holdn b_holdn2 xamp2_b.gn 1e9" in text and f"alter vb_az dc={-VDD}" in text
    assert "tran 1n 410.5n" in text and ".options trtol=1" in text


@pytest.mark.parametrize("broken", [
    RUN.replace("xrst VG V1", "xrest VG V1"),
    RUN.replace("xamp2 VDDA", "xamp VDDA"),
    RUN.replace("xafe VDDA VSSA VIN VCM VREFP VREFN VG V1", "xafe VDDA VSSA VIN VCM VREFP VREFN VG V9"),
])
def test_decks_of_a_broken_top_fail(tmp_path, broken):
    (tmp_path / "run.sp").write_text(broken)
    (tmp_path / "cells.spice").write_text(CELLS)
    netlist = params.run_netlist(tmp_path)
    with pytest.raises((corner.ConstantsError, params.ParametersError)):
        params.ota1_deck(netlist, VDD)
        params.amp2_deck(netlist, VDD)


def test_run_without_its_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    with pytest.raises(params.ParametersError):
        params.run_netlist(tmp_path)
    with pytest.raises(params.ParametersError):
        params.from_run(tmp_path / "none")


def test_left_out_resistors_are_the_ladder_r2_and_r3(netlist):
    top = corner.copy_lines(netlist.top, ["xr3*"], "a")
    left = params.left_out_resistors(netlist, top)
    assert left == {"xafe_a.xcore.x36", "xafe_a.xcore.x88", "xafe_a.xcore.x0", "xafe_a.xcore.x153", "xr3a_a", "xr3b_a"}


def test_left_out_resistors_need_afe_core(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "cells.spice").write_text(CELLS.replace("afe_core", "afe_other"))
    netlist = params.run_netlist(tmp_path)
    with pytest.raises(params.ParametersError):
        params.left_out_resistors(netlist, corner.copy_lines(netlist.top, ["xr3*"], "a"))


# The command route's netlist

def cell_tree(folder, stray=""):
    (folder / "sub").mkdir()
    (folder / "top.sp").write_text("* top\n.include sub/afe.sp\n.include wires.sp\n" + stray +
                                   ".subckt tutsig A B\nxafe A B afe\nxw A wires\n.ends tutsig\n")
    (folder / "sub" / "afe.sp").write_text("* afe\n.include core.sp\n.subckt afe A B\nxcore A B afe_core\n.ends afe\n")
    (folder / "sub" / "core.sp").write_text("* core\n.subckt afe_core A B\nR1 A B 1k\n.ends afe_core\n"
                                            ".subckt helper A\nR1 A 0 1k\n.ends helper\n")
    (folder / "wires.sp").write_text(".subckt wires A\nC1 A 0 1f $ a wire\n.ends wires\n")
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text(".subckt afe_core A B\nR9 A B 2k\n.ends afe_core\n"
                                        ".subckt helper A\nR1 A 0 1k\n.ends helper\n")
    return folder / "top.sp"


def test_command_netlist_leaves_out_the_listed_cells(tmp_path):
    top = cell_tree(tmp_path)
    netlist = params.command_netlist(tmp_path / "header.spice", tmp_path / "cells.spice", top)
    names = [line.split()[1] for line in netlist.subcircuits if line.lower().startswith(".subckt")]
    assert names == ["afe", "wires", "tutsig"]
    assert netlist.top == ["xafe A B afe", "xw A wires"]
    assert netlist.header[-1] == f".include {(tmp_path / 'cells.spice').resolve()}"
    assert ".temp 27" in netlist.header and "C1 A 0 1f" in netlist.subcircuits
    assert "R9 A B 2k" in netlist.cells


@pytest.mark.parametrize("case", ["stray", "tutsig cell", "no header", "missing include"])
def test_command_netlist_of_a_broken_tree_fails(tmp_path, case):
    top = cell_tree(tmp_path, stray=".param vdd=1.5\n" if case == "stray" else "")
    if case == "tutsig cell":
        (tmp_path / "cells.spice").write_text(".subckt tutsig A B\n.ends tutsig\n")
    if case == "no header":
        (tmp_path / "header.spice").unlink()
    if case == "missing include":
        (tmp_path / "wires.sp").unlink()
    with pytest.raises(params.ParametersError):
        params.command_netlist(tmp_path / "header.spice", tmp_path / "cells.spice", top)


def test_command_route_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(params.ParametersError):
        params.from_command()
    assert params.main([]) == 1


def test_temperature_from_the_header():
    assert params._temperature([".temp -20", ".param vdd=1.62"]) == -20.0
    with pytest.raises(params.ParametersError):
        params._temperature([".param vdd=1.62"])
    with pytest.raises(params.ParametersError):
        params._temperature([".temp cold"])


# Records

def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


def write_complex(path, scale, vectors):
    names = [scale[0]] + [name for name in vectors for _ in (0, 1)]
    rows = []
    for k, f in enumerate(scale[1]):
        row = [f]
        for values in vectors.values():
            row += [values[k].real, values[k].imag]
        rows.append(row)
    return write(path, names, rows)


def test_known_input_resistances(tmp_path):
    # R1 = (8 - G) 20 k (1 + 0.001 G). I flows into the VIN pin, so the source's current is negative.
    values = [(8 - g) * 20e3 * (1 + 0.001 * g) for g in range(8)]
    rows = [[g, 1.1, 0.9, -0.2 / r] for g, r in enumerate(values)]
    path = write(tmp_path / "r.txt", ["v-sweep", "v(r_vin)", "v(r_vg)", "i(vr_vin)"], rows)
    assert params.input_resistances(path) == pytest.approx(values, rel=1e-9)


@pytest.mark.parametrize("case", ["sign", "short", "order", "header", "nan"])
def test_garbled_input_resistances_fail(tmp_path, case):
    rows = [[g, 1.1, 0.9, -0.2 / ((8 - g) * 20e3)] for g in range(8)]
    names = ["v-sweep", "v(r_vin)", "v(r_vg)", "i(vr_vin)"]
    if case == "sign":
        rows[3][3] = -rows[3][3]
    if case == "short":
        rows = rows[:7]
    if case == "order":
        rows[2][0], rows[5][0] = 5, 2
    if case == "header":
        names[2] = "v(r_vx)"
    path = write(tmp_path / "r.txt", names, rows)
    if case == "nan":
        path.write_text(path.read_text().replace(f"{rows[4][3]:.12e}", "nan"))
    with pytest.raises(params.ParametersError):
        params.input_resistances(path)


def test_offset_known_and_follower(tmp_path):
    names = ["index", "v(a_vg)", "v(a_vcm)", "v(a_v1)"]
    assert params.offset(write(tmp_path / "o.txt", names, [[0, 0.90015, 0.9, 0.90015]])) == pytest.approx(150e-6, rel=1e-6)
    assert params.offset(write(tmp_path / "o.txt", names, [[0, 0.89985, 0.9, 0.89985]])) == pytest.approx(-150e-6, rel=1e-6)
    with pytest.raises(params.ParametersError):
        params.offset(write(tmp_path / "o.txt", names, [[0, 0.90015, 0.9, 1.2]]))
    with pytest.raises(params.ParametersError):
        params.offset(tmp_path / "none.txt")


def test_known_open_loop_gain(tmp_path):
    # INP at 1, INN 1e-4 below it, the output 3 V at a small phase: a gain of 3e4
    out = 3.0 * cmath.exp(-1j * 0.01)
    path = write_complex(tmp_path / "g.txt", ("frequency", [1.0]), {"v(a_out)": [out], "v(a_vcm)": [1 + 0j], "v(a_vg)": [1 - 1e-4 + 0j]})
    assert params.open_loop_gain(path) == pytest.approx(3e4, rel=1e-9)
    path.write_text(path.read_text().replace("v(a_vg)", "v(a_vx)"))
    with pytest.raises(params.ParametersError):
        params.open_loop_gain(path)


def loop_records(folder, gain, frequency, shunt=0.2):
    """Double-injection records that give loop gain `gain`: vb + i = 1/(1 + T), with a share of it
    carried by the current run so that a wrong sign on that term shows."""
    vb, current = [], []
    for f in frequency:
        t = gain(f)
        i2 = shunt / (1 + t)
        vb.append(1 / (1 + t) - i2)
        current.append(-i2)
    return (write_complex(folder / "v.txt", ("frequency", frequency), {"v(a_v1)": vb}),
            write_complex(folder / "i.txt", ("frequency", frequency), {"i(va_probe)": current}))


def decade_grid(low, high, per_decade=20):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def test_known_unity_gain_one_pole(tmp_path):
    a0, pole = 3e4, 1e3
    frequency = decade_grid(1e4, 1e9)
    found = params.unity_gain(*params.loop_gain(*loop_records(tmp_path, lambda f: a0 / (1 + 1j * f / pole), frequency)))
    assert found == pytest.approx(pole * math.sqrt(a0 ** 2 - 1), rel=1e-4)


def test_known_unity_gain_two_poles(tmp_path):
    a0, pole, second = 3e4, 1e3, 60e6

    def gain(f):
        return a0 / (1 + 1j * f / pole) / (1 + 1j * f / second)

    low, high = 1e6, 1e8
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    found = params.unity_gain(*params.loop_gain(*loop_records(tmp_path, gain, decade_grid(1e4, 1e9))))
    assert found == pytest.approx(low, rel=2e-3)


def test_loop_gain_current_term_counts(tmp_path):
    # The same records read with the current run's sign flipped give another loop gain.
    frequency = decade_grid(1e4, 1e9)
    voltage, current = loop_records(tmp_path, lambda f: 3e4 / (1 + 1j * f / 1e3), frequency, shunt=0.3)
    _, gain = params.loop_gain(voltage, current)
    assert abs(gain[0]) == pytest.approx(abs(3e4 / (1 + 10j)), rel=1e-6)
    text = current.read_text().splitlines()
    flipped = [text[0]] + [" ".join([row.split()[0]] + [f"{-float(v):.12e}" for v in row.split()[1:]]) for row in text[1:]]
    current.write_text("\n".join(flipped) + "\n")
    _, wrong = params.loop_gain(voltage, current)
    assert abs(wrong[0]) != pytest.approx(abs(gain[0]), rel=0.1)


@pytest.mark.parametrize("case", ["low start", "no crossing", "grids", "short"])
def test_unity_gain_that_cannot_be_read_fails(tmp_path, case):
    frequency = decade_grid(1e4, 1e9)
    gains = {"low start": lambda f: 0.5 / (1 + 1j * f / 1e3), "no crossing": lambda f: 1e9 / (1 + 1j * f / 1e3)}
    voltage, current = loop_records(tmp_path, gains.get(case, lambda f: 3e4 / (1 + 1j * f / 1e3)), frequency)
    if case == "grids":
        write_complex(current, ("frequency", [f * 1.01 for f in frequency]), {"i(va_probe)": [0j] * len(frequency)})
    if case == "short":
        voltage.write_text("\n".join(voltage.read_text().splitlines()[:5]) + "\n")
    with pytest.raises(params.ParametersError):
        params.unity_gain(*params.loop_gain(voltage, current))


def test_known_amp2_gain(tmp_path):
    path = write_complex(tmp_path / "a.txt", ("frequency", [1e4]), {"v(b_v2)": [-18.0 + 2j], "v(b_x)": [0.1 + 0j]})
    assert params.amp2_gain(path) == pytest.approx(abs(-18 + 2j) / 0.1, rel=1e-9)
    path = write_complex(tmp_path / "a.txt", ("frequency", [1e4]), {"v(b_v2)": [-18.0 + 2j], "v(b_x)": [0j]})
    with pytest.raises(params.ParametersError):
        params.amp2_gain(path)


def tran_record(path, residue, released=True, unparked=False, stop=params.AMP2_STOP):
    """X settles to V1 + residue after AZ falls; a step of 2 mV before shows a read at the wrong time."""
    rows = []
    count = int(stop / 1e-9)
    for k in range(count + 1):
        t = k * 1e-9 if k < count else stop
        az = VDD if (t < params.RELEASE or not released) else 0.0
        x = 0.9 + (residue if t > params.RELEASE + 50e-9 else 2e-3)
        d2n = VDD if unparked and 200e-9 < t < 220e-9 else 0.0
        rows.append([t, x, 0.9, az, d2n, VDD])
    return write(path, ["time", "v(b_x)", "v(b_v1)", "v(b_az)", "v(b_d2n)", "v(b_d2p)"], rows)


def test_known_autozero_residue(tmp_path):
    assert params.autozero_residue(tran_record(tmp_path / "t.txt", -45e-6), VDD) == pytest.approx(-45e-6, abs=1e-9)
    assert params.autozero_residue(tran_record(tmp_path / "t.txt", 30e-6), VDD) == pytest.approx(30e-6, abs=1e-9)


@pytest.mark.parametrize("case", ["unparked", "not released", "short"])
def test_autozero_residue_that_cannot_be_read_fails(tmp_path, case):
    path = tran_record(tmp_path / "t.txt", -45e-6, released=case != "not released", unparked=case == "unparked",
                       stop=400e-9 if case == "short" else params.AMP2_STOP)
    with pytest.raises(params.ParametersError):
        params.autozero_residue(path, VDD)


def test_parked_and_held_operating_points(tmp_path):
    names = ["index", "v(xamp2_b.gn)", "v(xamp2_b.gp)", "v(b_v2)", "v(b_x)", "v(b_d2n)", "v(b_d2p)"]
    assert params._parked(write(tmp_path / "op.txt", names, [[0, 0.68, 0.64, 0.681, 0.9, 0.0, VDD]]), VDD) == 0.681
    with pytest.raises(params.ParametersError):
        params._parked(write(tmp_path / "op.txt", names, [[0, 0.68, 0.64, 0.681, 0.9, VDD, VDD]]), VDD)
    hold = ["index", "v(b_v2)", "v(b_x)"]
    params._held(write(tmp_path / "h.txt", hold, [[0, 0.683, 0.9]]), 0.681)
    with pytest.raises(params.ParametersError):
        params._held(write(tmp_path / "h.txt", hold, [[0, 0.70, 0.9]]), 0.681)


# Noise

WHITE = 15e-9  # V/rtHz, the OTA's input pair
CORNER = 2e3  # Hz, its 1/f corner
OTHER = 8e-9  # V/rtHz, another kept device
RESISTOR = 51e-9  # V/rtHz, the ladder (left out)
OTA_RESISTOR = 1e-9  # V/rtHz, kept


def noise_record(path, left="xafe_a.xcore.x36", break_sum=False, stop=60e3, values=None):
    """A noise record in ngspice's names: device totals with their generators, a frequency-dependent
    gain from INP to the output, and input-referred densities as given."""
    frequency = decade_grid(100.0, stop) if values is None else values
    devices = {
        "onoise.m.xafe_a.xcore.xmf17.msky130_fd_pr__nfet_01v8_lvt": lambda f: WHITE * math.sqrt(1 + CORNER / f),
        "onoise.m.xafe_a.xcore.xmf10.msky130_fd_pr__nfet_01v8_lvt": lambda f: OTHER,
        f"onoise_r.{left}.rbody": lambda f: RESISTOR,
        "onoise_r.xafe_a.xcore.x108.rbody": lambda f: OTA_RESISTOR,
    }
    names = ["frequency", "frequency", "inoise_spectrum"]
    for name in devices:
        names += [name] + ([name + ".id", name + ".1overf"] if ".m." in name else [name + "_thermal", name + "_1overf"])
    names.append("onoise_spectrum")
    rows = []
    for f in frequency:
        gain = 2000 / math.sqrt(1 + (f / 5e3) ** 2)
        row, total = [f, f, 0.0], 0.0
        for name, density in devices.items():
            output = density(f) * gain
            total += output ** 2
            row += [output, output * 0.6, output * 0.8]
        output = math.sqrt(total) * (1.01 if break_sum else 1.0)
        row[2] = math.sqrt(total) / gain
        rows.append(row + [output])
    return write(path, names, rows)


def expected_en1():
    low, high = params.NOISE_BAND
    power = WHITE ** 2 * ((high - low) + CORNER * math.log(high / low)) + (OTHER ** 2 + OTA_RESISTOR ** 2) * (high - low)
    return math.sqrt(power / (high - low))


def test_known_noise_estimate(tmp_path):
    found = params.noise_estimate(noise_record(tmp_path / "n.txt"), {"xafe_a.xcore.x36"})
    print(found)
    assert found.en1 == pytest.approx(expected_en1(), rel=2e-3)
    assert found.spot == pytest.approx(math.sqrt(WHITE ** 2 * (1 + CORNER / 1e4) + OTHER ** 2 + OTA_RESISTOR ** 2), rel=1e-6)
    assert found.resistors == pytest.approx(RESISTOR, rel=1e-6)
    assert found.total == pytest.approx(math.sqrt(found.spot ** 2 + RESISTOR ** 2), rel=1e-6)


@pytest.mark.parametrize("case", ["unknown resistor", "sum", "no spot", "band", "nan", "no devices"])
def test_noise_estimate_that_cannot_be_read_fails(tmp_path, case):
    path = noise_record(tmp_path / "n.txt", break_sum=case == "sum", stop=40e3 if case == "band" else 60e3,
                        values=[f for f in decade_grid(100.0, 60e3) if abs(f / 1e4 - 1) > 1e-6] if case == "no spot" else None)
    left = {"xafe_a.xcore.x36"}
    if case == "unknown resistor":
        left = {"xafe_a.xcore.x36", "xafe_a.xcore.x88"}
    if case == "nan":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[4], "nan")] + lines[6:]) + "\n")
    if case == "no devices":
        lines = path.read_text().splitlines()
        header = lines[0].split()
        keep = [k for k, name in enumerate(header) if not name.startswith("onoise.") and not name.startswith("onoise_r")]
        path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    with pytest.raises(params.ParametersError):
        params.noise_estimate(path, left)


def test_band_integral_power_laws():
    frequency = decade_grid(100.0, 60e3)
    white = params.band_integral(frequency, [4e-16] * len(frequency), (100.0, 50e3))
    assert white == pytest.approx(4e-16 * (50e3 - 100.0), rel=1e-9)
    flicker = params.band_integral(frequency, [1e-12 / f for f in frequency], (100.0, 50e3))
    assert flicker == pytest.approx(1e-12 * math.log(500), rel=1e-9)
    with pytest.raises(params.ParametersError):
        params.band_integral(frequency, [1.0] * len(frequency), (50.0, 50e3))


# DAC2's skew in the constants

def constants_record(path, rise1, fall1, rise2, fall2, width=4e-9, step=0.1e-9):
    """A constants record with the circuit's signs: at y = +1 DAC1's current falls (VG to VREFN) and
    DAC2's rises (VREFP into X); each step is a ramp of `width` centred its delay after CLK."""
    edges = [corner.FIRST_EDGE + k * corner.PERIOD for k in range(24)]
    slope = corner.RAMP[2] / (corner.RAMP[1] - corner.RAMP[0])

    def dac(t, minus, plus, to_plus, to_minus):
        # from edge 6, runs of two like decisions, as the deck's stimulus gives
        value = previous = minus
        for k in range(6, 24):
            after = plus if (k - 6) // 2 % 2 == 0 else minus
            if after == previous:
                continue
            centre = edges[k] + (to_plus if after == plus else to_minus)
            if t <= centre - width / 2:
                break
            value = previous + min(1.0, (t - centre + width / 2) / width) * (after - previous)
            previous = after
        return value

    def clock(t):
        phase = (t - 10e-9) % corner.PERIOD
        return VDD * min(1.0, phase / 1e-9) if phase < 50e-9 else VDD * max(0.0, 1 - (phase - 50e-9) / 1e-9)

    lines = ["time " + " ".join(corner.VECTORS)]
    for n in range(int(round(corner.STOP / step)) + 1):
        t = n * step
        ramp = slope if corner.RAMP[0] < t < corner.RAMP[1] else 0.0
        values = [clock(t), dac(t, 3.1e-6, -3.2e-6, rise1, fall1), dac(t, -2.5e-6, 2.5e-6, rise2, fall2),
                  corner.R3_STEP / 60e3, -4e-12 * ramp, 4e-12 * ramp, 0.0, 0.0]
        lines.append(f"{t:.6e} " + " ".join(f"{v:.9e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("to_plus, to_minus", [(7.0e-9, 6.6e-9), (6.6e-9, 7.0e-9)])
def test_dac2_skew_has_dac1s_definition(tmp_path, to_plus, to_minus):
    measured = corner.analyse(constants_record(tmp_path / "c.txt", 11.0e-9, 11.5e-9, to_plus, to_minus), VDD, SPAN)
    assert measured.skew1 == pytest.approx(-0.5e-9, abs=0.02e-9)
    assert measured.skew2 == pytest.approx(to_plus - to_minus, abs=0.02e-9)
    assert measured.tau2 == pytest.approx((to_plus + to_minus) / 2, abs=0.02e-9)
    assert measured.r4 == pytest.approx(SPAN / 5e-6, rel=1e-4)


# The result

def parameters(**changes):
    values = dict(R1_0=160.3e3, R1_1=140.3e3, R1_2=120.2e3, R1_3=100.2e3, R1_4=80.1e3, R1_5=60.1e3, R1_6=40.1e3,
                  R1_7=20.0e3, R2_P=160.7e3, R2_N=160.5e3, R3=59.9e3, R4_P=200.4e3, R4_N=200.2e3, C1=3.97e-12,
                  C2=3.97e-12, R_RST1=126.0, Q_RST1=1.87e-15, TAU1=11.6e-9, TAU2=6.6e-9,
                  SKEW1=-5.5e-12, SKEW2=-7.9e-12, VOS1=10.2e-6, A0=32170.0, UGF=28.2e6, A2=180.2, AZ2=-45.5e-6,
                  EN1=20.5e-9, TEMP_C=-20.0, noise=params.NoiseEstimate(20.5e-9, 18.8e-9, 51.4e-9, 54.7e-9),
                  seconds=(("input", 1.9), ("constants", 79.0)))
    values.update(changes)
    return params.Parameters(**values)


def test_overrides_name_every_model_parameter():
    found = parameters()
    names = ["R1_0", "R1_1", "R1_2", "R1_3", "R1_4", "R1_5", "R1_6", "R1_7", "R2_P", "R2_N", "R3", "R4_P", "R4_N", "C1",
             "C2", "R_RST1", "Q_RST1", "TAU1", "TAU2", "SKEW1", "SKEW2", "VOS1", "A0", "UGF", "A2", "AZ2", "EN1", "TEMP_C"]
    assert list(found.model_parameters()) == names
    overrides = found.sv_overrides()
    assert overrides.startswith(".R1_0(160300), .R1_1(140300), ") and overrides.endswith(".EN1(2.05e-08), .TEMP_C(-20)")
    assert ".SKEW2(-7.9e-12)" in overrides and ".AZ2(-4.55e-05)" in overrides


def test_lines_say_what_the_noise_is_and_print_no_figures():
    lines = parameters().lines()
    text = "\n".join(lines)
    print(text)
    assert "an estimate from .noise" in text and "4kT/R is added in the model by hand" in text
    assert "20.50 nV/rtHz" in text and "18.80 at 10 kHz" in text and "51.40 nV/rtHz" in text
    assert "=" not in text  # a signoff bench judges every 'name = number' it prints


# Simulation failures

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(log, code=0):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{log}\nEOF\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)

    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


@pytest.mark.parametrize("log, code", [
    ("Note: Simulation executed", 1),
    ("Error: unknown subckt: afe", 0),
    ("Note: Transient op started", 0),
    ("doAnalyses: TRAN:  Timestep too small", 0),
])
def test_failed_simulations_raise(tmp_path, fake_ngspice, log, code):
    fake_ngspice(log, code)
    with pytest.raises(params.ParametersError):
        params._simulate(tmp_path, "deck.sp", "* deck\n.end\n")


def test_clean_simulation_passes(tmp_path, fake_ngspice):
    fake_ngspice("Note: Simulation executed from .control section")
    assert params._simulate(tmp_path, "deck.sp", "* deck\n.end\n") >= 0
    assert (tmp_path / "deck.sp").is_file() and (tmp_path / "deck.log").is_file()
