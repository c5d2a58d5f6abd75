#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ppf_trim.py   Code search of the extracted filter between its neighbours
# ---------------------------------------------------------------------------
"""AC sweep over the range's band for all 64 code pairs of the filter from
$SIGNOFF_NETLIST, driven by enf_s2d on enf_bias and loaded by the gm pairs of
both enf_gilbert cells (with their mixer load and the divider that sets the
LO levels); prints the worst I/Q error of the chosen pair and the pair."""

import enfbench as bench
from enfmeas.trim import choose, iq_error
from enfmeas.waves import column, read_table

NEIGHBOURS = ["spice/enf_bias.spice", "spice/enf_s2d.spice", "spice/enf_gilbert.spice",
              "spice/enf_mixload.spice", "spice/enf_latch.spice", "spice/enf_irm.spice",
              "spice/enf_div2.spice"]


def circuit(range_pin):
    vdd = float(bench.setting("vdd"))
    vlogic = float(bench.setting("vlogic"))
    lines = [f".include {bench.header_file()}",
             f".include {bench.setting('netlist')}",
             *[f".include {bench.ROOT / name}" for name in NEIGHBOURS],
             "",
             "* supply and bias current",
             f"vcc vcc 0 dc {vdd}",
             "iib 0 ibias dc 100u",
             "cib ibias 0 1p",
             "",
             "* input: 50 ohm source, pad estimate",
             f"vrf rfsrc 0 dc 0 ac {bench.SOURCE_EMF_V}",
             "rrf rfsrc rfin 50",
             "cpad rfin 0 50f",
             "",
             "* range and code pins from 0 or vlogic through 1 k"]
    for pin, value in bench.pin_levels(range_pin, 0, 0):
        lines += [f"v{pin} {pin}_s 0 dc {vlogic if value else 0}", f"r{pin} {pin} {pin}_s 1k"]
    lines += ["",
              "* filter between the input buffer and both Gilbert cells",
              "xbias vcc 0 ibias vbn vb_in vb_gm vppf enf_bias",
              "xs2d vcc 0 rfin vb_in vbn op on enf_s2d",
              "xppf 0 op on vppf range ci0 ci1 ci2 cq0 cq1 cq2 iip iin iqp iqn enf_ppf",
              "xirm vcc 0 vb_gm vbn iip iin iqp iqn loip loin loqp loqn ckp ckn enf_irm",
              "xdiv vcc 0 vbn ckp ckn loip loin loqp loqn enf_div2",
              ""]
    return lines


def search(range_pin):
    low, high = bench.BANDS[range_pin]
    count = int(round((high - low) / 0.1e9)) + 1
    vlogic = float(bench.setting("vlogic"))
    commands = []
    for code_i in range(8):
        for code_q in range(8):
            for pin, value in bench.pin_levels(range_pin, code_i, code_q)[1:]:
                commands.append(f"alter v{pin} dc = {vlogic if value else 0}")
            commands += [f"ac lin {count} {low:.6g} {high:.6g}",
                         "let vi = v(iip) - v(iin)", "let vq = v(iqp) - v(iqn)",
                         "let ir = real(vi)", "let ii = imag(vi)", "let qr = real(vq)", "let qi = imag(vq)",
                         f"wrdata ppf_{code_i}{code_q}.txt ir ii qr qi"]
    bench.run("ppf_trim", circuit(range_pin) + [bench.NO_OP_ITERATION] + bench.control(commands))

    errors = {}
    for code_i in range(8):
        for code_q in range(8):
            table = read_table(bench.folder() / f"ppf_{code_i}{code_q}.txt")
            v_i = column(table, "ir") + 1j * column(table, "ii")
            v_q = column(table, "qr") + 1j * column(table, "qi")
            if len(v_i) != count:
                raise bench.BenchError(f"sweep of code {code_i}/{code_q} has {len(v_i)} points, not {count}")
            errors[(code_i, code_q)] = [iq_error(a, b) for a, b in zip(v_i, v_q)]
    return choose(errors)


def body():
    range_pin = int(float(bench.setting("range")))
    if range_pin not in bench.BANDS:
        raise bench.BenchError(f"range {range_pin} is neither 0 nor 1")
    (code_i, code_q), worst = search(range_pin)
    bench.report({"code_i": code_i, "code_q": code_q, "trim_error": worst})


if __name__ == "__main__":
    bench.main(body)
