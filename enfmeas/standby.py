# ---------------------------------------------------------------------------
# standby.py   Supply current at the end of a power-down run
# ---------------------------------------------------------------------------
import numpy as np

from . import MeasurementError

LEAST_SAMPLES = 4


def supply_current_at_end(time, branch_current, tail):
    """Mean current drawn from a supply over the last `tail` seconds of a run.

    branch_current is the source's own branch current as ngspice gives it, negative
    while the source delivers, so the current drawn is its negative. A supply that
    absorbs current on average over the tail is not a standby figure and raises.
    """
    time, branch_current = np.asarray(time, float), np.asarray(branch_current, float)
    if time.ndim != 1 or time.shape != branch_current.shape:
        raise MeasurementError("time and current differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(branch_current))):
        raise MeasurementError("a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise monotonically")
    if not 0 < tail < time[-1] - time[0]:
        raise MeasurementError(f"a tail of {tail:g} s does not fit in a run of {time[-1] - time[0]:g} s")
    begin = time[-1] - tail
    kept = time > begin
    if kept.sum() < LEAST_SAMPLES:
        raise MeasurementError(f"{kept.sum()} samples in the tail, fewer than {LEAST_SAMPLES}")

    # trapezoidal mean from the interpolated start of the tail, since the solver's
    # steps are not equal
    span = np.concatenate([[begin], time[kept]])
    current = np.concatenate([[np.interp(begin, time, branch_current)], branch_current[kept]])
    drawn = -np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(span)) / tail
    if drawn < 0:
        raise MeasurementError(f"the supply absorbs {-drawn:.3g} A at the end of the run")
    return float(drawn)
