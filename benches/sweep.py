#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep.py   Model across both input ranges in 50 MHz steps
# ---------------------------------------------------------------------------
"""For each range, the block runs at the range's centre give the model's
parameters and the trim search its code; the model then runs at every 50 MHz
step of the range through the filter table at that code. The rows go to
sweep.csv in the run folder; a point that misses a limit or stops dividing is
a row like any other, with its figures (or none) and divides = 0."""

import csv

import numpy as np

import enfbench as bench
import model_blocks
from enfmeas import MeasurementError
from enfmeas.ratio import ratio_error_pct
from enfmeas.spectrum import power_dbm

STEP = 50e6
COLUMNS = ["corner", "range", "fin_ghz", "code_i", "code_q", "third_dbc", "fin_dbc", "image_dbc", "pout_dbm",
           "ratio_error_pct", "divides"]
# the specification's limits, applied to the model's figures
LIMITS = {"third_dbc": -20, "fin_dbc": -20, "image_dbc": -10}
POUT_MIN = -17
RATIO_MAX = 0.01


def point(binary, parameters, table, fin):
    parameters = model_blocks.through_table(dict(parameters, fin=fin, step=1 / (fin * model_blocks.MODEL_STEPS_PER_RF)))
    run = model_blocks.run_model(binary, f"sweep_{fin / 1e6:.0f}", parameters, table)
    time, rfout, _, lo_i, _ = run
    found = model_blocks.measure_model(run, fin)["out_dbc"]
    start = time[-1] - model_blocks.window_length(fin) * (1 + 1e-9)
    ratio = ratio_error_pct(time, rfout, lo_i, fin, start, time[-1])
    return {"third_dbc": found["third_dbc"], "fin_dbc": found["fin_dbc"], "image_dbc": found["image_dbc"],
            "pout_dbm": power_dbm(found["fout_v"]), "ratio_error_pct": ratio}


def body():
    corner = bench.setting("corner")
    rows, failures = [], 0
    for range_pin, (low, high) in bench.BANDS.items():
        centre = (low + high) / 2
        def report(figures, prefix=f"range{range_pin}_"):
            bench.report({prefix + name: value for name, value in figures.items()})

        parameters, table, code, binary = model_blocks.extract(centre, range_pin, report, f"trim{range_pin}")
        model_blocks.write_parameters(bench.folder() / f"enf_model_range{range_pin}.par", parameters, table)
        for fin in np.arange(low, high + STEP / 2, STEP):
            row = {"corner": corner, "range": range_pin, "fin_ghz": round(fin / 1e9, 3),
                   "code_i": code[0], "code_q": code[1]}
            try:
                row.update(point(binary, parameters, table, fin))
                divides = row["ratio_error_pct"] <= RATIO_MAX
            except MeasurementError as error:
                print(f"{corner} range {range_pin} {fin / 1e9:.2f} GHz: {error}")
                divides = False
            row["divides"] = int(divides)
            missed = not divides or any(row.get(key, np.inf) > limit for key, limit in LIMITS.items()) \
                or row.get("pout_dbm", -np.inf) < POUT_MIN
            failures += int(missed)
            rows.append(row)
    with open(bench.folder() / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.3f}" if isinstance(value, float) and key != "fin_ghz" else value)
                             for key, value in row.items()})
    done = [row for row in rows if "third_dbc" in row]
    bench.report({"points": len(rows), "failures": failures,
                  "worst_third_dbc": max(row["third_dbc"] for row in done),
                  "worst_fin_dbc": max(row["fin_dbc"] for row in done),
                  "worst_image_dbc": max(row["image_dbc"] for row in done),
                  "least_pout_dbm": min(row["pout_dbm"] for row in done)})


if __name__ == "__main__":
    bench.main(body)
