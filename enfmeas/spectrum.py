# ---------------------------------------------------------------------------
# spectrum.py   Coherent spectrum at harmonics of fin/3
# ---------------------------------------------------------------------------
"""Tones of a locked divider output on a window of whole fin/3 periods.

Every tone of a locked divide-by-1.5 is a harmonic of fin/3, so a window of M
whole periods puts harmonic k exactly on bin k*M and needs no taper. The
waveform is resampled uniformly before the transform.
"""

import numpy as np

from . import MeasurementError

SAMPLES_PER_PERIOD = 64
LOAD_OHM = 50.0


def harmonics(time, signal, fin, start, periods, count=6):
    """Peak amplitudes of harmonics 0..count of fin/3, and the window's median floor."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not fin > 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError("need fin > 0 and a whole number of periods")
    if count + 1 > SAMPLES_PER_PERIOD // 2:
        raise MeasurementError("too many harmonics for the sampling")
    length = periods * 3 / fin
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"window {start:.4g}..{start + length:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    points = int(periods) * SAMPLES_PER_PERIOD
    grid = start + np.arange(points) * (length / points)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal))) * 2 / points
    spectrum[0] /= 2
    tones = spectrum[[k * int(periods) for k in range(count + 1)]]
    others = np.ones(len(spectrum), bool)
    others[::int(periods)] = False
    others[(count + 1) * int(periods):] = False
    others[0] = False
    floor = float(np.median(spectrum[others])) if others.any() else 0.0
    return tones, floor


def dbc(amplitude, carrier):
    if carrier <= 0:
        raise MeasurementError("the carrier is zero")
    return 20 * np.log10(max(amplitude, 1e-30) / carrier)


# spur names by the carrier's harmonic of fin/3: 2 (fout = 2 fin/3) or 1 (fout = fin/3)
SPURS = {
    2: {"third_dbc": 1, "fin_dbc": 3, "image_dbc": 4},
    1: {"second_dbc": 2, "fin_dbc": 3},
}


def spurs(time, signal, fin, start, periods, carrier=2):
    """The carrier (harmonic `carrier` of fin/3) and its spurs in dBc, the floor in dBc, the carrier amplitude.

    carrier = 2: spurs at fin/3, fin and 4/3 fin. carrier = 1: spurs at 2/3 fin and fin.
    """
    if carrier not in SPURS:
        raise MeasurementError(f"the carrier is harmonic 1 or 2 of fin/3, not {carrier!r}")
    tones, floor = harmonics(time, signal, fin, start, periods)
    level = tones[carrier]
    found = {name: dbc(tones[harmonic], level) for name, harmonic in SPURS[carrier].items()}
    found.update({"floor_dbc": dbc(floor, level), "fout_v": level})
    return found


def power_dbm(amplitude, load=LOAD_OHM):
    """Power of a sine of this peak amplitude into the load, in dBm."""
    if amplitude <= 0:
        raise MeasurementError("no output")
    return 10 * np.log10(amplitude ** 2 / (2 * load) / 1e-3)


def density_dbm_hz(power_density, load=LOAD_OHM):
    """Noise power density into the load, in dBm/Hz, from the voltage density across it (V^2/Hz)."""
    if not np.isfinite(power_density) or power_density <= 0:
        raise MeasurementError(f"noise density {power_density} V^2/Hz is not a positive number")
    return float(10 * np.log10(power_density / load / 1e-3))


def tones_at(time, signal, start, length, frequencies, samples=8192):
    """Peak amplitudes at frequencies that each fit a whole number of times in the window."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise MeasurementError("the window lies outside the run")
    grid = start + np.arange(samples) * (length / samples)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal))) * 2 / samples
    found = []
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or not 0 < round(cycles) < samples // 2:
            raise MeasurementError(f"{frequency:.6g} Hz is not a whole number of cycles in {length:.6g} s")
        found.append(float(spectrum[int(round(cycles))]))
    return found
