# ---------------------------------------------------------------------------
# test_stress.py   Largest device voltages
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from enfmeas import MeasurementError
from enfmeas.stress import largest, largest_vce


def test_largest_vce_in_either_order():
    collectors = {"q1": np.array([2.0, 2.9]), "q2": np.array([2.0, 2.2])}
    emitters = {"q1": np.array([1.0, 1.6]), "q2": np.array([0.5, 1.0])}
    assert largest_vce(collectors, emitters) == (pytest.approx(1.5), "q2")
    swapped = {"q1": np.array([2.0, 2.2]), "q2": np.array([2.0, 2.9])}
    emitters_swapped = {"q1": np.array([0.5, 1.0]), "q2": np.array([1.0, 1.6])}
    assert largest_vce(swapped, emitters_swapped) == (pytest.approx(1.5), "q1")


def test_vce_sign_counts():
    # An emitter above its collector is not a large Vce.
    assert largest_vce({"q": np.array([0.0])}, {"q": np.array([2.0])})[0] == pytest.approx(-2.0)


def test_largest_terminal_pair_takes_magnitude():
    pairs = {"m1": (np.array([0.3, 0.1]), np.array([1.2, 1.2])), "m2": (np.array([1.0]), np.array([0.0]))}
    assert largest(pairs) == (pytest.approx(1.1), "m1")
    pairs = {"m2": (np.array([0.3, 0.1]), np.array([1.2, 1.2])), "m1": (np.array([1.0]), np.array([0.0]))}
    assert largest(pairs) == (pytest.approx(1.1), "m2")


@pytest.mark.parametrize("collectors, emitters", [
    ({}, {}),
    ({"q1": np.array([1.0])}, {"q2": np.array([0.0])}),
    ({"q1": np.array([1.0, 2.0])}, {"q1": np.array([0.0])}),
    ({"q1": np.array([np.nan])}, {"q1": np.array([0.0])}),
])
def test_bad_inputs_fail(collectors, emitters):
    with pytest.raises(MeasurementError):
        largest_vce(collectors, emitters) if collectors or emitters else largest({})
