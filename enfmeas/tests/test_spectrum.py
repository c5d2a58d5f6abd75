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


# ---------------------------------------------------------------------------
# fin/3 carrier (RATIO = 1)
# ---------------------------------------------------------------------------
def third_carrier(levels_dbc, carrier=0.25, duration=8e-9, step=0.5e-12):
    time = np.arange(0, duration, step)
    f3 = FIN / 3
    wave = carrier * np.cos(2 * np.pi * f3 * time + 0.7)
    for harmonic, level in levels_dbc.items():
        wave += carrier * 10 ** (level / 20) * np.sin(2 * np.pi * harmonic * f3 * time + harmonic)
    return time, wave


def test_third_carrier_tones_read_back():
    time, wave = third_carrier({2: -25, 3: -12})
    found = spurs(time, wave, FIN, 1e-9, 12, carrier=1)
    assert found["second_dbc"] == pytest.approx(-25, abs=0.05)
    assert found["fin_dbc"] == pytest.approx(-12, abs=0.05)
    assert found["fout_v"] == pytest.approx(0.25, rel=1e-3)
    assert found["floor_dbc"] < -80
    assert "third_dbc" not in found and "image_dbc" not in found


def test_third_carrier_tones_are_not_confused():
    time, wave = third_carrier({2: -45, 3: -10})
    found = spurs(time, wave, FIN, 1e-9, 12, carrier=1)
    assert found["fin_dbc"] > found["second_dbc"] + 30
    time, wave = third_carrier({2: -10, 3: -45})
    found = spurs(time, wave, FIN, 1e-9, 12, carrier=1)
    assert found["second_dbc"] > found["fin_dbc"] + 30


def test_default_carrier_unchanged_on_a_third_wave():
    # Read as a 2/3 fin output, a fin/3 carrier shows up as a +28 dB "fin/3 spur".
    time, wave = third_carrier({2: -28})
    found = spurs(time, wave, FIN, 1e-9, 12)
    assert found["third_dbc"] == pytest.approx(28, abs=0.05)
    assert found["fout_v"] == pytest.approx(0.25 * 10 ** (-28 / 20), rel=1e-3)


def test_unknown_carrier_fails():
    time, wave = third_carrier({})
    for carrier in (0, 3, None):
        with pytest.raises(MeasurementError):
            spurs(time, wave, FIN, 1e-9, 12, carrier=carrier)
