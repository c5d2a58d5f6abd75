# ---------------------------------------------------------------------------
# test_duty.py   Output duty and clock-line figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from enfmeas import MeasurementError
from enfmeas.duty import clock_figures, duty_pct, phasors

FIN = 9.2e9
FOUT = 2 * FIN / 3


def square(duty, duration=6e-9, step=0.02e-12, edge=0.2e-12):
    """A trapezoid at fout whose high time is duty of each period, between -0.3 and +0.5 V.

    The edges are short, since the threshold is the mean, not the mid-level."""
    time = np.arange(0, duration, step)
    phase = (time * FOUT) % 1
    high, period = duty / FOUT, 1 / FOUT
    t = phase * period
    rise = np.clip(t / edge + 0.5, 0, 1)
    fall = np.clip((high - t) / edge + 0.5, 0, 1)
    wrap = np.clip((t - period) / edge + 0.5, 0, 1)
    return time, -0.3 + 0.8 * np.maximum(np.minimum(rise, fall), wrap)


def test_duty_reads_back():
    for duty in (0.5, 0.479, 0.547):
        time, wave = square(duty)
        assert duty_pct(time, wave, FIN, 1e-9, 12) == pytest.approx(100 * duty, abs=0.02)


def test_duty_of_a_sine_with_offset():
    time = np.arange(0, 10e-9, 0.2e-12)
    wave = 0.2 * np.sin(2 * np.pi * FOUT * time) + 0.3
    assert duty_pct(time, wave, FIN, 1e-9, 24) == pytest.approx(50, abs=0.02)


def test_duty_needs_crossings():
    time = np.arange(0, 10e-9, 0.2e-12)
    with pytest.raises(MeasurementError, match="crossings"):
        duty_pct(time, np.full_like(time, 0.1), FIN, 1e-9, 24)


def test_clock_offset_fundamental_and_second():
    time = np.arange(0, 10e-9, 0.2e-12)
    clock = 0.012 + 0.25 * np.cos(2 * np.pi * FOUT * time + 0.7) \
        + 0.025 * np.cos(2 * np.pi * 2 * FOUT * time + 2 * 0.7 + np.radians(90))
    found = clock_figures(time, clock, FIN, 1e-9, 24)
    assert found["clock_vos_mv"] == pytest.approx(12, abs=0.01)
    assert found["clock_a_mv"] == pytest.approx(250, rel=1e-3)
    assert found["clock_2f_db"] == pytest.approx(-20, abs=0.02)
    assert found["clock_2f_deg"] == pytest.approx(90, abs=0.2)
    assert found["clock_2f_offset_mv"] == pytest.approx(0, abs=0.05)
    theta = np.linspace(0, 2 * np.pi, 1_000_000, endpoint=False)
    dense = 0.012 + 0.25 * np.cos(theta + 0.7) + 0.025 * np.cos(2 * theta + 2 * 0.7 + np.radians(90))
    assert found["clock_duty_pct"] == pytest.approx(100 * np.mean(dense > 0), abs=0.01)


def test_second_in_phase_acts_as_offset():
    time = np.arange(0, 10e-9, 0.1e-12)
    theta = 2 * np.pi * FOUT * time
    clock = 0.25 * np.cos(theta) + 0.025 * np.cos(2 * theta)
    found = clock_figures(time, clock, FIN, 1e-9, 24)
    assert found["clock_2f_offset_mv"] == pytest.approx(-25, abs=0.05)
    assert found["clock_duty_pct"] == pytest.approx(50 - 100 * np.arcsin(0.025 / 0.25) / np.pi, abs=0.1)


def test_phasor_window_outside_run_fails():
    time = np.arange(0, 5e-9, 0.2e-12)
    with pytest.raises(MeasurementError, match="outside"):
        phasors(time, np.sin(time), FIN, 1e-9, 48)
