"""Tester's trim procedure, one range at a time."""

import dataclasses
import statistics

from .decim import CODE_BITS, DOUT_MAX, DOUT_SCALE, DOUT_SHIFT, U_FS, DecodeError, clamp

# Words are in LSB = FS/2047, the DOUT step. The offset word is the zero's reading in 1/16 LSB, and
# the gain word is (gain correction - 1) in units of 2^-14.
OFFSET_STEPS = 16
GAIN_BITS = 14
TRIM_RANGE = 0.20  # each word covers +-20% of full scale
OFFSET_LIMIT = round(TRIM_RANGE * DOUT_MAX * OFFSET_STEPS)  # 6550
GAIN_LIMIT = round(TRIM_RANGE * 2 ** GAIN_BITS)  # 3277


class TrimError(ValueError):
    """The range can't be trimmed, because a point is missing or a word falls outside its +-20% range."""


@dataclasses.dataclass(frozen=True)
class Point:
    """One tester point: readings (RES in u) at tester voltages (fractions of FS from VCM)."""

    # Take each point from the full-precision RES, not the 12-bit word, and average it over tester
    # voltages a fraction of an LSB apart, so that one frame's quantization does not enter whole.
    applied: tuple  # fractions of full scale from VCM (the converter's zero), one per conversion
    res: tuple  # RES of each conversion, in units of the DAC level

    def _check(self):
        if not self.res or len(self.res) != len(self.applied):
            raise TrimError("a tester point needs one reading for each applied voltage, and at least one")

    def error_lsb(self):
        """Mean of reading minus applied voltage, in LSB."""
        self._check()
        return statistics.fmean(lsb(r) - a * DOUT_MAX for r, a in zip(self.res, self.applied))

    def nominal(self):
        self._check()
        return statistics.fmean(self.applied)

    def reading_lsb(self):
        """The point's reading at its mean applied voltage, in LSB."""
        return self.nominal() * DOUT_MAX + self.error_lsb()


def lsb(res):
    """RES (units of the DAC level) in LSB of DOUT."""
    return res / U_FS * DOUT_MAX


@dataclasses.dataclass(frozen=True)
class Trim:
    offset_word: int
    gain_word: int

    @property
    def offset_lsb(self):
        return self.offset_word / OFFSET_STEPS

    @property
    def gain(self):
        return 1 + self.gain_word / 2 ** GAIN_BITS

    def apply(self, reading_lsb):
        """Trimmed result (r - offset) * gain of a reading r in LSB."""
        return (reading_lsb - self.offset_lsb) * self.gain


def compute(zero, plus):
    """Offset and gain words from the zero point (test mode) and the +75% FS point."""
    z = zero.reading_lsb()
    offset_word = round(z * OFFSET_STEPS)
    if abs(offset_word) > OFFSET_LIMIT:
        raise TrimError(f"offset of {z:.1f} LSB is beyond the trim's +-20% of full scale")
    span = plus.reading_lsb() - offset_word / OFFSET_STEPS
    if span <= 0:
        raise TrimError("the +75% point does not read above the zero: no gain can be trimmed")
    correction = plus.nominal() * DOUT_MAX / span
    gain_word = round((correction - 1) * 2 ** GAIN_BITS)
    if abs(gain_word) > GAIN_LIMIT:
        raise TrimError(f"gain correction {correction:.4f} is beyond the trim's +-20%")
    return Trim(offset_word, gain_word)


def trimmed_dout(code, offset_word, gain_word):
    """DOUT and OVR of a RES code trimmed by a range's two words, in the logic's exact integers.

    DOUT = floor(((code x 10235 - offset x 4096) (16384 + gain) + 2^29) / 2^30), clamped to +-2047, so
    a half rounds up as in the untrimmed DOUT."""
    top = 1 << (CODE_BITS - 1)
    for name, value, low, high in (("RES code", code, -top, top - 1), ("offset word", offset_word, -OFFSET_LIMIT, OFFSET_LIMIT),
                                   ("gain word", gain_word, -GAIN_LIMIT, GAIN_LIMIT)):
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise TrimError(f"{name} {value!r} is not an integer within {low}..{high}")
    offset = offset_word * (1 << DOUT_SHIFT) // OFFSET_STEPS  # in 2^-16 LSB, exactly
    total = DOUT_SHIFT + GAIN_BITS
    product = (code * DOUT_SCALE - offset) * ((1 << GAIN_BITS) + gain_word)
    return clamp((product + (1 << (total - 1))) >> total)


def third_point_error_pct(trim, minus):
    """The trimmed -75% point's error, in % of full scale."""
    return (trim.apply(minus.reading_lsb()) - minus.nominal() * DOUT_MAX) / DOUT_MAX * 100


def bow_pct(zero_or_mid, plus, minus):
    """Even-order bow, (e(+) + e(-) - 2 e(0))/2, in % FS, from untrimmed errors at three points."""
    errors = [point.error_lsb() for point in (plus, minus, zero_or_mid)]
    return (errors[0] + errors[1] - 2 * errors[2]) / 2 / DOUT_MAX * 100


def procedure(zero, plus, minus):
    """(trim, third-point error in % FS) of one range (DR-5, DR-8).

    The zero is converted in test mode (Stest open, the ladder top tied to VCM), the words are
    computed from it and the +75% FS point, and the -75% FS point checks the trimmed result."""
    for name, point in (("zero", zero), ("+75%", plus), ("-75%", minus)):
        if point is None:
            raise TrimError(f"the {name} point is missing")
    trim = compute(zero, plus)
    return trim, third_point_error_pct(trim, minus)


__all__ = ["DecodeError", "Point", "Trim", "TrimError", "bow_pct", "compute", "lsb", "procedure", "third_point_error_pct",
           "trimmed_dout"]
