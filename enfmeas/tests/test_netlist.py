# ---------------------------------------------------------------------------
# test_netlist.py   Device search through a hierarchy
# ---------------------------------------------------------------------------
import pytest

from enfmeas import MeasurementError
from enfmeas.netlist import devices, parse

TEXT = """
* two levels
.subckt leaf VCC GND a b
xq1 VCC a  e1 GND npn13G2 Nx=2   ; pair
xq2 n1  b
+ e1 GND npn13G2 Nx=2
xm1 a   b  GND GND sg13_lv_nmos w=1u l=0.13u
.ends leaf
.subckt top VCC GND in out
x1 VCC GND in  out leaf
x2 VCC 0   out in  leaf
.ends top
"""


def test_devices_carry_full_node_names():
    found = devices(parse(TEXT), "top", "xdut", ["vcc", "0", "rfin", "rfout"], ["npn13G2"])
    assert [path for path, _, _ in found] == ["xdut.x1.xq1", "xdut.x1.xq2", "xdut.x2.xq1", "xdut.x2.xq2"]
    assert found[1][2] == {"c": "xdut.x1.n1", "b": "rfout", "e": "xdut.x1.e1", "bn": "0"}
    assert found[2][2]["b"] == "rfout"


def test_kinds_are_kept_apart():
    found = devices(parse(TEXT), "top", "xdut", ["vcc", "0", "rfin", "rfout"], ["sg13_lv_nmos"])
    assert [(path, pins["g"]) for path, _, pins in found] == [("xdut.x1.xm1", "rfout"), ("xdut.x2.xm1", "rfin")]


@pytest.mark.parametrize("text", [".subckt a x\nxq x y z 0 npn13G2\n", ".ends\n", "+ x\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(MeasurementError):
        parse(text)


def test_wrong_port_count_and_missing_cell_fail():
    with pytest.raises(MeasurementError):
        devices(parse(TEXT), "top", "xdut", ["vcc", "0"], ["npn13G2"])
    with pytest.raises(MeasurementError):
        devices(parse(TEXT), "nothere", "xdut", [], ["npn13G2"])
