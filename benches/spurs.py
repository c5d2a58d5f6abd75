#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spurs.py   Trim, then spurs of the locked divider at one point
# ---------------------------------------------------------------------------
"""The code pair from the AC trim search, the whole circuit from its operating
point with the input on, and the tones of RFOUT on a window of whole fin/3
periods after a printed settle test. The image is also measured with each
code moved by one step, so a code that the large signal does not favour shows."""

import enfbench as bench

STOP_NS = 40


def measure(fin, range_pin, code_i, code_q, name):
    lines = bench.circuit(fin, range_pin, code_i, code_q, start="op")
    table = bench.transient(name, lines, STOP_NS, bench.OUTPUT_NODES)
    return bench.lock_and_tones(table, fin)


def body():
    fin, range_pin = bench.point(bench.setting("point"))
    (code_i, code_q), worst, _ = bench.trim_search(range_pin)
    bench.report({"code_i": code_i, "code_q": code_q, "trim_error": worst})
    bench.report(measure(fin, range_pin, code_i, code_q, "spurs"))
    for label, step_i, step_q in (("ip1", 1, 0), ("im1", -1, 0), ("qp1", 0, 1), ("qm1", 0, -1)):
        moved_i, moved_q = code_i + step_i, code_q + step_q
        if 0 <= moved_i <= 7 and 0 <= moved_q <= 7:
            image = measure(fin, range_pin, moved_i, moved_q, f"spurs_{label}")["image_dbc"]
            bench.report({f"image_{label}_dbc": image})
        else:
            print(f"image at code {label}: outside 0..7, not run")


if __name__ == "__main__":
    bench.main(body)
