# ---------------------------------------------------------------------------
# test_match.py   Input impedance and S11
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from enfmeas import MeasurementError
from enfmeas.match import input_impedance, reflection, return_db, s11_sweep

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"

# |S11| of 100 and of 25 ohm against 50 ohm: 20 log10(1/3)
THIRD_DB = -9.5424


def test_matched_port_has_no_reflection():
    assert input_impedance(0.5, 1.0) == pytest.approx(50)
    assert return_db(50.0) == -math.inf
    assert return_db(50.0001) < -60


@pytest.mark.parametrize("impedance", [100.0, 25.0])
def test_factor_of_two_either_way(impedance):
    assert return_db(impedance) == pytest.approx(THIRD_DB, abs=1e-3)


def test_sign_of_reflection():
    assert reflection(100.0) == pytest.approx(1 / 3)
    assert reflection(25.0) == pytest.approx(-1 / 3)


def test_impedance_from_port_voltage():
    # 100 ohm takes 2/3 of the EMF, 25 ohm a third; 50+50j ohm gives 0.6+0.2j
    assert input_impedance(2 / 3, 1.0) == pytest.approx(100)
    assert input_impedance(1 / 3, 1.0) == pytest.approx(25)
    assert input_impedance(0.6 + 0.2j, 1.0) == pytest.approx(50 + 50j)
    assert input_impedance(1 / 3, 1.0, source_ohm=100) == pytest.approx(50)


def test_reactive_load():
    # |(50j) / (100 + 50j)| = 1/sqrt(5)
    assert return_db(50 + 50j) == pytest.approx(-6.9897, abs=1e-3)


def test_sweep_from_table():
    frequency, impedance, s11 = s11_sweep(CASES / "s11_good.txt")
    assert list(frequency) == [4.5e9, 5.0e9, 5.5e9]
    assert impedance[0] == pytest.approx(100, rel=1e-6)
    assert impedance[1] == pytest.approx(25, rel=1e-6)
    assert impedance[2] == pytest.approx(50 + 50j, rel=1e-6)
    assert s11[:2] == pytest.approx([THIRD_DB, THIRD_DB], abs=1e-3)
    assert s11[2] == pytest.approx(-6.9897, abs=1e-3)


@pytest.mark.parametrize("name", ["s11_garbled.txt", "s11_nocolumn.txt", "wrdata_good.txt", "missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasurementError):
        s11_sweep(CASES / name)


def test_open_port_fails():
    with pytest.raises(MeasurementError):
        input_impedance(1.0, 1.0)
    with pytest.raises(MeasurementError):
        input_impedance(0.5, 0.0)
