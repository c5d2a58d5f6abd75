#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# agree.py   Model against transistors on fin/3 at one point
# ---------------------------------------------------------------------------
"""For one corner and mismatch sample: the model's block runs and the model,
and beside them the whole circuit after the same trim from its operating point. Both
fin/3 figures must stand at least 20 dB above their own FFT floor, or the run
fails: near the floor the difference says nothing."""

import enfbench as bench
import model_blocks

ABOVE_FLOOR_DB = 20


def body():
    fin, range_pin = bench.point(bench.setting("point"))
    def whole_deck(code):
        lines = bench.circuit(fin, range_pin, code[0], code[1], start="op")
        return {"whole": bench.transient_deck("whole", lines, bench.settled_stop_ns(fin), bench.OUTPUT_NODES)}

    # fin/3 does not depend on the supply terms, so the ripple loop run is left out
    parameters, table, code, binary = model_blocks.extract(fin, range_pin, bench.report, beside=whole_deck,
                                                           loops=("loop", "loop_i", "loop_q"))
    model_blocks.write_parameters(bench.folder() / "enf_model.par", parameters, table)
    model = model_blocks.model_figures(binary, parameters, table)
    whole = bench.lock_and_tones(bench.read_table(bench.folder() / "whole.txt"), fin)

    bench.report({"model_third_dbc": model["third_dbc"], "model_floor_dbc": model["floor_dbc"],
                  "model_fin_dbc": model["fin_dbc"], "model_image_dbc": model["image_dbc"],
                  "model_pout_dbm": model["pout_dbm"],
                  "transistor_third_dbc": whole["third_dbc"], "transistor_floor_dbc": whole["floor_dbc"],
                  "transistor_fin_dbc": whole["fin_dbc"], "transistor_image_dbc": whole["image_dbc"],
                  "transistor_pout_dbm": whole["pout_dbm"], "ratio_error_pct": whole["ratio_error_pct"]})
    for name, figures in (("model", model), ("transistor", whole)):
        margin = figures["third_dbc"] - figures["floor_dbc"]
        if margin < ABOVE_FLOOR_DB:
            raise bench.BenchError(f"the {name} fin/3 tone stands only {margin:.1f} dB above its FFT floor "
                                   f"(at least {ABOVE_FLOOR_DB} dB needed), so the comparison says nothing")
    bench.report({"third_delta_db": abs(model["third_dbc"] - whole["third_dbc"])})


if __name__ == "__main__":
    bench.main(body)
