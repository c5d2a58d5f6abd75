#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_table.py   CPU time of each bench at the typical corner
# ---------------------------------------------------------------------------
"""Prints a Markdown table of ngspice CPU time per run and per simulated ns,
read from the logs of a finished sign-off run (build/signoff/ennfrac/spec).

usage: cpu_table.py [SPEC_FOLDER]
"""

import re
import sys
from pathlib import Path

TIME = re.compile(r"Total analysis time \(seconds\) = *(\S+)")
TRAN = re.compile(r"(?im)^\s*\.?tran\s+\S+\s+(\S+?)n\b")


def main(folder):
    rows = []
    for bench in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir() and re.match(r"tt($|_)", path.name)
                      and "sample" not in path.name)
        if not runs:
            continue
        seconds, nanoseconds = 0.0, 0.0
        for run in runs:
            for log in run.glob("*.log"):
                times = TIME.findall(log.read_text(errors="replace"))
                if not times:
                    continue
                seconds += sum(float(value) for value in times)
                deck = log.with_suffix(".sp")
                if deck.exists():
                    nanoseconds += sum(float(stop) for stop in TRAN.findall(deck.read_text()))
        if seconds == 0:
            raise SystemExit(f"{bench.name}: no ngspice analysis time in the logs")
        per_ns = f"{seconds / nanoseconds:.2f}" if nanoseconds else "AC only"
        rows.append(f"| {bench.name} | {len(runs)} | {seconds / len(runs):.0f} | {per_ns} |")
    print("| bench | runs at tt | CPU s a run | CPU s a simulated ns |")
    print("|---|---|---|---|")
    print("\n".join(rows))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ennfrac/spec")
