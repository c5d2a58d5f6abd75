# ---------------------------------------------------------------------------
# trim.py   I/Q error and tuning-code choice from an AC sweep
# ---------------------------------------------------------------------------
"""The code pair that minimises the worst I/Q error over a band."""

import math

from . import MeasurementError


def iq_error(v_i, v_q):
    """e = |V_Q / (j V_I) - 1| for complex phasors, with V_Q leading V_I by 90 degrees when exact."""
    if v_i == 0:
        raise MeasurementError("no I signal")
    return abs(v_q / (1j * v_i) - 1)


def image_rejection_db(error):
    """Filter-alone image rejection 20 log10(2/e)."""
    return math.inf if error == 0 else 20 * math.log10(2 / error)


def choose(errors):
    """errors: {(code_i, code_q): [e at each frequency]}. Returns (code pair, worst e).

    Ties go to the lower code pair, so the choice never depends on dict order.
    """
    if not errors:
        raise MeasurementError("no codes swept")
    lengths = {len(values) for values in errors.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasurementError("codes were swept over different frequency sets")
    best = None
    for code in sorted(errors):
        values = errors[code]
        if any(not math.isfinite(value) or value < 0 for value in values):
            raise MeasurementError(f"code {code}: an error is not a finite, non-negative number")
        worst = max(values)
        if best is None or worst < best[1]:
            best = (code, worst)
    return best
