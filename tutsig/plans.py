"""Frame plans of the converting transistor benches: for each frame its gain range G, its mode (TEST)
and its input as a fraction of the range's full scale about VCM. benches/gen_decks.py writes the decks
from these plans, and tutsig.post reads the frames back in the same order. Every frame is read by a
figure, the first after power-up too: the offset bench, run once for each mismatch sample at every
corner, converts its one frame straight after the power-up reset clocks.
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


INL_POINTS = (-1.0, -0.5, 0.0, 0.5, 1.0)


def _tester_points(g):
    """+-75% FS, each over two tester voltages half an LSB apart."""
    return [(g, NORMAL, 0.75 + s * LSB) for s in STEPS] + [(g, NORMAL, -0.75 + s * LSB) for s in STEPS]


PLANS = {
    # Five points across each range's full scale, at G=0 and G=7 (untrimmed error and INL).
    "ramp": [(0, NORMAL, x) for x in INL_POINTS] + [(7, NORMAL, x) for x in INL_POINTS],
    # One conversion of VCM itself at G=0 (input-referred offset, over mismatch).
    "offset": [(0, NORMAL, 0.0)],
    # The tester's procedure at G=0 and G=7. Each range opens with two test-mode zeros: the tester
    # takes the first (at G=0 the first frame after power-up, at G=7 the first after the change of
    # range), and the second shows how far it is from settled. At G=7 the normal zero is converted
    # twice for the same reason: the first follows the change out of test mode.
    "trim": [(0, TEST, 0.0)] * 2 + [(0, NORMAL, 0.0)] + _tester_points(0)
    + [(7, TEST, 0.0)] * 2 + [(7, NORMAL, 0.0)] * 2 + _tester_points(7),
    # The trim bench's first frames alone, at VCM: power-up, a change of range, a change of mode.
    "first_frames": [(0, TEST, 0.0)] * 2 + [(7, TEST, 0.0)] * 2 + [(7, NORMAL, 0.0)] * 2,
    # One frame at a mid-scale input for the analog power, then inputs beyond full scale, each followed
    # by a frame in range (clamp, OVR, recovery; and the same input after frames that end in either
    # decision). The bad-input frames ride on the power run because it is the one typical-only run
    # that signoff starts early; a run of their own would start after every locked run.
    "power": [(0, NORMAL, 0.375), (0, NORMAL, 1.5), (0, NORMAL, 0.375), (0, NORMAL, -1.5), (0, NORMAL, 0.375)],
}


def first_frames(plan):
    """The plan's first frames after power-up or a change, each followed by a like frame:
    {kind: (first, second)}, kind one of power_up, range_change, test_entry, test_exit."""
    found = {}
    for m, (g, test, x) in enumerate(plan[:-1]):
        if plan[m + 1] != (g, test, x):
            continue
        if m == 0:
            kind = "power_up"
        elif plan[m - 1][0] != g:
            kind = "range_change"
        elif plan[m - 1][1] != test:
            kind = "test_entry" if test else "test_exit"
        else:
            continue
        if kind in found:
            raise ValueError(f"the plan has two {kind} pairs")
        found[kind] = (m, m + 1)
    return found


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
