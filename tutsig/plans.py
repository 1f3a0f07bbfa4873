"""Frame plans of the converting transistor benches: for each frame its gain range G, its mode (TEST)
and its input as a fraction of the range's full scale about VCM. benches/gen_decks.py writes the decks
from these plans, and tutsig.post reads the frames back in the same order. A plan may start with
settling frames from power-up (SETTLING), which no figure uses; the offset bench, run once for each
mismatch sample at every corner, converts its one frame straight after the power-up reset clocks.
"""

from .decim import DOUT_MAX, N

# Frame timing of the logic (tutsig_ctrl) under the decks' stimulus: CLK rises at 50.5 ns + k 100 ns,
# RST_N is released at 120 ns, and the first frame's count 0 falls on the clock edge at 1150.5 ns.
T_CLK = 100e-9
FRAME_CLOCKS = 132
T_FIRST = 1150.5e-9
T_FRAME = FRAME_CLOCKS * T_CLK

LSB = 1 / DOUT_MAX  # DOUT's step as a fraction of full scale
STEPS = (-1 / 4, 1 / 4)  # the tester's sub-LSB steps about a point, in LSB

NORMAL, TEST = False, True


def _settle(g, mode=NORMAL):
    return [(g, mode, 0.0)]


INL_POINTS = (-1.0, -0.5, 0.0, 0.5, 1.0)

PLANS = {
    # Five points across each range's full scale, at G=0 and G=7 (untrimmed error and INL).
    "ramp": [(0, NORMAL, x) for x in INL_POINTS] + [(7, NORMAL, x) for x in INL_POINTS],
    # One conversion of VCM itself at G=0 (input-referred offset, over mismatch).
    "offset": [(0, NORMAL, 0.0)],
    # The tester's procedure at G=0 and G=7: a test-mode zero, a normal zero (for the bow), and +-75% FS
    # each stepped over two tester voltages half an LSB apart.
    "trim": _settle(0, TEST) + [
        frame for g in (0, 7) for frame in
        [(g, TEST, 0.0), (g, NORMAL, 0.0)]
        + [(g, NORMAL, 0.75 + s * LSB) for s in STEPS] + [(g, NORMAL, -0.75 + s * LSB) for s in STEPS]],
    # Inputs beyond full scale, each followed by a frame in range (clamp, OVR, recovery; and the same
    # input after frames that end in either decision).
    "overrange": [(0, NORMAL, 1.5), (0, NORMAL, 0.375), (0, NORMAL, -1.5), (0, NORMAL, 0.375)],
    # Into and out of test mode: the first frame after each change against the next one.
    "test_switch": _settle(0) + [(0, NORMAL, 0.375)] * 2 + [(0, TEST, 0.375)] * 2 + [(0, NORMAL, 0.375)] * 2,
    # One frame at a mid-scale input for the analog power.
    "power": [(0, NORMAL, 0.375)],
}


# Settling frames: the test-mode zero that opens the trim bench is counted twice by the third point, and
# the first frame after power-up read 0.03% FS (G=0) to 0.12% FS (G=7) off the next ones at ss, so the
# trim bench and the mode-change bench keep one; the others use their first frame.
SETTLING = {name: 1 if name in ("trim", "test_switch") else 0 for name in PLANS}


# Edge at which a bench stops its last frame. The offset bench, 60 runs a CI pass, reads its frame at
# edge 64 with the residue (tutsig.residue): half the run, and a gain error of at most 2 (w - 19/8)/64,
# about 1% of the offset itself, from the nominal loop constants at a corner's own.
CLOCKS = {name: 64 if name == "offset" else N for name in PLANS}
# Such a frame's end state is read 2 ns before that edge and the transient stops 0.5 ns later, short of
# 50 ns past the edge: linearize's 100 ns grid then ends with the frame's last decision.
EARLY_LEAD = 2e-9


def frame_start(index):
    """Time of count 0 (the first conversion clock's edge) of frame `index`, in seconds."""
    return T_FIRST + index * T_FRAME
