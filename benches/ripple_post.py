# ------------------------------------------------------------------------------
# ripple_post.py - supply rejection at the best code
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from crux_measure import MeasurementError
from crux_measure import codes, ngspice_data, supply

CODES = range(8)


def gain_at(data, hertz):
    frequency = data["frequency"]
    matches = np.flatnonzero(np.abs(frequency - hertz) < 1)
    if matches.size != 1:
        raise MeasurementError(f"no single supply point at {hertz:g} Hz")
    return float(data["supply_gain"][matches[0]])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # Best code from S21 at 3.55 GHz
    s21_db = []
    for code in CODES:
        data = ngspice_data.read_columns(folder / f"ripple_s21_{code}.txt", required=("frequency", "s21_mag"))
        if len(data["frequency"]) != 1 or abs(data["frequency"][0] - 3.55e9) > 1:
            raise MeasurementError(f"ripple_s21_{code}.txt does not hold the single point at 3.55 GHz")
        s21_db.append(20 * math.log10(data["s21_mag"][0]))
    best = codes.best_code(s21_db)

    # Supply gain at the best code
    data = ngspice_data.read_columns(folder / f"ripple_supply_{best}.txt", required=("frequency", "supply_gain"))
    print(f"rejection_100m_db = {supply.rejection_db(s21_db[best], gain_at(data, 100e6)):.3f}")
    print(f"rejection_1g_db = {supply.rejection_db(s21_db[best], gain_at(data, 1e9)):.3f}")
    print(f"best_code = {best}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"ripple_post: {error}")
