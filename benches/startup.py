#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py   Lock from power-up at a band edge and extreme codes
# ---------------------------------------------------------------------------
"""Power-up in 50 ns with the input present, no trim: the setting names the
point and the codes (e.g. high9.2_i0q7)."""

import re

import enfbench as bench

STOP_NS = 100


def body():
    setting = bench.setting("setting")
    match = re.fullmatch(r"(\w+\d\.\d)_i([0-7])q([0-7])", setting)
    if not match:
        raise bench.BenchError(f"setting {setting!r} is not POINT_iNqN")
    fin, range_pin = bench.point(match[1])
    lines = bench.circuit(fin, range_pin, int(match[2]), int(match[3]), start="ramp")
    table = bench.transient("startup", lines, STOP_NS, bench.OUTPUT_NODES)
    figures, _ = bench.lock(table, fin)
    bench.report(figures)


if __name__ == "__main__":
    bench.main(body)
