# ---------------------------------------------------------------------------
# test_model_blocks.py   Phasors, edges and sensitivities of the model's fit
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model_blocks as blocks  # noqa: E402
from enfmeas import MeasurementError  # noqa: E402

FIN = 9.0e9
F3 = FIN / 3
PERIODS = 12


def grid(periods=PERIODS + 2, points=400):
    return np.linspace(0, periods / F3, periods * points + 1)


def square(time, phase, skew=0.0):
    """+-1 at fin/3 whose crossings sit where cos(w t + phase) crosses; skew adds a part
    that is zero at every crossing and moves the fundamental, as unequal edges do."""
    angle = 2 * np.pi * F3 * time + phase
    return np.tanh(np.cos(angle) / 0.02) + skew * np.sin(angle) * np.abs(np.cos(angle))


# ---------------------------------------------------------------------------
# phasors
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("harmonic", [1, 2, 3, 4])
def test_phasor_of_a_known_tone(harmonic):
    time = grid()
    signal = 0.3 * np.cos(2 * np.pi * harmonic * F3 * time + 0.7)
    found = blocks.phasors(time, signal, FIN, 1 / F3, PERIODS, [harmonic, harmonic + 1])
    assert abs(found[0] - 0.3 * np.exp(0.7j)) < 1e-4
    assert abs(found[1]) < 1e-4


def test_phasor_is_on_absolute_time():
    time = grid()
    signal = np.cos(2 * np.pi * F3 * time)
    early = blocks.phasors(time, signal, FIN, 0.5 / F3, PERIODS, [1])[0]
    late = blocks.phasors(time, signal, FIN, 1.5 / F3, PERIODS, [1])[0]
    assert abs(early - 1) < 1e-4 and abs(late - 1) < 1e-4


# ---------------------------------------------------------------------------
# LO phase from its crossings
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("phase", [-2.5, -0.4, 0.0, 1.1, 3.0])
def test_edge_phase_of_a_square_wave(phase):
    time = grid()
    found = blocks.edge_phasor(time, square(time, phase), FIN, 1 / F3, time[-1])
    assert abs(np.angle(found / np.exp(1j * phase))) < 1e-3


def test_edge_phase_ignores_unequal_edges():
    time = grid()
    wave = square(time, 0.6, skew=0.3)
    fundamental = blocks.phasors(time, wave, FIN, 1 / F3, PERIODS, [1])[0]
    found = blocks.edge_phasor(time, wave, FIN, 1 / F3, time[-1])
    assert abs(np.angle(found / np.exp(0.6j))) < 2e-3
    # the fundamental itself lies away from the crossings
    assert abs(np.angle(fundamental / np.exp(0.6j))) > 0.02


def test_edge_phase_needs_crossings():
    time = grid()
    with pytest.raises(MeasurementError):
        blocks.edge_phasor(time, np.ones_like(time), FIN, 1 / F3, time[-1])


# ---------------------------------------------------------------------------
# latch delays
# ---------------------------------------------------------------------------
def test_delay_after_each_clock_crossing():
    clock = np.arange(40) * 163e-12
    assert blocks.delays(clock, clock[::2] + 33e-12) == pytest.approx(33e-12)
    assert blocks.delays(clock, clock[1::2] + 21e-12) == pytest.approx(21e-12)


def test_delays_need_edges():
    clock = np.arange(40) * 163e-12
    with pytest.raises(MeasurementError):
        blocks.delays(clock, clock[:3] + 33e-12)


# ---------------------------------------------------------------------------
# supply sensitivity
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("gain, delay", [(0.4, 0.0), (0.0, 3e-12), (0.35, -1.5e-12), (-0.2, 2e-12)])
def test_supply_sensitivity_both_ways(gain, delay):
    fout = 6e9
    ripple = -0.015j
    carrier = 0.07 * np.exp(0.4j)
    kappa = gain - 2j * math.pi * fout * delay
    upper = carrier * kappa * ripple / 2
    lower = carrier * kappa * ripple.conjugate() / 2
    found_gain, found_delay = blocks.supply_sensitivity(carrier, upper, lower, ripple, fout)
    assert found_gain == pytest.approx(gain, abs=1e-9)
    assert found_delay == pytest.approx(delay, abs=1e-18)


def test_supply_sensitivity_needs_a_carrier():
    with pytest.raises(MeasurementError):
        blocks.supply_sensitivity(0, 1e-3, 1e-3, -0.015j, 6e9)
