"""CPU time of a whole sign-off run, by configuration and bench, from signoff's run folders.

    python3 -m tutsig.timing [build/signoff]

Each simulation run leaves its deck (run.sp, written when the run starts) and its log (run.log,
written to the end) in a folder build/signoff/CONFIG/spec/BENCH/CORNER[_sample_N]/; one run is one
ngspice process on one thread, so log time less deck time is its CPU time. A run of the whole
modulator (a deck that instantiates the tutsig top level) counts its transient in frame-equivalents
of 13.2 us. Prints a Markdown table.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from .plans import T_FRAME

_TOP = re.compile(r"^xtop\s.*\stutsig\s*$", re.I | re.M)
_TRAN = re.compile(r"^\.tran\s+\S+\s+(\S+)", re.I | re.M)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def frames(deck_text):
    """Frame-equivalents of a deck's transient if it simulates the whole modulator, else 0."""
    if not _TOP.search(deck_text):
        return 0.0
    found = _TRAN.search(deck_text)
    if not found:
        raise ValueError("a modulator deck with no .tran line")
    value = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)s?", found.group(1).lower())
    if not value:
        raise ValueError(f"unreadable stop time {found.group(1)}")
    return float(value.group(1)) * _SCALE[value.group(2)] / T_FRAME


def collect(root):
    """{(configuration, bench): [runs, frame-equivalents, CPU seconds, longest run's seconds]}"""
    totals = defaultdict(lambda: [0, 0.0, 0.0, 0.0])
    for deck in Path(root).glob("*/spec/*/*/run.sp"):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise SystemExit(f"{deck.parent}: no run.log, the run did not finish")
        seconds = max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
        entry = totals[(deck.parts[-5], deck.parts[-3])]
        entry[0] += 1
        entry[1] += frames(deck.read_text())
        entry[2] += seconds
        entry[3] = max(entry[3], seconds)
    if not totals:
        raise SystemExit(f"no run folders under {root}")
    return totals


def main(argv):
    root = argv[0] if argv else "build/signoff"
    totals = collect(root)
    print("| Configuration | Bench | Runs | Frame-equivalents | CPU minutes | Longest run, minutes |")
    print("|---|---|---|---|---|---|")
    for (config, bench), (runs, count, seconds, longest) in sorted(totals.items(), key=lambda item: -item[1][2]):
        print(f"| {config} | {bench} | {runs} | {count:.1f} | {seconds / 60:.1f} | {longest / 60:.1f} |")
    runs, count, seconds = (sum(entry[k] for entry in totals.values()) for k in range(3))
    print(f"| all | | {runs} | {count:.1f} | {seconds / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
