"""Converting deck and plan tests."""

import importlib.util
from pathlib import Path

import pytest

from tutsig import frames as framing
from tutsig import post
from tutsig.decim import DOUT_MAX, U_FS
from tutsig.plans import PLANS, first_frames
from test_frames import VDD, ideal_bits, record

ROOT = Path(__file__).resolve().parents[1]


def _generator():
    spec = importlib.util.spec_from_file_location("gen_decks", ROOT / "benches" / "gen_decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", sorted(PLANS))
def test_committed_deck_is_generated(name):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == _generator().deck(name)


@pytest.mark.parametrize("name", sorted(PLANS))
def test_plan_goes_through_post(tmp_path, name):
    # Each frame's bits are the ideal loop's for its input (clamped inside the loop's range). A bench
    # that reads its last frame early gets the first decisions of it.
    from tutsig.plans import CLOCKS

    plan = [(g, test, 0.0 if test else x, ideal_bits(max(-0.9, min(0.9, 0.8 * (0.0 if test else x)))))
            for g, test, x in PLANS[name]]
    early = CLOCKS[name] < 128
    if early:
        g, test, x, bits = plan[-1]
        plan[-1] = (g, test, x, bits[:CLOCKS[name]])
    found = framing.split(framing.read(record(tmp_path / "r.txt", plan, tail=not early)), VDD, CLOCKS[name])
    assert len(found) == len(PLANS[name])
    # The inputs stand for the residue-corrected estimates.
    figures = post.BENCHES[name](found, [0.8 * frame.applied for frame in found])
    assert figures and all(value == value for value in figures.values())


@pytest.mark.parametrize("name", ["trim_g0", "trim_g7"])
def test_trim_bow_needs_corrected_estimates(tmp_path, name):
    plan = [(g, test, 0.0 if test else x, ideal_bits(0.8 * (0.0 if test else x))) for g, test, x in PLANS[name]]
    found = framing.split(framing.read(record(tmp_path / "r.txt", plan)), VDD)
    with pytest.raises(framing.DecodeError):
        post.BENCHES[name](found)
    with pytest.raises(framing.DecodeError):
        post.BENCHES[name](found, [0.0] * (len(found) - 1))


@pytest.mark.parametrize("name", ["trim_g0", "trim_g7"])
def test_trim_figures_of_each_range(tmp_path, name):
    # Each range's bench gives its own third point, bow and VCM deviations, and the first frames of its
    # own changes: power-up at G=0, the change of range and the change out of test mode at G=7.
    plan = [(g, test, 0.0 if test else x, ideal_bits(0.8 * (0.0 if test else x))) for g, test, x in PLANS[name]]
    found = framing.split(framing.read(record(tmp_path / "r.txt", plan)), VDD)
    # Move each first frame's estimate by its own known step below the frame after it
    steps = {"power_up_lsb": 0.3, "range_change_lsb": 0.3, "test_exit_lsb": 0.1}
    estimates = [0.8 * frame.applied for frame in found]
    for kind, (first, _) in first_frames(PLANS[name]).items():
        estimates[first] -= steps[f"{kind}_lsb"] * U_FS / DOUT_MAX
    figures = post.BENCHES[name](found, estimates)
    expected = {"trim_g0": {"power_up_lsb"}, "trim_g7": {"range_change_lsb", "test_exit_lsb"}}[name]
    assert set(figures) == {"err_pct", "bow_pct", "vcm_dev_uv", "vcm_dev_test_uv"} | expected
    assert all(figures[key] == pytest.approx(steps[key]) for key in expected)
    assert figures["bow_pct"] == pytest.approx(0.0, abs=1e-9)
    assert abs(figures["err_pct"]) < 0.2


def test_trim_g7_opens_with_a_g0_frame():
    # The G=7 zero that the tester takes follows a change of range, from the last G=0 frame of the
    # tester's procedure, as it does when the tester trims G=0 first.
    assert PLANS["trim_g7"][0] == PLANS["trim_g0"][-1]
    assert [frame[0] for frame in PLANS["trim_g7"][1:]] == [7] * (len(PLANS["trim_g7"]) - 1)


def test_post_without_end_states_fails(tmp_path, monkeypatch):
    # A converting record whose folder holds no ends.txt (nor a run deck): the post must fail.
    plan = [(g, test, 0.0 if test else x, ideal_bits(0.8 * (0.0 if test else x))) for g, test, x in PLANS["trim_g0"]]
    path = record(tmp_path / "frames.txt", plan)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["trim_g0", str(path)]) == 1
    (tmp_path / "ends.txt").write_text("vref_span = 1.0\n" + "".join(
        f"v1_start_{m} = 0.9\nv2_start_{m} = 0.7\nv1_end_{m} = 0.9\nv2_end_{m} = 0.7\n" for m in range(len(plan))))
    assert post.main(["trim_g0", str(path)]) == 1  # no run.sp: the constants can't be measured


@pytest.mark.parametrize("name", sorted(PLANS))
def test_deck_reads_each_frames_end_state(name):
    # V1 and V2 0.2 ns before edge 0 and edge 128 of every frame (of the last, the edge that the bench
    # reads it to), and all of them printed to ends.txt.
    from tutsig.plans import CLOCKS, EARLY_LEAD, T_CLK, frame_start

    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for m in range(len(PLANS[name])):
        early = m == len(PLANS[name]) - 1 and CLOCKS[name] < 128
        read = frame_start(m) + (CLOCKS[name] * T_CLK - EARLY_LEAD if early else 128 * T_CLK - 0.2e-9)
        for node in ("v1", "v2"):
            start = f"meas tran {node}_start_{m} find v(xtop.{node}) at={(frame_start(m) - 0.2e-9) * 1e9:.4f}n"
            end = f"meas tran {node}_end_{m} find v(xtop.{node}) at={read * 1e9:.4f}n"
            assert start in text and end in text
    printed = next(line for line in text.splitlines() if line.startswith("print vref_span"))
    assert printed.endswith("> ends.txt") and len(printed.split()) == 2 + 4 * len(PLANS[name]) + 2
    assert text.index("> ends.txt") < text.index("\nlinearize")


def test_offset_deck_stops_after_edge_64():
    # The transient ends after the end state is read and before edge 64 + 50 ns, so that the last
    # sample of linearize's grid (ngspice takes (stop - start)/step + 1.5 points, rounded down) is
    # decision 63.
    from tutsig.plans import CLOCKS, EARLY_LEAD, T_CLK, frame_start

    assert CLOCKS["offset"] == 64 and all(CLOCKS[name] == 128 for name in PLANS if name != "offset")
    text = (ROOT / "benches" / "offset.sp").read_text()
    read = frame_start(0) + 64 * T_CLK - EARLY_LEAD
    stop = read + 0.5e-9
    assert f".tran 100n {stop * 1e6:.4f}u 0 20n" in text and f"at={read * 1e9:.4f}n" in text
    samples = int(stop / T_CLK + 1.5)
    assert (samples - 1) * T_CLK == pytest.approx(frame_start(0) + 63 * T_CLK + 49.5e-9)
