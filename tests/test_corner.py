"""Loop-constant measurement tests."""

import math

import pytest

from tutsig import corner

VDD = 1.8
SPAN = 1.0
RUN = """* run at tt
.param vdd=1.8
.param vcm=0.9
.param vrefp=1.4
.param vrefn=0.4
.param ibias=1e-05
.include cells.spice
.subckt afe VDDA VSSA VIN VCM VREFP VREFN VG V1 TSEL GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7 D1N D1P IB1
xcore VDDA VSSA VIN VCM VG V1 afe_core
.ends afe
.subckt tutsig VDDA VSSA VIN VCM VREFP VREFN IBIAS CLK RSTI AZ PARK TSEL
+ GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7 Q
xafe VDDA VSSA VIN VCM VREFP VREFN VG V1 TSEL GSEL0 GSEL1 GSEL2 GSEL3 GSEL4 GSEL5 GSEL6 GSEL7
+ D1N D1P IB1 afe
xq VDDA VSSA V2 CLK AZ RSTI PARK IB3 Q D1N D1P D2N D2P quantizer
xc1 VG V1 sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
xr3a V1 r3a VSSA sky130_fd_pr__res_high_po w=1 l=60.3 $ first unit
xr3b r3a X VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xr4a D2O X VSSA sky130_fd_pr__res_high_po w=1 l=60.3
xc2 X V2 sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
xmdn D2O D2N VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp D2O D2P VREFP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw VSSA VG V1 X V2 Q D1N D1P D2N D2P VCM VREFP VREFN RST RSTB tutsig_wires
.ends tutsig
xtop vdda 0 vin vcm vrefp vrefn ibias clk rsti az park tsel g0 g1 g2 g3 g4 g5 g6 g7 q tutsig
.tran 100n 10u
"""


def test_deck_copies_the_top_level_lines():
    text = corner.deck(RUN)
    assert ".include cells.spice" in text and ".subckt tutsig" in text and ".param vdd=1.8\n.param vcm=0.9" in text
    assert "xafe_k k_vdda 0 k_vin k_vcm k_vrefp k_vrefn k_vg k_v1 k_tsel" in text
    assert "xr3a_r3 r3_v1 r3_r3a 0 sky130_fd_pr__res_high_po w=1 l=60.3" in text
    assert "xr4a_k k_d2o k_x 0 sky130_fd_pr__res_high_po" in text
    assert "xc2_c2 c2_x c2_v2 sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4" in text
    assert "first unit" not in text and "xtop" not in text and "100n 10u" not in text
    assert "set num_threads=1" in text


@pytest.mark.parametrize("broken", [
    RUN.replace(".include cells.spice\n", ""),
    RUN.replace(".subckt tutsig", ".subckt other"),
    RUN.replace("xr3a V1", "xq3a V1").replace("xr3b r3a", "xq3b r3a"),
    RUN.replace("xc1 VG V1", "xcone VG V1"),
])
def test_deck_of_a_broken_run_fails(broken):
    with pytest.raises(corner.ConstantsError):
        corner.deck(broken)


def record(path, rise=11.0e-9, fall=11.5e-9, width=4e-9, high=3.1e-6, low=-3.2e-6, r3=60e3, c1=4e-12, c2=4.2e-12,
           runs=True, step=0.1e-9, tail=0.0, tail_time=15e-9):
    """A constants record with known answers: each DAC step is a linear ramp of `width` centred `rise`
    or `fall` after its CLK edge, then approaches its level with a tail of `tail` of the step that
    decays in `tail_time` (so the charge-equivalent step time is later by tail x tail_time)."""
    count = int(round(corner.STOP / step)) + 1
    edges = [corner.FIRST_EDGE + k * corner.PERIOD for k in range(24)]
    slope = corner.RAMP[2] / (corner.RAMP[1] - corner.RAMP[0])

    def decision(k):
        # from edge 6: runs of two like decisions, or +1 throughout
        return (1 if (k - 6) // 2 % 2 == 0 else -1) if runs else 1

    def dac(t, swing_high, swing_low):
        value = swing_high
        previous = swing_high
        for k in range(6, 24):
            after = swing_low if decision(k) > 0 else swing_high
            if after == previous:
                continue
            centre = edges[k] + (rise if after < previous else fall)
            if t > centre - width / 2:
                share = min(1.0, (t - centre + width / 2) / width)
                lag = tail * math.exp(-(t - centre) / tail_time) if t > centre else 0.0
                value += (share - lag) * (after - previous)
            previous = after
        return value

    def clock(t):
        phase = (t - 10e-9) % corner.PERIOD
        return VDD * min(1.0, phase / 1e-9) if phase < 50e-9 else VDD * max(0.0, 1 - (phase - 50e-9) / 1e-9)

    lines = ["time " + " ".join(corner.VECTORS)]
    for n in range(count):
        t = n * step
        ramp = slope if corner.RAMP[0] < t < corner.RAMP[1] else 0.0
        values = [clock(t), dac(t, high, low), dac(t, 2.5e-6, -2.5e-6), corner.R3_STEP / r3, -c1 * ramp, c2 * ramp, 0.0, 0.0]
        lines.append(f"{t:.6e} " + " ".join(f"{v:.9e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_constants(tmp_path):
    measured = corner.analyse(record(tmp_path / "c.txt"), VDD, SPAN)
    print("\n".join(measured.lines()))
    assert measured.r2 == pytest.approx(SPAN / 6.3e-6, rel=1e-4)
    assert (measured.r2_p, measured.r2_n) == (pytest.approx(0.5 / 3.1e-6, rel=1e-4), pytest.approx(0.5 / 3.2e-6, rel=1e-4))
    assert measured.r4 == pytest.approx(SPAN / 5e-6, rel=1e-4)
    assert measured.r3 == pytest.approx(60e3, rel=1e-6)
    assert (measured.c1, measured.c2) == (pytest.approx(4e-12, rel=1e-4), pytest.approx(4.2e-12, rel=1e-4))
    assert measured.tau1 == pytest.approx(11.25e-9, abs=0.02e-9)
    assert measured.skew1 == pytest.approx(-0.5e-9, abs=0.02e-9)
    constants = measured.constants()
    assert constants.r3_r4 == pytest.approx(60e3 / 200e3, rel=1e-4)
    assert constants.tau_t == pytest.approx(0.1125, abs=2e-4)


def test_rise_and_fall_both_count(tmp_path):
    # The same steps with rise and fall swapped: the mean is the same, the skew changes sign.
    swapped = corner.analyse(record(tmp_path / "c.txt", rise=11.5e-9, fall=11.0e-9), VDD, SPAN)
    assert swapped.tau1 == pytest.approx(11.25e-9, abs=0.02e-9)
    assert swapped.skew1 == pytest.approx(0.5e-9, abs=0.02e-9)


def test_settling_tail_counts_in_the_step_time_not_the_level(tmp_path):
    # A tail of 1% of the step decaying in 15 ns carries 0.15 ns of step charge. The levels are the
    # settled ones.
    measured = corner.analyse(record(tmp_path / "c.txt", tail=0.01), VDD, SPAN)
    assert measured.tau1 == pytest.approx(11.25e-9 + 0.15e-9, abs=0.02e-9)
    assert measured.r2 == pytest.approx(SPAN / 6.3e-6, rel=1e-4)
    assert measured.skew1 == pytest.approx(-0.5e-9, abs=0.02e-9)


def test_decisions_that_do_not_come_in_runs_fail(tmp_path):
    with pytest.raises(corner.ConstantsError):
        corner.analyse(record(tmp_path / "c.txt", runs=False), VDD, SPAN)


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(corner.ConstantsError):
        corner.analyse(tmp_path / "none.txt", VDD, SPAN)
    path = record(tmp_path / "c.txt")
    text = path.read_text()
    path.write_text(text.replace("i(vvg)", "i(vvx)", 1))
    with pytest.raises(corner.ConstantsError):
        corner.analyse(path, VDD, SPAN)
    path.write_text(text.replace(text.splitlines()[5000].split()[2], "nan", 1))
    with pytest.raises(corner.ConstantsError):
        corner.analyse(path, VDD, SPAN)
    path.write_text("\n".join(text.splitlines()[:12000]) + "\n")  # cut at 1.2 us
    with pytest.raises(corner.ConstantsError):
        corner.analyse(path, VDD, SPAN)


def test_measure_without_a_run_deck_fails(tmp_path):
    with pytest.raises(corner.ConstantsError):
        corner.measure(tmp_path)
    assert corner.main([str(tmp_path)]) == 1
