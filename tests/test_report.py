"""Results table source tests."""

import pytest

from tutsig import report

NETLIST = ".subckt core A B\nXmf0 A B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2\n.ends core\n"


def config(tmp_path, extracted=True):
    path = tmp_path / "core.spice"
    if extracted:
        path.write_text(NETLIST)
    toml = tmp_path / "c.toml"
    toml.write_text(f'[[cell]]\nname = "core"\nlayout = "x.gds"\nextracted = "{path}"\n\n[[cell]]\nname = "other"\n')
    return toml


def run_folder(tmp_path, bench, text):
    folder = tmp_path / "run" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_rows_that_ran_the_extracted_cell(tmp_path):
    drawn = report.drawn_cells(config(tmp_path))
    print(drawn)
    assert list(drawn) == ["core"] and drawn["core"].startswith("Xmf0 ")
    run_folder(tmp_path, "ramp", "* cells\n" + NETLIST)
    run_folder(tmp_path, "quant", "* cells\n.subckt quantizer A\n.ends\n")
    folder = tmp_path / "run"
    assert report._source({"figure": "ramp.inl_g0_pct"}, "schematic", folder, drawn) == "schematic, extracted core"
    assert report._source({"figure": "quant.tau_ns"}, "schematic", folder, drawn) == "schematic"
    assert report._source({"figure": "model.sndr_db"}, "schematic", folder, drawn) == "model"
    # A bench with no run folder is not counted as extracted.
    assert report._source({"figure": "power.analog_uw"}, "schematic", folder, drawn) == "schematic"


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        report.drawn_cells(config(tmp_path, extracted=False))


@pytest.mark.parametrize("order", [1, -1])
def test_stretch_worst_against_its_limit(order):
    found = [{"value": "11.94", "where": "tt"}, {"value": "11.57", "where": "ss"}, {"value": "12.87", "where": "ff"}][::order]
    assert report.stretch_worst({"min": 15.0, "unit": "dB"}, found) == ("11.57 dB", "ss")
    assert report.stretch_worst({"max": 10.0, "unit": "dB"}, found) == ("12.87 dB", "ff")


def test_stretch_worst_of_a_garbled_value_fails():
    with pytest.raises(ValueError):
        report.stretch_worst({"min": 15.0}, [{"value": "n/a", "where": "tt"}])
