"""Trim procedure tests (design review DR-8)."""

import pytest

from tutsig import trim
from tutsig.decim import DOUT_MAX, U_FS, dout_of_code


def converter(offset, gain, bow, step=0.0):
    """Reading (RES, units of the DAC level) of an input x (fraction of FS): offset + gain x + bow x^2,
    quantized to `step` LSB where step > 0."""

    def read(x):
        lsb = (offset + gain * x + bow * x * x) * DOUT_MAX
        if step:
            lsb = round(lsb / step) * step
        return lsb / DOUT_MAX * U_FS

    return read


def points(read, steps=(0.0,)):
    lsb = 1 / DOUT_MAX
    zero = trim.Point((0.0,), (read(0.0),))
    plus = trim.Point(tuple(0.75 + s * lsb for s in steps), tuple(read(0.75 + s * lsb) for s in steps))
    minus = trim.Point(tuple(-0.75 + s * lsb for s in steps), tuple(read(-0.75 + s * lsb) for s in steps))
    return zero, plus, minus


def test_offset_and_gain_alone_trim_to_zero():
    _, error = trim.procedure(*points(converter(0.01, 1.05, 0.0)))
    # % FS: word resolution only (half of 1/16 LSB of offset, counted twice, and the gain word's 2^-14)
    assert abs(error) < 0.004


def test_known_bow_counts_twice():
    # Third-point error of an even-order bow c x^2: trimmed at 0 and +0.75, read at -0.75, the error is
    # about 2 c (0.75)^2 = 1.125 c of full scale.
    c = 0.002
    words, error = trim.procedure(*points(converter(0.0, 1.0, c)))
    exact = (0.75 * (-0.75 + 0.5625 * c) / (0.75 + 0.5625 * c) + 0.75) * 100
    assert error == pytest.approx(exact, abs=0.005)
    assert error == pytest.approx(1.125 * c * 100, rel=0.01)
    assert trim.bow_pct(*points(converter(0.0, 1.0, c))) == pytest.approx(c * 0.5625 * 100, rel=1e-6)


def test_bow_sign_follows_the_curve():
    up, down = (trim.procedure(*points(converter(0.0, 1.0, s * 0.002)))[1] for s in (1, -1))
    assert up > 0 > down


def test_sub_lsb_steps_average_quantization():
    # Quantized to 1 LSB, one tester voltage can be half an LSB off, and averaging over steps a quarter
    # LSB apart brings the point within a few hundredths of an LSB. The zero, converted in test mode,
    # can't be stepped. Here it lies on a code, so only the stepped points' quantization is seen.
    read = converter(1 / DOUT_MAX, 1.0007, 0.0, step=1.0)
    _, single = trim.procedure(*points(read, steps=(0.4,)))
    _, averaged = trim.procedure(*points(read, steps=(-0.375, -0.125, 0.125, 0.375)))
    assert abs(averaged) < 0.003
    assert abs(averaged) < abs(single)


@pytest.mark.parametrize("offset, gain", [(0.25, 1.0), (-0.25, 1.0), (0.0, 1.3), (0.0, 0.75)])
def test_out_of_range_trim_fails(offset, gain):
    with pytest.raises(trim.TrimError):
        trim.procedure(*points(converter(offset, gain, 0.0)))


def test_words_within_range_both_signs():
    for sign in (1, -1):
        words, _ = trim.procedure(*points(converter(sign * 0.15, 1 + sign * 0.15, 0.0)))
        assert sign * words.offset_word > 0
        assert -sign * words.gain_word > 0


def test_missing_point_fails():
    zero, plus, minus = points(converter(0.0, 1.0, 0.0))
    for args in ((None, plus, minus), (zero, None, minus), (zero, plus, None)):
        with pytest.raises(trim.TrimError):
            trim.procedure(*args)
    with pytest.raises(trim.TrimError):
        trim.procedure(trim.Point((), ()), plus, minus)
    with pytest.raises(trim.TrimError):
        trim.procedure(zero, trim.Point((0.75, 0.76), (0.6,)), minus)


def test_trimmed_dout_known_answer():
    # Code 8192 reads 1279.375 LSB, so less 10 LSB (160 sixteenths) and times 1 + 1638/16384 it is
    # 1269.375 x 1.0999756 = 1396.28.
    assert trim.trimmed_dout(8192, 160, 1638) == (1396, False)
    assert trim.trimmed_dout(-8192, -160, 1638) == (-1396, False)
    # Each word's sign: a positive offset lowers the reading, a positive gain word enlarges it.
    assert trim.trimmed_dout(8192, 160, 0) == (1269, False)
    assert trim.trimmed_dout(8192, -160, 0) == (1289, False)
    assert trim.trimmed_dout(8192, 0, -1638) == (1151, False)


def test_trimmed_dout_with_zero_words_is_the_untrimmed_rule():
    for code in list(range(-13200, 13201, 37)) + [-13111, -13110, 13110, 13111, -(1 << 15), (1 << 15) - 1]:
        assert trim.trimmed_dout(code, 0, 0) == dout_of_code(code)


def test_trimmed_dout_halves_go_up():
    # Code 4096 less 3/16 LSB is 639.5 LSB exactly: read as 640, and -639.5 as -639.
    assert trim.trimmed_dout(4096, 3, 0) == (640, False)
    assert trim.trimmed_dout(-4096, -3, 0) == (-639, False)


def test_trimmed_dout_follows_the_float_trim():
    for code, offset, gain in ((5000, 1234, -2000), (-9000, -6550, 3277), (12000, 6550, -3277), (-300, 17, 5)):
        wide = trim.Trim(offset, gain).apply(code * 2047 / (16384 * 0.8))
        assert trim.trimmed_dout(code, offset, gain)[0] == pytest.approx(wide, abs=0.5)


def test_trimmed_dout_clamps_with_ovr():
    # 13000 reads 2030.2, and a -10% offset lifts it over full scale, as does a +10% gain.
    assert trim.trimmed_dout(13000, 0, 0) == (2030, False)
    assert trim.trimmed_dout(13000, -3275, 0) == (DOUT_MAX, True)
    assert trim.trimmed_dout(-13000, 0, 1638) == (-DOUT_MAX, True)
    assert trim.trimmed_dout(-13000, 3275, 0) == (-DOUT_MAX, True)


@pytest.mark.parametrize("code, offset, gain", [(None, 0, 0), (1.5, 0, 0), (1 << 15, 0, 0), (0, 6551, 0), (0, -6551, 0),
                                                (0, 0, 3278), (0, 0, -3278), (0, "1", 0), (0, 0, None), (True, 0, 0)])
def test_trimmed_dout_bad_input_fails(code, offset, gain):
    with pytest.raises(trim.TrimError):
        trim.trimmed_dout(code, offset, gain)


def test_word_limits():
    assert (trim.OFFSET_LIMIT, trim.GAIN_LIMIT) == (6550, 3277)
