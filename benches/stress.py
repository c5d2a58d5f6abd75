#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stress.py   Largest device voltages from power-up through lock
# ---------------------------------------------------------------------------
"""Power-up at the row's supply and the largest Vce of every npn13G2 and the
largest voltage across any pair of terminals of every sg13_lv_nmos, over the
whole run, with the devices that set them, and the largest Vbc and the least
Vce after the supply ramp. The input is 6.0 GHz, low range, code 4/4, or the
row's setting (e.g. high9.2_i7q0), at the row's pin_dbm or -4 dBm."""

import itertools
import os

import numpy as np

import enfbench as bench
from enfmeas.netlist import devices, parse
from enfmeas.stress import largest, largest_vce
from enfmeas.waves import column

FIN = 6.0e9
# power-up to 50 ns, lock by 41 ns, then 20 ns of locked operation; every
# largest voltage falls at the ramp's end, and the 4fd818e runs cut at 70 ns
# read each within 0.3 mV of the 80 ns ones
STOP_NS = 70


def conditions():
    """The row's setting, or 6.0 GHz, low range, code 4/4 where it names none."""
    text = os.environ.get("SIGNOFF_SETTING", "")
    return bench.parse_setting(text) if text else (FIN, 0, 4, 4)


def wave(table, node):
    return np.zeros_like(column(table, "time")) if node == "0" else column(table, f"v({node})")


def probes():
    """The npn13G2 and sg13_lv_nmos of the whole circuit as [(path, pins)], and the nodes to save."""
    found = devices(parse(bench.netlist_text()), "enf_top", "xdut", bench.TOP_PORTS, ["npn13G2", "sg13_lv_nmos"])
    bipolars = [(path, pins) for path, kind, pins in found if kind == "npn13g2"]
    switches = [(path, pins) for path, kind, pins in found if kind == "sg13_lv_nmos"]
    if not bipolars or not switches:
        raise bench.BenchError(f"found {len(bipolars)} npn13G2 and {len(switches)} sg13_lv_nmos: the netlist is not the whole circuit")
    nodes = sorted({node for _, pins in bipolars + switches for node in pins.values() if node != "0"})
    saves = bench.OUTPUT_NODES + [f"v({node})" for node in nodes if f"v({node})" not in bench.OUTPUT_NODES]
    return bipolars, switches, saves


def figures(table, bipolars, switches, late_ns):
    """Largest Vce, Vbc and lv terminal voltage over the run, and the least Vce after late_ns.

    Each device's Vce is printed, with its range after late_ns. A device whose collector
    and emitter are one net (a shorted dummy) has no Vce and is left out of the least.
    """
    time = column(table, "time")
    late = time > late_ns * 1e-9
    if not late.any():
        raise bench.BenchError(f"the run ends at {time[-1] * 1e9:.1f} ns, before {late_ns:g} ns")

    collectors = {path: wave(table, pins["c"]) for path, pins in bipolars}
    bases = {path: wave(table, pins["b"]) for path, pins in bipolars}
    emitters = {path: wave(table, pins["e"]) for path, pins in bipolars}
    vce, worst_npn = largest_vce(collectors, emitters)
    vbc, worst_vbc = largest_vce(bases, collectors)

    # least Vce as the largest Ve - Vc after the ramp
    active = [path for path, pins in bipolars if pins["c"] != pins["e"]]
    if not active:
        raise bench.BenchError("every npn13G2 has its collector on its emitter's net")
    negative, worst_min = largest_vce({path: emitters[path][late] for path in active},
                                      {path: collectors[path][late] for path in active})

    pairs = {f"{path} {a}-{b}": (wave(table, pins[a]), wave(table, pins[b]))
             for path, pins in switches for a, b in itertools.combinations(("d", "g", "s", "b"), 2)}
    lv, worst_lv = largest(pairs)

    print(f"{len(bipolars)} npn13G2 and {len(switches)} sg13_lv_nmos found in the netlist,"
          f" {len(bipolars) - len(active)} npn13G2 with collector and emitter shorted")
    for path in sorted(collectors):
        difference = collectors[path] - emitters[path]
        print(f"vce {path:40s} max {difference.max():.3f} V at {time[difference.argmax()] * 1e9:.1f} ns,"
              f" after {late_ns:g} ns min {difference[late].min():.3f} max {difference[late].max():.3f} V,"
              f" vbc max {(bases[path] - collectors[path]).max():.3f} V")
    print(f"largest Vce: {worst_npn}")
    print(f"largest Vbc: {worst_vbc}")
    print(f"least Vce after {late_ns:g} ns: {worst_min}")
    print(f"largest lv terminal voltage: {worst_lv}")
    return {"vce_max_v": vce, "vbc_max_v": vbc, "vce_min_v": -negative, "lv_max_v": lv}


def body():
    _, emf = bench.input_level()
    bipolars, switches, saves = probes()
    fin, range_pin, code_i, code_q = conditions()
    print(f"input {fin / 1e9:g} GHz, range {range_pin}, code {code_i}/{code_q}")
    lines = bench.circuit(fin, range_pin, code_i, code_q, start="ramp", emf=emf)
    table = bench.transient("stress", lines, STOP_NS, saves, bench.power_up_step_ps(fin))
    bench.report(figures(table, bipolars, switches, bench.RAMP_NS + 10))


if __name__ == "__main__":
    bench.main(body)
