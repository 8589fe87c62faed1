#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# curves.py - datasheet curves from the typical-corner runs
# ------------------------------------------------------------------------------
# Run by `make datasheet`, which first runs the rf and calibration benches at
# tt with `signoff sim`. The PNG files in doc/figures are written here and
# committed with this script.

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from crux_measure import MeasurementError, calibration, codes, ngspice_data, noise, sparameters  # noqa: E402
from crux_measure.touchstone import sweep  # noqa: E402

RF_RUN = ROOT / "build/signoff/crux_tune.sim.rf/spec/rf/tt"
CALIBRATION_RUN = ROOT / "build/signoff/crux_tune.sim.calibration/spec/calibration/tt"
FIGURES = ROOT / "doc/figures"
BAND = (3.3, 3.8)


def figure(name, axes_count=1):
    plot, axes = plt.subplots(axes_count, 1, figsize=(6.4, 2.6 * axes_count + 0.6), sharex=True, squeeze=False)
    return plot, axes[:, 0]


def save(plot, name):
    plot.tight_layout()
    plot.savefig(FIGURES / name, dpi=90)
    plt.close(plot)
    print(f"wrote {FIGURES / name}")


def sparameter_curves():
    networks = [sweep(RF_RUN, code) for code in range(8)]
    best = codes.best_code([sparameters.db_at(item, 3.55e9, 2, 1) for item in networks])
    plot, (gain, match) = figure("sparameters", 2)
    for code, network in enumerate(networks):
        keep = (network.f >= 2.5e9) & (network.f <= 4.6e9)
        style = {"linewidth": 2.2 if code == best else 1.0}
        gain.plot(network.f[keep] / 1e9, network.s_db[keep, 1, 0], label=f"code {code}", **style)
        match.plot(network.f[keep] / 1e9, network.s_db[keep, 0, 0], **style)
    for axes in (gain, match):
        axes.axvspan(*BAND, color="0.9")
        axes.grid(True, linewidth=0.4)
    gain.set_ylabel("S21 (dB)")
    match.set_ylabel("S11 (dB)")
    match.set_xlabel("frequency (GHz)")
    gain.legend(ncol=4, fontsize=7)
    gain.set_title(f"Extracted core, tt, every code (code {best} is the AC best code)", fontsize=9)
    save(plot, "sparameters_tt.png")


def noise_curves():
    plot, (axes,) = figure("noise")
    for code in range(8):
        data = ngspice_data.read_columns(RF_RUN / f"rf_noise_{code}.txt", required=("frequency", "inoise_spectrum"))
        axes.plot(data["frequency"] / 1e9, noise.noise_figure_db(data["inoise_spectrum"]), marker=".", label=f"code {code}")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(ncol=4, fontsize=7)
    axes.set_title("Extracted core, tt, .noise with the source at 290 K", fontsize=9)
    save(plot, "noise_figure_tt.png")


def calibration_curves():
    wave = ngspice_data.read_columns(CALIBRATION_RUN / "calibration_transient.txt", required=calibration.TRANSIENT_NAMES)
    microseconds = wave["time"] * 1e6
    code = (wave["code_bit0"] > 0.6) + 2 * (wave["code_bit1"] > 0.6) + 4 * (wave["code_bit2"] > 0.6)
    plot, (levels, controls) = figure("calibration", 2)
    levels.plot(microseconds, wave["level"] * 1e3, linewidth=0.6, label="detector")
    levels.plot(microseconds, wave["present"] * 1e3, linewidth=1.0, label="present")
    levels.plot(microseconds, wave["best"] * 1e3, linewidth=1.0, label="best")
    # The axis holds the whole kickback of each strobe on the holds
    levels.set_ylim(0, 1.05e3 * max(np.max(wave["present"]), np.max(wave["best"])))
    levels.set_ylabel("level (mV)")
    levels.legend(fontsize=7)
    controls.step(microseconds, code, where="post", label="code")
    controls.plot(microseconds, wave["done_out"] / wave["done_out"].max() * 7, linewidth=1.0, label="done")
    controls.set_ylabel("code")
    controls.set_xlabel("time (us)")
    controls.legend(fontsize=7)
    for axes in (levels, controls):
        axes.grid(True, linewidth=0.4)
    levels.set_title("Whole circuit in transient from the supply ramp, tt, -30 dBm at 3.55 GHz", fontsize=9)
    save(plot, "calibration_tt.png")


def main():
    FIGURES.mkdir(parents=True, exist_ok=True)
    for folder in (RF_RUN, CALIBRATION_RUN):
        if not folder.is_dir():
            raise MeasurementError(f"no run in {folder} (make datasheet runs the benches first)")
    sparameter_curves()
    noise_curves()
    calibration_curves()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"curves: {error}")
