# ------------------------------------------------------------------------------
# codes.py - picking tank codes from per-code figures
# ------------------------------------------------------------------------------

import numpy as np

from crux_measure import MeasurementError


def best_code(values):
    """Code of the largest value. A tie goes to the lower code."""
    return int(np.argmax(_figures(values)))


def window(best, count=8):
    """The best code and its neighbours inside 0 .. count-1."""
    if not 0 <= best < count:
        raise MeasurementError(f"code {best} is outside 0 to {count - 1}")
    return [code for code in (best - 1, best, best + 1) if 0 <= code < count]


def worst(values, picked, kind):
    """Least ("min") or largest ("max") value over the picked codes."""
    values = _figures(values)
    picked = list(picked)
    if kind not in ("min", "max"):
        raise MeasurementError(f"kind must be 'min' or 'max', not {kind!r}")
    if not picked or any(not 0 <= code < len(values) for code in picked):
        raise MeasurementError(f"codes {picked} are not all among the {len(values)} values")
    chosen = values[picked]
    return float(chosen.min() if kind == "min" else chosen.max())


def _figures(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"per-code values must be a non-empty list of finite numbers, not {values}")
    return values
