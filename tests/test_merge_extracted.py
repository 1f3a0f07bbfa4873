"""Finger merge tests."""

from pathlib import Path

import pytest

from tutsig.merge_extracted import merge

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def merged_lines():
    out, counts = merge(CASE.read_text().splitlines(keepends=True))
    return [line.split() for line in out], counts


def params(tokens):
    return dict(tok.split("=", 1) for tok in tokens if "=" in tok)


def test_counts():
    _, counts = merged_lines()
    assert counts == (4, 3)


def test_fingers_each_way_round_merge_with_their_areas_kept():
    lines, _ = merged_lines()
    wide = [t for t in lines if t[0].startswith("Xmf") and params(t)["w"] == "4"]
    assert len(wide) == 1
    p = params(wide[0])
    assert (p["m"], p["mult"]) == ("2", "2")
    # One finger has A as drain (ad 1.0 on A), the other has A as source (as 2.0 on A).
    d, s = wide[0][1], wide[0][3]
    assert {d, s} == {"A", "B"}
    area_on = {d: float(p["ad"]) * 2, s: float(p["as"]) * 2}
    assert area_on["A"] == pytest.approx(3.0)
    assert area_on["B"] == pytest.approx(3.0)


def test_other_widths_stay_apart_and_single_fingers_have_no_multiplier():
    lines, _ = merged_lines()
    narrow = [t for t in lines if t[0].startswith("Xmf") and params(t)["w"] == "2"]
    assert len(narrow) == 1 and "m" not in params(narrow[0])


def test_shorted_dummy_dropped_and_capacitors_kept():
    lines, _ = merged_lines()
    res = [t for t in lines if t and "sky130_fd_pr__res_high_po" in t]
    assert [t[1:4] for t in res] == [["A", "B", "VSS"]]
    assert [t[0] for t in lines if t and t[0].startswith("Cw")] == ["Cw0", "Cw1"]
    assert lines[-1] == [".ends", "cell"]


def test_a_multiplied_finger_is_refused():
    with pytest.raises(ValueError):
        merge([".subckt c A G S B\n",
               "X0 A G S B sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n", ".ends c\n"])
