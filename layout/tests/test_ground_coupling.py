# ---------------------------------------------------------------------------
# test_ground_coupling.py   Small couplings grounded, charge kept
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ground_coupling import NetlistError, reduce, value  # noqa: E402

NETLIST = """* test
.subckt blk GND a b c
R1 a b 100
C1 a b 0.2f
C2 b c 5e-15
C3 a GND 1e-15
C4 GND c 2e-15
C5 c b 0.1e-15
.ends
"""


def capacitors(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] == "C":
            found[(words[1], words[2])] = found.get((words[1], words[2]), 0) + value(words[3])
    return found


def test_small_coupling_grounded_at_both_ends():
    text, moved = reduce(NETLIST, 0.3e-15)
    caps = capacitors(text)
    assert moved == 2
    assert caps[("b", "c")] == pytest.approx(5e-15)
    assert caps[("a", "GND")] == pytest.approx(1.2e-15)
    assert caps[("b", "GND")] == pytest.approx(0.3e-15)
    assert caps[("c", "GND")] == pytest.approx(2.1e-15)


def test_each_node_keeps_its_total():
    def totals(caps):
        node_sum = {}
        for (first, second), farads in caps.items():
            for node in (first, second):
                if node != "GND":
                    node_sum[node] = node_sum.get(node, 0) + farads
        return node_sum
    before, after = totals(capacitors(NETLIST)), totals(capacitors(reduce(NETLIST, 0.3e-15)[0]))
    assert after == pytest.approx(before)


def test_zero_threshold_moves_nothing():
    text, moved = reduce(NETLIST, 0)
    assert moved == 0 and capacitors(text)[("a", "b")] == pytest.approx(0.2e-15)


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        reduce(NETLIST.replace("0.2f", "0.2q"), 0.3e-15)


def test_missing_ends_fails():
    with pytest.raises(NetlistError):
        reduce(NETLIST.replace(".ends", ""), 0.3e-15)
