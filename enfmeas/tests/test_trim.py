# ---------------------------------------------------------------------------
# test_trim.py   I/Q error and code choice
# ---------------------------------------------------------------------------
import math

import pytest

from enfmeas import MeasurementError
from enfmeas.trim import choose, compose, cross_codes, image_rejection_db, iq_error, near_best, ratio_error


def test_error_sign_of_quadrature():
    assert iq_error(1 + 0j, 1j) == pytest.approx(0)
    assert iq_error(1 + 0j, -1j) == pytest.approx(2)
    assert iq_error(2 + 0j, 2.2j) == pytest.approx(0.1)


def test_image_rejection():
    assert image_rejection_db(0.2) == pytest.approx(20.0)
    assert math.isinf(image_rejection_db(0))


def test_choice_takes_the_least_worst_in_either_order():
    first = {(3, 4): [0.05, 0.20], (4, 4): [0.10, 0.12]}
    second = {(4, 4): [0.10, 0.12], (3, 4): [0.05, 0.20]}
    assert choose(first) == ((4, 4), 0.12)
    assert choose(second) == ((4, 4), 0.12)


def test_ties_go_to_the_lower_code():
    assert choose({(5, 1): [0.1], (2, 7): [0.1]})[0] == (2, 7)


@pytest.mark.parametrize("bad", [{}, {(0, 0): [0.1], (0, 1): [0.1, 0.2]}, {(0, 0): [float("nan")]}, {(0, 0): []}])
def test_bad_tables_fail(bad):
    with pytest.raises(MeasurementError):
        choose(bad)


def test_no_i_signal_fails():
    with pytest.raises(MeasurementError):
        iq_error(0j, 1j)


# ---------------------------------------------------------------------------
# search on the cross
# ---------------------------------------------------------------------------
def separable(code_i, code_q, frequencies=(1.0, 2.0)):
    """V_Q / V_I = H_Q(CQ) / H_I(CI) with unequal steps on both axes."""
    return [(1j * (1 + 0.03 * code_q) * complex(1, 0.02 * (code_q - 3) * f)) /
            ((1 + 0.05 * code_i * f) * complex(1, -0.01 * code_i)) for f in frequencies]


def test_cross_is_a_row_and_a_column():
    codes = cross_codes(4)
    assert len(codes) == 15 == len(set(codes))
    assert {code for code in codes if code[1] == 4} == {(i, 4) for i in range(8)}
    assert {code for code in codes if code[0] == 4} == {(4, q) for q in range(8)}
    with pytest.raises(MeasurementError):
        cross_codes(8)


@pytest.mark.parametrize("pivot", [0, 4, 7])
def test_composition_is_exact_for_separable_branches(pivot):
    ratios = {code: separable(*code) for code in cross_codes(pivot)}
    composed = compose(ratios, pivot)
    assert len(composed) == 64
    for code, values in composed.items():
        assert values == pytest.approx(separable(*code), rel=1e-12)


def test_composition_is_not_the_product_of_raw_ratios():
    # a wrong formula r(i, p) r(p, q) without the centre would be off by r(p, p)
    ratios = {code: separable(*code) for code in cross_codes(4)}
    wrong = [row * column for row, column in zip(ratios[(6, 4)], ratios[(4, 1)])]
    assert compose(ratios)[(6, 1)] != pytest.approx(wrong)


def test_composed_choice_matches_the_full_search():
    full = {(i, q): [ratio_error(r) for r in separable(i, q)] for i in range(8) for q in range(8)}
    composed = compose({code: separable(*code) for code in cross_codes()})
    errors = {code: [ratio_error(r) for r in values] for code, values in composed.items()}
    assert choose(errors)[0] == choose(full)[0]
    assert ratio_error(1j) == pytest.approx(0)
    assert ratio_error(-1j) == pytest.approx(2)


@pytest.mark.parametrize("bad", [
    {code: [1j] for code in cross_codes()[:-1]},                                   # a pair missing
    {code: ([1j, 1j] if code == (0, 4) else [1j]) for code in cross_codes()},      # uneven sweeps
    {code: ([0j] if code == (4, 4) else [1j]) for code in cross_codes()},          # no signal at the pivot
])
def test_bad_crosses_fail(bad):
    with pytest.raises(MeasurementError):
        compose(bad)


def test_near_best_in_either_order():
    first = {(1, 1): 0.1000, (2, 2): 0.1008, (3, 3): 0.1020}
    second = dict(reversed(list(first.items())))
    assert near_best(first, 1e-3) == near_best(second, 1e-3) == [(1, 1), (2, 2)]
    assert near_best(first, 0) == [(1, 1)]
    with pytest.raises(MeasurementError):
        near_best({}, 1e-3)
    with pytest.raises(MeasurementError):
        near_best(first, float("nan"))
