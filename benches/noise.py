#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py   Output noise density at the operating point
# ---------------------------------------------------------------------------
"""Small-signal noise at RFOUT (50 ohm load) of the DC operating point, each
range at the code of its own AC trim search, with the input on its 50 ohm
source.

This is an estimate only. ngspice has no periodic noise analysis and its
devices are silent in transient, so the switching mixer and divider are seen
frozen at their operating point: neither the noise folded by the LO nor the
divider's phase noise is in the figure.
"""

import numpy as np

import enfbench as bench
from enfmeas.noise import by_block, device_totals, read_raw
from enfmeas.spectrum import density_dbm_hz

# fout = 2 fin/3 on a 1/30 GHz grid, so each point's fout is a grid frequency
START_HZ = 3.0e9
STOP_HZ = 6.2e9
COUNT = 97
NAMES = {0: "low", 1: "high"}
POINTS = {0: ("low4.5", "low6.5"), 1: ("high6.5", "high9.2")}
PARENTS = {"xdut", "xirm", "xdiv"}

# Carrier for dBc/Hz: pout_dbm = -14.03 printed by the spurs bench at tt,
# point=high9.2, with the extracted core. Every corner and point is referred to
# this one carrier, not to its own output power.
CARRIER_DBM = -14.03


def sweep(range_pin, code_i, code_q):
    """Frequency, output noise and each device's share, all in V^2/Hz."""
    name = f"noise_{NAMES[range_pin]}"
    low, high = bench.BANDS[range_pin]
    # KLU, which the sign-off's transients use, breaks .noise: back to the sparse solver
    lines = bench.circuit((low + high) / 2, range_pin, code_i, code_q, start="op", ac=True) + [".options sparse"]

    # sqrnoise keeps densities in V^2/Hz, so a negative device contribution stays
    # negative instead of turning the total into nan
    commands = ["set sqrnoise",
                f"noise v(load) vrf lin {COUNT} {START_HZ:.6g} {STOP_HZ:.6g} 1",
                "setplot noise1", "set filetype=ascii", f"write {name}.raw all"]
    bench.run(name, lines + bench.control(commands))
    frequency, total, devices = device_totals(read_raw(bench.folder() / f"{name}.raw"))
    if len(frequency) != COUNT:
        raise bench.BenchError(f"{name}: {len(frequency)} points, not {COUNT}")
    return frequency, total, devices


def body():
    print("estimate: small-signal .noise of the DC operating point; no periodic noise, no phase noise")
    rows = ["range,frequency_ghz,code_i,code_q,noise_dbm_hz"]
    for range_pin, label in NAMES.items():
        (code_i, code_q), _, _ = bench.trim_search(range_pin, f"trim_{label}")
        frequency, total, devices = sweep(range_pin, code_i, code_q)
        bench.report({f"code_i_{label}": code_i, f"code_q_{label}": code_q})
        rows += [f"{range_pin},{f / 1e9:.4f},{code_i},{code_q},{density_dbm_hz(value):.3f}"
                 for f, value in zip(frequency, total)]

        for point in POINTS[range_pin]:
            fout = 2 * bench.point(point)[0] / 3
            index = int(np.abs(frequency - fout).argmin())
            if abs(frequency[index] - fout) > 1e6:
                raise bench.BenchError(f"{point}: fout {fout:.6g} Hz is not on the noise grid")
            floor = density_dbm_hz(total[index])
            tag = point.replace(".", "g")
            bench.report({f"noise_{tag}_dbm_hz": floor, f"noise_{tag}_dbc_hz": floor - CARRIER_DBM})

            blocks = by_block(devices, PARENTS)
            ranked = sorted(blocks, key=lambda key: blocks[key][index], reverse=True)[:4]
            shares = ", ".join(f"{key} {100 * blocks[key][index] / total[index]:.0f} %" for key in ranked)
            print(f"largest blocks at {fout / 1e9:.3f} GHz ({point}): {shares}")

    (bench.folder() / "noise.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    bench.main(body)
