# ---------------------------------------------------------------------------
# test_standby.py   Supply current at the end of a power-down run
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from enfmeas import MeasurementError
from enfmeas.standby import supply_current_at_end


def decay(time, end, start, tau):
    """Branch current of a supply whose drawn current decays from start to end."""
    return -(end + (start - end) * np.exp(-time / tau))


def test_known_decay_gives_its_end_value():
    # 700 uA falling to 3 uA with 0.5 us: after 5 us the rest is 700 uA e^-10, 0.03 uA
    time = np.concatenate([np.linspace(0, 1e-6, 201), np.linspace(1.02e-6, 5e-6, 200)])
    value = supply_current_at_end(time, decay(time, 3e-6, 700e-6, 0.5e-6), 0.2e-6)
    assert value == pytest.approx(3.03e-6, rel=0.01)


def test_unequal_steps_are_weighted_by_time():
    # half the tail at 2 uA in one long step, half at 6 uA in many short ones
    time = np.concatenate([[0.0, 0.5e-6, 2e-6], np.linspace(2.01e-6, 3e-6, 100)])
    current = np.where(time <= 2e-6, -2e-6, -6e-6)
    assert supply_current_at_end(time, current, 2e-6) == pytest.approx(4e-6, rel=0.02)
    assert supply_current_at_end(time, current, 1.5e-6) == pytest.approx(4.67e-6, rel=0.02)


def test_a_decay_not_yet_over_reads_high():
    time = np.linspace(0, 1e-6, 101)
    assert supply_current_at_end(time, decay(time, 3e-6, 700e-6, 0.5e-6), 0.1e-6) > 90e-6


@pytest.mark.parametrize("time, current, tail", [
    (np.linspace(0, 1e-6, 11), -np.ones(10), 0.1e-6),
    (np.linspace(0, 1e-6, 11), np.full(11, np.nan), 0.1e-6),
    (np.linspace(1e-6, 0, 11), -np.ones(11), 0.1e-6),
    (np.linspace(0, 1e-6, 11), -np.ones(11), 2e-6),
    (np.linspace(0, 1e-6, 11), -np.ones(11), 0.01e-6),
    (np.linspace(0, 1e-6, 11), np.ones(11) * 1e-6, 0.5e-6),
])
def test_bad_inputs_fail(time, current, tail):
    with pytest.raises(MeasurementError):
        supply_current_at_end(time, current, tail)
