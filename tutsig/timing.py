"""CPU time of a whole sign-off run, by configuration and bench, from signoff's run folders.

    python3 -m tutsig.timing [build/signoff]

Each simulation run leaves its deck (run.sp, written when the run starts) and its log (run.log,
written to the end) in a folder build/signoff/CONFIG/spec/BENCH/CORNER[_sample_N]/; one run is one
ngspice process on one thread, so log time less deck time is its CPU time. Prints a Markdown table.
"""

import sys
from collections import defaultdict
from pathlib import Path


def collect(root):
    totals = defaultdict(lambda: [0, 0.0])
    for deck in Path(root).glob("*/spec/*/*/run.sp"):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise SystemExit(f"{deck.parent}: no run.log, the run did not finish")
        key = (deck.parts[-5], deck.parts[-3])
        totals[key][0] += 1
        totals[key][1] += max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
    if not totals:
        raise SystemExit(f"no run folders under {root}")
    return totals


def main(argv):
    root = argv[0] if argv else "build/signoff"
    totals = collect(root)
    print("| Configuration | Bench | Runs | CPU minutes |")
    print("|---|---|---|---|")
    whole = 0.0
    for (config, bench), (runs, seconds) in sorted(totals.items()):
        whole += seconds
        print(f"| {config} | {bench} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | | {sum(runs for runs, _ in totals.values())} | {whole / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
