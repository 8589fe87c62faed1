# ------------------------------------------------------------------------------
# test_model_seeds.py - the search over drawn mismatch seeds
# ------------------------------------------------------------------------------

import pytest

from crux_model import ModelError
from crux_model.seeds import FIGURES, draw, read_samples, summary

PEAK_AT_3 = [200.0, 212.0, 221.0, 226.0, 223.0, 214.0, 204.0, 196.0]
GAIN_AT_3 = [14.6, 15.4, 16.0, 16.2, 15.9, 15.3, 14.5, 13.6]


def sample(trip_mv, best_error_mv=0.0, levels=PEAK_AT_3, gain=GAIN_AT_3, best=3, polarity=1):
    figures = {"ac_best_code": best, "comparator_offset_mv": trip_mv, "comparator_polarity": polarity,
               "best_error_mv": best_error_mv}
    figures |= {f"held_code{code}_mv": value for code, value in enumerate(levels)}
    figures |= {f"transistor_s21_code{code}_db": value for code, value in enumerate(gain)}
    return figures


def test_small_offsets_keep_the_peak():
    rows, spread = draw([sample(0.1), sample(-0.1)], seeds=200)
    assert all(row["code_error_lsb"] == 0 and row["s21_lost_db"] == 0 for row in rows)
    assert spread["trip_sigma_mv"] == pytest.approx(0.1414, rel=1e-3)


@pytest.mark.parametrize("trip_mv, code, lost", [(-4.0, 4, 0.3), (-10.0, 2, 0.2)])
def test_a_large_offset_of_either_sign_moves_every_seed(trip_mv, code, lost):
    rows, _ = draw([sample(trip_mv), sample(trip_mv + 1e-6)], seeds=50)
    assert {row["code"] for row in rows} == {code}
    assert all(row["code_error_lsb"] == 1 for row in rows)
    assert all(row["s21_lost_db"] == pytest.approx(lost) for row in rows)


def test_each_seed_keeps_its_own_samples_best_code():
    shifted = sample(0.0, levels=PEAK_AT_3[1:] + [190.0], gain=GAIN_AT_3[1:] + [12.5], best=2)
    rows, _ = draw([sample(0.0), shifted, sample(1e-6)], seeds=300)
    assert {(row["sample"] == 1, row["code"], row["ac_best_code"]) for row in rows} == {(False, 3, 3), (True, 2, 2)}


def test_disagreeing_polarity_or_one_sample_is_refused():
    with pytest.raises(ModelError):
        draw([sample(0.0), sample(0.0, polarity=-1)])
    with pytest.raises(ModelError):
        draw([sample(0.0)])


def test_summary_counts_misses():
    rows, spread = draw([sample(-4.0), sample(-4.0 + 1e-6)], seeds=20)
    text = "\n".join(summary("tt", rows, spread))
    assert "more than 1 LSB off: 0 of 20 seeds" in text
    assert "1: 20" in text


def write_run(folder, name, figures, drop=None):
    run = folder / name
    run.mkdir(parents=True)
    (run / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items() if key != drop))


def test_sample_logs_are_read_by_corner(tmp_path):
    write_run(tmp_path, "tt", sample(9.0))
    write_run(tmp_path, "tt_sample_1", sample(0.5))
    write_run(tmp_path, "tt_sample_2", sample(-0.5))
    write_run(tmp_path, "ss_hot_sample_1", sample(1.5))
    found = read_samples(tmp_path)
    assert sorted(found) == ["ss_hot", "tt"]
    assert sorted(item["comparator_offset_mv"] for item in found["tt"]) == [-0.5, 0.5]


@pytest.mark.parametrize("drop", FIGURES[:3])
def test_a_sample_log_missing_a_figure_is_refused(tmp_path, drop):
    write_run(tmp_path, "tt_sample_1", sample(0.5), drop=drop)
    with pytest.raises(ModelError):
        read_samples(tmp_path)


def test_no_samples_or_garbled_log_is_refused(tmp_path):
    with pytest.raises(ModelError):
        read_samples(tmp_path)
    write_run(tmp_path, "tt_sample_1", sample(0.5) | {"best_error_mv": "0.1.2"})
    with pytest.raises(ModelError):
        read_samples(tmp_path)
