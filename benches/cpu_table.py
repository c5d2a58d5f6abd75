#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_table.py   ngspice CPU time of the sign-off, per bench and in all
# ---------------------------------------------------------------------------
"""Reads the ngspice logs of a finished sign-off (build/signoff) and prints
two Markdown tables: the CPU time of each ennfrac bench at the typical corner
(per run and per simulated ns), and the CPU minutes of every part of every
configuration, rows, mismatch samples and planted faults included, with the
total and the machine's core count.

usage: cpu_table.py [SIGNOFF_FOLDER]
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"Total analysis time \(seconds\) = *(\S+)")
TRAN = re.compile(r"(?im)^\s*\.?tran\s+\S+\s+(\S+?)n\b")
BANNER = re.compile(r"(?m)^Circuit: ")


class CpuError(RuntimeError):
    pass


def seconds_of(log):
    """CPU seconds of one ngspice log, or None for a log that ngspice did not write.

    An ngspice log without its analysis time raises: its run would go uncounted.
    """
    text = log.read_text(errors="replace")
    if not BANNER.search(text):
        return None
    times = TIME.findall(text)
    if not times:
        raise CpuError(f"{log}: an ngspice log without 'Total analysis time' (no rusage in its deck?)")
    try:
        return sum(float(value) for value in times)
    except ValueError:
        raise CpuError(f"{log}: unreadable analysis time {times}") from None


def part_of(relative):
    """(configuration, part, run folder) of a log's path below the sign-off folder.

    rows:   CONFIG/spec/BENCH/RUN/...
    faults: CONFIG/faults/FAULT/run/spec/BENCH/RUN/...
    """
    parts = relative.parts
    if len(parts) >= 4 and parts[1] == "spec":
        return parts[0], parts[2], "/".join(parts[:4])
    if len(parts) >= 7 and parts[1] == "faults" and parts[4] == "spec":
        return parts[0], f"fault {parts[2]} ({parts[5]})", "/".join(parts[:7])
    return parts[0], "other", "/".join(parts[:-1])


def collect(folder):
    """{(configuration, part): [seconds, set of run folders]} over every ngspice log."""
    found = defaultdict(lambda: [0.0, set()])
    for log in sorted(Path(folder).rglob("*.log")):
        seconds = seconds_of(log)
        if seconds is None:
            continue
        entry = found[part_of(log.relative_to(folder))[:2]]
        entry[0] += seconds
        entry[1].add(part_of(log.relative_to(folder))[2])
    if not found:
        raise CpuError(f"{folder}: no ngspice log found")
    return found


def typical_table(spec):
    """Per-bench CPU at tt of one configuration's spec folder (no samples)."""
    rows = []
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir() and re.match(r"tt($|_)", path.name)
                      and "sample" not in path.name)
        if not runs:
            continue
        seconds, nanoseconds = 0.0, 0.0
        for run in runs:
            for log in run.glob("*.log"):
                value = seconds_of(log)
                if value is None:
                    continue
                seconds += value
                deck = log.with_suffix(".sp")
                if deck.exists():
                    nanoseconds += sum(float(stop) for stop in TRAN.findall(deck.read_text()))
        if seconds == 0:
            raise CpuError(f"{bench.name}: no ngspice analysis time in the logs")
        per_ns = f"{seconds / nanoseconds:.2f}" if nanoseconds else "AC only"
        rows.append(f"| {bench.name} | {len(runs)} | {seconds / len(runs):.0f} | {per_ns} |")
    return ["| bench | runs at tt | CPU s a run | CPU s a simulated ns |", "|---|---|---|---|"] + rows


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count()


def main(folder):
    folder = Path(folder)
    lines = []
    spec = folder / "ennfrac" / "spec"
    if spec.is_dir():
        lines += ["ennfrac benches at the typical corner:", ""] + typical_table(spec) + [""]
    found = collect(folder)
    total = sum(seconds for seconds, _ in found.values())
    lines += ["ngspice CPU time of the whole sign-off (every corner, sample and fault):", "",
              "| configuration | part | runs | CPU min |", "|---|---|---|---|"]
    for (config, part), (seconds, runs) in sorted(found.items()):
        lines.append(f"| {config} | {part} | {len(runs)} | {seconds / 60:.1f} |")
    lines += ["", f"total ngspice CPU: {total / 60:.1f} min on a machine with {cores()} cores"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    except (CpuError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        sys.exit(1)
