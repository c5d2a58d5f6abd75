#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py   Lock from power-up at a band edge and extreme codes
# ---------------------------------------------------------------------------
"""Power-up in 50 ns with the input present, no trim: the setting names the
point and the codes (e.g. high9.2_i0q7)."""

import enfbench as bench


def body():
    fin, range_pin, code_i, code_q = bench.parse_setting(bench.setting("setting"))
    lines = bench.circuit(fin, range_pin, code_i, code_q, start="ramp")
    table = bench.transient("startup", lines, bench.power_up_stop_ns(fin), bench.OUTPUT_NODES,
                            bench.power_up_step_ps(fin))
    figures, _ = bench.lock(table, fin, most=bench.WINDOW_PERIODS)
    bench.report(figures)


if __name__ == "__main__":
    bench.main(body)
