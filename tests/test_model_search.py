# ------------------------------------------------------------------------------
# test_model_search.py - the model's code search
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from crux_model import ModelError
from crux_model.search import code_error, search, steps

PEAK_AT_3 = [0.200, 0.212, 0.221, 0.226, 0.223, 0.214, 0.204, 0.196]


def test_search_finds_the_highest_level():
    assert search(PEAK_AT_3) == 3
    assert search(PEAK_AT_3[::-1]) == 4


def test_capacitors_swap_on_every_win_and_stay_on_a_loss():
    found = steps(PEAK_AT_3)
    assert [step.capacitor for step in found] == ["present", "best", "present", "best"] + ["present"] * 4
    assert [step.win for step in found] == [True] * 4 + [False] * 4
    # code 4 is compared on present against code 3 on best
    assert (found[4].on_present, found[4].on_best) == (0.223, 0.226)


def test_every_code_wins_on_a_rising_sweep():
    found = steps(0.15 + 0.005 * np.arange(8))
    assert all(step.win for step in found)
    assert [step.capacitor for step in found] == ["present", "best"] * 4


def test_offset_helps_a_code_on_present_and_hinders_one_on_best():
    # code 2, 3 mV below code 1, is held on present: +4 mV lets it win
    assert search([0.200, 0.210, 0.207, 0.19, 0.18, 0.17, 0.16, 0.15], offset=0.004) == 2
    assert search([0.200, 0.210, 0.207, 0.19, 0.18, 0.17, 0.16, 0.15], offset=0.0) == 1
    # code 1, 3 mV below code 0, is held on best: -4 mV lets it win, +4 mV not
    assert search([0.210, 0.207, 0.19, 0.18, 0.17, 0.16, 0.15, 0.14], offset=-0.004) == 1
    assert search([0.210, 0.207, 0.19, 0.18, 0.17, 0.16, 0.15, 0.14], offset=0.004) == 0


@pytest.mark.parametrize("offset, found", [(+0.004, 4), (-0.004, 3), (+0.0, 3), (-0.006, 3), (-0.010, 4)])
def test_offset_of_either_sign_moves_the_decision(offset, found):
    # Code 4 (3 mV below code 3) is held on present, so +4 mV lets it win.
    # At -10 mV code 2 (9 mV above code 1) loses on present, code 3 wins on
    # present in its place, and code 4 is then held on best, where the
    # negative offset lets it win.
    assert search(PEAK_AT_3, offset=offset) == found


def test_tie_goes_to_the_level_on_best():
    # the tie of codes 0 and 1 is met with code 1 on best, of 1 and 2 with 2 on present
    assert search([0.2, 0.2, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1]) == 1
    assert search([0.2, 0.3, 0.3, 0.1, 0.1, 0.1, 0.1, 0.1]) == 1
    assert search(np.full(8, 0.2)) == 1


def test_swapped_comparator_keeps_the_lowest_level():
    assert search(PEAK_AT_3, polarity=-1) == 7
    assert search(PEAK_AT_3[::-1], polarity=-1) == 0


def test_hold_error_counts_only_on_its_own_capacitor():
    # code 4 is held on present, code 3 on best
    present = np.zeros(8)
    present[4] = 0.004
    assert search(PEAK_AT_3, present_error=present) == 4
    present = np.zeros(8)
    present[3] = -0.010
    assert search(PEAK_AT_3, present_error=present) == 3
    # code 3 read 6 mV low loses to code 2, and code 4 then wins on best
    best = np.zeros(8)
    best[3] = -0.006
    found = steps(PEAK_AT_3, best_error=best)
    assert [step.win for step in found[2:5]] == [True, False, True]
    assert search(PEAK_AT_3, best_error=best) == 4


def test_best_error_raises_every_code_held_on_best():
    # codes 1 and 3 are held on best; 30 mV lifts code 1 above every later code on present
    found = steps(PEAK_AT_3, best_error=0.030)
    assert found[1].held == pytest.approx(0.242)
    assert search(PEAK_AT_3, best_error=0.030) == 1


def test_code_error_in_both_orders():
    assert code_error(2, 5) == 3
    assert code_error(5, 2) == 3


@pytest.mark.parametrize("levels", [[0.1] * 7, [0.1] * 7 + [float("nan")], "garbled"])
def test_search_refuses_missing_or_garbled_levels(levels):
    with pytest.raises((ModelError, ValueError)):
        search(levels)


def test_search_refuses_a_bad_polarity_error_or_code():
    with pytest.raises(ModelError):
        search(PEAK_AT_3, polarity=0)
    with pytest.raises(ModelError):
        search(PEAK_AT_3, present_error=[0.0] * 7)
    with pytest.raises(ModelError):
        code_error(8, 0)
