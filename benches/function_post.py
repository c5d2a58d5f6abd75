#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# function_post.py   Settle test and ratio of the function testbench
# ---------------------------------------------------------------------------
"""Reads function.txt from the run folder and prints the settle time and the
ratio error on the window of whole fin/3 periods that the settle test opens."""

import enfbench as bench
from enfmeas.waves import read_table

FIN = 6.0e9


def body():
    table = read_table(bench.folder() / "function.txt")
    figures, _ = bench.lock(table, FIN, most=bench.WINDOW_PERIODS)
    bench.report(figures)


if __name__ == "__main__":
    bench.main(body)
