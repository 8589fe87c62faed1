# ------------------------------------------------------------------------------
# seeds.py - the model's search over many mismatch seeds
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys
import time

import numpy as np

from crux_model import ModelError
from crux_model.calibration import model_code
from crux_model.ngspice import measures
from crux_model.search import CODES, code_error

SEEDS = 1000
NUMPY_SEED = 20260
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
FIGURES = ["ac_best_code", "comparator_offset_mv", "comparator_polarity", "best_error_mv",
           *(f"held_code{code}_mv" for code in range(CODES)), *(f"transistor_s21_code{code}_db" for code in range(CODES))]


def read_samples(folder):
    """Figures of every mismatch sample that the model bench printed, by corner."""
    folder = pathlib.Path(folder)
    found = {}
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = SAMPLE_FOLDER.match(run.name)
        if not match:
            continue
        log = run / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise ModelError(f"{log}: cannot be read ({error.strerror})") from None
        try:
            figures = measures(text, FIGURES)
        except ModelError as error:
            raise ModelError(f"{log}: {error}") from None
        found.setdefault(match["corner"], []).append(figures)
    if not found:
        raise ModelError(f"no mismatch sample of the model bench under {folder}")
    return found


def draw(samples, seeds=SEEDS, numpy_seed=NUMPY_SEED):
    """Code error and S21 lost for seeds that combine a sample's tank and detector with drawn block offsets.

    Each seed takes the held levels, AC best code and S21 per code of one
    sample at random, and a comparator trip point and best-capacitor error
    from normal distributions with the samples' mean and spread, so offsets
    reach past the few samples that were simulated.
    """
    if len(samples) < 2:
        raise ModelError(f"the spread needs two samples or more, not {len(samples)}")
    polarities = sorted({sample["comparator_polarity"] for sample in samples})
    if len(polarities) != 1 or polarities[0] not in (1, -1):
        raise ModelError(f"the samples disagree on the comparator's polarity or it is not 1 or -1: {polarities}")
    sense = int(polarities[0])

    trip = np.array([sample["comparator_offset_mv"] for sample in samples]) * 1e-3
    best_error = np.array([sample["best_error_mv"] for sample in samples]) * 1e-3
    levels = np.array([[sample[f"held_code{code}_mv"] for code in range(CODES)] for sample in samples]) * 1e-3
    gain = np.array([[sample[f"transistor_s21_code{code}_db"] for code in range(CODES)] for sample in samples])
    best = np.array([int(sample["ac_best_code"]) for sample in samples])

    generator = np.random.default_rng(numpy_seed)
    chosen = generator.integers(0, len(samples), seeds)
    trips = generator.normal(trip.mean(), trip.std(ddof=1), seeds)
    errors = generator.normal(best_error.mean(), best_error.std(ddof=1), seeds)

    rows = []
    for seed in range(seeds):
        sample = chosen[seed]
        found = model_code(levels[sample], trips[seed], errors[seed], sense)
        rows.append({"seed": seed, "sample": int(sample), "trip_mv": trips[seed] * 1e3, "best_error_mv": errors[seed] * 1e3,
                     "code": found, "ac_best_code": int(best[sample]), "code_error_lsb": code_error(found, best[sample]),
                     "s21_lost_db": gain[sample, best[sample]] - gain[sample, found]})
    spread = {"samples": len(samples), "trip_mean_mv": trip.mean() * 1e3, "trip_sigma_mv": trip.std(ddof=1) * 1e3,
              "best_error_mean_mv": best_error.mean() * 1e3, "best_error_sigma_mv": best_error.std(ddof=1) * 1e3}
    return rows, spread


def summary(corner, rows, spread):
    """Lines of the record of one corner."""
    errors = np.array([row["code_error_lsb"] for row in rows])
    lost = np.array([row["s21_lost_db"] for row in rows])
    counts = {value: int(np.sum(errors == value)) for value in range(CODES)}
    missed = int(np.sum(errors > 1))
    lines = [f"{corner}: {len(rows)} seeds over {spread['samples']} samples, comparator trip "
             f"{spread['trip_mean_mv']:.3f} mV mean and {spread['trip_sigma_mv']:.3f} mV sigma, best error "
             f"{spread['best_error_mean_mv']:.3f} mV mean and {spread['best_error_sigma_mv']:.3f} mV sigma",
             "  code error (LSB): " + ", ".join(f"{value}: {count}" for value, count in counts.items() if count),
             f"  more than 1 LSB off: {missed} of {len(rows)} seeds",
             f"  S21 lost against the AC best code: mean {lost.mean():.3f} dB, 99th percentile "
             f"{np.percentile(lost, 99):.3f} dB, worst {lost.max():.3f} dB"]
    return lines


def write_csv(path, rows):
    names = list(rows[0])
    text = [",".join(names)] + [",".join(f"{row[name]:.6g}" if isinstance(row[name], float) else str(row[name])
                                         for name in names) for row in rows]
    path.write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's search over mismatch seeds")
    parser.add_argument("runs", help="the model bench's run folders (spec/model of a signoff sim)")
    parser.add_argument("out", help="folder for the record")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--started", type=float, help="time.time() when the sample runs began, for the wall time")
    args = parser.parse_args(argv)
    started = time.time()

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    lines = []
    for corner, samples in read_samples(args.runs).items():
        rows, spread = draw(samples, args.seeds)
        write_csv(out / f"seeds_{corner}.csv", rows)
        lines += summary(corner, rows, spread)
    wall = time.time() - (args.started or started)
    lines.append(f"Wall time {wall / 60:.1f} minutes, sample runs included." if args.started else
                 f"Wall time of the draws {wall:.1f} s.")
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        sys.exit(f"seeds: {error}")
