"""Flow figures of the routed logic."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
LINE = re.compile(r"^(\w+) = (\S+)$")


def metric(path, key):
    data = json.loads(Path(path).read_text())
    if key not in data:
        raise ValueError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {key} is not a number ({value!r})")
    return value


def count(path, key):
    value = metric(path, key)
    if value != int(value) or value < 0:
        raise ValueError(f"{path}: {key} is not a count ({value!r})")
    return int(value)


def drc_entries(path):
    return sum(line.startswith("violation type:") for line in Path(path).read_text().splitlines())


def timing_lines(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def number(found, name, path):
    if name not in found:
        raise ValueError(f"{path}: no {name}")
    try:
        value = float(found[name])
    except ValueError:
        raise ValueError(f"{path}: {name} is not a number ({found[name]!r})") from None
    # An unconstrained design reports an infinite slack, so a slack this large means no path was timed.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ValueError(f"{path}: {name} = {found[name]} (nothing timed)")
    return value


def figures(route_metrics, drc_report, final_metrics, timing_logs):
    # Routing violations
    drc = count(route_metrics, "detailedroute__route__drc_errors")
    listed = drc_entries(drc_report)
    if listed != drc:
        raise ValueError(f"{drc_report} lists {listed} violations, {route_metrics} counts {drc}")
    antenna = count(route_metrics, "detailedroute__antenna__violating__nets")

    # Slack at each corner
    result = {}
    unrouted = []
    for corner in CORNERS:
        path = timing_logs[corner]
        found = timing_lines(path)
        unrouted.append(number(found, "unrouted_nets", path))
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            result[name] = number(found, name, path)
    if len(set(unrouted)) != 1 or unrouted[0] != int(unrouted[0]) or unrouted[0] < 0:
        raise ValueError(f"unrouted net counts disagree or are garbled: {unrouted}")

    # Worst over both corners
    figure = {
        "violations": drc + antenna + int(unrouted[0]),
        "setup_slack_ns": min(result[f"setup_slack_{corner}_ns"] for corner in CORNERS),
        "hold_slack_ns": min(result[f"hold_slack_{corner}_ns"] for corner in CORNERS),
    }
    figure.update(result)
    figure["cells"] = count(final_metrics, "finish__design__instance__count__stdcell")
    figure["core_area_um2"] = metric(final_metrics, "finish__design__core__area")
    parts = {"routing": drc, "antenna": antenna, "unrouted": int(unrouted[0])}
    return figure, parts


def main(arguments):
    if len(arguments) != 5:
        print("usage: figures.py ROUTE_JSON DRC_REPORT FINAL_JSON TIMING_SLOW TIMING_FAST", file=sys.stderr)
        return 2
    route_metrics, drc_report, final_metrics, slow, fast = arguments
    try:
        figure, parts = figures(route_metrics, drc_report, final_metrics, {"slow": slow, "fast": fast})
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("flow: {routing} routing DRC, {antenna} antenna nets, {unrouted} unrouted nets".format(**parts))
    for name, value in figure.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
