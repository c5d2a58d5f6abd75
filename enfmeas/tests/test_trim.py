# ---------------------------------------------------------------------------
# test_trim.py   I/Q error and code choice
# ---------------------------------------------------------------------------
import math

import pytest

from enfmeas import MeasurementError
from enfmeas.trim import choose, image_rejection_db, iq_error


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
