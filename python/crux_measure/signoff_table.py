# ------------------------------------------------------------------------------
# signoff_table.py - rows of a configuration and the statuses signoff gave them
# ------------------------------------------------------------------------------
# For the generators of the project's documents. The statuses are signoff's
# own, read from the table.md that it writes beside a run's values.

import pathlib
import tomllib

from crux_measure import MeasurementError

COLUMNS = 8


def config_rows(root, path):
    """Every [[spec]] row of a configuration and of what it includes, by name, in order."""
    root = pathlib.Path(root)
    try:
        config = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    found = config_rows(root, config["include"]) if "include" in config else {}
    found.update({row["name"]: row for row in config.get("spec", [])})
    return found


def statuses(path):
    """Limit and status of each row of signoff's table.md, keyed by the row's text."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no row under the header")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != COLUMNS:
            raise MeasurementError(f"{path}: unreadable row {line!r}")
        found[cells[0]] = (cells[1], cells[7])
    return found
