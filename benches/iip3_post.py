# ------------------------------------------------------------------------------
# iip3_post.py - input intercept from the two-tone record
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from crux_measure import MeasurementError
from crux_measure import ngspice_data, twotone

TONE_LOW = 3.525e9
TONE_HIGH = 3.575e9
TONE_DBM = -35.0


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    data = ngspice_data.read_columns(folder / "iip3_tran.txt", required=("time", "v_out"))
    print(f"iip3_dbm = {twotone.iip3_dbm(data['time'], data['v_out'], TONE_LOW, TONE_HIGH, TONE_DBM):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"iip3_post: {error}")
