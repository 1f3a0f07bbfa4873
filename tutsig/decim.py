"""Incremental decimator of Tutsig (design review DR-6)."""

import dataclasses
import math
from fractions import Fraction

# Summing the continuous-time loop with an NRZ DAC over N decisions y_k in {-1, +1} gives
#
#     u N^2/2 = S2 + w S1 + x2[N]/(b1 c2),  S1 = sum_k y_k,  S2 = sum_k y_k (N-1-k),
#     w = a2/(b1 c2) + 1/2 - tau/T,
#
# with u the input current in units of the DAC current, b1 the first integrator's step per clock for a
# unit input, c2 the second integrator's gain from V1, a2 its DAC2 step, and tau the delay from the
# clock edge to the DAC edge. The decimator drops the bounded residue x2[N]/(b1 c2), so that
# RES = (S2 + w S1) / K with K = N^2/2 = 8192.
N = 128
K = N * N // 2

# a2/(b1 c2) = 8 R C1 R3 / (R4 T) = 6.4 * 3/10 = 1.92 (R = 20 k, C1 = 4 pF, R3 = 3 R, R4 = 10 R,
# T = 100 ns) and tau/T is about 0.045 (4.5 ns), so w = 1.92 + 0.5 - 0.045 = 2.375 = 19/8. This is a
# binary fraction, so 8 (S2 + w S1) = 8 S2 + 19 S1 is an integer.
W = Fraction(19, 8)

# Full scale (DR-10) is 400 (8-G)/8 mV. The input path R1 = (8-G) R makes it 2.5 uA at every G, 80% of
# the DAC current, so u = +-0.8 at +-FS.
U_FS = 0.8

# The first decision of each frame is the quantizer's preset (Q = 0, y = -1). The DAC applies it from
# its release tau after the frame's first edge, so it enters the sums like any other decision.
PRESET = 0

# DOUT is two's complement with +-FS = +-2047. RES_CODE is the 16-bit full-precision result, one code
# being 1/16384 of the DAC level.
DOUT_MAX = 2047
CODE_BITS = 16
DOUT_SCALE = 10235  # DOUT per RES code in 2^-16, 2047 / (16384 x 0.8) exactly
DOUT_SHIFT = 16


class DecodeError(ValueError):
    """A bitstream or record that can't be decoded (missing, garbled or of the wrong length)."""


def fs_mv(g):
    """Full scale of range G in mV, 400 (8-G)/8."""
    g = _range(g)
    return 400.0 * (8 - g) / 8


def fs_v(g):
    return fs_mv(g) / 1000.0


def _range(g):
    if isinstance(g, bool) or not isinstance(g, int) or not 0 <= g <= 7:
        raise DecodeError(f"gain range G must be an integer 0..7, not {g!r}")
    return int(g)


@dataclasses.dataclass(frozen=True)
class Conversion:
    s1: int
    s2: int
    res: float  # (S2 + w S1)/K, in units of the DAC level (u)
    res_code: int  # 16-bit two's complement, 2 (S2 + w S1) rounded half up
    dout: int  # 12-bit two's complement, +-FS = +-2047, clamped
    ovr: bool  # beyond full scale

    @property
    def fraction_fs(self):
        """The result as a fraction of full scale (1.0 at +FS)."""
        return self.res / U_FS

    def volts(self, g):
        """The input the result stands for, in volts from VCM, in range G."""
        return self.fraction_fs * fs_v(g)


def sums(bits, length=N, preset=PRESET):
    """S1 and S2 of `length` decisions Q in {0, 1}, the first being the preset."""
    if bits is None:
        raise DecodeError("no bitstream")
    try:
        bits = [int(bit) if float(bit) == int(bit) else None for bit in bits]
    except (TypeError, ValueError) as error:
        raise DecodeError(f"bitstream is garbled: {error}") from None
    if len(bits) != length:
        raise DecodeError(f"a frame has {length} decisions, this one {len(bits)}")
    if any(bit not in (0, 1) for bit in bits):
        raise DecodeError("bitstream is garbled: a decision is not 0 or 1")
    if bits[0] != preset:
        raise DecodeError(f"the first decision is {bits[0]}, not the preset {preset}: the frame is misaligned")
    y = [2 * bit - 1 for bit in bits]
    return sum(y), sum(value * (length - 1 - k) for k, value in enumerate(y))


def decode(bits, preset=PRESET):
    """Decode one frame of N decisions Q in {0, 1}, the first being the preset."""
    # Both roundings take a half up (towards +infinity) in exact integers, as the RTL decimator does.
    # With m = 8 S2 + 19 S1, RES_CODE = floor((m + 2) / 4) and
    # DOUT = floor((RES_CODE x 10235 + 2^15) / 2^16), clamped to +-2047 with OVR set beyond.
    s1, s2 = sums(bits, N, preset)
    exact = s2 + W * s1
    code = round_half_up(2 * exact)
    if not -(1 << (CODE_BITS - 1)) <= code < (1 << (CODE_BITS - 1)):
        raise DecodeError(f"RES code {code} does not fit {CODE_BITS} bits")
    dout, ovr = dout_of_code(code)
    return Conversion(s1, s2, float(exact / K), code, dout, ovr)


def round_half_up(value):
    """The nearest integer to an exact rational, a half going up (towards +infinity)."""
    return math.floor(Fraction(value) + Fraction(1, 2))


def clamp(wide):
    """DOUT clamped to +-2047, and OVR: whether the unclamped value lies beyond."""
    return max(-DOUT_MAX, min(DOUT_MAX, wide)), abs(wide) > DOUT_MAX


def dout_of_code(code):
    """Untrimmed DOUT and OVR of a RES code (tutsig.trim.trimmed_dout with both words at zero)."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise DecodeError(f"a RES code is an integer, not {code!r}")
    return clamp(round_half_up(Fraction(code * DOUT_SCALE, 1 << DOUT_SHIFT)))
