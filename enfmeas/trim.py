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


# ---------------------------------------------------------------------------
# search on the cross of the code plane
# ---------------------------------------------------------------------------
# Each output pair of the single-stage filter sees both inputs through its own
# branches only, so V_Q / V_I is H_Q(CQ) / H_I(CI) up to the couplings between I
# and Q nets: the ratio at any pair follows from one row and one column of codes.
PIVOT = 4


def cross_codes(pivot=PIVOT):
    """Every CI at CQ = pivot, then every other CQ at CI = pivot: 15 of the 64 pairs."""
    if not 0 <= pivot <= 7:
        raise MeasurementError(f"pivot code {pivot} is outside 0..7")
    return [(code_i, pivot) for code_i in range(8)] + [(pivot, code_q) for code_q in range(8) if code_q != pivot]


def compose(ratios, pivot=PIVOT):
    """{(code_i, code_q): [V_Q / V_I at each frequency]} on the cross through the pivot
    -> the same ratio at all 64 pairs, r(i, q) = r(i, p) r(p, q) / r(p, p)."""
    missing = [code for code in cross_codes(pivot) if code not in ratios]
    if missing:
        raise MeasurementError(f"the cross lacks code pairs {missing}")
    lengths = {len(ratios[code]) for code in cross_codes(pivot)}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasurementError("the cross was swept over different frequency sets")
    centre = ratios[(pivot, pivot)]
    if any(value == 0 for value in centre):
        raise MeasurementError("no Q signal at the pivot pair")
    return {(code_i, code_q): [row * column / middle for row, column, middle
                               in zip(ratios[(code_i, pivot)], ratios[(pivot, code_q)], centre)]
            for code_i in range(8) for code_q in range(8)}


def ratio_error(ratio):
    """e = |r / j - 1| of r = V_Q / V_I, as iq_error gives it."""
    return iq_error(1 + 0j, ratio)


def near_best(worst, margin):
    """Code pairs whose worst error lies within margin of the least, in code order."""
    if not worst:
        raise MeasurementError("no codes to choose from")
    if not margin >= 0:
        raise MeasurementError(f"margin {margin} is not a non-negative number")
    least = min(worst.values())
    return sorted(code for code, value in worst.items() if value <= least + margin)
