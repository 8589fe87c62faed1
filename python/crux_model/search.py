# ------------------------------------------------------------------------------
# search.py - the code search as cal_search runs it
# ------------------------------------------------------------------------------

from collections import namedtuple

import numpy as np

from crux_model import ModelError

CODES = 8
CAPACITORS = ("present", "best")

Step = namedtuple("Step", "code capacitor held on_present on_best decision win")


def steps(levels, offset=0.0, present_error=0.0, best_error=0.0, polarity=1):
    """Each code's step of the search: where it was held, what the comparator saw and whether it won.

    Each code is held once, on the capacitor that does not hold the best
    level: present while the role is 0, best while it is 1. A capacitor's
    own hold error for that code is added to its level. The comparator sees
    the node present plus the offset against the node best, whichever of
    them holds the new code, and its decision is high only when the first is
    strictly larger. The code wins on the decision XOR the role, so the
    offset favours a new code on present and works against one on best, and
    a tie goes to the level on best. Code 0 always wins, and a win toggles
    the role. A polarity of -1 is a comparator whose inputs are swapped.
    """
    levels = _levels(levels)
    errors = {"present": _per_code(present_error, "present_error"), "best": _per_code(best_error, "best_error")}
    if polarity not in (1, -1):
        raise ModelError(f"polarity must be 1 or -1, not {polarity!r}")

    role = 0
    nodes = {"present": 0.0, "best": 0.0}
    found = []
    for code in range(CODES):
        capacitor = CAPACITORS[role]
        nodes[capacitor] = levels[code] + errors[capacitor][code]
        decision = polarity * (nodes["present"] + offset - nodes["best"]) > 0
        win = code == 0 or bool(decision) != bool(role)
        found.append(Step(code, capacitor, nodes[capacitor], nodes["present"], nodes["best"], bool(decision), win))
        if win:
            role = 1 - role
    return found


def search(levels, offset=0.0, present_error=0.0, best_error=0.0, polarity=1):
    """Code that cal_search keeps from the held level of each code (see steps)."""
    return max(step.code for step in steps(levels, offset, present_error, best_error, polarity) if step.win)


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
