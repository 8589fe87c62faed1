# ------------------------------------------------------------------------------
# test_model_search.py - the model's code search
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from crux_model import ModelError
from crux_model.search import code_error, search

PEAK_AT_3 = [0.200, 0.212, 0.221, 0.226, 0.223, 0.214, 0.204, 0.196]


def test_search_finds_the_highest_level():
    assert search(PEAK_AT_3) == 3
    assert search(PEAK_AT_3[::-1]) == 4


@pytest.mark.parametrize("offset, found", [(+0.004, 4), (-0.004, 3), (+0.0, 3), (-0.006, 2)])
def test_offset_of_either_sign_moves_the_decision(offset, found):
    # code 4 sits 3 mV below code 3, so +4 mV lets it win; -6 mV also stops
    # code 3 (5 mV above code 2) from winning
    assert search(PEAK_AT_3, offset=offset) == found


def test_tie_keeps_the_older_code():
    assert search([0.2, 0.3, 0.3, 0.1, 0.1, 0.1, 0.1, 0.1]) == 1


def test_swapped_comparator_keeps_the_lowest_level():
    assert search(PEAK_AT_3, polarity=-1) == 7
    assert search(PEAK_AT_3[::-1], polarity=-1) == 0


def test_hold_errors_per_code():
    present = np.zeros(8)
    present[4] = 0.004
    assert search(PEAK_AT_3, present_error=present) == 4
    assert search(PEAK_AT_3, best_error=0.030) == 0


def test_code_error_in_both_orders():
    assert code_error(2, 5) == 3
    assert code_error(5, 2) == 3


@pytest.mark.parametrize("levels", [[0.1] * 7, [0.1] * 7 + [float("nan")], "garbled"])
def test_search_refuses_missing_or_garbled_levels(levels):
    with pytest.raises((ModelError, ValueError)):
        search(levels)


def test_search_refuses_a_bad_polarity_or_code():
    with pytest.raises(ModelError):
        search(PEAK_AT_3, polarity=0)
    with pytest.raises(ModelError):
        code_error(8, 0)
