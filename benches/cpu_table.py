#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_table.py   ngspice CPU time of the sign-off, per bench and in all
# ---------------------------------------------------------------------------
"""Reads the ngspice logs of a finished sign-off (build/signoff) and prints
two Markdown tables: the CPU time of each ennfrac bench at the typical corner
(per run and per simulated ns), and the CPU minutes of every part of every
configuration, rows, mismatch samples and planted faults included, with the
total and the machine's core count. A run's time is its process's CPU time
where the bench appended it to the log, else ngspice's analysis time.

With --run, it first runs the command after "--" (CI's make of the tests and
the sign-off), takes the CPU time of all that the command ran, and prints
beside the total the wall time that two cores would need: the ngspice total
over two, plus the rest of the command's CPU time taken as serial.

usage: cpu_table.py [SIGNOFF_FOLDER]
       cpu_table.py --run SIGNOFF_FOLDER -- COMMAND...
"""

import os
import re
import resource
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

# A command bench appends its process's CPU time to each log (enfbench.reap); ngspice's
# own analysis time is wall-clock, which parallel runs inflate, and stands in only for
# the decks that signoff runs itself.
CPU = re.compile(r"ngspice process CPU time \(seconds\) = *(\S+)")
TIME = re.compile(r"Total analysis time \(seconds\) = *(\S+)")
TRAN = re.compile(r"(?im)^\s*\.?tran\s+\S+\s+(\S+?)n\b")
BANNER = re.compile(r"(?m)^Circuit: ")


class CpuError(RuntimeError):
    pass


def timed(log):
    """(seconds, kind) of one ngspice log: the process's CPU time where the bench wrote it,
    else ngspice's analysis time (wall-clock, an upper bound); None for a log that ngspice
    did not write. An ngspice log with neither raises: its run would go uncounted.
    """
    text = log.read_text(errors="replace")
    if not BANNER.search(text):
        return None
    for pattern, kind in ((CPU, "cpu"), (TIME, "analysis")):
        times = pattern.findall(text)
        if times:
            try:
                return sum(float(value) for value in times), kind
            except ValueError:
                raise CpuError(f"{log}: unreadable time {times}") from None
    raise CpuError(f"{log}: an ngspice log without its CPU or analysis time (no rusage in its deck?)")


def seconds_of(log):
    found = timed(log)
    return None if found is None else found[0]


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


def collect(folder, kinds=None):
    """{(configuration, part): [seconds, set of run folders]} over every ngspice log.

    kinds, a dict, receives how many logs were timed each way."""
    found = defaultdict(lambda: [0.0, set()])
    for log in sorted(Path(folder).rglob("*.log")):
        result = timed(log)
        if result is None:
            continue
        seconds, kind = result
        if kinds is not None:
            kinds[kind] = kinds.get(kind, 0) + 1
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


def two_core_lines(ngspice_seconds, command_seconds):
    """The two-core estimate: ngspice over two cores, the rest of the command serial."""
    rest = command_seconds - ngspice_seconds
    if rest < 0:
        raise CpuError(f"the command's CPU time ({command_seconds / 60:.1f} min) is less than its ngspice logs' "
                       f"({ngspice_seconds / 60:.1f} min): some runs were not waited for, and no estimate is made")
    estimate = ngspice_seconds / 2 + rest
    return [f"CPU time of the whole command: {command_seconds / 60:.1f} min, of which ngspice {ngspice_seconds / 60:.1f}"
            f" and the rest {rest / 60:.1f}",
            f"estimate for two cores: {estimate / 60:.1f} min (ngspice {ngspice_seconds / 60:.1f} / 2 + the rest"
            f" {rest / 60:.1f})"]


def main(folder, command_seconds=None):
    folder = Path(folder)
    lines = []
    spec = folder / "ennfrac" / "spec"
    if spec.is_dir():
        lines += ["ennfrac benches at the typical corner:", ""] + typical_table(spec) + [""]
    kinds = {}
    found = collect(folder, kinds)
    total = sum(seconds for seconds, _ in found.values())
    lines += ["ngspice CPU time of the whole sign-off (every corner, sample and fault):", "",
              "| configuration | part | runs | CPU min |", "|---|---|---|---|"]
    for (config, part), (seconds, runs) in sorted(found.items()):
        lines.append(f"| {config} | {part} | {len(runs)} | {seconds / 60:.1f} |")
    lines += ["", f"ngspice runs timed by their process's CPU time: {kinds.get('cpu', 0)}; by ngspice's analysis "
              f"time (wall-clock, an upper bound), the decks that signoff runs: {kinds.get('analysis', 0)}",
              f"total ngspice CPU: {total / 60:.1f} min on a machine with {cores()} cores"]
    if command_seconds is not None:
        lines += two_core_lines(total, command_seconds)
    print("\n".join(lines))


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def command_cpu(command):
    """(status, CPU seconds) of a command and every process that it ran and waited for."""
    before = children_seconds()
    status = subprocess.call(command)
    return status, children_seconds() - before


def run_and_table(folder, command):
    """Runs the command, then prints the tables with the two-core estimate; the command's status."""
    status, seconds = command_cpu(command)
    sys.stdout.flush()
    print("---- ngspice CPU time (benches/cpu_table.py) ----")
    main(folder, seconds)
    return status


if __name__ == "__main__":
    arguments = sys.argv[1:]
    try:
        if arguments[:1] == ["--run"]:
            if len(arguments) < 4 or arguments[2] != "--":
                print("usage: cpu_table.py --run SIGNOFF_FOLDER -- COMMAND...", file=sys.stderr)
                sys.exit(2)
            sys.exit(run_and_table(arguments[1], arguments[3:]))
        main(arguments[0] if arguments else "build/signoff")
    except (CpuError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        sys.exit(1)
