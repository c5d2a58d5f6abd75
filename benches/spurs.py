#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spurs.py   Trim, then spurs of the locked divider at one point
# ---------------------------------------------------------------------------
"""The code pair from the AC trim search, the whole circuit from its operating
point with the input on, and the tones of RFOUT on a window of whole fin/3
periods after a printed settle test. The input level is the row's pin_dbm,
-4 dBm where it names none. The image one code step off the chosen pair is
the neighbours bench's.

On the same window: RFOUT's duty, and the clock lines' mean, fundamental and
2 fout phasor, which tell a DC offset from the mixer's own image."""

import enfbench as bench
from enfmeas.duty import clock_figures, duty_pct
from enfmeas.waves import column

CLOCK_NODES = ["v(xdut.ckp)", "v(xdut.ckn)"]


def measure(fin, range_pin, code_i, code_q, name, emf=bench.SOURCE_EMF_V):
    lines = bench.circuit(fin, range_pin, code_i, code_q, start="op", emf=emf)
    table = bench.transient(name, lines, bench.settled_stop_ns(fin), bench.OUTPUT_NODES + CLOCK_NODES)
    figures = bench.lock_and_tones(table, fin)

    _, start, periods = bench.window(table, fin, most=bench.WINDOW_PERIODS)
    time = column(table, "time")
    clock = column(table, "v(xdut.ckp)") - column(table, "v(xdut.ckn)")
    figures["duty_pct"] = duty_pct(time, column(table, "v(load)"), fin, start, periods)
    figures.update(clock_figures(time, clock, fin, start, periods))
    return figures


def body():
    fin, range_pin = bench.point(bench.setting("point"))
    _, emf = bench.input_level()
    (code_i, code_q), worst, _ = bench.trim_search(range_pin)
    bench.report({"code_i": code_i, "code_q": code_q, "trim_error": worst})
    bench.report(measure(fin, range_pin, code_i, code_q, "spurs", emf))


if __name__ == "__main__":
    bench.main(body)
