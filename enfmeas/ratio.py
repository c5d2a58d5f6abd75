# ---------------------------------------------------------------------------
# ratio.py   Division ratio from interpolated zero crossings
# ---------------------------------------------------------------------------
"""Division ratio of a locked divide-by-1.5.

Crossings are taken a whole number of fin/3 periods apart (2M periods of fout,
M periods of fout/2). A tone at fin/3 or fin on fout moves alternate crossings
of fout in opposite directions, and that displacement repeats every fin/3
period, so it cancels exactly from the count. One slipped cycle in a window of
M periods reads 1/(2M) or more.
"""

import numpy as np

from . import MeasurementError

MIN_PERIODS = 4
HYSTERESIS = 0.25


def rising_crossings(time, signal, start=None, stop=None, hysteresis=0.0):
    """Times at which signal rises through zero, linearly interpolated.

    With hysteresis h > 0, a crossing counts only once the signal has been
    below -h times its peak since the last counted one, so harmonics that
    ripple around zero add no crossings.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    below, above = signal[:-1] < 0, signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    if hysteresis > 0 and len(index):
        threshold = -hysteresis * np.max(np.abs(signal))
        low = np.nonzero(signal < threshold)[0]
        kept, armed_after = [], -1
        for candidate in index:
            # armed when some sample since the last counted crossing lies below the threshold
            position = np.searchsorted(low, armed_after + 1)
            if position < len(low) and low[position] <= candidate:
                kept.append(candidate)
                armed_after = candidate
        index = np.array(kept, dtype=int)
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    if start is not None:
        crossings = crossings[crossings >= start]
    if stop is not None:
        crossings = crossings[crossings <= stop]
    return crossings


def frequency(crossings, group):
    """Mean frequency over the longest span holding a whole number of groups of periods."""
    periods = (len(crossings) - 1) // group * group
    if periods < max(MIN_PERIODS, group):
        raise MeasurementError(f"{len(crossings)} crossings: too few for a frequency")
    return periods / (crossings[periods] - crossings[0])


def ratio_error_pct(time, out, divided, fin, start, stop, harmonic=2):
    """Worst relative error, in %, of fout/fin against harmonic/3 and fdiv/fin against 1/3.

    The output is harmonic 2 of fin/3 in the divide-by-1.5 mode and harmonic 1
    (the LO itself) in the fin/3 mode; its crossings are counted in groups of
    that many periods, one fin/3 period a group.
    """
    if not fin > 0:
        raise MeasurementError("fin must be positive")
    if harmonic not in (1, 2):
        raise MeasurementError(f"the output is harmonic 1 or 2 of fin/3, not {harmonic!r}")
    window = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    if not window.any():
        raise MeasurementError("no samples in the window")
    out = np.asarray(out, float) - np.mean(np.asarray(out, float)[window])
    fout = frequency(rising_crossings(time, out, start, stop, HYSTERESIS), harmonic)
    fdiv = frequency(rising_crossings(time, divided, start, stop, HYSTERESIS), 1)
    expected = harmonic / 3
    return 100 * max(abs(fout / fin - expected) / expected, abs(fdiv / fin - 1 / 3) / (1 / 3))


def settle_time(time, divided, fin, tolerance=0.002, hold=8):
    """First time after which every period of fdiv lies within tolerance of 3/fin, to the end.

    Returns None when the last `hold` periods are not all within tolerance.
    """
    crossings = rising_crossings(time, divided)
    if len(crossings) < hold + 1:
        return None
    periods = np.diff(crossings) * fin / 3
    bad = np.nonzero(np.abs(periods - 1) > tolerance)[0]
    first_good = 0 if len(bad) == 0 else bad[-1] + 1
    if len(periods) - first_good < hold:
        return None
    return crossings[first_good]


def measurement_window(time, divided, fin, least=16, most=48, settled_only=True):
    """The last whole fin/3 periods after the settle test, as (settled, start, periods).

    The window holds at most `most` periods after the settle time, and at least
    `least` periods from the end of the run. With settled_only, a divider that
    never settles, or settles inside that window, raises: no figure may come
    from it. Otherwise settled is None for such a run and the window is the
    last `least` periods.
    """
    time = np.asarray(time, float)
    if not fin > 0 or not 0 < least <= most:
        raise MeasurementError("need fin > 0 and 0 < least <= most periods")
    settled = settle_time(time, divided, fin)
    period = 3 / fin
    begin = time[-1] - least * period if settled is None else settled + period
    periods = max(least, min(most, int((time[-1] - begin) / period * (1 - 1e-9))))
    start = time[-1] - periods * period * (1 + 1e-9)
    if start < time[0]:
        raise MeasurementError("the run is shorter than the measurement window")
    if settled_only and (settled is None or settled > start):
        when = "never settled" if settled is None else f"settled only at {settled * 1e9:.2f} ns, after the window opened at {start * 1e9:.2f} ns"
        raise MeasurementError(f"the divider {when}: every fin/3 period must lie within 0.2 % of 3/fin")
    return settled, start, periods
