# ------------------------------------------------------------------------------
# ngspice.py - reading what the model's decks write
# ------------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np

from crux_model import ModelError

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such vector|unable to open|cannot open|could not find|unknown model type|"
                     r"^\s*\.?meas\w*\s+\w+\s+\S+.*failed!", re.I | re.M)


def read_wrdata(path, required=()):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under the same name, real
    part first. Leading lines that start with '*' are a title.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("*")]
    if len(lines) < 2:
        raise ModelError(f"{path}: no header and data rows")

    # Header
    _, heading = lines[0]
    if any(_number(word) is not None for word in heading):
        raise ModelError(f"{path}: the first line holds numbers where the vector names belong")
    names, widths = [], []
    index = 0
    while index < len(heading):
        name = heading[index].lower()
        if name in names:
            raise ModelError(f"{path}: vector {name} is written twice")
        pair = index + 1 < len(heading) and heading[index + 1].lower() == name
        names.append(name)
        widths.append(2 if pair else 1)
        index += 2 if pair else 1

    # Rows
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(heading):
            raise ModelError(f"{path}, line {number}: {len(words)} values under {len(heading)} columns")
        values = [_number(word) for word in words]
        for word, value in zip(words, values):
            if value is None or not math.isfinite(value):
                raise ModelError(f"{path}, line {number}: '{word}' is not a finite number")
        rows.append(values)
    table = np.array(rows, dtype=float)

    vectors, column = {}, 0
    for name, width in zip(names, widths):
        vectors[name] = table[:, column] + 1j * table[:, column + 1] if width == 2 else table[:, column]
        column += width
    missing = [name for name in required if name not in vectors]
    if missing:
        raise ModelError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def rows(log, tag, width):
    """Numbers of the log lines 'tag v1 v2 ...' that a deck echoes, width numbers each."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        values = [_number(word) for word in words[1:]]
        if len(values) != width or any(value is None or not math.isfinite(value) for value in values):
            raise ModelError(f"garbled line in the log: {line.strip()!r}")
        found.append(values)
    if not found:
        raise ModelError(f"the log holds no line '{tag} ...'")
    return found


def failures(log):
    """First line of a log that makes its results worthless, or None."""
    found = FAILURE.search(log)
    return found[0].strip() if found else None


def measures(log, names):
    """Values of the log lines 'name = value' that .meas prints, one for each name."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in names:
            value = _number(words[2])
            if value is None or not math.isfinite(value):
                raise ModelError(f"garbled measure in the log: {line.strip()!r}")
            if words[0] in found:
                raise ModelError(f"measure {words[0]} is printed twice")
            found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the log holds no measure {', '.join(missing)}")
    return found


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None
