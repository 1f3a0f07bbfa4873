"""Residue correction with the corner's own loop constants."""

import dataclasses
import math
from fractions import Fraction

from .decim import N, U_FS, W, DecodeError, sums

MIN_CLOCKS = 16  # the shortest read that the correction takes


class ResidueError(DecodeError):
    """A residue correction that can't be made (a missing, garbled or out-of-range input)."""


def _finite(name, value, positive=False):
    if value is None or isinstance(value, bool):
        raise ResidueError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ResidueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ResidueError(f"{name} is not finite")
    if positive and value <= 0:
        raise ResidueError(f"{name} must be positive, not {value:g}")
    return value


@dataclasses.dataclass(frozen=True)
class Constants:
    """The loop's constants at one corner, as measured on the netlist under test."""

    # Time is in clock periods T, the input u and the DAC levels in units of the DAC1 current, and the
    # integrator states x1, x2 in units of b1 and b1 c2.
    r2c1: float  # s
    r3c2: float  # s
    r3_r4: float  # R3/R4
    tau: float  # clock edge to DAC edge, s
    period: float = 100e-9  # s

    def __post_init__(self):
        for name in ("r2c1", "r3c2", "r3_r4", "tau", "period"):
            _finite(name, getattr(self, name), positive=True)
        if not self.tau < 0.5 * self.period:
            raise ResidueError(f"tau of {self.tau * 1e9:.2f} ns is not inside the first half clock")

    @property
    def a(self):
        """a = a2/(b1 c2) = R2 C1 R3 / (R4 T)."""
        return self.r2c1 * self.r3_r4 / self.period

    @property
    def tau_t(self):
        return self.tau / self.period

    @property
    def w(self):
        return self.a + 0.5 - self.tau_t

    def b1(self, span):
        """Integrator 1's step a clock for a unit input, Vd T / (R2 C1) in V, Vd = (VREFP - VREFN)/2."""
        return _finite("reference span", span, positive=True) / 2 * self.period / self.r2c1

    def b1c2(self, span):
        """x2's scale b1 c2 = Vd T^2 / (R2 C1 R3 C2), in V."""
        return self.b1(span) * self.period / self.r3c2


NOMINAL = Constants(r2c1=160e3 * 4e-12, r3c2=60e3 * 4e-12, r3_r4=0.3, tau=4.5e-9)


@dataclasses.dataclass(frozen=True)
class EndState:
    """V1 and V2 of a frame just before edge 0 (the reset levels) and a lead before edge N, in V."""

    v1_start: float
    v2_start: float
    v1_end: float
    v2_end: float
    span: float  # VREFP - VREFN over the frame
    lead: float = 0.2e-9  # s before edge N

    def __post_init__(self):
        for name in ("v1_start", "v2_start", "v1_end", "v2_end"):
            _finite(name, getattr(self, name))
        _finite("reference span", self.span, positive=True)
        if _finite("lead", self.lead) < 0:
            raise ResidueError("the end state is read after edge N")


@dataclasses.dataclass(frozen=True)
class Corrected:
    raw: float  # (S2 + 19/8 S1)/K, the decimator's result, units of the DAC level
    corrected: float  # the identity's u
    x1: float  # end state, units of b1
    x2: float  # at edge N, units of b1 c2

    @property
    def raw_pct(self):
        return self.raw / U_FS * 100

    @property
    def corrected_pct(self):
        """The corrected estimate in % of full scale."""
        return self.corrected / U_FS * 100


def _sums(bits):
    """S1, S2 and K = n^2/2 of the n decisions of a frame, whole (n = N) or read to edge n."""
    n = len(bits)
    if not MIN_CLOCKS <= n <= N:
        raise ResidueError(f"a frame read to edge n has {MIN_CLOCKS} to {N} decisions, this one {n}")
    try:
        s1, s2 = sums(bits, n)
    except DecodeError as error:
        raise ResidueError(str(error)) from None
    return s1, s2, Fraction(n * n, 2)


def estimate(bits, x1_lead, x2_lead, a, tau_t, lead_t=0.0):
    """The identity's u from the n decisions Q (first the preset) and the normalised states x1, x2
    read lead_t clock periods before edge n, for a loop of constants a and tau_t. A whole frame has
    n = N, and a frame read only to edge n (MIN_CLOCKS <= n < N) gives the same u with its own K."""
    if bits is None:
        raise ResidueError("no bitstream")
    s1, s2, k = _sums(bits)
    x1_lead, x2_lead = _finite("x1", x1_lead), _finite("x2", x2_lead)
    a, tau_t, lead_t = _finite("a", a, positive=True), _finite("tau/T", tau_t, positive=True), _finite("lead", lead_t)
    if not 0 <= lead_t < 1 - tau_t:
        raise ResidueError(f"a lead of {lead_t:g} T does not fall inside the last decision")

    # Step x2 over the lead L to edge N with the last decision held. The lead is there because amp2
    # and C1 go into reset from edge N. The term (L^2/2)(u - y_{N-1}) is below 1e-6 of the DAC level at
    # L = 0.002 T and is left out.
    last = 2 * int(bits[-1]) - 1
    x2 = x2_lead + lead_t * x1_lead - a * lead_t * last

    # The loop dx1/dt = u - d, dx2/dt = x1 - a d, with y_k driving both DACs from k + tau to k + 1 + tau
    # and the DACs parked over [0, tau), integrates twice over [0, N] from x1 = x2 = 0, the last decision
    # acting only over [N - 1 + tau, N], to
    #
    #     integral of d   = S1 - tau y_{N-1},
    #     integral of x1  = u N^2/2 - S2 - (1/2 - tau) S1 - (tau^2/2) y_{N-1},
    #     x2(N)           = integral of x1 - a (S1 - tau y_{N-1}),
    #
    # so that, exactly, u N^2/2 = S2 + w S1 + x2(N) + tau (tau/2 - a) y_{N-1} with w = a + 1/2 - tau.
    # The decimator keeps the first two terms with the nominal w = 19/8, and this estimate keeps all four
    # with the corner's a and tau.
    w = a + 0.5 - tau_t
    u = (s2 + w * s1 + x2 + tau_t * (tau_t / 2 - a) * last) / k
    return Corrected(float((s2 + W * s1) / k), u, x1_lead, x2)


def correct(bits, state, constants):
    """The corrected estimate of one frame from its decisions, its end state (volts) and the corner's
    constants."""
    if not isinstance(state, EndState):
        raise ResidueError("no end state for the frame")
    if not isinstance(constants, Constants):
        raise ResidueError("no loop constants for the corner")
    # Both integrators invert, and both DACs push the inverted state back against y, so that
    # x1 = -(V1 - V1(0)) / b1 and x2 = +(V2 - V2(0)) / (b1 c2). The quantizer decides y = +1 for x2 above 0.
    x1 = -(state.v1_end - state.v1_start) / constants.b1(state.span)
    x2 = (state.v2_end - state.v2_start) / constants.b1c2(state.span)
    return estimate(bits, x1, x2, constants.a, constants.tau_t, state.lead / constants.period)


def read_ends(path, count):
    """The end states of `count` frames from a deck's ends.txt ('name = value' lines)."""
    try:
        text = open(path).read()
    except OSError:
        raise ResidueError(f"no end-state file {path}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise ResidueError(f"{path}:{number}: not a 'name = value' line")
        values[name.strip().lower()] = _finite(name.strip(), value.strip())
    try:
        span = values["vref_span"]
        return [EndState(values[f"v1_start_{m}"], values[f"v2_start_{m}"], values[f"v1_end_{m}"], values[f"v2_end_{m}"], span)
                for m in range(count)]
    except KeyError as missing:
        raise ResidueError(f"{path} lacks {missing.args[0]}") from None


__all__ = ["Constants", "Corrected", "EndState", "NOMINAL", "ResidueError", "correct", "estimate", "read_ends", "N"]
