#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# neighbours.py   Image one code step off the trimmed pair
# ---------------------------------------------------------------------------
"""The AC trim search, then the whole circuit from its operating point with
each code moved by one step (CI +-1, CQ +-1), the four runs side by side. The
AC search is linearised at the island's DC level and blind to Ron moving with
the RF, so the image must still hold one step off its choice. A step that
leaves 0..7 is not run and says so; at least one must be run."""

import enfbench as bench

STEPS = (("ip1", 1, 0), ("im1", -1, 0), ("qp1", 0, 1), ("qm1", 0, -1))


def body():
    fin, range_pin = bench.point(bench.setting("point"))
    (code_i, code_q), worst, _ = bench.trim_search(range_pin)
    bench.report({"code_i": code_i, "code_q": code_q, "trim_error": worst})

    decks = {}
    for label, step_i, step_q in STEPS:
        moved_i, moved_q = code_i + step_i, code_q + step_q
        if 0 <= moved_i <= 7 and 0 <= moved_q <= 7:
            lines = bench.circuit(fin, range_pin, moved_i, moved_q, start="op")
            decks[f"image_{label}"] = bench.transient_deck(f"image_{label}", lines, bench.settled_stop_ns(fin),
                                                                  bench.OUTPUT_NODES)
        else:
            print(f"image at code {label}: {moved_i}/{moved_q} is outside 0..7, not run")
    if not decks:
        raise bench.BenchError(f"no neighbour of code {code_i}/{code_q} lies within 0..7")
    bench.run_all(decks)

    images = {}
    for name in decks:
        table = bench.read_table(bench.folder() / f"{name}.txt")
        images[f"{name}_dbc"] = bench.lock_and_tones(table, fin)["image_dbc"]
    bench.report(images)
    bench.report({"image_max_dbc": max(images.values())})


if __name__ == "__main__":
    bench.main(body)
