"""Frame plans of the converting benches."""

from .decim import DOUT_MAX, N

# Frame timing of tutsig_ctrl under the decks' stimulus. CLK rises at 50.5 ns + k 100 ns and RST_N is
# released at 120 ns, so the first frame's count 0 falls on the clock edge at 1150.5 ns.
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


# Each frame is (G, TEST, input as a fraction of FS(G) about VCM). benches/gen_decks.py writes the
# decks from these plans and tutsig.post reads the frames back in the same order, so every frame is
# read by a figure, the first after power-up too.
PLANS = {
    # Five points across each range's full scale, at G=0 and G=7 (untrimmed error and INL).
    "ramp": [(0, NORMAL, x) for x in INL_POINTS] + [(7, NORMAL, x) for x in INL_POINTS],
    # One conversion of VCM itself at G=0 (input-referred offset, over mismatch). The bench runs once
    # for each mismatch sample at every corner and converts this frame straight after the power-up
    # reset clocks.
    "offset": [(0, NORMAL, 0.0)],
    # The tester's procedure, one bench a range. Each range opens with two test-mode zeros: the tester
    # takes the first, and the second shows how far it is from settled. At G=0 the first is the first
    # frame after power-up.
    "trim_g0": [(0, TEST, 0.0)] * 2 + [(0, NORMAL, 0.0)] + _tester_points(0),
    # At G=7 the first zero follows a change of range, from the last frame of the G=0 procedure. The
    # normal zero is converted twice for the same reason: the first follows the change out of test mode.
    "trim_g7": _tester_points(0)[-1:] + [(7, TEST, 0.0)] * 2 + [(7, NORMAL, 0.0)] * 2 + _tester_points(7),
    # The trim benches' first frames alone, at VCM: power-up, a change of range, a change of mode.
    "first_frames": [(0, TEST, 0.0)] * 2 + [(7, TEST, 0.0)] * 2 + [(7, NORMAL, 0.0)] * 2,
    # One frame at a mid-scale input for the analog power, then inputs beyond full scale, each followed
    # by a frame in range (clamp, OVR and recovery, and the same input after frames that end in either
    # decision). The bad-input frames ride on the power run because it is the one typical-only run
    # that signoff starts early. A run of their own would start after every locked run.
    "power": [(0, NORMAL, 0.375), (0, NORMAL, 1.5), (0, NORMAL, 0.375), (0, NORMAL, -1.5), (0, NORMAL, 0.375)],
}


def first_frames(plan):
    """{kind: (first, second)} of the frames after power-up or a change that a like frame follows.

    kind is power_up, range_change, test_entry or test_exit. Two pairs of one kind raise ValueError."""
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


# Edge at which each bench stops its last frame. The offset bench (60 runs a CI pass) reads its frame
# at edge 64 with the residue (tutsig.residue), which halves the run. The nominal loop constants then
# leave a gain error of at most 2 (w - 19/8)/64 at a corner's own, about 1% of the offset itself.
CLOCKS = {name: 64 if name == "offset" else N for name in PLANS}
# Read such a frame's end state 2 ns before that edge and stop the transient 0.5 ns later, short of
# 50 ns past the edge, so that linearize's 100 ns grid ends with the frame's last decision.
EARLY_LEAD = 2e-9


def frame_start(index):
    """Time of count 0 (the first conversion clock's edge) of frame `index`, in seconds."""
    return T_FIRST + index * T_FRAME
