#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# third_mode.py   Trim, then the locked divider with RFOUT at fin/3
# ---------------------------------------------------------------------------
"""The code pair from the AC trim search, then the whole circuit from its
operating point with RATIO = 1, so that RFOUT carries LO I. The ratio is
counted against fin/3 and the tones are taken relative to the fin/3 carrier."""

import numpy as np

import enfbench as bench
from enfmeas.waves import column

SUPPLY = "i(vcc)"


def measure(fin, range_pin, code_i, code_q, name):
    lines = bench.circuit(fin, range_pin, code_i, code_q, start="op", ratio=1)
    table = bench.transient(name, lines, bench.settled_stop_ns(fin), bench.OUTPUT_NODES + [SUPPLY])
    figures = bench.lock_and_tones(table, fin, harmonic=1)

    # supply current over the same window of whole fin/3 periods
    time = column(table, "time")
    inside = time >= time[-1] - figures["window_periods"] * 3 / fin
    if inside.sum() < 2 * figures["window_periods"]:
        raise bench.BenchError(f"{inside.sum()} supply samples in the window: too few for a mean")
    span = time[inside][-1] - time[inside][0]
    figures["idd_ma"] = float(-np.trapezoid(column(table, SUPPLY)[inside], time[inside]) / span * 1e3)
    return figures


def body():
    fin, range_pin = bench.point(bench.setting("point"))
    (code_i, code_q), worst, _ = bench.trim_search(range_pin)
    bench.report({"code_i": code_i, "code_q": code_q, "trim_error": worst})
    bench.report(measure(fin, range_pin, code_i, code_q, "third_mode"))


if __name__ == "__main__":
    bench.main(body)
