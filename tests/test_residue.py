"""Residue correction tests."""

import math
from pathlib import Path

import pytest

from tutsig import residue
from tutsig.decim import N, U_FS

CASES = Path(__file__).parent / "cases" / "idealloop_corners.txt"
PARTIAL = Path(__file__).parent / "cases" / "idealloop_partial.txt"  # read to edge 64
LEAD = 0.002  # T, the generator's reading lead (0.2 ns)
BOUND = 0.001  # % FS: far inside the 0.01% FS that the correction must hold
PERIOD = 100e-9
SPAN = 1.0  # VREFP - VREFN, V
V1_RESET, V2_RESET = 0.903, 0.712  # reset levels away from VCM, so that a missed reference shows


def cases(path=CASES, length=N):
    rows = []
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            a, tau, u, x1, x2, x2_end, bits = line.split()
            rows.append((float(a), float(tau), float(u), float(x1), float(x2), float(x2_end), bits))
    assert len(rows) == 4 * 23 and all(len(row[-1]) == length for row in rows)
    return rows


def corner_cases():
    return cases()


def constants_for(a, tau, r2c1=640e-9, r3c2=240e-9):
    """Physical constants that give the loop a and tau/T, with R2 C1 and R3 C2 as given."""
    return residue.Constants(r2c1=r2c1, r3c2=r3c2, r3_r4=a * PERIOD / r2c1, tau=tau * PERIOD, period=PERIOD)


def voltages(constants, x1, x2):
    """The end state that the circuit shows for normalised states x1, x2: both integrators invert, so
    V1 falls as x1 grows and V2 (after two inversions) rises with x2."""
    return residue.EndState(V1_RESET, V2_RESET, V1_RESET - constants.b1(SPAN) * x1, V2_RESET + constants.b1c2(SPAN) * x2,
                            SPAN, LEAD * PERIOD)


def errors_pct(constants_of, rows):
    """Corrected minus known input, % FS, for each row decoded with constants_of(a, tau)."""
    result = []
    for a, tau, u, x1, x2, _, bits in rows:
        true = constants_for(a, tau)
        result.append((residue.correct(bits, voltages(true, x1, x2), constants_of(a, tau)).corrected - u) / U_FS * 100)
    return result


def test_generator_loops_are_the_corners():
    print("cases:", {(a, tau) for a, tau, *_ in corner_cases()})
    assert {(a, tau) for a, tau, *_ in corner_cases()} == {(1.5, 0.04), (1.5, 0.07), (2.4, 0.04), (2.4, 0.07)}


def test_identity_on_normalised_states():
    # The identity at edge N itself, with no lead.
    for a, tau, u, _, _, x2_end, bits in corner_cases():
        assert residue.estimate(bits, 0.0, x2_end, a, tau).corrected == pytest.approx(u, abs=1e-12)


@pytest.mark.parametrize("a, tau", [(1.5, 0.04), (1.5, 0.07), (2.4, 0.04), (2.4, 0.07)])
def test_corrected_matches_known_input(a, tau):
    rows = [row for row in corner_cases() if (row[0], row[1]) == (a, tau)]
    errors = errors_pct(constants_for, rows)
    print(f"a = {a}, tau/T = {tau}: worst corrected error {max(map(abs, errors)):.2e} % FS")
    assert max(map(abs, errors)) < BOUND


def test_raw_result_carries_the_residue():
    # The decimator's own result is off by the residue and the w of its nominal loop.
    raw = [abs(residue.estimate(bits, x1, x2, a, tau, LEAD).raw - u) / U_FS * 100 for a, tau, u, x1, x2, _, bits in corner_cases()]
    print(f"worst raw error {max(raw):.3f} % FS")
    assert max(raw) > 0.1


def test_nominal_constants_fail_at_a_240():
    rows = [row for row in corner_cases() if row[0] == 2.4]
    errors = errors_pct(lambda a, tau: residue.NOMINAL, rows)
    print(f"a = 2.40 decoded with the nominal constants: worst {max(map(abs, errors)):.3f} % FS")
    assert max(map(abs, errors)) > 0.01


def test_absolute_rc_scales_the_residue():
    # R2 C1 and R3 C2 both 25% high with a and tau unchanged: V2 is 1/1.5625 of the nominal scale.
    def high(a, tau):
        return constants_for(a, tau, 1.25 * 640e-9, 1.25 * 240e-9)

    right, wrong = [], []
    for a, tau, u, x1, x2, _, bits in corner_cases():
        state = voltages(high(a, tau), x1, x2)
        right.append(abs(residue.correct(bits, state, high(a, tau)).corrected - u) / U_FS * 100)
        wrong.append(abs(residue.correct(bits, state, constants_for(a, tau)).corrected - u) / U_FS * 100)
    print(f"R C 25% high: worst {max(right):.2e} % FS with its own scale, {max(wrong):.4f} % FS with the nominal")
    assert max(right) < BOUND < 10 * BOUND < max(wrong)


@pytest.mark.parametrize("name, slip", [
    ("x2 sign swapped", lambda state: residue.EndState(state.v1_start, state.v2_start, state.v1_end,
                                                       2 * state.v2_start - state.v2_end, state.span, state.lead)),
    ("x2 halved (span doubled)", lambda state: residue.EndState(state.v1_start, state.v2_start, state.v1_end, state.v2_end,
                                                                 2 * state.span, state.lead)),
    ("V2 reference left out", lambda state: residue.EndState(state.v1_start, 0.0, state.v1_end, state.v2_end, state.span,
                                                              state.lead)),
])
def test_slips_in_the_end_state_are_seen(name, slip):
    worst = 0.0
    for a, tau, u, x1, x2, _, bits in corner_cases():
        true = constants_for(a, tau)
        corrected = residue.correct(bits, slip(voltages(true, x1, x2)), true).corrected
        worst = max(worst, abs(corrected - u) / U_FS * 100)
    print(f"{name}: worst {worst:.4f} % FS")
    assert worst > 10 * BOUND


@pytest.mark.parametrize("name, slip", [
    ("tau doubled", lambda c: residue.Constants(c.r2c1, c.r3c2, c.r3_r4, 2 * c.tau, c.period)),
    ("a halved", lambda c: residue.Constants(c.r2c1, c.r3c2, c.r3_r4 / 2, c.tau, c.period)),
])
def test_slips_in_the_constants_are_seen(name, slip):
    worst = max(map(abs, errors_pct(lambda a, tau: slip(constants_for(a, tau)), corner_cases())))
    print(f"{name}: worst {worst:.4f} % FS")
    assert worst > 10 * BOUND


def test_lead_is_taken_into_account():
    # Read as if at edge N: the lead's L (x1 - a y) is then missing.
    worst = 0.0
    for a, tau, u, x1, x2, _, bits in corner_cases():
        worst = max(worst, abs(residue.estimate(bits, x1, x2, a, tau, 0.0).corrected - u) / U_FS * 100)
    assert BOUND / 100 < worst < 0.01


def test_constants_of_the_nominal_loop():
    assert residue.NOMINAL.a == pytest.approx(1.92, abs=1e-12)
    assert residue.NOMINAL.w == pytest.approx(2.375, abs=1e-12)
    assert residue.NOMINAL.b1(1.0) == pytest.approx(0.078125, rel=1e-12)
    assert residue.NOMINAL.b1c2(1.0) == pytest.approx(0.078125 * 100 / 240, rel=1e-12)


BITS = "0" + "10" * 63 + "1"


@pytest.mark.parametrize("make", [
    lambda: residue.Constants(640e-9, 240e-9, 0.3, math.nan),
    lambda: residue.Constants(640e-9, 240e-9, -0.3, 4.5e-9),
    lambda: residue.Constants(0.0, 240e-9, 0.3, 4.5e-9),
    lambda: residue.Constants(640e-9, 240e-9, 0.3, 60e-9),
    lambda: residue.Constants(640e-9, None, 0.3, 4.5e-9),
    lambda: residue.EndState(0.9, 0.7, 0.9, math.inf, 1.0),
    lambda: residue.EndState(0.9, 0.7, 0.9, "x", 1.0),
    lambda: residue.EndState(0.9, 0.7, 0.9, 0.7, 0.0),
    lambda: residue.EndState(0.9, 0.7, 0.9, 0.7, 1.0, -1e-9),
    lambda: residue.estimate(BITS[:residue.MIN_CLOCKS - 1], 0.0, 0.0, 1.92, 0.045),
    lambda: residue.estimate(BITS + "0", 0.0, 0.0, 1.92, 0.045),
    lambda: residue.estimate(None, 0.0, 0.0, 1.92, 0.045),
    lambda: residue.estimate(BITS[:64] + "x", 0.0, 0.0, 1.92, 0.045),
    lambda: residue.estimate("1" + BITS[1:64], 0.0, 0.0, 1.92, 0.045),
    lambda: residue.estimate(BITS[:-1] + "2", 0.0, 0.0, 1.92, 0.045),
    lambda: residue.estimate("1" + BITS[1:], 0.0, 0.0, 1.92, 0.045),
    lambda: residue.estimate(BITS, math.nan, 0.0, 1.92, 0.045),
    lambda: residue.estimate(BITS, 0.0, 0.0, 1.92, 0.045, 0.96),
    lambda: residue.correct(BITS, None, residue.NOMINAL),
    lambda: residue.correct(BITS, residue.EndState(0.9, 0.7, 0.9, 0.7, 1.0), None),
])
def test_garbled_input_fails(make):
    with pytest.raises(residue.ResidueError):
        make()


def test_read_ends(tmp_path):
    path = tmp_path / "ends.txt"
    path.write_text("vref_span = 9.99e-01\n" + "".join(
        f"v1_start_{m} = 0.9\nv2_start_{m} = 0.7\nv1_end_{m} = 0.8{m}\nv2_end_{m} = 0.75\n" for m in range(3)))
    states = residue.read_ends(path, 3)
    assert [state.v1_end for state in states] == [0.80, 0.81, 0.82] and states[2].span == 0.999
    with pytest.raises(residue.ResidueError):
        residue.read_ends(path, 4)
    with pytest.raises(residue.ResidueError):
        residue.read_ends(tmp_path / "none.txt", 1)
    path.write_text(path.read_text().replace("v2_end_1 = 0.75", "v2_end_1 = nan"))
    with pytest.raises(residue.ResidueError):
        residue.read_ends(path, 3)
    path.write_text("vref_span 1.0\n")
    with pytest.raises(residue.ResidueError):
        residue.read_ends(path, 1)


def test_frame_length():
    assert len(BITS) == N



def partial_cases():
    return cases(PARTIAL, 64)


def test_frame_read_to_edge_64_gives_the_input():
    errors = errors_pct(constants_for, partial_cases())
    print(f"read to edge 64, the loop's own constants: worst {max(map(abs, errors)):.2e} % FS")
    assert max(map(abs, errors)) < BOUND


def test_read_to_edge_64_with_nominal_constants_near_zero():
    # The offset bench's case: small inputs, the nominal constants at a corner's loop. The error is a
    # gain error of 2 (w - w0) u / n, at most 1.3% of the input at these corners, plus the residue's.
    rows = [row for row in partial_cases() if abs(row[2]) <= 0.1]
    errors = errors_pct(lambda a, tau: residue.NOMINAL, rows)
    for (a, tau, u, *_), error in zip(rows, errors):
        print(f"a {a} tau {tau} u {u:+.4f}: error {error:+.4f} % FS")
        assert abs(error) <= 0.02 * abs(u / U_FS * 100) + 0.01
    assert max(map(abs, errors)) > 0.1  # the gain error shows at u = 0.1: the read is not a copy of u
