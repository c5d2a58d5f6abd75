# ---------------------------------------------------------------------------
# waves.py   Reader for ngspice wrdata tables
# ---------------------------------------------------------------------------
"""Reads the table that ngspice's wrdata writes with wr_singlescale and wr_vecnames set."""

import math

import numpy as np

from . import MeasurementError


def read_table(path):
    """Return {name: numpy array}; the first column is the scale (time or frequency)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")
    names = lines[0]
    if any(_is_number(word) for word in names):
        raise MeasurementError(f"{path}: the first line holds no vector names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, the header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: the scale does not rise monotonically")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no vector {name} in the table (has {', '.join(table)})") from None


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
