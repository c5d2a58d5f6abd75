#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# duty_source.py   4/3 fin under mismatch, one device group at a time
# ---------------------------------------------------------------------------
"""Block bench blk_duty: the loop of blk_third (enf_irm, enf_div2 clocked
from the mixer load, enf_outbuf on the clock lines, ideal RF quadrature
behind the filter's branch impedance), with each device group given its
sample's draw in turn: every kit device of the group, not only the
npn13G2 areas.

For each case it prints 4/3 fin (2 fout) at RFOUT, RFOUT's duty, and the
clock lines' mean, fundamental and 2 fout phasor, on the last whole fin/3
periods, as the spurs bench reads them. The RF is ideal, so the difference
between the whole circuit (spurs) and the case with every device drawn is
the front end's share: input buffer, filter and its residual I/Q error.

Run it with --samples N; --at draws=4+17 keeps the group runs to the samples
named (by their seed), and the others print that they were not chosen.
--at cases=followers+output keeps only the groups named; the nominal and
whole-draw cases always run."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import enfbench as bench  # noqa: E402
from mismatch import KINDS, draws, nominal, subcircuits  # noqa: E402
from third_source import BLOCKS, WINDOW_PERIODS, block_deck  # noqa: E402
from enfmeas.duty import clock_figures, duty_pct  # noqa: E402
from enfmeas.ratio import settle_time  # noqa: E402
from enfmeas.spectrum import dbc, harmonics, power_dbm  # noqa: E402
from enfmeas.waves import column, read_table  # noqa: E402

# ---------------------------------------------------------------------------
# device groups
# ---------------------------------------------------------------------------
# (name, block, test on (instance, nets)); the Gilbert cells' pairs go by their
# base nets, since the extracted cell's instances carry no schematic names.
ALL = None
GROUPS = [
    ("mixload_r", "xirm.xl", lambda name, nets: name in ("xrcm", "xrlp", "xrln")),
    ("gm_i", "xirm.xgi", lambda name, nets: len(nets) > 1 and nets[1] in ("rfp", "rfn")),
    ("quad_i", "xirm.xgi", lambda name, nets: len(nets) > 1 and nets[1] in ("lop", "lon")),
    ("gm_q", "xirm.xgq", lambda name, nets: len(nets) > 1 and nets[1] in ("rfp", "rfn")),
    ("quad_q", "xirm.xgq", lambda name, nets: len(nets) > 1 and nets[1] in ("lop", "lon")),
    ("followers", "xirm.xl", lambda name, nets: name.startswith(("xq7", "xq8")) or name in ("xm7", "xm8", "xrc")),
    ("latch_m", "xdiv.xm", ALL),
    ("latch_s", "xdiv.xs", ALL),
    ("output", "xout", lambda name, nets: name in ("xpp", "xpn", "xcr", "xcd", "xrout", "xrdum", "xmt")),
    ("selector", "xout", lambda name, nets: name not in ("xpp", "xpn", "xcr", "xcd", "xrout", "xrdum", "xmt")),
    ("bias", "xbias", ALL),
]


def devices_with_nets(blocks):
    """[(path, kind, params, nets)] of every kit device under the enf_top instances named."""
    text = bench.netlist_text()
    circuits = subcircuits(text)
    found = []

    def walk(cell, where):
        for instance, nets, model, params in circuits[cell][1]:
            if model in KINDS:
                found.append((f"{where}.{instance}", model, params, [net.lower() for net in nets]))
            elif model in circuits:
                walk(model, f"{where}.{instance}")

    for instance, _, model, _ in circuits["enf_top"][1]:
        if instance in blocks:
            walk(model, instance)
    return found


def group_keys(devices, block, test):
    """(path, param) keys of every device of a group."""
    keys = set()
    for path, kind, _, nets in devices:
        parent, _, instance = path.rpartition(".")
        if parent == block and (test is ALL or test(instance, nets)):
            keys |= {(path, param) for param in KINDS[kind][2]}
    if not keys:
        raise bench.BenchError(f"group in {block}: no device matched")
    return keys


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def figures(table, fin):
    time = column(table, "time")
    lo_i = column(table, "v(loip)") - column(table, "v(loin)")
    settled = settle_time(time, lo_i, fin)
    start = time[-1] - WINDOW_PERIODS * 3 / fin * (1 + 1e-9)
    out = column(table, "v(load)")
    tones, _ = harmonics(time, out, fin, start, WINDOW_PERIODS)
    found = {"locked": int(settled is not None and settled < start),
             "image_dbc": dbc(tones[4], tones[2]),
             "third_dbc": dbc(tones[1], tones[2]),
             "fin_dbc": dbc(tones[3], tones[2]),
             "pout_dbm": power_dbm(tones[2]),
             "duty_pct": duty_pct(time, out, fin, start, WINDOW_PERIODS)}
    found.update(clock_figures(time, column(table, "v(ckp)") - column(table, "v(ckn)"), fin, start, WINDOW_PERIODS))
    return found


def run_case(name, fin, devices, values):
    bench.run(name, block_deck(name, fin, [entry[:3] for entry in devices], values))
    bench.report({f"{name}_{key}": value for key, value in figures(read_table(bench.folder() / f"{name}.txt"), fin).items()})


def body():
    fin, range_pin = bench.point(bench.setting("point"))
    header = Path(bench.setting("header")).read_text()
    if "_mismatch" not in header:
        raise bench.BenchError("blk_duty needs mismatch samples (--samples N)")
    seed = re.search(r"(?m)^\.option seed=(\d+)", header)
    if not seed:
        raise bench.BenchError("no .option seed line in the header")
    chosen = os.environ.get("SIGNOFF_DRAWS", "").strip()
    if chosen and seed[1] not in chosen.split("+"):
        print(f"seed {seed[1]}: not among the chosen samples ({chosen}), no run")
        return
    print(f"seed {seed[1]}: draws read from the whole circuit of the spurs bench")

    devices = devices_with_nets(BLOCKS)
    plain = [entry[:3] for entry in devices]
    nominals = {(path, param): nominal(kind, params, param)
                for path, kind, params, _ in devices for param in KINDS[kind][2]}
    drawn = draws(plain, fin, range_pin)
    groups = GROUPS
    only = os.environ.get("SIGNOFF_CASES")
    if only:
        groups = [entry for entry in GROUPS if entry[0] in only.split("+")]
    cases = [("nominal", set()), ("draw", set(drawn))]
    cases += [(name, group_keys(devices, block, test)) for name, block, test in groups]
    for name, taken in cases:
        run_case(name, fin, devices, {key: (drawn[key] if key in taken else value) for key, value in nominals.items()})


if __name__ == "__main__":
    bench.main(body)
