#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# touchstone.py - S-parameters after calibration as Touchstone files
# ------------------------------------------------------------------------------
# Reads the per-code sweeps that the rf bench left for each corner under
# build/signoff/crux_tune.sim.rf and writes the AC best code's two-port.

import pathlib
import sys

from crux_measure import MeasurementError, codes, ngspice_data, sparameters

WAVES = ("s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im")


def sweep(folder, code):
    data = ngspice_data.read_columns(folder / f"rf_sp_{code}.txt", required=("frequency", *WAVES))
    wave = {name: data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in ("s11", "s21", "s12", "s22")}
    return sparameters.two_port(data["frequency"], wave["s11"], wave["s21"], wave["s12"], wave["s22"])


def calibrated(folder):
    """The two-port at the code that maximises S21 at 3.55 GHz, and that code."""
    networks = [sweep(folder, code) for code in range(8)]
    best = codes.best_code([sparameters.db_at(item, 3.55e9, 2, 1) for item in networks])
    return networks[best], best


def write(network, path, comment):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.comments = comment
    network.write_touchstone(str(path.with_suffix("")), form="ri", skrf_comment=False)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")


def main(runs, target):
    runs, target = pathlib.Path(runs), pathlib.Path(target)
    corners = sorted(item.name for item in runs.iterdir() if (item / "rf_sp_0.txt").exists()) if runs.is_dir() else []
    if not corners:
        raise MeasurementError(f"no rf run with per-code sweeps under {runs}")
    for corner in corners:
        network, best = calibrated(runs / corner)
        network.name = f"crux_tune_{corner}"
        write(network, target / f"crux_tune_{corner}.s2p",
              f"crux_tune at corner {corner}, code {best} (AC best code at 3.55 GHz), extracted core, "
              f"written by touchstone.py from the rf bench")
        print(f"{target / f'crux_tune_{corner}.s2p'}: code {best}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (MeasurementError, TypeError) as error:
        sys.exit(f"touchstone: {error}")
