#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ripple.py   Supply-ripple sidebands at fout +- 250 MHz
# ---------------------------------------------------------------------------
"""Trim, then 6.0 GHz in the low range with a 30 mVpp 250 MHz sine on VCC; the
sidebands of RFOUT on a window of whole 4 ns (whole ripple and fin/3 periods)."""

import enfbench as bench
from enfmeas.ratio import settle_time
from enfmeas.spectrum import tones_at
from enfmeas.waves import column

FIN = 6.0e9
RIPPLE = 250e6
WINDOW_NS = 16
STOP_NS = bench.SETTLE_NS + WINDOW_NS


def body():
    (code_i, code_q), worst, _ = bench.trim_search(0)
    bench.report({"code_i": code_i, "code_q": code_q, "trim_error": worst})
    lines = bench.circuit(FIN, 0, code_i, code_q, start="op", ripple=True)
    table = bench.transient("ripple", lines, STOP_NS, bench.OUTPUT_NODES)
    time, out = column(table, "time"), column(table, "v(load)")
    start = time[-1] - WINDOW_NS * 1e-9 * (1 + 1e-9)
    settled = settle_time(time, column(table, "v(xdut.loip)") - column(table, "v(xdut.loin)"), FIN)
    if settled is None or settled > start:
        raise bench.BenchError("settle test: the divider had not settled before the ripple window, so its sidebands are no figure")
    fout = 2 * FIN / 3
    carrier, upper, lower = tones_at(time, out, start, WINDOW_NS * 1e-9, [fout, fout + RIPPLE, fout - RIPPLE])
    bench.report({"lock_ns": settled * 1e9,
                  "upper_dbc": bench.dbc(upper, carrier), "lower_dbc": bench.dbc(lower, carrier),
                  "sideband_dbc": bench.dbc(max(upper, lower), carrier)})


if __name__ == "__main__":
    bench.main(body)
