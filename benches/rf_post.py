# ------------------------------------------------------------------------------
# rf_post.py - RF figures after calibration from the rf bench
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from crux_measure import MeasurementError
from crux_measure import codes, ngspice_data, noise, sparameters

CODES = range(8)
WAVES = ("s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im")


def network(folder, code):
    data = ngspice_data.read_columns(folder / f"rf_sp_{code}.txt", required=("frequency", *WAVES))
    wave = {name: data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in ("s11", "s21", "s12", "s22")}
    return sparameters.two_port(data["frequency"], wave["s11"], wave["s21"], wave["s12"], wave["s22"])


def gate30_worst_db(folder, code):
    data = ngspice_data.read_columns(folder / f"rf_gate30_{code}.txt", required=("frequency", "s11_re", "s11_im"))
    frequency = data["frequency"]
    if abs(frequency[0] - 3.3e9) > 1 or abs(frequency[-1] - 3.8e9) > 1:
        raise MeasurementError(f"rf_gate30_{code}.txt does not span 3.3 to 3.8 GHz")
    return float(np.max(20 * np.log10(np.abs(data["s11_re"] + 1j * data["s11_im"]))))


def noise_figure(folder, code):
    data = ngspice_data.read_columns(folder / f"rf_noise_{code}.txt", required=("frequency", "inoise_spectrum"))
    at = np.flatnonzero(np.abs(data["frequency"] - 3.55e9) < 1)
    if at.size != 1:
        raise MeasurementError(f"rf_noise_{code}.txt does not hold a point at 3.55 GHz")
    return noise.noise_figure_db(data["inoise_spectrum"][at[0]])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    networks = [network(folder, code) for code in CODES]

    # Per-code figures
    s21_mid = [sparameters.db_at(item, 3.55e9, 2, 1) for item in networks]
    s21_low = [sparameters.db_at(item, 3.3e9, 2, 1) for item in networks]
    s21_high = [sparameters.db_at(item, 3.8e9, 2, 1) for item in networks]
    s11_band = [sparameters.worst_db(item, 3.3e9, 3.8e9, 1, 1) for item in networks]
    stability = [sparameters.mu_min(item, 0.1e9, 20e9) for item in networks]

    # Best code and its neighbours
    best = codes.best_code(s21_mid)
    picked = codes.window(best, len(networks))
    figures = [noise_figure(folder, code) for code in picked]
    gate30 = [gate30_worst_db(folder, code) for code in CODES]

    bias = ngspice_data.read_columns(folder / "rf_bias.txt", required=("m1_current",))

    print(f"s21_3p55_db = {codes.worst(s21_mid, picked, 'min'):.3f}")
    print(f"s21_3p3_db = {codes.worst(s21_low, picked, 'min'):.3f}")
    print(f"s21_3p8_db = {codes.worst(s21_high, picked, 'min'):.3f}")
    print(f"nf_3p55_db = {max(figures):.3f}")
    print(f"s11_band_db = {codes.worst(s11_band, picked, 'max'):.3f}")
    print(f"s11_gate30_db = {codes.worst(gate30, picked, 'max'):.3f}")
    print(f"mu_min = {min(stability):.6f}")
    print(f"mu_codes = {len(stability)}")
    print(f"best_code = {best}")
    print(f"m1_current_ma = {bias['m1_current'][0] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"rf_post: {error}")
