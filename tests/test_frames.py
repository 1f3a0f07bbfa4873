"""Frame and bench figure tests."""

import pytest

import gen_idealloop
from tutsig import frames as framing
from tutsig import post, residue
from tutsig.decim import DecodeError, N, fs_v
from test_decim import ideal_cases

VDD = 1.8
VCM = 0.9


def ideal_bits(u):
    """The ideal loop's bits nearest to input u (units of the DAC level)."""
    return min(ideal_cases(), key=lambda row: abs(row[0] - u))[2]


def record(path, plan, reset=4, vdd=VDD, tail=True):
    """Write a wrdata-style record: for each (g, test, applied fraction of FS, bits) one frame of N
    samples with RSTI low after `reset` samples with RSTI high; then, unless the record stops inside
    its last frame (tail False), `reset` more."""
    names = ["time", "v(q)", "v(rsti)", "v(tsel)"] + [f"v(gsel{k})" for k in range(8)] + ["v(vin_src)", "v(vcm_src)", "v(vcm)"]
    rows, t = [], 0.0

    def sample(q, rsti, g, test, vin):
        nonlocal t
        rows.append([t, q * vdd, rsti * vdd, test * vdd] + [vdd * (k == g) for k in range(8)] + [vin, VCM, VCM + 1e-6])
        t += 100e-9

    for g, test, applied, bits in plan:
        vin = VCM + applied * fs_v(g)
        for _ in range(reset):
            sample(0, 1, g, test, vin)
        for bit in bits:
            sample(bit, 0, g, test, vin)
    for _ in range(reset if tail else 0):
        sample(0, 1, plan[-1][0], plan[-1][1], VCM)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows) + "\n")
    return path


def offset_ends(x1, x2, span=1.0):
    """ends.txt of a frame read to its edge 64 with normalised end states x1, x2 (nominal loop)."""
    v1, v2 = 0.903, 0.712
    b1, b1c2 = residue.NOMINAL.b1(span), residue.NOMINAL.b1c2(span)
    return (f"vref_span = {span}\nv1_start_0 = {v1}\nv2_start_0 = {v2}\n"
            f"v1_end_0 = {v1 - b1 * x1:.12f}\nv2_end_0 = {v2 + b1c2 * x2:.12f}\n")


def frame_plan(g, applied_list, test=False):
    return [(g, test, a, ideal_bits(0.8 * a)) for a in applied_list]


def test_split_reads_each_frame(tmp_path):
    plan = frame_plan(0, [0.0, 0.5]) + frame_plan(7, [-0.5])
    found = framing.split(framing.read(record(tmp_path / "r.txt", plan)), VDD)
    assert [(f.g, f.test) for f in found] == [(0, False), (0, False), (7, False)]
    assert found[1].applied == pytest.approx(0.5)
    assert found[2].conversion().fraction_fs == pytest.approx(-0.5, abs=0.001)
    assert found[0].vcm - found[0].vcm_src == pytest.approx(1e-6)


def test_ramp_figures_known_answer(tmp_path):
    points = [-1.0, -0.5, 0.0, 0.5, 1.0]
    plan = frame_plan(0, points) + frame_plan(7, points)
    figures = post.ramp(framing.split(framing.read(record(tmp_path / "r.txt", plan)), VDD))
    # The ideal loop's worst residue over these points is at +-FS: 0.0626% FS.
    assert figures["error_g0_pct"] == pytest.approx(0.0626, abs=0.001)
    assert figures["inl_g7_pct"] < figures["error_g7_pct"] + 1e-9


@pytest.mark.parametrize("order", [1, -1])
def test_ramp_picks_the_worst_in_either_order(tmp_path, order):
    # One frame reads 6.25% FS high (its bits are those of a larger input), and the worst error finds
    # it wherever it stands.
    points = [-1.0, -0.5, 0.0, 0.5, 0.75][::order]
    plan = frame_plan(0, points) + frame_plan(7, [-1.0, -0.5, 0.0, 0.5, 0.75])
    bad = points.index(0.75)
    g, test, applied, _ = plan[bad]
    plan[bad] = (g, test, applied, ideal_bits(0.8 * 0.8125))
    figures = post.ramp(framing.split(framing.read(record(tmp_path / "r.txt", plan)), VDD))
    assert figures["error_g0_pct"] == pytest.approx(6.25, abs=0.1)
    assert figures["error_g7_pct"] < 0.1


def test_overrange_known_answer(tmp_path):
    plan = frame_plan(0, [0.375]) + [(0, False, 1.5, [0] + [1] * (N - 1))] + frame_plan(0, [0.375]) + \
        [(0, False, -1.5, [0] * N)] + frame_plan(0, [0.375])
    found = framing.split(framing.read(record(tmp_path / "r.txt", plan)), VDD)
    # Corrected estimates: the frame after -150% FS reads 0.0004 of the DAC level (0.05% FS) high.
    corrected = [0.8 * frame.applied for frame in found]
    corrected[4] += 0.0004
    figures = post.power(found, corrected)
    assert figures["ovr_ok"] == 1 and figures["lastbit_cases"] == 2
    assert figures["lastbit_pct"] == pytest.approx(0.05, abs=1e-9)
    assert figures["next_err_pct"] < 0.07
    with pytest.raises(DecodeError):
        post.power(found)


@pytest.mark.parametrize("worst", ["power_up", "range_change", "test_exit"])
def test_first_frames_known_answer(tmp_path, worst):
    from tutsig.plans import PLANS, first_frames

    plan = [(g, test, x, ideal_bits(0.0)) for g, test, x in PLANS["first_frames"]]
    found = framing.split(framing.read(record(tmp_path / "r.txt", plan)), VDD)
    # In the corrected estimates each first frame is off, this one by 0.001 of the DAC level (2.56 LSB)
    # and the others by a fifth of that, of either sign. The second frames are exact.
    pairs = first_frames(PLANS["first_frames"])
    corrected = [0.0] * len(found)
    for kind, (first, _) in pairs.items():
        corrected[first] = 0.001 if kind == worst else (-1) ** first * 0.0002
    figures = post.first_frame_figures(found, corrected)
    assert figures[f"{worst}_lsb"] == pytest.approx(0.001 / 0.8 * 2047, abs=1e-6)
    assert all(figures[f"{kind}_lsb"] == pytest.approx(0.0002 / 0.8 * 2047, abs=1e-6) for kind in pairs if kind != worst)
    with pytest.raises(DecodeError):
        post.first_frame_figures(found)
    with pytest.raises(DecodeError):
        post.first_frame_figures(found, corrected[:-1])


def test_first_frames_of_a_plan():
    from tutsig.plans import first_frames

    normal, test = False, True
    plan = [(0, test, 0.0)] * 2 + [(0, normal, 0.0), (0, normal, 0.5), (3, normal, 0.5), (3, normal, 0.5),
                                   (3, test, 0.0), (3, test, 0.0)]
    assert first_frames(plan) == {"power_up": (0, 1), "range_change": (4, 5), "test_entry": (6, 7)}
    # A frame that is like its predecessor is no first frame, and two pairs of one kind are refused.
    assert first_frames([(0, normal, 0.0)] * 3) == {"power_up": (0, 1)}
    with pytest.raises(ValueError):
        first_frames([(0, normal, 0.0)] * 2 + [(7, normal, 0.0)] * 2 + [(0, normal, 0.0)] * 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(DecodeError):
        framing.read(tmp_path / "none.txt")


@pytest.mark.parametrize("damage", ["header", "short_row", "word", "vector", "empty"])
def test_garbled_record_fails(tmp_path, damage):
    path = record(tmp_path / "r.txt", frame_plan(0, [0.0]))
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("time", "tim")
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "word":
        lines[7] = lines[7].replace(lines[7].split()[1], "x", 1)
    elif damage == "vector":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DecodeError):
        framing.split(framing.read(path), VDD)


def test_cut_or_misaligned_frames_fail(tmp_path):
    plan = frame_plan(0, [0.0])
    path = record(tmp_path / "r.txt", plan)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-10]) + "\n")  # ends inside... the last reset samples and 6 decisions
    with pytest.raises(DecodeError):
        framing.split(framing.read(path), VDD)
    short = [(0, False, 0.0, ideal_bits(0.0)[:-1])]
    with pytest.raises(DecodeError):
        framing.split(framing.read(record(tmp_path / "s.txt", short)), VDD)
    shifted = [(0, False, 0.0, ideal_bits(0.4)[1:] + [0])]  # misaligned by one decision: no preset first
    found = framing.split(framing.read(record(tmp_path / "m.txt", shifted)), VDD)
    if found[0].bits[0] != 0:
        with pytest.raises(DecodeError):
            found[0].conversion()


def test_plan_count_mismatch_fails(tmp_path):
    plan = frame_plan(0, [0.0]) + frame_plan(0, [-1.0, -0.5, 0.0, 0.5])
    with pytest.raises(DecodeError):
        post.ramp(framing.split(framing.read(record(tmp_path / "r.txt", plan)), VDD))


def test_post_main_exit_codes(tmp_path, monkeypatch, capsys):
    points = [-1.0, -0.5, 0.0, 0.5, 1.0]
    path = record(tmp_path / "frames.txt", frame_plan(0, [0.0]) + frame_plan(0, points) + frame_plan(7, points))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # The ramp's frames are also residue-corrected: without end states and a run deck it fails.
    assert post.main(["ramp"]) == 1
    assert post.main(["offset"]) == 1
    single = tmp_path / "single"
    single.mkdir()
    # A whole frame is not the offset deck's read, and a read without its end state fails.
    assert post.main(["offset", str(record(single / "frames.txt", frame_plan(0, [0.0])))]) == 1
    bits, _, (x1, x2) = gen_idealloop.frame(0.0123, n=64, lead=0.02)
    path = record(single / "frames.txt", [(0, False, 0.0, bits)], tail=False)
    assert post.main(["offset", str(path)]) == 1
    capsys.readouterr()
    # Known answer: u = 0.0123 of the DAC level is 0.0123/0.8 of 400 mV, 6.15 mV.
    (single / "ends.txt").write_text(offset_ends(x1, x2))
    assert post.main(["offset", str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "read at edge 64" in out
    figure = float(next(line for line in out.splitlines() if line.startswith("offset_mv = ")).split("=")[1])
    assert figure == pytest.approx(6.15, abs=0.002)
    assert post.main(["nobench"]) == 2
    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main(["ramp"]) == 1


def test_last_frame_read_to_an_edge(tmp_path):
    bits = ideal_bits(0.0)
    early = frame_plan(0, [0.5]) + [(0, False, 0.0, bits[:64])]
    path = record(tmp_path / "r.txt", early, tail=False)
    found = framing.split(framing.read(path), VDD, 64)
    assert [len(frame.bits) for frame in found] == [N, 64]
    # The same record read as whole frames or to another edge fails, and so does an early frame that
    # is not the last.
    for clocks in (N, 63, 65):
        with pytest.raises(DecodeError):
            framing.split(framing.read(path), VDD, clocks)
    inside = record(tmp_path / "inside.txt", [(0, False, 0.0, bits[:64])] + frame_plan(0, [0.5]))
    with pytest.raises(DecodeError):
        framing.split(framing.read(inside), VDD, 64)
    for clocks in (0, N + 1, 64.0, True):
        with pytest.raises(DecodeError):
            framing.split(framing.read(path), VDD, clocks)
