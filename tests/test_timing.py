"""Run time tests."""

import os

import pytest

from tutsig import timing
from tutsig.plans import T_FRAME

MODULATOR = "Tutsig bench\nxtop vdda 0 vin vcm tutsig\n.tran 100n {stop} 0 20n\n.end\n"


def _run(root, config, bench, corner, text, seconds):
    folder = root / config / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.sp", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))


def test_frames_of_a_modulator_deck():
    print("checking frame counts of decks")
    assert timing.frames(MODULATOR.format(stop="26.4u")) == pytest.approx(26.4e-6 / T_FRAME)
    assert timing.frames(MODULATOR.format(stop="26400n")) == pytest.approx(2.0)
    assert timing.frames("Block bench\nxq vdda 0 quantizer\n.tran 1n 5u\n") == 0.0
    with pytest.raises(ValueError):
        timing.frames(MODULATOR.format(stop="soon"))


def test_collect_sums_by_bench(tmp_path):
    print("summing two runs of one bench and one of another")
    _run(tmp_path, "tutsig", "trim", "tt", MODULATOR.format(stop="13.2u"), 120)
    _run(tmp_path, "tutsig", "trim", "ss", MODULATOR.format(stop="26.4u"), 300)
    _run(tmp_path, "tutsig", "quant", "tt", "Quantizer\nxq a b quantizer\n.tran 1n 2u\n", 30)
    totals = timing.collect(tmp_path)
    runs, count, seconds, longest = totals[("tutsig", "trim")]
    assert (runs, seconds, longest) == (2, 420, 300) and count == pytest.approx(3.0)
    assert totals[("tutsig", "quant")][:3] == [1, 0.0, 30]


def test_unfinished_run_fails(tmp_path):
    print("a run folder with no log")
    _run(tmp_path, "tutsig", "ramp", "tt", MODULATOR.format(stop="13.2u"), 60)
    (tmp_path / "tutsig/spec/ramp/tt/run.log").unlink()
    with pytest.raises(SystemExit):
        timing.collect(tmp_path)
    with pytest.raises(SystemExit):
        timing.collect(tmp_path / "none")


def test_post_and_command_runs_count(tmp_path):
    print("a run with a post script, and a command bench")
    _run(tmp_path, "tutsig", "ramp", "tt", MODULATOR.format(stop="13.2u"), 100)
    post = tmp_path / "tutsig/spec/ramp/tt/post.log"
    post.write_text("agree_pct = 0.02\n")
    os.utime(post, (1160, 1160))
    folder = tmp_path / "tutsig/spec/model/ss"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m tutsig.model_bench\n")
    (folder / "command.log").write_text("sndr_db = 77\n")
    os.utime(folder / "command.log.cmd", (2000, 2000))
    os.utime(folder / "command.log", (2180, 2180))
    totals = timing.collect(tmp_path)
    assert totals[("tutsig", "ramp")][2] == 160
    assert totals[("tutsig", "model")][:3] == [1, 0.0, 180]
    (folder / "command.log").unlink()
    with pytest.raises(SystemExit):
        timing.collect(tmp_path)


def test_replay_fills_the_cores_in_start_order(tmp_path):
    print("replaying five runs on two cores, as recorded and three times slower")
    for k, seconds in enumerate((10, 40, 30, 50, 100)):
        _run(tmp_path, "tutsig", f"bench{k}", "tt", "Block\n.tran 1n 1u\n", seconds)
        for name in ("run.sp", "run.log"):
            path = tmp_path / f"tutsig/spec/bench{k}/tt/{name}"
            os.utime(path, (path.stat().st_mtime + k, path.stat().st_mtime + k))
    _run(tmp_path, "afe_core", "dc_gain", "tt", "Block\n.tran 1n 1u\n", 20)
    # One core runs 10, 30 and 50, the other 40 and then 100 from 40 s: 140 s. Longest first would
    # give 120 s.
    assert timing.replay(tmp_path, 1.0, workers=2) == {"tutsig": 140, "afe_core": 20}
    assert timing.replay(tmp_path, 3.0, workers=2)["tutsig"] == pytest.approx(420)
    assert timing.replay(tmp_path, 1.0, workers=1)["tutsig"] == 230
    with pytest.raises(SystemExit):
        timing.replay(tmp_path / "none", 1.0)
