#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# standby.py   Supply current with the bias pin open
# ---------------------------------------------------------------------------
"""From the operating point at 100 uA, IBIAS falls to 0 (an open pin) with RFIN
off, and the supply current and the gate line are read at the end of the run."""

import enfbench as bench
from enfmeas.standby import supply_current_at_end
from enfmeas.waves import column

FIN = 6.0e9
BIAS_SOURCE = "pwl(0 100u 1n 100u 2n 0)"
# The 1 M pull-down discharges the pin in about 1 us; no tone is present, so
# the step is long. The loop runs free while the bias decays, and at 5 ns
# ngspice stopped there with too small a time step (ff_hot, RATIO = 1).
STOP_US = 4
MAX_STEP_PS = 1000
TAIL_US = 0.2
SAVES = ["i(vcc)", "v(ibias)", "v(xdut.vbn)", "v(xdut.vppf)"]


def body():
    ratio = bench.ratio_pin()
    print(f"RATIO = {ratio}")
    lines = bench.circuit(FIN, 0, 4, 4, start="op", emf=0, ibias=BIAS_SOURCE, ratio=ratio)
    table = bench.transient("standby", lines, STOP_US * 1000, SAVES, MAX_STEP_PS, tolerances=None)
    time = column(table, "time")
    current = supply_current_at_end(time, column(table, "i(vcc)"), TAIL_US * 1e-6)

    print(f"supply current before the fall {-column(table, 'i(vcc)')[0] * 1e3:.3f} mA")
    for node in SAVES[1:]:
        print(f"{node:14s} at the end {column(table, node)[-1] * 1e3:.3f} mV")
    bench.report({"idd_standby_ua": current * 1e6, "vbn_end_mv": column(table, "v(xdut.vbn)")[-1] * 1e3})


if __name__ == "__main__":
    bench.main(body)
