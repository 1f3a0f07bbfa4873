"""Real-number model tests."""

import shutil
from pathlib import Path

import pytest

from tutsig import model, residue
from tutsig.decim import U_FS

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-9
VD = 0.5  # VREFP - VCM = VCM - VREFN

# An ideal model: no source or reference impedance, ideal amplifiers, no noise
IDEAL = {"R_SOURCE": 0.0, "R_REF": 0.0}

def _need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed: the model can't run")

def loop(a, tau):
    """Parameters that make the ideal loop of a2/(b1 c2) = a and tau/T = tau (R2 = R1_0 = 160 k)."""
    r2, c1, r3 = 160e3, 4e-12, 60e3
    r4 = r2 * c1 * r3 / (a * PERIOD)
    return dict(IDEAL, R2_P=r2, R2_N=r2, C1=c1, R3=r3, R4_P=r4, R4_N=r4, C2=4e-12, TAU1=tau * PERIOD, TAU2=tau * PERIOD)

def plan_for(inputs):
    # x is a fraction of FS(0) = 0.4 V, so that VIN - VCM = u VD R1/R2 = 0.5 u at G=0
    return [(0, False, u * VD / 0.4) for u in inputs]

def read_cases(name, columns):
    rows = [line.split() for line in (CASES / name).read_text().splitlines() if line and not line.startswith("#")]
    assert rows and all(len(row) == columns for row in rows)
    return rows

def test_ideal_parameters_reproduce_the_ideal_loop(tmp_path):
    _need_icarus()
    rows = read_cases("idealloop.txt", 3)
    found = model.frames(tmp_path, loop(1.92, 0.045), plan_for([float(row[0]) for row in rows]))
    missed = [row[0] for row, frame in zip(rows, found) if "".join(map(str, frame.bits)) != row[2]]
    assert not missed, f"bitstreams differ at u = {missed}"

@pytest.mark.parametrize("a, tau", [(1.50, 0.040), (1.50, 0.070), (2.40, 0.040), (2.40, 0.070)])
def test_ideal_loop_at_other_constants(tmp_path, a, tau):
    _need_icarus()
    rows = [row for row in read_cases("idealloop_corners.txt", 7) if (float(row[0]), float(row[1])) == (a, tau)]
    assert len(rows) == 23
    parameters = loop(a, tau)
    found = model.frames(tmp_path, parameters, plan_for([float(row[2]) for row in rows]))
    for row, frame in zip(rows, found):
        assert "".join(map(str, frame.bits)) == row[6], f"u = {row[2]}"
        # The model's own end state, corrected with its constants, gives u back
        assert model.corrected(frame, model.constants(parameters)) == pytest.approx(float(row[2]), abs=1e-6)

def test_dc_input_decodes_to_itself(tmp_path):
    _need_icarus()
    inputs = [-0.8, -0.41, 0.0, 0.123, 0.79]
    found = model.frames(tmp_path, {}, [(0, False, x) for x in inputs] + [(7, False, -0.6), (7, False, 0.6)])
    for frame in found:
        error = frame.conversion().fraction_fs - frame.applied
        # Residue bound (0.07% FS), and the source's 20 ohm and the references' 100 ohm (about 0.08%)
        assert abs(error) * 100 < 0.07 + 0.1, f"G={frame.g} x={frame.applied}"
    # A swapped sign or a factor of 2 would be far outside
    assert found[4].conversion().fraction_fs == pytest.approx(0.79, abs=0.002)
    assert found[0].conversion().fraction_fs == pytest.approx(-0.8, abs=0.002)

def test_doubled_ota1_gain_error_doubles_the_error(tmp_path):
    _need_icarus()
    inputs = [-0.6, -0.2, 0.3, 0.7]
    plan = [(0, False, x) for x in inputs]
    base = loop(1.92, 0.045)
    constants = model.constants(base)
    reference = [model.corrected(f, constants) for f in model.frames(tmp_path / "ideal", base, plan)]
    errors = {}
    for a0 in (2000.0, 1000.0):
        found = model.frames(tmp_path / f"a0_{int(a0)}", dict(base, A0=a0), plan)
        errors[a0] = [model.corrected(f, constants) - r for f, r in zip(found, reference)]
    for small, large, x in zip(errors[2000.0], errors[1000.0], inputs):
        # A finite gain leaks x1 by T/(A0 R1||R2 C1) a clock: the error is proportional to 1/A0
        assert abs(small) > 1e-5, f"x={x}: A0 = 2000 moved nothing"
        assert large / small == pytest.approx(2.0, rel=0.1), f"x={x}"

def test_bad_parameters_and_records_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.overrides({"R2_P": float("nan")})
    with pytest.raises(model.ModelError):
        model.overrides({"R2_P": "160k"})
    with pytest.raises(model.ModelError):
        model._frame_record("frame 0 g 0 test 0 vin 0.9 bits 01x")
    with pytest.raises(model.ModelError):
        model.tone(tmp_path, {}, 0, -3.0, 33, 1000)


def test_dac_levels_unlike_give_their_offset(tmp_path):
    _need_icarus()
    # DAC1 weaker towards VREFP: the loop balances p I(+1) = (1 - p) I(-1), so a zero input reads
    # (R2_N - R2_P)/(R2_N + R2_P) of the DAC level
    readings = {}
    for name, (r_p, r_n) in {"weak_p": (160.8e3, 159.2e3), "weak_n": (159.2e3, 160.8e3)}.items():
        parameters = dict(loop(1.92, 0.045), R2_P=r_p, R2_N=r_n)
        (frame,) = model.frames(tmp_path / name, parameters, [(0, False, 0.0)])
        readings[name] = model.corrected(frame, model.constants(parameters))
        assert readings[name] == pytest.approx((r_n - r_p) / (r_n + r_p), abs=2e-5)
    assert readings["weak_p"] < 0 < readings["weak_n"]
