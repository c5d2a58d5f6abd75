#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# enable.py   Lock and device voltages after the bias pin is enabled
# ---------------------------------------------------------------------------
"""VCC and the input are present from the operating point with IBIAS open
(power-down); IBIAS then steps to 100 uA in 1 ns. The setting names the point
and the codes (e.g. high9.2_i7q7)."""

import math

import numpy as np

import enfbench as bench
import stress
from enfmeas.waves import column

STEP_NS = 1
BIAS_SOURCE = f"pwl(0 0 {STEP_NS}n 0 {STEP_NS + 1}n 100u)"
# The sinks turn on 21 to 25 ns after the step and every setting locks within
# 37 ns of it, but vb_gm settles until about 50 ns (ss_cold), so the window of
# 48 fin/3 periods opens no earlier than 48 ns after the step.
LOCK_ALLOWANCE_NS = 48
ISLAND_NODES = ["v(xdut.vppf)", "v(xdut.xppf.na)", "v(xdut.xppf.nb)"]
BIAS_NODES = ["v(ibias)", "v(xdut.vbn)", "v(xdut.vb_gm)", "v(xdut.op)", "v(xdut.on)"]


def stop_ns(fin):
    return math.ceil(STEP_NS + LOCK_ALLOWANCE_NS + bench.MAX_PERIODS * 3 / fin * 1e9)


def body():
    fin, range_pin, code_i, code_q = bench.parse_setting(bench.setting("setting"))
    bipolars, switches, saves = stress.probes()
    saves += [node for node in ISLAND_NODES + BIAS_NODES if node not in saves]
    lines = bench.circuit(fin, range_pin, code_i, code_q, start="op", ibias=BIAS_SOURCE)
    table = bench.transient("enable", lines, stop_ns(fin), saves, bench.power_up_step_ps(fin))

    # island once the sinks start, from vbn at half its final value
    time = column(table, "time")
    gate = column(table, "v(xdut.vbn)")
    up = time >= time[np.argmax(gate > gate[-1] / 2)]
    for node in ISLAND_NODES:
        wave = column(table, node)
        print(f"{node:18s} from {time[up][0] * 1e9:.1f} ns: {wave[up][0]:.3f} V, least {wave[up].min():.3f} V"
              f" at {time[up][wave[up].argmin()] * 1e9:.1f} ns, at the end {wave[-1]:.3f} V")
    figures, _ = bench.lock(table, fin)
    figures["lock_ns"] -= STEP_NS
    figures.update(stress.figures(table, bipolars, switches, STEP_NS + LOCK_ALLOWANCE_NS))
    bench.report(figures)


if __name__ == "__main__":
    bench.main(body)
