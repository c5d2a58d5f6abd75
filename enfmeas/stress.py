# ---------------------------------------------------------------------------
# stress.py   Largest device voltages over a transient
# ---------------------------------------------------------------------------
"""Largest collector-emitter and low-voltage MOS terminal voltages, with the device that sets each."""

import numpy as np

from . import MeasurementError


def largest(pairs):
    """pairs: {device: (v_a, v_b)} waveforms on one time base. Returns (largest |v_a - v_b|, device)."""
    if not pairs:
        raise MeasurementError("no devices")
    best = None
    for device in sorted(pairs):
        v_a, v_b = (np.asarray(wave, float) for wave in pairs[device])
        if v_a.shape != v_b.shape or v_a.size == 0:
            raise MeasurementError(f"{device}: waveforms differ in length or are empty")
        if not np.all(np.isfinite(v_a)) or not np.all(np.isfinite(v_b)):
            raise MeasurementError(f"{device}: a value is not finite")
        value = float(np.max(np.abs(v_a - v_b)))
        if best is None or value > best[0]:
            best = (value, device)
    return best


def largest_vce(collectors, emitters):
    """collectors, emitters: {device: waveform}. Vce is taken as signed; its largest positive value wins."""
    if set(collectors) != set(emitters):
        raise MeasurementError("collector and emitter lists name different devices")
    best = None
    for device in sorted(collectors):
        v_c, v_e = np.asarray(collectors[device], float), np.asarray(emitters[device], float)
        if v_c.shape != v_e.shape or v_c.size == 0:
            raise MeasurementError(f"{device}: waveforms differ in length or are empty")
        if not np.all(np.isfinite(v_c - v_e)):
            raise MeasurementError(f"{device}: a value is not finite")
        value = float(np.max(v_c - v_e))
        if best is None or value > best[0]:
            best = (value, device)
    return best
