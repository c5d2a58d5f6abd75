# ---------------------------------------------------------------------------
# ground_coupling.py   Small coupling capacitors of an extraction to ground
# ---------------------------------------------------------------------------
"""Ties every coupling capacitor under a threshold to ground at both of its
nodes, and merges each node's capacitors to ground into one.

Each node keeps its whole capacitance (a coupled node is loaded as if its
neighbour stood still), so only the small couplings between signals are
lost. The filter's extraction holds over a thousand capacitors, most of them
under 0.3 fF, and they made each transient of the whole divider about three
times slower. Usage: ground_coupling.py THRESHOLD_F IN.spice OUT.spice
"""

import re
import sys
from collections import defaultdict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GROUNDS = ("0", "gnd")


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"capacitance {text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def reduce(text, threshold):
    """The netlist with small couplings grounded; returns (text, couplings moved)."""
    lines, moved, ground_of, grounded = [], 0, None, None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            ground_of = next((port for port in ports if port.lower() in GROUNDS), "0")
            grounded = defaultdict(float)
        elif words and words[0].lower() == ".ends" and grounded is not None:
            lines += [f"Cgnd{index} {node} {ground_of} {farads:.6g}" for index, (node, farads) in enumerate(sorted(grounded.items()))]
            grounded = None
        elif words and words[0][0] in "cC" and grounded is not None:
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nodes and a plain value: {line!r}")
            _, first, second, text_value = words
            farads = value(text_value)
            if second.lower() in GROUNDS or first.lower() in GROUNDS:
                grounded[first if second.lower() in GROUNDS else second] += farads
                continue
            if farads < threshold:
                grounded[first] += farads
                grounded[second] += farads
                moved += 1
                continue
        elif words and words[0] == "+" and lines and lines[-1].split()[:1] and lines[-1].split()[0][0] in "cC":
            raise NetlistError(f"line {number}: continued capacitor lines are not read")
        lines.append(line)
    if grounded is not None:
        raise NetlistError("the last subcircuit has no .ends")
    return "\n".join(lines), moved


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: ground_coupling.py THRESHOLD_F IN.spice OUT.spice")
    threshold = float(argv[1])
    with open(argv[2]) as stream:
        text = stream.read()
    try:
        reduced, moved = reduce(text, threshold)
    except NetlistError as error:
        sys.exit(f"ground_coupling: {argv[2]}: {error}")
    with open(argv[3], "w") as stream:
        stream.write(f"* {argv[3]}: written by layout/ground_coupling.py from {argv[2]}, couplings under {threshold:g} F grounded\n")
        stream.write(reduced)
    print(f"ground_coupling: {moved} couplings under {threshold:g} F grounded in {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
