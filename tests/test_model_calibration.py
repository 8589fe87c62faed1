# ------------------------------------------------------------------------------
# test_model_calibration.py - the model's search from block offsets
# ------------------------------------------------------------------------------

import pytest

from crux_model import ModelError
from crux_model.calibration import model_code

# Code 4 sits 3 mV below code 3, code 2 5 mV below it
PEAK_AT_3 = [0.200, 0.212, 0.221, 0.226, 0.223, 0.214, 0.204, 0.196]


@pytest.mark.parametrize("trip, found", [(-0.004, 4), (+0.004, 3), (+0.006, 2), (0.0, 3)])
def test_trip_point_of_either_sign_moves_the_decision(trip, found):
    # A trip point of -4 mV lets a present level 3 mV below the best win
    assert model_code(PEAK_AT_3, trip, 0.0, 1) == found


def test_best_error_of_either_sign():
    # A best capacitor 4 mV low lets code 4 win after code 3, and one 6 mV
    # high keeps code 2 against code 3
    assert model_code(PEAK_AT_3, 0.0, -0.004, 1) == 4
    assert model_code(PEAK_AT_3, 0.0, +0.006, 1) == 2


def test_swapped_comparator_keeps_the_lowest_level():
    assert model_code(PEAK_AT_3, 0.0, 0.0, -1) == 7
    assert model_code(PEAK_AT_3[::-1], 0.0, 0.0, -1) == 0


@pytest.mark.parametrize("polarity", [0, 2, 0.5])
def test_a_polarity_other_than_one_or_minus_one_is_refused(polarity):
    with pytest.raises(ModelError):
        model_code(PEAK_AT_3, 0.0, 0.0, polarity)
