# ------------------------------------------------------------------------------
# calibration.py - the model's search from block offsets
# ------------------------------------------------------------------------------

from crux_model import ModelError
from crux_model.search import search


def model_code(levels, trip, best_error, polarity):
    """Code that cal_search keeps from the held levels and the block errors of one sample.

    trip is the comparator's input (present - best) at which it flips, and
    best_error is the best capacitor's level less the present one's for the
    same tone. search() adds its offset to the present level, so the offset
    is -trip.
    """
    if polarity not in (1, -1):
        raise ModelError(f"the comparator's polarity is {polarity}, not 1 or -1")
    return search(levels, offset=-trip, best_error=best_error, polarity=int(polarity))
