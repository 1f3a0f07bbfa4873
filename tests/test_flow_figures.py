"""Flow figure tests."""

import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "flow_figures", Path(__file__).resolve().parents[1] / "flow" / "figures.py")
figures_module = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures_module)

VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def write_case(folder, drc=0, antenna=0, unrouted=(0, 0), setup=(41.5, 43.2), hold=(0.47, 0.16),
               listed=None, route=None, final=None, timing=None):
    route_json = folder / "5_2_route.json"
    route_json.write_text(json.dumps(route if route is not None else {
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna}))
    drc_report = folder / "5_route_drc.rpt"
    drc_report.write_text(VIOLATION * (drc if listed is None else listed))
    final_json = folder / "6_report.json"
    final_json.write_text(json.dumps(final if final is not None else {
        "finish__design__instance__count__stdcell": 613,
        "finish__design__core__area": 11875.5}))
    logs = {}
    for index, corner in enumerate(("slow", "fast")):
        log = folder / f"timing_{corner}.log"
        text = (f"[INFO ORD-0030] Using 1 thread(s).\n"
                f"unrouted_nets = {unrouted[index]}\n"
                f"setup_slack_{corner}_ns = {setup[index]:.4f}\n"
                f"hold_slack_{corner}_ns = {hold[index]:.4f}\n")
        log.write_text(timing[corner] if timing and corner in timing else text)
        logs[corner] = log
    return route_json, drc_report, final_json, logs


def run(folder, **case):
    route_json, drc_report, final_json, logs = write_case(folder, **case)
    return figures_module.figures(route_json, drc_report, final_json, logs)


def test_clean_design_gives_its_figures(tmp_path):
    figure, parts = run(tmp_path)
    assert figure["violations"] == 0
    assert figure["setup_slack_ns"] == pytest.approx(41.5)
    assert figure["hold_slack_ns"] == pytest.approx(0.16)
    assert figure["setup_slack_fast_ns"] == pytest.approx(43.2)
    assert figure["hold_slack_slow_ns"] == pytest.approx(0.47)
    assert figure["cells"] == 613
    assert figure["core_area_um2"] == pytest.approx(11875.5)
    assert parts == {"routing": 0, "antenna": 0, "unrouted": 0}


def test_violations_add_routing_antenna_and_unrouted(tmp_path):
    figure, parts = run(tmp_path, drc=3, antenna=2, unrouted=(1, 1))
    assert figure["violations"] == 6
    assert parts == {"routing": 3, "antenna": 2, "unrouted": 1}


@pytest.mark.parametrize("setup, hold, worst_setup, worst_hold", [
    ((12.0, 30.0), (0.30, 0.05), 12.0, 0.05),
    ((30.0, 12.0), (0.05, 0.30), 12.0, 0.05),
    ((-1.5, 2.0), (0.2, -0.4), -1.5, -0.4),
    ((2.0, -1.5), (-0.4, 0.2), -1.5, -0.4),
])
def test_worst_slack_is_the_smaller_corner_in_either_order(tmp_path, setup, hold, worst_setup, worst_hold):
    figure, _ = run(tmp_path, setup=setup, hold=hold)
    assert figure["setup_slack_ns"] == pytest.approx(worst_setup)
    assert figure["hold_slack_ns"] == pytest.approx(worst_hold)


def test_report_that_disagrees_with_the_router_count_fails(tmp_path):
    with pytest.raises(ValueError, match="lists 1 violations"):
        run(tmp_path, drc=2, listed=1)


def test_missing_report_fails(tmp_path):
    route_json, drc_report, final_json, logs = write_case(tmp_path)
    drc_report.unlink()
    with pytest.raises(OSError):
        figures_module.figures(route_json, drc_report, final_json, logs)


def test_missing_metric_fails(tmp_path):
    with pytest.raises(ValueError, match="antenna"):
        run(tmp_path, route={"detailedroute__route__drc_errors": 0})


def test_garbled_metric_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        run(tmp_path, final={"finish__design__instance__count__stdcell": 613,
                             "finish__design__core__area": "N/A"})


def test_garbled_slack_fails(tmp_path):
    timing = {"fast": "unrouted_nets = 0\nsetup_slack_fast_ns = 4O.2\nhold_slack_fast_ns = 0.1\n"}
    with pytest.raises(ValueError, match="setup_slack_fast_ns is not a number"):
        run(tmp_path, timing=timing)


def test_missing_slack_fails(tmp_path):
    timing = {"slow": "unrouted_nets = 0\nsetup_slack_slow_ns = 40.0\n"}
    with pytest.raises(ValueError, match="no hold_slack_slow_ns"):
        run(tmp_path, timing=timing)


def test_infinite_slack_of_an_untimed_design_fails(tmp_path):
    timing = {"slow": "unrouted_nets = 0\nsetup_slack_slow_ns = 1e+30\nhold_slack_slow_ns = 0.2\n"}
    with pytest.raises(ValueError, match="nothing timed"):
        run(tmp_path, timing=timing)


def test_unrouted_counts_that_disagree_fail(tmp_path):
    with pytest.raises(ValueError, match="unrouted"):
        run(tmp_path, unrouted=(0, 2))


def test_command_exits_nonzero_on_a_missing_file(tmp_path, capsys):
    route_json, drc_report, final_json, logs = write_case(tmp_path)
    logs["fast"].unlink()
    code = figures_module.main([str(route_json), str(drc_report), str(final_json),
                                str(logs["slow"]), str(logs["fast"])])
    assert code == 1
    assert "flow:" in capsys.readouterr().err


def test_command_prints_name_value_lines(tmp_path, capsys):
    route_json, drc_report, final_json, logs = write_case(tmp_path, drc=1)
    code = figures_module.main([str(route_json), str(drc_report), str(final_json),
                                str(logs["slow"]), str(logs["fast"])])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "violations = 1" in lines
    assert "setup_slack_ns = 41.5000" in lines
    assert "hold_slack_ns = 0.1600" in lines
    assert "cells = 613" in lines
