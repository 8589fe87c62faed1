# ------------------------------------------------------------------------------
# ngspice_data.py - columns written by ngspice wrdata
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy as np

from crux_measure import MeasurementError


def read_columns(path, required=()):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: the file is empty")

    # Header
    _, names = lines[0]
    if any(_number(word) is not None for word in names):
        raise MeasurementError(f"{path}: line 1 holds numbers where the vector names belong (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: line 1 names a vector twice")
    if len(lines) == 1:
        raise MeasurementError(f"{path}: the file has a header and no data")

    # Rows
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasurementError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        row = [_number(word) for word in words]
        for word, value in zip(words, row):
            if value is None:
                raise MeasurementError(f"{path}, line {number}: '{word}' is not a number")
            if not math.isfinite(value):
                raise MeasurementError(f"{path}, line {number}: '{word}' is not finite")
        rows.append(row)

    missing = [name for name in required if name not in names]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)} (the file has {' '.join(names)})")

    table = np.array(rows, dtype=float)
    return {name: table[:, column] for column, name in enumerate(names)}


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None
