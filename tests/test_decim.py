"""Decimator tests."""

from pathlib import Path

import pytest

from tutsig import K, N, DecodeError, decode, fs_mv
from tutsig.decim import DOUT_MAX, U_FS, W, dout_of_code, sums

CASES = Path(__file__).parent / "cases" / "idealloop.txt"
A, TAU = 1.92, 0.045  # the generator's loop: a2/(b1 c2) and tau/T


def ideal_cases():
    rows = []
    for line in CASES.read_text().splitlines():
        if line and not line.startswith("#"):
            u, x2, bits = line.split()
            rows.append((float(u), float(x2), [int(b) for b in bits]))
    assert len(rows) > 30
    return rows


def test_full_scale_definition():
    # DR-10: 400 (8-G)/8 mV, not 400/(8-G).
    assert [fs_mv(g) for g in (0, 4, 7)] == [400.0, 200.0, 50.0]
    for wrong in (-1, 8, 2.5, "3", None, True):
        with pytest.raises(DecodeError):
            fs_mv(wrong)


def test_w_is_the_loop_coefficient():
    # w = a2/(b1 c2) + 1/2 - tau/T for the loop the generator simulates.
    assert float(W) == pytest.approx(A + 0.5 - TAU, abs=1e-12)
    assert K == N * N // 2 == 8192


@pytest.mark.parametrize("u, x2, bits", ideal_cases())
def test_decode_meets_the_loop_identity(u, x2, bits):
    # u K = S2 + w S1 + x2[N]/(b1 c2), up to the last decision's part-period (a tau + tau^2/2)/K.
    result = decode(bits)
    assert abs(u - result.res - x2 / K) <= (A * TAU + TAU * TAU / 2) / K + 1e-9


@pytest.mark.parametrize("u, x2, bits", ideal_cases())
def test_residue_bound(u, x2, bits):
    # Within full scale the dropped residue stays under 0.07% FS (0.063% seen at +-FS). Beyond full
    # scale, up to 0.9 of the DAC level, it stays under 0.15% FS.
    limit = 0.07 if abs(u) <= U_FS + 1e-9 else 0.15
    assert abs(decode(bits).res - u) / U_FS * 100 < limit


def test_known_stream_all_ones_after_preset():
    bits = [0] + [1] * (N - 1)
    s1, s2 = N - 2, sum(N - 1 - k for k in range(1, N)) - (N - 1)
    result = decode(bits)
    assert (result.s1, result.s2) == (s1, s2) == (126, 7874)
    assert result.res == pytest.approx((7874 + 2.375 * 126) / 8192, abs=1e-12)
    # 2 (S2 + w S1) = 16346.5 exactly (S1 = 2 mod 4): the half goes up, where round() gives 16346.
    assert result.res_code == 16347
    assert result.ovr and result.dout == DOUT_MAX


def test_known_stream_all_zeros_clamps_negative():
    result = decode([0] * N)
    assert result.res == pytest.approx((-8128 - 2.375 * 128) / 8192)
    assert result.ovr and result.dout == -DOUT_MAX


def test_sign_and_factor_of_two():
    # A mid-scale input reads with its own sign and size, not doubled or halved.
    rows = {round(u, 4): bits for u, _, bits in ideal_cases()}
    plus, minus = decode(rows[0.4]), decode(rows[-0.4])
    assert plus.res == pytest.approx(0.4, abs=0.001) and minus.res == pytest.approx(-0.4, abs=0.001)
    assert plus.dout == pytest.approx(round(0.5 * DOUT_MAX), abs=2)
    assert not plus.ovr and not minus.ovr


def test_order_of_decisions_matters():
    # A stream read backwards (a swapped edge or order) gives another result: S2 weights the early bits.
    _, _, bits = ideal_cases()[10]
    early = [0, 1, 1] + [0, 1] * 62 + [0]
    late = [0] + [0, 1] * 62 + [1, 1, 0]
    assert decode(early).res > decode(late).res
    assert sum(early) == sum(late)
    assert decode(bits).res != decode([bits[0]] + bits[:0:-1]).res


@pytest.mark.parametrize("bad", [None, [], [0] * (N - 1), [0] * (N + 1), [0, 2] + [0] * (N - 2), [0, "x"] + [0] * (N - 2),
                                 [0, 0.5] + [0] * (N - 2), [1] + [0] * (N - 1)])
def test_missing_or_garbled_bitstream_fails(bad):
    with pytest.raises(DecodeError):
        decode(bad)


def test_negative_half_rounds_up():
    # S1 = -122, S2 = -7378: 2 (S2 + w S1) = -15335.5 exactly, read as -15335 (towards +infinity),
    # not -15336 (half to even or away from zero).
    bits = [0, 1, 1, 1] + [0] * (N - 4)
    result = decode(bits)
    assert (result.s1, result.s2) == (-122, -7378)
    assert result.res_code == -15335


def test_res_code_is_the_stated_integer_rule():
    for _, _, bits in ideal_cases():
        s1, s2 = sums(bits)
        assert decode(bits).res_code == (8 * s2 + 19 * s1 + 2) // 4


def test_dout_rule_known_codes():
    # 10235 / 2^16 = 2047 / (16384 x 0.8): code 8192 (half the DAC level, 62.5% FS) reads 1279.375.
    assert dout_of_code(8192) == (1279, False)
    assert dout_of_code(-8192) == (-1279, False)
    assert dout_of_code(3) == (0, False) and dout_of_code(4) == (1, False)
    assert dout_of_code(-3) == (0, False) and dout_of_code(-4) == (-1, False)
    # At the clamp 13110 reads 2047.44, and 13111 reads 2047.59, so 2048 before the clamp, and OVR.
    assert dout_of_code(13110) == (DOUT_MAX, False) and dout_of_code(13111) == (DOUT_MAX, True)
    assert dout_of_code(-13110) == (-DOUT_MAX, False) and dout_of_code(-13111) == (-DOUT_MAX, True)


@pytest.mark.parametrize("bad", [None, 1.5, "12", True])
def test_garbled_code_fails(bad):
    with pytest.raises(DecodeError):
        dout_of_code(bad)


def test_res_code_fits_16_bits_and_scales():
    result = decode([0] + [1, 0] * 63 + [1])
    assert -(1 << 15) <= result.res_code < (1 << 15)
    assert result.res_code == round(2 * K * result.res)
