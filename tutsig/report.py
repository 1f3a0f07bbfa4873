"""Results table for the README and the datasheet.

    python3 -m tutsig.report [build/signoff/tutsig]      (`make results`)
"""

import csv
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
START, END = "<!-- results -->", "<!-- /results -->"


def rows(config=ROOT / "signoff/tutsig.toml"):
    """Spec rows of the configuration and the limits that it includes, each name once."""
    found, seen = [], set()

    def read(path):
        table = tomllib.loads(path.read_text())
        if "include" in table:
            read(ROOT / table["include"])
        for row in table.get("spec", []):
            if row["name"] not in seen:
                seen.add(row["name"])
                found.append(row)

    read(config)
    return found


def _limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    if row.get("samples"):
        text += f" ({row.get('statistic', 'every sample')}, {row['samples']} samples)"
    return text + (" (stretch)" if row.get("stretch") else "")


def drawn_cells(config=ROOT / "signoff/tutsig.toml"):
    """{cell: first device line of its extracted netlist} of each cell simulated from its layout."""
    found = {}
    for cell in tomllib.loads(Path(config).read_text()).get("cell", []):
        if "layout" not in cell:
            continue
        path = ROOT / Path(cell.get("extracted", f"build/extracted/{cell['name']}.spice"))
        if not path.is_file():
            raise SystemExit(f"Error: no extracted netlist {path} for {cell['name']}")
        lines = path.read_text().splitlines()
        try:
            start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {cell['name'].lower()} "))
            found[cell["name"]] = next(line for line in lines[start + 1:] if line[:1] in "xXmM")
        except StopIteration:
            raise SystemExit(f"Error: {path} holds no device of subcircuit {cell['name']}") from None
    return found


def _source(row, netlist, folder=None, drawn=None):
    if row["figure"].startswith(("model.", "agree.")):
        return "model"
    if row["figure"] == "ramp.agree_pct":
        return "model against the extracted core"
    source = {"schematic": "schematic", "configured": "schematic", "layout": "extracted layout"}.get(netlist, netlist)
    # values.csv labels runs by the configuration's kind, so the run folder's netlist tells which
    # rows came from an extracted cell
    bench = row["figure"].split(".")[0]
    runs = sorted(Path(folder).glob(f"spec/{bench}/*/cells.spice")) if folder else []
    used = [name for name, marker in (drawn or {}).items() if runs and marker in runs[0].read_text()]
    return f"{source}, extracted {', '.join(used)}" if used and source == "schematic" else source


def stretch_worst(row, found):
    """(value with unit, corner) of the worst of a row's values.csv entries against its limit."""
    pick = min if "min" in row else max
    entry = pick(found, key=lambda e: float(e["value"]))
    return f"{entry['value']} {row.get('unit', '')}".strip(), entry["where"].split(",")[0]


def table(folder):
    """The results table in Markdown, headed by the run's name."""
    folder = Path(folder)

    # read the run's report and values
    report = json.loads((folder / "report.json").read_text())
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            values.setdefault(entry["row"], []).append(entry)
    items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    drawn = drawn_cells()

    # one line a row, and a row with no value says why
    lines = ["| Row | What | Worst value | Limit | Worst at | Corners run | From | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in rows():
        name, item = row["name"], items.get(row["name"], {})
        status = item.get("status", "")
        status = ("open: " + item["pending"]) if "pending" in item else status
        found = values.get(name, [])
        if found:
            text = item.get("text", "")
            worst = text.split(" (")[0]
            match = re.search(r"\) at ([^;]+)", text)
            corner = match[1] if match else "-"
            if not worst:
                # stretch rows have no judged item, so take the worst value against the limit
                worst, corner = stretch_worst(row, found)
            where = sorted({entry["where"].split(",")[0].split(" sample")[0] for entry in found})
            lines.append(f"| {name} | {row.get('about', '')} | {worst} | {_limit(row)} {row.get('unit', '')} | "
                         f"{corner} | {', '.join(where)} | {_source(row, found[0]['netlist'], folder, drawn)} | {status or 'stretch'} |")
        else:
            reason = item.get("text", "not measured")
            lines.append(f"| {name} | {row.get('about', '')} | - | {_limit(row)} {row.get('unit', '')} | - | - | - | "
                         f"{status or 'stretch'}: {reason[:160]} |")

    # name the run by its verdict, date and commit
    stamp, commit = run_stamp(folder)
    head = (f"From `signoff run signoff/tutsig.toml` of {stamp}, on the tree of commit {commit} "
            f"(verdict: SIGNOFF {report['verdict']}). Written by `python3 -m tutsig.report` from signoff's "
            "report.json and spec/values.csv; not edited by hand.")
    return "\n".join([head, "", *lines])


def run_stamp(folder):
    """The run's date (report.json's) and the commit of its tree."""
    folder = Path(folder)
    stamp = datetime.fromtimestamp((folder / "report.json").stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    # the run folder lies inside that tree's build/ folder
    commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    return stamp, commit or "unknown"


def main(argv):
    folder = Path(argv[0]) if argv else ROOT / "build/signoff/tutsig"
    if not (folder / "report.json").is_file():
        print(f"Error: no report.json in {folder}: run `signoff run signoff/tutsig.toml` first", file=sys.stderr)
        return 1
    written = table(folder)

    # replace the part between the markers
    for document in (ROOT / "README.md", ROOT / "doc" / "datasheet.md"):
        text = document.read_text()
        if START not in text or END not in text:
            print(f"Error: {document.name} has no results markers", file=sys.stderr)
            return 1
        before, rest = text.split(START, 1)
        after = rest.split(END, 1)[1]
        document.write_text(f"{before}{START}\n{written}\n{END}{after}")
        print(f"report: results table written into {document.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
