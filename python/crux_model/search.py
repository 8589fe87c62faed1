# ------------------------------------------------------------------------------
# search.py - the code search as cal_search runs it
# ------------------------------------------------------------------------------

import numpy as np

from crux_model import ModelError

CODES = 8


def search(levels, offset=0.0, present_error=0.0, best_error=0.0, polarity=1):
    """Code that cal_search keeps from the held level of each code.

    The comparator sees present + present_error + offset against
    best + best_error and says the present code wins only when the sum is
    strictly larger, so a tie keeps the older code. Code 0 is always stored.
    A polarity of -1 is a comparator whose inputs are swapped.
    """
    levels = _levels(levels)
    present_error = _per_code(present_error, "present_error")
    best_error = _per_code(best_error, "best_error")
    if polarity not in (1, -1):
        raise ModelError(f"polarity must be 1 or -1, not {polarity!r}")

    best = 0
    best_held = levels[0] + best_error[0]
    for code in range(1, CODES):
        present_held = levels[code] + present_error[code]
        if polarity * (present_held + offset - best_held) > 0:
            best = code
            best_held = levels[code] + best_error[code]
    return best


def code_error(found, best):
    """Distance in LSB between the code found and the AC best code."""
    if not (0 <= found < CODES and 0 <= best < CODES):
        raise ModelError(f"codes {found} and {best} must lie in 0 to {CODES - 1}")
    return abs(int(found) - int(best))


def _levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise ModelError(f"the search needs {CODES} finite levels, not {levels}")
    return levels


def _per_code(error, name):
    error = np.broadcast_to(np.asarray(error, dtype=float), (CODES,)) if np.ndim(error) == 0 else np.asarray(error, dtype=float)
    if error.shape != (CODES,) or not np.all(np.isfinite(error)):
        raise ModelError(f"{name} must be one finite number or {CODES}, not {error}")
    return error
