#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# return_loss.py   Input return loss over both ranges
# ---------------------------------------------------------------------------
"""S11 at RFIN, pad estimate included, with the whole circuit at its operating
point and each range at the code of its own AC trim search. The table of
every frequency is left in s11.csv for the datasheet plot."""

import enfbench as bench
from enfmeas.match import s11_sweep

STEP_HZ = 50e6
NAMES = {0: "low", 1: "high"}


def sweep(range_pin, code_i, code_q):
    low, high = bench.BANDS[range_pin]
    count = int(round((high - low) / STEP_HZ)) + 1
    name = f"s11_{NAMES[range_pin]}"
    lines = bench.circuit((low + high) / 2, range_pin, code_i, code_q, start="op", ac=True)
    commands = [f"ac lin {count} {low:.6g} {high:.6g}",
                "let port_re = real(v(rfin))", "let port_im = imag(v(rfin))",
                f"wrdata {name}.txt port_re port_im"]
    bench.run(name, lines + bench.control(commands))
    frequency, impedance, s11 = s11_sweep(bench.folder() / f"{name}.txt")
    if len(frequency) != count:
        raise bench.BenchError(f"{name}: {len(frequency)} points, not {count}")
    return frequency, impedance, s11


def body():
    rows = ["range,frequency_ghz,code_i,code_q,zin_real_ohm,zin_imag_ohm,s11_db"]
    for range_pin, label in NAMES.items():
        (code_i, code_q), _, _ = bench.trim_search(range_pin, f"trim_{label}")
        frequency, impedance, s11 = sweep(range_pin, code_i, code_q)
        rows += [f"{range_pin},{f / 1e9:.4f},{code_i},{code_q},{z.real:.4f},{z.imag:.4f},{s:.4f}"
                 for f, z, s in zip(frequency, impedance, s11)]

        worst = s11.argmax()
        bench.report({f"code_i_{label}": code_i, f"code_q_{label}": code_q,
                      f"s11_worst_{label}_db": float(s11[worst]),
                      f"s11_worst_{label}_ghz": float(frequency[worst] / 1e9),
                      f"zin_real_{label}_ohm": float(impedance[worst].real),
                      f"zin_imag_{label}_ohm": float(impedance[worst].imag)})

    (bench.folder() / "s11.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    bench.main(body)
