#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mode_switch.py   RATIO toggled both ways while the divider is locked
# ---------------------------------------------------------------------------
"""6.0 GHz, low range, after trim: the whole circuit from its operating point
in the 2/3 mode, RATIO raised through its 1 k and later lowered again, and the
run goes on. The settle test must hold from before the first window to the end
of the run, and each mode's ratio is read in a window after each edge."""

import numpy as np

import enfbench as bench
from enfmeas import MeasurementError
from enfmeas.ratio import ratio_error_pct, settle_time
from enfmeas.waves import column

FIN = 6.0e9
RANGE_PIN = 0
PERIODS = 16            # fin/3 periods a window
EDGE_NS = 0.5
# The hand-over steps RFOUT's mean by about 20 mV. The test load's DC block
# (20 pF between the 50 ohm back-termination and the 50 ohm load, 2 ns) brings
# it back, and a slower tail of about 4 ns follows at ss_cold, so a window
# after an edge opens 14 ns after it (doc/notes/mode-switch-dc-block.md).
AFTER_NS = 14.0


def plan():
    """Three (start, stop) windows and the times of both edges, in s."""
    period = 3 / FIN
    before = bench.SETTLE_NS * 1e-9

    def after(edge):
        start = edge + (EDGE_NS + AFTER_NS) * 1e-9
        return before + np.ceil((start - before) / period) * period

    rise = before + PERIODS * period + period
    third = after(rise)
    fall = third + PERIODS * period + period
    back = after(fall)
    return [(before, before + PERIODS * period), (third, third + PERIODS * period),
            (back, back + PERIODS * period)], (rise, fall)


def window_ratio(table, start, stop, harmonic):
    """Ratio error over [start, stop] of the output (harmonic of fin/3) and of LO I."""
    time = column(table, "time")
    margin = 3 / FIN
    inside = (time >= start - margin) & (time <= stop + margin)
    out = column(table, "v(load)")[inside]
    divided = (column(table, "v(xdut.loip)") - column(table, "v(xdut.loin)"))[inside]
    return ratio_error_pct(time[inside], out, divided, FIN, start, stop * (1 + 1e-9), harmonic)


def body():
    (code_i, code_q), worst, _ = bench.trim_search(RANGE_PIN)
    bench.report({"code_i": code_i, "code_q": code_q, "trim_error": worst})

    windows, (rise, fall) = plan()
    vlogic = float(bench.setting("vlogic"))
    ratio = (f"pwl(0 0 {rise * 1e9:.4f}n 0 {rise * 1e9 + EDGE_NS:.4f}n {vlogic:g}"
             f" {fall * 1e9:.4f}n {vlogic:g} {fall * 1e9 + EDGE_NS:.4f}n 0)")
    lines = bench.circuit(FIN, RANGE_PIN, code_i, code_q, start="op", ratio=ratio)
    stop_ns = np.ceil(windows[-1][1] * 1e9 + 0.5)
    # ratio and settle test only, so the power-up's step (24 an input period)
    table = bench.transient("mode_switch", lines, stop_ns, bench.OUTPUT_NODES, bench.power_up_step_ps(FIN))

    time = column(table, "time")
    settled = settle_time(time, column(table, "v(xdut.loip)") - column(table, "v(xdut.loin)"), FIN)
    bench.report({"toggle_ns": rise * 1e9, "toggle_back_ns": fall * 1e9, "before_start_ns": windows[0][0] * 1e9,
                  "after_start_ns": windows[1][0] * 1e9, "back_start_ns": windows[2][0] * 1e9,
                  "window_periods": PERIODS})
    if settled is None or settled > windows[0][0]:
        when = "never" if settled is None else f"only at {settled * 1e9:.2f} ns"
        raise MeasurementError(f"settle test: every LO period from {windows[0][0] * 1e9:.2f} ns to the end must lie "
                               f"within 0.2 % of 3/fin; it held {when}")
    figures = {"settle_ns": settled * 1e9,
               "ratio_before_pct": window_ratio(table, *windows[0], harmonic=2),
               "ratio_after_pct": window_ratio(table, *windows[1], harmonic=1),
               "ratio_back_pct": window_ratio(table, *windows[2], harmonic=2)}
    figures["ratio_error_pct"] = max(figures["ratio_before_pct"], figures["ratio_after_pct"], figures["ratio_back_pct"])
    bench.report(figures)


if __name__ == "__main__":
    bench.main(body)
