# ---------------------------------------------------------------------------
# test_ratio.py   Ratio error and settle test
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from enfmeas import MeasurementError
from enfmeas.ratio import measurement_window, ratio_error_pct, rising_crossings, settle_time

FIN = 6.0e9
STEP = 0.2e-12


def locked(duration=12e-9, spur_dbc=None, phase=0.0):
    time = np.arange(0, duration, STEP)
    fout, fdiv = 2 * FIN / 3, FIN / 3
    out = np.sin(2 * np.pi * fout * time)
    if spur_dbc is not None:
        level = 10 ** (spur_dbc / 20)
        out += level * np.sin(2 * np.pi * fdiv * time + phase) + level * np.sin(2 * np.pi * FIN * time + phase)
    return time, out, np.sin(2 * np.pi * fdiv * time)


def test_exact_division_reads_zero():
    time, out, divided = locked()
    assert ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9) < 1e-6


def test_spurs_at_minus_20_dbc_cancel_at_worst_phase():
    worst = 0
    for phase in np.linspace(0, 2 * np.pi, 16, endpoint=False):
        time, out, divided = locked(spur_dbc=-20, phase=phase)
        worst = max(worst, ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9))
    assert worst < 0.001


def test_odd_count_would_not_cancel():
    # The same spurs over an odd count of fout periods move the figure far above the row.
    time, out, _ = locked(spur_dbc=-20, phase=np.pi / 2)
    crossings = rising_crossings(time, out, 1e-9, 11e-9)
    odd = len(crossings) - 1 if (len(crossings) - 1) % 2 else len(crossings) - 2
    fout = odd / (crossings[odd] - crossings[0])
    assert abs(fout / FIN - 2 / 3) / (2 / 3) * 100 > 0.01


def test_one_slipped_cycle_reads_at_least_one_percent():
    # The slip loses one cycle over 2 ns; the phase still advances monotonically.
    time, _, divided = locked()
    fout = 2 * FIN / 3
    slip = np.clip((time - 5e-9) / 2e-9, 0, 1)
    out = np.sin(2 * np.pi * (fout * time - slip))
    assert ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9) >= 1.0


@pytest.mark.xfail(strict=True, reason="known miss: a cycle lost in 0.2 ns makes the phase run backwards, and the "
                                       "wiggle it leaves near zero is counted as a crossing once the mean is removed")
def test_one_cycle_lost_backwards_reads_at_least_one_percent():
    time, _, divided = locked()
    fout = 2 * FIN / 3
    slip = np.clip((time - 6e-9) / 0.2e-9, 0, 1)
    out = np.sin(2 * np.pi * (fout * time - slip))
    assert ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9) >= 1.0


def test_factor_of_two_and_swapped_outputs():
    time, out, divided = locked()
    assert ratio_error_pct(time, divided, divided, FIN, 1e-9, 11e-9) == pytest.approx(50, rel=1e-3)
    assert ratio_error_pct(time, divided, out, FIN, 1e-9, 11e-9) == pytest.approx(100, rel=1e-3)


def test_rising_edges_not_falling():
    time = np.arange(0, 2e-9, STEP)
    crossings = rising_crossings(time, np.sin(2 * np.pi * 1e9 * time - 0.3))
    assert crossings[0] == pytest.approx(0.3 / (2 * np.pi * 1e9), abs=1e-14)
    assert crossings[1] - crossings[0] == pytest.approx(1e-9, rel=1e-6)


def test_too_few_crossings_fails():
    time, out, divided = locked(duration=1e-9)
    with pytest.raises(MeasurementError):
        ratio_error_pct(time, out, divided, FIN, 0, 1e-9)


def test_shapes_must_agree():
    with pytest.raises(MeasurementError):
        rising_crossings(np.arange(10.0), np.arange(9.0))


def test_settle_time_finds_lock():
    time = np.arange(0, 30e-9, STEP)
    early = FIN / 2.6
    phase = np.where(time < 10e-9, early * time, early * 10e-9 + FIN / 3 * (time - 10e-9))
    settled = settle_time(time, np.sin(2 * np.pi * phase), FIN)
    assert 10e-9 <= settled <= 10e-9 + 2 * 3 / FIN


def test_settle_time_none_when_never_locked():
    time = np.arange(0, 30e-9, STEP)
    assert settle_time(time, np.sin(2 * np.pi * FIN / 2.9 * time), FIN) is None


def test_harmonics_that_cross_zero_add_no_crossings():
    # A third harmonic of fout at -8 dBc with this phase ripples through zero
    # near each rising edge; counted plainly, the crossings would double.
    time, out, divided = locked()
    fout = 2 * FIN / 3
    rippled = out + 0.4 * np.sin(2 * np.pi * 3 * fout * time + np.pi)
    assert len(rising_crossings(time, rippled, 1e-9, 11e-9)) > 1.5 * len(rising_crossings(time, out, 1e-9, 11e-9))
    assert ratio_error_pct(time, rippled, divided, FIN, 1e-9, 11e-9) < 1e-3


def test_hysteresis_still_sees_a_slip():
    time, _, divided = locked()
    slip = np.clip((time - 5e-9) / 2e-9, 0, 1)
    out = np.sin(2 * np.pi * (2 * FIN / 3 * time - slip)) + 0.4 * np.sin(2 * np.pi * 3 * (2 * FIN / 3) * time + np.pi)
    assert ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9) >= 1.0


def test_window_opens_after_the_settle_time():
    time = np.arange(0, 30e-9, STEP)
    early = FIN / 2.6
    phase = np.where(time < 10e-9, early * time, early * 10e-9 + FIN / 3 * (time - 10e-9))
    settled, start, periods = measurement_window(time, np.sin(2 * np.pi * phase), FIN)
    assert settled < start
    assert periods == int((30e-9 - start) * FIN / 3 + 0.5)
    assert 16 <= periods <= 48


def test_window_refuses_a_divider_that_never_settles():
    # LO period 1 % long all the way: the spurs of such a run are no figure
    time = np.arange(0, 30e-9, STEP)
    divided = np.sin(2 * np.pi * FIN / 3.03 * time)
    with pytest.raises(MeasurementError, match="never settled"):
        measurement_window(time, divided, FIN)
    settled, start, periods = measurement_window(time, divided, FIN, settled_only=False)
    assert settled is None and periods == 16


def test_window_refuses_a_lock_inside_the_window():
    # locked only 2 ns before the end: the 16 periods of the window reach back before it
    time = np.arange(0, 30e-9, STEP)
    early = FIN / 2.6
    phase = np.where(time < 22e-9, early * time, early * 22e-9 + FIN / 3 * (time - 22e-9))
    with pytest.raises(MeasurementError, match="settled only at"):
        measurement_window(time, np.sin(2 * np.pi * phase), FIN)


# ---------------------------------------------------------------------------
# fin/3 output (RATIO = 1)
# ---------------------------------------------------------------------------
def third_output(duration=12e-9, spur_dbc=None, phase=0.0):
    time = np.arange(0, duration, STEP)
    fdiv = FIN / 3
    out = np.sin(2 * np.pi * fdiv * time)
    if spur_dbc is not None:
        level = 10 ** (spur_dbc / 20)
        out += level * np.sin(2 * np.pi * 2 * fdiv * time + phase) + level * np.sin(2 * np.pi * FIN * time + phase)
    return time, out, np.sin(2 * np.pi * fdiv * time)


def test_third_output_reads_zero_against_one_third():
    time, out, divided = third_output()
    assert ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9, harmonic=1) < 1e-6


def test_third_output_spurs_cancel_at_worst_phase():
    worst = 0
    for phase in np.linspace(0, 2 * np.pi, 16, endpoint=False):
        time, out, divided = third_output(spur_dbc=-20, phase=phase)
        worst = max(worst, ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9, harmonic=1))
    assert worst < 0.001


def test_output_mode_mixed_up_reads_factor_of_two():
    time, out, divided = third_output()
    assert ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9, harmonic=2) == pytest.approx(50, rel=1e-3)
    time, out, divided = locked()
    assert ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9, harmonic=1) == pytest.approx(100, rel=1e-3)


def test_third_output_slip_reads_at_least_one_percent():
    time, _, divided = third_output()
    slip = np.clip((time - 5e-9) / 2e-9, 0, 1)
    out = np.sin(2 * np.pi * (FIN / 3 * time - slip))
    assert ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9, harmonic=1) >= 1.0


def test_unknown_output_harmonic_fails():
    time, out, divided = locked()
    for harmonic in (0, 3, 1.5, None):
        with pytest.raises(MeasurementError):
            ratio_error_pct(time, out, divided, FIN, 1e-9, 11e-9, harmonic=harmonic)
