#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sensitivity.py   Least input power that divides, over both ranges
# ---------------------------------------------------------------------------
"""Run by signoff (benches/sensitivity.toml), the bench trims each range once
by the AC search, then finds at every point of the range the least available
input power at which the divider divides correctly, by bisection to 1 dB.
A trial runs the whole circuit from its operating point for SETTLE_NS and a
window of whole fin/3 periods; it divides when the settle test holds before
the window and the ratio error is at most 0.01 %. Every trial is kept in
trials.csv and every point in sensitivity.csv of the run folder, including a
point that fails at the top of the search and a trial that crashed.

    sensitivity.py --publish RUN_FOLDER [--circuit TEXT] [--csv PATH] [--plot PATH]

writes doc/sensitivity.csv and doc/plots/sensitivity.png from a finished run.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import enfbench as bench
from enfmeas import MeasurementError
from enfmeas.waves import read_table

# points (tag, fin, range pin), both ends of each range included
POINTS = [(f"low{fin:g}", fin * 1e9, 0) for fin in (4.5, 5.0, 5.5, 6.0, 6.5)] \
    + [(f"high{fin:g}", fin * 1e9, 1) for fin in (6.5, 7.0, 7.5, 8.0, 8.5, 9.0, 9.2)]
TOP_DBM = 2.0
BOTTOM_DBM = -62.0       # 64 dB below the top: whole-dB trials
RESOLUTION_DB = 1.0
RATIO_MAX_PCT = 0.01
WINDOW_PERIODS = 24     # of fin/3; one slipped cycle reads 2 %
PARALLEL = 2

POINT_COLUMNS = ["range", "fin_ghz", "code_i", "code_q", "sensitivity_dbm", "highest_failing_dbm", "status",
                 "trials"]
TRIAL_COLUMNS = ["range", "fin_ghz", "pin_dbm", "result", "ratio_error_pct", "lock_ns", "cpu_s", "reason"]


# ---------------------------------------------------------------------------
# one point's bisection
# ---------------------------------------------------------------------------
class Search:
    """Bisection of one point between BOTTOM_DBM and TOP_DBM.

    The top is tried first, then the bottom, then the middle of the bracket
    until it is RESOLUTION_DB wide. A crashed trial ends the point's search.
    """

    def __init__(self, tag, fin, range_pin, code):
        self.tag, self.fin, self.range_pin, self.code = tag, fin, range_pin, code
        self.passing, self.failing = None, None
        self.status = None
        self.trials = []

    def next_level(self):
        if self.status:
            return None
        if self.passing is None and self.failing is None:
            return TOP_DBM
        if self.failing is None:
            return BOTTOM_DBM
        return (self.passing + self.failing) / 2

    def record(self, level, result):
        self.trials.append((level, result))
        if result == "crashed":
            self.status = f"crashed at {level:g} dBm"
        elif result == "divides":
            self.passing = level
            if level == BOTTOM_DBM:
                self.status = "divides at the bottom of the search"
        elif level == TOP_DBM:
            self.failing = level
            self.status = "fails at the top of the search"
        else:
            self.failing = level
        if not self.status and self.passing is not None and self.failing is not None \
                and self.passing - self.failing <= RESOLUTION_DB:
            self.status = "divides"


def trial_name(search, level):
    sign = "m" if level < 0 else "p"
    return f"trial_{search.tag}_{sign}{abs(level):g}"


def trial_deck(search, level):
    lines = bench.circuit(search.fin, search.range_pin, *search.code, start="op", emf=bench.source_emf(level))
    stop_ns = bench.SETTLE_NS + WINDOW_PERIODS * 3 / search.fin * 1e9
    name = trial_name(search, level)
    # the published curve was taken with the default tolerances
    return name, bench.transient_deck(name, lines, f"{stop_ns:.4f}", bench.OUTPUT_NODES,
                                      bench.power_up_step_ps(search.fin), tolerances=None)


def judge(search, level, name):
    """('divides' or 'fails', ratio error, lock ns, reason) of a finished trial."""
    try:
        figures, _ = bench.lock(read_table(bench.folder() / f"{name}.txt"), search.fin, settled_only=True)
    except MeasurementError as error:
        return "fails", math.nan, math.nan, str(error)
    ratio, lock_ns = figures["ratio_error_pct"], figures["lock_ns"]
    if ratio <= RATIO_MAX_PCT:
        return "divides", ratio, lock_ns, ""
    return "fails", ratio, lock_ns, f"ratio error {ratio:.4g} % over {RATIO_MAX_PCT} %"


def cpu_seconds(log):
    for line in reversed(log.read_text(errors="replace").splitlines()):
        if line.startswith(bench.CPU_LINE):
            return float(line.split("=")[1])
    return math.nan


# ---------------------------------------------------------------------------
# trials, at most PARALLEL at once
# ---------------------------------------------------------------------------
def wait_any(running):
    """Wait for any started trial; reap it with its CPU time and return its entry."""
    pid, status, usage = os.wait4(-1, 0)
    for entry in running:
        job = entry[0]
        if job[1].pid == pid:
            job[1].returncode = os.waitstatus_to_exitcode(status)
            job[2].write(f"\n{bench.CPU_LINE} = {usage.ru_utime + usage.ru_stime:.3f}\n")
            job[2].close()
            return entry
    raise bench.BenchError(f"process {pid} ended, which no trial started")


def run_searches(searches, trials):
    running = []
    while True:
        busy = {entry[1] for entry in running}
        for search in searches:
            if len(running) >= PARALLEL:
                break
            level = search.next_level()
            if search in busy or level is None:
                continue
            name, deck = trial_deck(search, level)
            running.append((bench.start(name, deck), search, level))
            busy.add(search)
        if not running:
            return
        entry = wait_any(running)
        running.remove(entry)
        job, search, level = entry
        try:
            bench.finish(job)
            result, ratio, lock_ns, reason = judge(search, level, job[0])
        except bench.BenchError as error:
            result, ratio, lock_ns, reason = "crashed", math.nan, math.nan, str(error)
        search.record(level, result)
        trials.append({"range": search.range_pin, "fin_ghz": search.fin / 1e9, "pin_dbm": level, "result": result,
                       "ratio_error_pct": ratio, "lock_ns": lock_ns, "cpu_s": cpu_seconds(job[3]), "reason": reason})
        print(f"{search.tag} at {level:g} dBm: {result}" + (f" ({reason})" if reason else ""), flush=True)


def point_row(search):
    return {"range": search.range_pin, "fin_ghz": search.fin / 1e9, "code_i": search.code[0],
            "code_q": search.code[1],
            "sensitivity_dbm": "" if search.passing is None or search.status.startswith("crashed") else search.passing,
            "highest_failing_dbm": "" if search.failing is None else search.failing,
            "status": search.status,
            "trials": " ".join(f"{level:g}:{result}" for level, result in search.trials)}


def write_csv(path, columns, rows, header=()):
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def body():
    if bench.setting("corner") != "tt":
        raise bench.BenchError(f"the sensitivity curve is taken at tt, not {bench.setting('corner')}")

    # circuit() rewrites the header copy on every call, and a trial already started may
    # still be reading it: write it once for the whole run
    header = bench.header_file()
    bench.header_file = lambda: header

    with ThreadPoolExecutor(PARALLEL) as pool:
        found = dict(zip(bench.BANDS, pool.map(lambda pin: bench.trim_search(pin, f"trim{pin}"), bench.BANDS)))
    for range_pin, (code, worst, _) in found.items():
        bench.report({f"range{range_pin}_code_i": code[0], f"range{range_pin}_code_q": code[1],
                      f"range{range_pin}_trim_error": worst})

    searches = [Search(tag, fin, range_pin, found[range_pin][0]) for tag, fin, range_pin in POINTS]
    trials = []
    run_searches(searches, trials)
    write_csv(bench.folder() / "trials.csv", TRIAL_COLUMNS, trials)
    write_csv(bench.folder() / "sensitivity.csv", POINT_COLUMNS, [point_row(search) for search in searches])

    for search in searches:
        print(f"{search.tag}: {search.status}")
    divided = [search for search in searches if search.status == "divides"]
    crashed = sum(trial["result"] == "crashed" for trial in trials)
    figures = {"points": len(searches), "points_found": len(divided), "trials": len(trials),
               "trials_crashed": crashed}
    if divided:
        figures["worst_sensitivity_dbm"] = max(search.passing for search in divided)
    bench.report(figures)
    if crashed:
        raise bench.BenchError(f"{crashed} trial(s) crashed; they stand in sensitivity.csv and trials.csv")


# ---------------------------------------------------------------------------
# doc/sensitivity.csv and doc/plots/sensitivity.png from a finished run
# ---------------------------------------------------------------------------
def provenance(run, circuit):
    def git(*words):
        return subprocess.run(["git", *words], cwd=bench.ROOT, capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", "spice", "benches", "enfmeas")
    lines = [f"Generated by benches/sensitivity.py (make sensitivity) from the run in {run}, at commit {commit}"
             + (" with uncommitted changes to spice/, benches/ or enfmeas/" if dirty else "") + ".",
             f"Circuit: spice/ as last changed in commit {git('log', '-1', '--format=%h', '--', 'spice')}"
             + (f" ({circuit})" if circuit else "") + ", whole circuit with the extracted enf_ppf and enf_gilbert, tt.",
             f"Least available power from 50 ohm that divides (settle test and ratio error at most {RATIO_MAX_PCT} %),"
             f" bisection from {BOTTOM_DBM:g} to {TOP_DBM:g} dBm to {RESOLUTION_DB:g} dB."]
    return lines


def read_points(path):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows or set(POINT_COLUMNS) - set(rows[0]):
        raise SystemExit(f"{path}: no point rows with the columns {', '.join(POINT_COLUMNS)}")
    if len(rows) != len(POINTS):
        raise SystemExit(f"{path}: {len(rows)} points, not {len(POINTS)}")
    return rows


def plot(rows, path, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for range_pin, (label, colour) in {"0": ("low range", "tab:blue"), "1": ("high range", "tab:orange")}.items():
        mine = [row for row in rows if row["range"] == range_pin]
        found = [row for row in mine if row["status"] == "divides"]
        axes.plot([float(row["fin_ghz"]) for row in found], [float(row["sensitivity_dbm"]) for row in found],
                  "o-", color=colour, label=f"{label}, code {mine[0]['code_i']}/{mine[0]['code_q']}")
        for row in mine:
            status = row["status"]
            if status == "divides":
                continue
            if status.startswith("crashed"):
                level, label = float(status.split()[2]), "crashed"
            elif status.startswith("fails"):
                level, label = TOP_DBM, "none up to +2"
            else:
                level, label = BOTTOM_DBM, f"below {BOTTOM_DBM:g}"
            axes.plot(float(row["fin_ghz"]), level, "x", color=colour, markersize=9)
            axes.annotate(label, (float(row["fin_ghz"]), level), fontsize=7, xytext=(5, 3),
                          textcoords="offset points")
    axes.axhline(-10, color="grey", linestyle=":", linewidth=1)
    axes.text(4.5, -9.6, "-10 dBm, bottom of the input window", fontsize=7, color="grey")
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("least input power that divides (dBm)")
    axes.set_title("Input sensitivity, tt")
    axes.set_ylim(BOTTOM_DBM - 2, TOP_DBM + 2)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.text(0.01, 0.01, "\n".join(textwrap.fill(line, 120) for line in caption), fontsize=6, va="bottom")
    figure.subplots_adjust(bottom=0.32)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def run_table(run):
    tables = sorted(Path(run).glob("spec/sensitivity/*/sensitivity.csv"))
    if len(tables) != 1:
        raise SystemExit(f"{run}: found {len(tables)} sensitivity.csv under spec/sensitivity/, not one")
    return tables[0]


def publish(arguments):
    table = run_table(arguments.publish)
    rows = read_points(table)
    header = provenance(arguments.publish, arguments.circuit)
    write_csv(Path(arguments.csv), POINT_COLUMNS, rows, header)
    plot(rows, Path(arguments.plot), header)
    print(f"wrote {arguments.csv} and {arguments.plot} from {table}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--publish", metavar="RUN_FOLDER")
    parser.add_argument("--circuit", default="", help="words on the circuit, for the generated files")
    parser.add_argument("--csv", default=str(bench.ROOT / "doc/sensitivity.csv"))
    parser.add_argument("--plot", default=str(bench.ROOT / "doc/plots/sensitivity.png"))
    options = parser.parse_args()
    if options.publish:
        publish(options)
    else:
        bench.main(body)
