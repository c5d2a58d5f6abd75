# ---------------------------------------------------------------------------
# match.py   Input impedance and return loss from an AC sweep
# ---------------------------------------------------------------------------
"""S11 of a port driven from a source of known impedance.

The AC source is the source's EMF, so the port voltage V and the EMF E give
Zin = Zs V / (E - V), and S11 = (Zin - Z0) / (Zin + Z0).
"""

import math

import numpy as np

from . import MeasurementError
from .waves import column, read_table

REFERENCE_OHM = 50.0


def input_impedance(v_port, v_emf, source_ohm=REFERENCE_OHM):
    """Zin of the port from its voltage and the source's EMF (complex phasors)."""
    if not source_ohm > 0:
        raise MeasurementError("the source impedance must be positive")
    if v_emf == 0:
        raise MeasurementError("the source EMF is zero")
    if v_emf == v_port:
        raise MeasurementError("no current flows into the port: Zin is infinite")
    return source_ohm * v_port / (v_emf - v_port)


def reflection(impedance, reference=REFERENCE_OHM):
    """Reflection coefficient of an impedance against the reference."""
    if not reference > 0:
        raise MeasurementError("the reference impedance must be positive")
    if impedance == -reference:
        raise MeasurementError("the impedance is minus the reference")
    return (impedance - reference) / (impedance + reference)


def return_db(impedance, reference=REFERENCE_OHM):
    """|S11| in dB; a perfect match gives -inf."""
    magnitude = abs(reflection(impedance, reference))
    return -math.inf if magnitude == 0 else 20 * math.log10(magnitude)


def s11_sweep(path, source_ohm=REFERENCE_OHM, reference=REFERENCE_OHM):
    """Frequency (Hz), Zin and S11 (dB) from a wrdata table of the port phasor (columns port_re, port_im) at 1 V EMF."""
    table = read_table(path)
    frequency = column(table, "frequency")
    port = column(table, "port_re") + 1j * column(table, "port_im")
    if np.any(frequency <= 0):
        raise MeasurementError(f"{path}: a frequency is not positive")
    impedance = np.array([input_impedance(value, 1.0, source_ohm) for value in port])
    s11 = np.array([return_db(value, reference) for value in impedance])
    return frequency, impedance, s11
