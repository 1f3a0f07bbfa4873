"""Trim quantization grid tests (design review DR-13)."""

import itertools

import pytest

from gen_idealloop import frame
from tutsig import trim
from tutsig.decim import DOUT_MAX, K, N, U_FS, W, decode, fs_mv
from tutsig.plans import STEPS

OFFSETS_MV = (-7.0, -3.5, -1.2, 0.0, 2.3, 4.7, 7.0)  # +-3 sigma of the offset budget
GAINS = (0.99, 0.995, 1.0, 1.005, 1.01)
CORNERS = [(w, tau) for w in (1.96, 2.375, 2.83) for tau in (0.04, 0.07)]  # w_true, tau/T
WORDS = 0.01  # % FS: offset word (1/16 LSB) and gain word (2^-14) rounding, with margin
LIMIT = 0.15  # % FS: about 4 frames' worst residue, the sum that the analysis allows


def reading(u, w_true, tau):
    """(RES, quantization error in fractions of FS) of one ideal-loop frame at input u. The
    quantization error is RES less its exact linear part: (w_nominal - w_true) S1/K is a gain on u
    (trimmed) plus the loop's bounded end state."""
    bits, _, _ = frame(u, a=w_true - 0.5 + tau, tau=tau)
    res = decode(bits).res
    linear = u * (1 + (float(W) - w_true) * N / K)
    return res, (res - linear) / U_FS


def point(applied, offset, gain, w_true, tau):
    """A tester point: the converter sees u = U_FS gain (x + offset) at each applied x."""
    readings = [reading(U_FS * gain * (x + offset), w_true, tau) for x in applied]
    return trim.Point(tuple(applied), tuple(r for r, _ in readings)), sum(q for _, q in readings) / len(readings)


def grid(g):
    """For range G, every grid point's third-point error and its quantization bound, % FS."""
    lsb = 1 / DOUT_MAX
    rows = []
    for (w_true, tau), offset_mv, gain in itertools.product(CORNERS, OFFSETS_MV, GAINS):
        offset = offset_mv / fs_mv(g)
        # The zero is converted in test mode: the ladder top is tied to VCM, so only the offset stays.
        zero, q_zero = point((0.0,), offset, gain, w_true, tau)
        plus, q_plus = point([0.75 + s * lsb for s in STEPS], offset, gain, w_true, tau)
        minus, q_minus = point([-0.75 + s * lsb for s in STEPS], offset, gain, w_true, tau)
        _, error = trim.procedure(zero, plus, minus)
        bound = (abs(q_plus) + abs(q_minus) + 2 * abs(q_zero)) * 100 + WORDS
        rows.append((error, bound, w_true, tau, offset_mv, gain))
    return rows


@pytest.mark.parametrize("g", [0, 7])
def test_third_point_quantization_over_the_grid(g):
    print(f"\nG={g}: {len(CORNERS)} loop corners x {len(OFFSETS_MV)} offsets x {len(GAINS)} gains, "
          f"{len(STEPS)} tester steps a point")
    worst = None
    rows = grid(g)
    for w_true, tau in CORNERS:
        mine = [row for row in rows if row[2:4] == (w_true, tau)]
        local = max(mine, key=lambda row: abs(row[0]))
        print(f"  w_true {w_true:.3f} tau/T {tau:.2f}: worst third point {local[0]:+.4f} % FS "
              f"(offset {local[4]:+.1f} mV, gain {local[5]:.3f})")
        if worst is None or abs(local[0]) > abs(worst[0]):
            worst = local
    print(f"G={g}: worst quantization term of the third point {worst[0]:+.4f} % FS "
          f"(w_true {worst[2]:.3f}, tau/T {worst[3]:.2f}, offset {worst[4]:+.1f} mV, gain {worst[5]:.3f})")
    # Each point's error is its frames' quantization, so the third point can't exceed the sum.
    assert all(abs(error) <= bound for error, bound, *_ in rows)
    assert abs(worst[0]) < LIMIT
    # Far from nil: an exact ideal loop reaches about 0.1% FS (DR-13).
    assert abs(worst[0]) > 0.03


def test_the_quantization_term_is_what_the_frames_leave():
    # A frame's quantization error is the loop's bounded end state over K: under 0.09% FS up to 90%
    # of full scale (the grid's largest input, 7 mV of offset at G=7 on +75%) at every corner's loop.
    for w_true, tau in CORNERS:
        worst = max(abs(reading(U_FS * x / 100, w_true, tau)[1]) for x in range(-90, 91, 3))
        print(f"w_true {w_true:.3f} tau/T {tau:.2f}: worst frame quantization {worst * 100:.4f} % FS")
        assert 0.03 < worst * 100 < 0.09
