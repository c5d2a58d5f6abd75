#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   Model figures at one point from its block runs
# ---------------------------------------------------------------------------
"""Block runs at the row's point, the model's parameters from them, and the
model in Icarus through the filter table at the trimmed code. The loop block
run's own output tones (transistors, ideal RF quadrature at the gm bases) are
printed beside the model's."""

import enfbench as bench
import model_blocks


def body():
    fin, range_pin = bench.point(bench.setting("point"))
    parameters, table, _, binary = model_blocks.extract(fin, range_pin, bench.report)
    model_blocks.write_parameters(bench.folder() / "enf_model.par", parameters, table)
    bench.report(model_blocks.model_figures(binary, parameters, table))


if __name__ == "__main__":
    bench.main(body)
