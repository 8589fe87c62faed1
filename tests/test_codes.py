# ------------------------------------------------------------------------------
# test_codes.py - code picking and supply rejection
# ------------------------------------------------------------------------------

import pytest

from crux_measure import MeasurementError
from crux_measure.codes import best_code, window, worst
from crux_measure.supply import rejection_db


@pytest.mark.parametrize("values, best", [([1.0, 2.0, 5.0], 2), ([5.0, 2.0, 1.0], 0), ([2.0, 7.0, 7.0], 1)])
def test_best_code(values, best):
    assert best_code(values) == best


@pytest.mark.parametrize("best, codes", [(0, [0, 1]), (3, [2, 3, 4]), (7, [6, 7])])
def test_window_stays_inside_the_bank(best, codes):
    assert window(best) == codes


def test_window_refuses_a_code_outside_the_bank():
    with pytest.raises(MeasurementError, match="outside"):
        window(8)


@pytest.mark.parametrize("values", [[12.0, 9.0, 30.0, 14.0], [30.0, 14.0, 9.0, 12.0]])
def test_worst_over_the_picked_codes(values):
    picked = [values.index(9.0), values.index(14.0)]
    assert worst(values, picked, "min") == 9.0
    assert worst(values, picked, "max") == 14.0


def test_worst_refuses_an_unknown_kind_or_code():
    with pytest.raises(MeasurementError, match="kind"):
        worst([1.0, 2.0], [0], "mean")
    with pytest.raises(MeasurementError, match="not all among"):
        worst([1.0, 2.0], [2], "min")


def test_rejection():
    assert rejection_db(15.0, 0.1) == pytest.approx(35.0)
    assert rejection_db(15.0, 10.0) == pytest.approx(-5.0)
    with pytest.raises(MeasurementError):
        rejection_db(15.0, 0.0)
