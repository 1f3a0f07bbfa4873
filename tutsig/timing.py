"""CPU time of a sign-off run by configuration and bench.

    python3 -m tutsig.timing [build/signoff] [SCALE]
"""

import heapq
import re
import sys
from collections import defaultdict
from pathlib import Path

from .plans import T_FRAME

_TOP = re.compile(r"^xtop\s.*\stutsig\s*$", re.I | re.M)
_TRAN = re.compile(r"^\.tran\s+\S+\s+(\S+)", re.I | re.M)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def frames(deck_text):
    """Frame-equivalents (13.2 us each) of a deck's transient if it instantiates tutsig, else 0."""
    if not _TOP.search(deck_text):
        return 0.0
    found = _TRAN.search(deck_text)
    if not found:
        raise ValueError("a modulator deck with no .tran line")
    value = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)s?", found.group(1).lower())
    if not value:
        raise ValueError(f"unreadable stop time {found.group(1)}")
    return float(value.group(1)) * _SCALE[value.group(2)] / T_FRAME


def _span(folder):
    """(seconds, deck text or '', start time) of one run folder."""
    # A run is one process on one thread, so the last log's time less the first file's is its CPU
    # time. run.sp is written as a run starts, run.log and post.log as it ends. A command bench
    # writes command.log.cmd and command.log instead.
    deck, command = folder / "run.sp", folder / "command.log.cmd"
    if deck.is_file():
        ends = [path for path in (folder / "run.log", folder / "post.log") if path.is_file()]
        if not (folder / "run.log").is_file():
            raise SystemExit(f"{folder}: no run.log, the run did not finish")
        start, text = deck.stat().st_mtime, deck.read_text()
    else:
        ends = [folder / "command.log"] if (folder / "command.log").is_file() else []
        if not ends:
            raise SystemExit(f"{folder}: no command.log, the command did not finish")
        start, text = command.stat().st_mtime, ""
    return max(0.0, max(path.stat().st_mtime for path in ends) - start), text, start


def _folders(root):
    # run folders are CONFIG/spec/BENCH/CORNER[_sample_N]
    return sorted({path.parent for pattern in ("*/spec/*/*/run.sp", "*/spec/*/*/command.log.cmd")
                   for path in Path(root).glob(pattern)})


def collect(root):
    """{(configuration, bench): [runs, frame-equivalents, CPU seconds, longest run's seconds]}"""
    totals = defaultdict(lambda: [0, 0.0, 0.0, 0.0])
    for folder in _folders(root):
        seconds, text, _ = _span(folder)
        entry = totals[(folder.parts[-4], folder.parts[-2])]
        entry[0] += 1
        entry[1] += frames(text) if text else 0.0
        entry[2] += seconds
        entry[3] = max(entry[3], seconds)
    if not totals:
        raise SystemExit(f"no run folders under {root}")
    return totals


def replay(root, scale, workers=8):
    """{configuration: seconds} of its spec runs replayed on `workers` cores, each run `scale` times as long.

    The runs start in the order in which they started in the record, each on the first core to come free."""
    runs = defaultdict(list)
    for folder in _folders(root):
        seconds, _, start = _span(folder)
        runs[folder.parts[-4]].append((start, seconds * scale))
    if not runs:
        raise SystemExit(f"no run folders under {root}")
    lengths = {}
    for config, found in runs.items():
        free = [0.0] * workers
        for _, seconds in sorted(found):
            heapq.heapreplace(free, free[0] + seconds)
        lengths[config] = max(free)
    return lengths


def main(argv):
    root = argv[0] if argv else "build/signoff"
    scale = float(argv[1]) if len(argv) > 1 else 2.8
    totals = collect(root)
    print("| Configuration | Bench | Runs | Frame-equivalents | CPU minutes | Longest run, minutes |")
    print("|---|---|---|---|---|---|")
    for (config, bench), (runs, count, seconds, longest) in sorted(totals.items(), key=lambda item: -item[1][2]):
        print(f"| {config} | {bench} | {runs} | {count:.1f} | {seconds / 60:.1f} | {longest / 60:.1f} |")
    runs, count, seconds = (sum(entry[k] for entry in totals.values()) for k in range(3))
    print(f"| all | | {runs} | {count:.1f} | {seconds / 60:.1f} | |")
    print()
    slower = replay(root, scale)
    for config, length in replay(root, 1.0).items():
        print(f"{config}: spec runs replayed on 8 cores, {length / 60:.1f} minutes; "
              f"{scale:g} times slower, {slower[config] / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
