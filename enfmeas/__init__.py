# ---------------------------------------------------------------------------
# __init__.py   ennfrac measurement package
# ---------------------------------------------------------------------------
"""Spur, ratio, trim and stress measurements on ngspice waveforms."""


class MeasurementError(ValueError):
    """Raised when an input cannot give a trustworthy figure."""
