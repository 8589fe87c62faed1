# ------------------------------------------------------------------------------
# test_model_calibration.py - the model's search from block offsets
# ------------------------------------------------------------------------------

import pytest

from crux_model import ModelError
from crux_model.calibration import model_code

# Code 4 sits 3 mV below code 3, code 2 5 mV below it
PEAK_AT_3 = [0.200, 0.212, 0.221, 0.226, 0.223, 0.214, 0.204, 0.196]


# The holds swap roles on a win, so codes 0 and 2 are held on present and
# codes 1, 3 and 4 on best. The trip point favours a code held on present
# and works against one held on best.
@pytest.mark.parametrize("trip, found", [(-0.004, 4), (+0.004, 3), (+0.010, 4), (-0.010, 2), (0.0, 3)])
def test_trip_point_of_either_sign_moves_the_decision(trip, found):
    # -4 mV lets code 4 on present win 3 mV below code 3, and +10 mV lets
    # code 3 on best lose to code 2 and code 4 on present win
    assert model_code(PEAK_AT_3, trip, 0.0, 1) == found


def test_best_error_of_either_sign():
    # A best capacitor 4 mV low lets code 4 on present win after code 3, and
    # one 10 mV low makes code 3 on best lose to code 2
    assert model_code(PEAK_AT_3, 0.0, -0.004, 1) == 4
    assert model_code(PEAK_AT_3, 0.0, -0.010, 1) == 2


def test_swapped_comparator_keeps_the_lowest_level():
    assert model_code(PEAK_AT_3, 0.0, 0.0, -1) == 7
    assert model_code(PEAK_AT_3[::-1], 0.0, 0.0, -1) == 0


@pytest.mark.parametrize("polarity", [0, 2, 0.5])
def test_a_polarity_other_than_one_or_minus_one_is_refused(polarity):
    with pytest.raises(ModelError):
        model_code(PEAK_AT_3, 0.0, 0.0, polarity)
