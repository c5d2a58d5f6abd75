#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# third_source.py   fin/3 under mismatch, one device group at a time
# ---------------------------------------------------------------------------
"""Block bench blk_third: enf_irm, enf_div2 and enf_outbuf in the loop that
the whole circuit closes (the divider clocked from the mixer load, the clock
lines loaded by both latches and the output buffer), with RF quadrature at
fin from ideal sources behind the filter's branch impedance and its 0.5 pF
output coupling caps. enf_bias gives vbn and vb_gm.

Run with mismatch samples (--samples N), each sample first loads the whole
circuit of the spurs bench with the same header and reads what the kit drew
for every device of those blocks. The block deck then sets every device by
alter, to its nominal value or to the sample's draw, one case a run:
nominal, the whole draw, and each device group alone. Run without samples,
each pair group instead gets a fixed area step (PAIR_STEP) in turn.

fin/3 is read at RFOUT (50 ohm through 20 pF) on the last whole fin/3
periods, as the spurs bench does, and also at the clock lines.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import enfbench as bench  # noqa: E402
import model_blocks  # noqa: E402
from mismatch import KINDS, block_devices, draws, nominal, reference  # noqa: E402
from enfmeas.ratio import settle_time  # noqa: E402
from enfmeas.spectrum import SAMPLES_PER_PERIOD, dbc, power_dbm  # noqa: E402
from enfmeas.waves import column, read_table  # noqa: E402

STOP_NS = 40
WINDOW_PERIODS = 48
BLOCKS = ("xbias", "xirm", "xdiv", "xout")

# filter branch at the gm side, high range: 150 ohm branch R, C to the low-impedance input
SOURCE_OHM = 150
SOURCE_F = 120e-15
# EMF that puts 36.7 mV peak on each gm base at 9.2 GHz, the nominal whole
# circuit's figure (spurs deck at tt, high9.2, code 4/0); --at emf=... scales it
SOURCE_EMF_V = float(os.environ.get("SIGNOFF_EMF", "0.070"))

# area step of the fixed-offset mode: one side of the pair +5 %, the other -5 %,
# which is one sigma of the difference of two devices of two Nx=1 halves each
PAIR_STEP = 0.10

# ---------------------------------------------------------------------------
# device groups: name, block path, instance patterns of the two sides
# ---------------------------------------------------------------------------
# A device drawn as several Nx=1 instances is every instance that starts with its name.
GROUPS = [
    ("gm_i", "xirm.xgi", ["xq1"], ["xq2"]),
    ("gm_q", "xirm.xgq", ["xq1"], ["xq2"]),
    ("quad_i_a", "xirm.xgi", ["xq3"], ["xq4"]),
    ("quad_i_b", "xirm.xgi", ["xq5"], ["xq6"]),
    ("quad_q_a", "xirm.xgq", ["xq3"], ["xq4"]),
    ("quad_q_b", "xirm.xgq", ["xq5"], ["xq6"]),
    ("clock_m", "xdiv.xm", ["xcp"], ["xcn"]),
    ("clock_s", "xdiv.xs", ["xcp"], ["xcn"]),
    ("track_m", "xdiv.xm", ["xtp"], ["xtn"]),
    ("track_s", "xdiv.xs", ["xtp"], ["xtn"]),
    ("hold_m", "xdiv.xm", ["xhp"], ["xhn"]),
    ("hold_s", "xdiv.xs", ["xhp"], ["xhn"]),
    ("mixload_ef", "xirm.xl", ["xq7"], ["xq8"]),
    ("outbuf_pair", "xout", ["xpp"], ["xpn"]),
    ("outbuf_cascode", "xout", ["xcd"], ["xcr"]),
]


def members(devices, block, plus, minus):
    """[(path, side)] of the npn13G2 instances of a group, side +1 or -1."""
    found = []
    for path, kind, _ in devices:
        parent, _, instance = path.rpartition(".")
        if kind != "npn13g2" or parent != block:
            continue
        if any(instance.startswith(name) for name in plus):
            found.append((path, 1))
        elif any(instance.startswith(name) for name in minus):
            found.append((path, -1))
    if not any(side > 0 for _, side in found) or not any(side < 0 for _, side in found):
        raise bench.BenchError(f"{block}: no npn13G2 pair {plus} / {minus}")
    return found


# ---------------------------------------------------------------------------
# block deck
# ---------------------------------------------------------------------------
def block_lines(fin):
    vdd = float(bench.setting("vdd"))
    period = 1 / fin
    lines = [
        f".include {bench.header_file()}",
        f".include {bench.setting('netlist')}",
        f".include {bench.ROOT / 'spice/enf_irm.spice'}",
        f".include {bench.ROOT / 'spice/enf_div2.spice'}",
        "",
        "* supply and bias",
        f"vcc vcc 0 dc {vdd}",
        "iib 0 ibias dc 100u",
        "cib ibias 0 1p",
        "xbias vcc 0 ibias vbn vb_in vb_gm vppf enf_bias",
        "",
        "* RF quadrature (V_Q = +j V_I), each from its zero crossing, behind the filter branch",
    ]
    for name, sign, delay in (("ip", 1, 0), ("in", -1, 0), ("qp", 1, 0.75), ("qn", -1, 0.75)):
        lines += [f"vrf{name} e{name} 0 dc 0 sin(0 {sign * SOURCE_EMF_V} {fin:.6g} {delay * period:.6g})",
                  f"rrf{name} e{name} f{name} {SOURCE_OHM}",
                  f"crf{name} f{name} 0 {SOURCE_F:.4g}",
                  f"xco{name} f{name} i{name} cap_cmim w=18.3u l=18.3u",
                  f"cbo{name} i{name} 0 50f"]
    return lines + [""] + model_blocks.LOOP_CORE


SAVES = ["v(load)", "v(loip)", "v(loin)", "v(loqp)", "v(loqn)", "v(ckp)", "v(ckn)", "v(iip)", "v(iin)"]


def phasors(time, signal, fin, start, periods):
    """Complex amplitudes of harmonics 0..4 of fin/3 on whole periods, as enfmeas.spectrum takes them."""
    points = periods * SAMPLES_PER_PERIOD
    length = periods * 3 / fin
    grid = start + np.arange(points) * (length / points)
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) * 2 / points
    return spectrum[[k * periods for k in range(5)]]


def block_deck(name, fin, devices, values):
    """The block deck with every device set to values[(path, param)], writing NAME.txt."""
    commands = []
    for path, kind, _ in devices:
        for param in KINDS[kind][2]:
            commands.append(f"alter {reference(path, kind, param)} = {values[(path, param)]:.10g}")
    commands += [f"alter @c.xco{name}.c1[scale] = 1" for name in ("ip", "in", "qp", "qn")]
    commands += [f"tran 1p {STOP_NS}n 0 2p", f"wrdata {name}.txt " + " ".join(SAVES)]
    return block_lines(fin) + [".save " + " ".join(SAVES)] + bench.control(commands)


def run_case(name, fin, devices, values):
    """One block run with every device set to values[(path, param)]; its figures."""
    bench.run(name, block_deck(name, fin, devices, values))
    table = read_table(bench.folder() / f"{name}.txt")
    time = column(table, "time")
    lo_i = column(table, "v(loip)") - column(table, "v(loin)")
    lo_q = column(table, "v(loqp)") - column(table, "v(loqn)")
    settled = settle_time(time, lo_i, fin)
    start = time[-1] - WINDOW_PERIODS * 3 / fin * (1 + 1e-9)
    locked = settled is not None and settled < start
    out = phasors(time, column(table, "v(load)"), fin, start, WINDOW_PERIODS)
    clock = phasors(time, column(table, "v(ckp)") - column(table, "v(ckn)"), fin, start, WINDOW_PERIODS)
    lo_i_tones = phasors(time, lo_i, fin, start, WINDOW_PERIODS)
    lo_q_tones = phasors(time, lo_q, fin, start, WINDOW_PERIODS)
    base = phasors(time, column(table, "v(iip)") - column(table, "v(iin)"), fin, start, WINDOW_PERIODS)
    reference_phase = np.angle(lo_i_tones[1])
    return {
        "locked": int(locked),
        "third_dbc": dbc(abs(out[1]), abs(out[2])),
        "third_deg": float(np.degrees(np.angle(out[1]) - reference_phase)),
        "clock_third_dbc": dbc(abs(clock[1]), abs(clock[2])),
        "pout_dbm": power_dbm(abs(out[2])),
        "lo_i_dc_mv": 1e3 * lo_i_tones[0].real,
        "lo_q_dc_mv": 1e3 * lo_q_tones[0].real,
        "lo_q_second_db": dbc(abs(lo_q_tones[2]), abs(lo_q_tones[1])),
        "lo_i_second_db": dbc(abs(lo_i_tones[2]), abs(lo_i_tones[1])),
        "base_fin_mv": 1e3 * abs(base[3]),
    }


def report_case(name, figures):
    bench.report({f"{name}_{key}": value for key, value in figures.items()})


def body():
    fin, range_pin = bench.point(bench.setting("point"))
    header = Path(bench.setting("header")).read_text()
    seed = re.search(r"(?m)^\.option seed=(\d+)", header)
    devices = block_devices(BLOCKS)
    nominals = {(path, param): nominal(kind, params, param)
                for path, kind, params in devices for param in KINDS[kind][2]}
    groups = [(name, members(devices, block, plus, minus)) for name, block, plus, minus in GROUPS]

    only = os.environ.get("SIGNOFF_CASES")
    if only:
        groups = [entry for entry in groups if entry[0] in only.split("+")]

    if "_mismatch" not in header:
        report_case("nominal", run_case("nominal", fin, devices, nominals))
        for group, paths in groups:
            values = dict(nominals)
            for path, side in paths:
                values[(path, "area")] = 1 + side * PAIR_STEP / 2
            report_case(group, run_case(group, fin, devices, values))
        return

    print(f"seed {seed[1] if seed else '?'}: draws read from the whole circuit of the spurs bench")
    drawn = draws(devices, fin, range_pin)
    for path, kind, _ in devices:
        if kind == "npn13g2":
            print(f"area {path:24s} {drawn[(path, 'area')]:.4f}")
    for group, paths in groups:
        plus = sum(drawn[(path, "area")] for path, side in paths if side > 0) / sum(side > 0 for _, side in paths)
        minus = sum(drawn[(path, "area")] for path, side in paths if side < 0) / sum(side < 0 for _, side in paths)
        bench.report({f"{group}_area_step": 2 * (plus - minus) / (plus + minus)})

    hbt = {key for key in drawn if key[1] == "area"}
    cases = [("nominal", set()), ("draw", set(drawn)), ("draw_hbt", hbt), ("draw_mos_r_c", set(drawn) - hbt)]
    cases += [(group, {(path, "area") for path, _ in paths}) for group, paths in groups]
    for name, taken in cases:
        values = {key: (drawn[key] if key in taken else value) for key, value in nominals.items()}
        report_case(name, run_case(name, fin, devices, values))


if __name__ == "__main__":
    bench.main(body)
