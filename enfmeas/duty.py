# ---------------------------------------------------------------------------
# duty.py   Output duty and the clock lines' offset and 2 fout
# ---------------------------------------------------------------------------
"""Figures that separate the causes of the 4/3 fin tone.

4/3 fin is 2 fout, so at a limited output it is the duty error itself. The
clock lines show what moves the crossings: their mean (a DC offset) and
their 2 fout phasor (the mixer's own image)."""

import numpy as np

from . import MeasurementError
from .spectrum import SAMPLES_PER_PERIOD


def _window(time, signal, fin, start, periods):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not fin > 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError("need fin > 0 and a whole number of periods")
    if len(time) != len(signal) or len(time) < 2:
        raise MeasurementError("time and signal differ in length or hold fewer than two points")
    length = periods * 3 / fin
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"window {start:.4g}..{start + length:.4g} s lies outside the run "
                               f"{time[0]:.4g}..{time[-1]:.4g} s")
    return time, signal, length


def phasors(time, signal, fin, start, periods, count=4):
    """Complex amplitudes of harmonics 0..count of fin/3 on whole periods; harmonic 0 is the signed mean."""
    time, signal, length = _window(time, signal, fin, start, periods)
    points = int(periods) * SAMPLES_PER_PERIOD
    grid = start + np.arange(points) * (length / points)
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) * 2 / points
    spectrum[0] /= 2
    return spectrum[[k * int(periods) for k in range(count + 1)]]


def duty_pct(time, signal, fin, start, periods, threshold=None):
    """Share of the window (%) in which the signal lies above the threshold, by default its window mean.

    The waveform is taken as linear between its points, so each segment's time
    above the threshold is exact. On whole periods with one rise and one fall
    each, that is the duty cycle. An AC-coupled output crosses its mean; a
    differential clock switches its loads at zero."""
    time, signal, length = _window(time, signal, fin, start, periods)
    stop = start + length
    if threshold is None:
        threshold = phasors(time, signal, fin, start, periods, count=0)[0].real
    edges = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(edges, time, signal) - threshold
    above = 0.0
    for t0, t1, v0, v1 in zip(edges[:-1], edges[1:], level[:-1], level[1:]):
        if v0 >= 0 and v1 >= 0:
            above += t1 - t0
        elif v0 > 0 or v1 > 0:
            crossing = t0 + (t1 - t0) * v0 / (v0 - v1)
            above += (crossing - t0) if v0 > 0 else (t1 - crossing)
    crossings = np.count_nonzero(np.diff(np.signbit(level)))
    if crossings < 2 * periods:
        raise MeasurementError(f"{crossings} threshold crossings in {periods} fin/3 periods: no output to time")
    return 100 * above / length


def clock_figures(time, clock, fin, start, periods):
    """Mean (mV), fundamental (mV peak), the 2 fout tone against it (dB, degrees) and the duty
    at zero (%) of a differential clock at fout = 2/3 fin.

    The 2 fout phase is taken against twice the fundamental's, so it does not
    depend on where the window starts. With the clock A cos(t) + a A cos(2t + phi),
    both crossings see the level -a A cos(phi): at 0 or 180 degrees the tone acts
    as an offset and moves the duty, at +-90 it shifts both crossings alike."""
    tones = phasors(time, clock, fin, start, periods)
    fundamental = abs(tones[2])
    if fundamental <= 0:
        raise MeasurementError("the clock has no fundamental")
    second = abs(tones[4]) / fundamental
    phase = np.angle(tones[4]) - 2 * np.angle(tones[2])
    return {"clock_vos_mv": 1e3 * tones[0].real,
            "clock_a_mv": 1e3 * fundamental,
            "clock_2f_db": float(20 * np.log10(max(second, 1e-30))),
            "clock_2f_deg": float((np.degrees(phase) + 180) % 360 - 180),
            "clock_2f_offset_mv": float(-1e3 * second * fundamental * np.cos(phase)),
            "clock_duty_pct": duty_pct(time, clock, fin, start, periods, threshold=0.0)}
