# ---------------------------------------------------------------------------
# test_spectrum.py   Coherent spur measurement
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from enfmeas import MeasurementError
from enfmeas.spectrum import harmonics, power_dbm, spurs

FIN = 9.2e9


def tones(levels_dbc, carrier=0.3, duration=8e-9, step=0.5e-12):
    time = np.arange(0, duration, step)
    f3 = FIN / 3
    wave = carrier * np.cos(2 * np.pi * 2 * f3 * time + 0.4)
    for harmonic, level in levels_dbc.items():
        wave += carrier * 10 ** (level / 20) * np.sin(2 * np.pi * harmonic * f3 * time + harmonic)
    return time, wave


def test_known_tones_read_back():
    time, wave = tones({1: -20, 3: -30, 4: -15})
    found = spurs(time, wave, FIN, 1e-9, 12)
    assert found["third_dbc"] == pytest.approx(-20, abs=0.05)
    assert found["fin_dbc"] == pytest.approx(-30, abs=0.05)
    assert found["image_dbc"] == pytest.approx(-15, abs=0.05)
    assert found["fout_v"] == pytest.approx(0.3, rel=1e-3)
    assert found["floor_dbc"] < -80


def test_tones_are_not_confused():
    time, wave = tones({1: -40, 3: -10})
    found = spurs(time, wave, FIN, 1e-9, 12)
    assert found["fin_dbc"] > found["third_dbc"] + 25
    assert found["image_dbc"] < -80


def test_window_outside_run_fails():
    time, wave = tones({})
    with pytest.raises(MeasurementError):
        harmonics(time, wave, FIN, 5e-9, 12)


def test_fractional_periods_fail():
    time, wave = tones({})
    with pytest.raises(MeasurementError):
        harmonics(time, wave, FIN, 1e-9, 4.5)


def test_power_into_fifty_ohm():
    assert power_dbm(0.2) == pytest.approx(-3.979, abs=1e-3)
    assert power_dbm(0.1) == pytest.approx(power_dbm(0.2) - 6.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        power_dbm(0.0)


def test_sidebands_read_back():
    from enfmeas.spectrum import tones_at
    time = np.arange(0, 15e-9, 0.5e-12)
    fout, offset = 4.0e9, 250e6
    wave = 0.3 * np.sin(2 * np.pi * fout * time) + 0.003 * np.sin(2 * np.pi * (fout + offset) * time) \
        + 0.0003 * np.cos(2 * np.pi * (fout - offset) * time)
    carrier, upper, lower = tones_at(time, wave, 2e-9, 12e-9, [fout, fout + offset, fout - offset])
    assert carrier == pytest.approx(0.3, rel=1e-3)
    assert 20 * np.log10(upper / carrier) == pytest.approx(-40, abs=0.1)
    assert 20 * np.log10(lower / carrier) == pytest.approx(-60, abs=0.5)
    with pytest.raises(MeasurementError):
        tones_at(time, wave, 2e-9, 12e-9, [fout + 100e6])
