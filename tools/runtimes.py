#!/usr/bin/env python3
"""Run times of the ngspice runs of a sign-off"""

import sys
from collections import defaultdict
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        print("usage: runtimes.py build/signoff/NAME", file=sys.stderr)
        return 2
    top = Path(sys.argv[1])
    if not top.is_dir():
        print(f"runtimes: {top} does not exist", file=sys.stderr)
        return 1

    # each run folder holds the deck signoff wrote and the log ngspice finished
    totals = defaultdict(float)
    counts = defaultdict(int)
    for deck in sorted(top.rglob("run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            continue
        bench = deck.relative_to(top).parts
        key = "/".join(bench[:3]) if len(bench) > 3 else "/".join(bench[:-1])
        totals[key] += max(log.stat().st_mtime - deck.stat().st_mtime, 0.0)
        counts[key] += 1
    print("runtimes: seconds of single-threaded ngspice per bench and corner (log written minus deck written)")
    for key in sorted(totals):
        print(f"runtimes: {key:<40} {counts[key]:>3} runs {totals[key]:>9.1f} s")
    print(f"runtimes: total {sum(totals.values()) / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
