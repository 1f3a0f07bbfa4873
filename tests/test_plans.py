"""The converting decks are what their generator writes from the plans, and every plan's frames go
through its bench's post-processing."""

import importlib.util
from pathlib import Path

import pytest

from tutsig import frames as framing
from tutsig import post
from tutsig.plans import PLANS, SETTLING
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


@pytest.mark.parametrize("name", sorted(set(PLANS) - {"power"}))
def test_plan_goes_through_post(tmp_path, name):
    # Each frame's bits are the ideal loop's for its input (clamped inside the loop's range).
    plan = [(g, test, 0.0 if test else x, ideal_bits(max(-0.9, min(0.9, 0.8 * (0.0 if test else x)))))
            for g, test, x in PLANS[name]]
    found = framing.split(framing.read(record(tmp_path / "r.txt", plan)), VDD)
    assert len(found) == len(PLANS[name]) and SETTLING[name] in (0, 1)
    # The ideal frames' own results stand for the residue-corrected estimates.
    figures = post.BENCHES[name](found, [frame.conversion().res for frame in found])
    assert figures and all(value == value for value in figures.values())


def test_trim_bow_needs_corrected_estimates(tmp_path):
    plan = [(g, test, 0.0 if test else x, ideal_bits(0.8 * (0.0 if test else x))) for g, test, x in PLANS["trim"]]
    found = framing.split(framing.read(record(tmp_path / "r.txt", plan)), VDD)
    with pytest.raises(framing.DecodeError):
        post.BENCHES["trim"](found)
    with pytest.raises(framing.DecodeError):
        post.BENCHES["trim"](found, [0.0] * (len(found) - 1))


def test_post_without_end_states_fails(tmp_path, monkeypatch):
    # A converting record whose folder holds no ends.txt (nor a run deck): the post must fail.
    plan = [(g, test, 0.0 if test else x, ideal_bits(0.8 * (0.0 if test else x))) for g, test, x in PLANS["trim"]]
    path = record(tmp_path / "frames.txt", plan)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["trim", str(path)]) == 1
    (tmp_path / "ends.txt").write_text("vref_span = 1.0\n" + "".join(
        f"v1_start_{m} = 0.9\nv2_start_{m} = 0.7\nv1_end_{m} = 0.9\nv2_end_{m} = 0.7\n" for m in range(len(plan))))
    assert post.main(["trim", str(path)]) == 1  # no run.sp: the constants can't be measured


@pytest.mark.parametrize("name", sorted(PLANS))
def test_deck_reads_each_frames_end_state(name):
    # V1 and V2 0.2 ns before edge 0 and edge 128 of every frame, and all of them printed to ends.txt.
    from tutsig.plans import T_CLK, frame_start

    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for m in range(len(PLANS[name])):
        for node in ("v1", "v2"):
            start = f"meas tran {node}_start_{m} find v(xtop.{node}) at={(frame_start(m) - 0.2e-9) * 1e9:.4f}n"
            end = f"meas tran {node}_end_{m} find v(xtop.{node}) at={(frame_start(m) + 128 * T_CLK - 0.2e-9) * 1e9:.4f}n"
            assert start in text and end in text
    printed = next(line for line in text.splitlines() if line.startswith("print vref_span"))
    assert printed.endswith("> ends.txt") and len(printed.split()) == 2 + 4 * len(PLANS[name]) + 2
    assert text.index("> ends.txt") < text.index("\nlinearize")
