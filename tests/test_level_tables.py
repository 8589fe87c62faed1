# ------------------------------------------------------------------------------
# test_level_tables.py - level tables of the logic testbench
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from crux_model import ModelError
from crux_model.level_tables import (drain_amplitude, held_level, read_table, rows, table_text,
                                     tank_levels)
from crux_model.search import search, steps

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ROOT / "tests/cases/levels.txt"


def test_lorentzian_amplitude_at_and_beside_the_peak():
    # 2·Q·δ = 0.4 one code from the peak, 0.8 two codes away
    amplitude = drain_amplitude(3.0, lsb=0.04, q=5.0, amplitude=0.2)
    assert amplitude[3] == pytest.approx(0.2, rel=1e-12)
    assert amplitude[2] == pytest.approx(0.2 / np.sqrt(1.16), rel=1e-9)
    assert amplitude[4] == pytest.approx(0.2 / np.sqrt(1.16), rel=1e-9)
    assert amplitude[1] == pytest.approx(0.2 / np.sqrt(1.64), rel=1e-9)


def test_held_level_grows_as_amplitude_to_the_power_1_9():
    assert held_level(0.0) == pytest.approx(0.098)
    assert held_level(0.1, pedestal=0.1, slope=2.0) == pytest.approx(0.1 + 2.0 * 0.1 ** 1.9, rel=1e-12)
    # twice the amplitude, 2^1.9 times the rise
    rise = held_level([0.05, 0.1], pedestal=0.0)
    assert rise[1] / rise[0] == pytest.approx(2 ** 1.9, rel=1e-12)


@pytest.mark.parametrize("peak, code", [(0.0, 0), (2.25, 2), (3.5, 3), (2.5, 3), (6.75, 7)])
def test_tank_without_offset_lands_on_the_nearest_code(peak, code):
    # A peak midway between codes ties them. After four wins the upper code
    # of the tie is held on present and loses, after three on best and wins.
    assert search(tank_levels(peak)) == code


def test_peak_below_and_above_the_bank():
    assert search(tank_levels(-2.0)) == 0
    assert search(tank_levels(9.0)) == 7


def test_committed_table_is_the_generated_one():
    assert LEVELS.read_text() == table_text()


def test_rows_carry_the_code_of_the_search():
    table = read_table(LEVELS)
    assert len(table) == len(rows())
    for name, offset, levels, code in table:
        assert search(levels, offset=offset) == code, name


def test_table_holds_offsets_of_both_signs_ties_and_sweeps():
    table = read_table(LEVELS)
    offsets = [offset for _, offset, _, _ in table]
    assert min(offsets) < 0 < max(offsets)
    assert any(np.any(np.diff(levels) == 0) for _, _, levels, _ in table)
    assert any(np.all(np.diff(levels) > 0) and code == 7 for _, _, levels, code in table)
    assert any(np.all(np.diff(levels) < 0) and code == 0 for _, _, levels, code in table)
    # tie of codes 3 and 4, split by the sign of a 1 mV offset
    codes = {name: code for name, _, _, code in table}
    assert codes["tie_3_4_offset_-1mv"] == 3
    assert codes["tie_3_4_offset_+1mv"] == 4


def test_table_holds_every_code_winning_and_ties_on_both_capacitors():
    table = read_table(LEVELS)
    searched = [steps(levels, offset=offset) for _, offset, levels, _ in table]
    assert any(all(step.win for step in found) for found in searched)
    ties = {(step.capacitor, step.win) for (_, offset, _, _), found in zip(table, searched)
            for step in found[1:] if offset == 0 and step.on_present == step.on_best}
    assert ties == {("best", True), ("present", False)}
    # codes below the best that win on an offset, on either capacitor
    below = set()
    for found in searched:
        best = found[0].held
        for step in found[1:]:
            if step.win:
                if step.held < best:
                    below.add(step.capacitor)
                best = step.held
    assert below == {"present", "best"}


@pytest.mark.parametrize("text", [
    "",
    "# comment only\n",
    "row +0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 3\n",
    "row +0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 three\n",
    "row +0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 8\n",
    "row +0.0 0.1 0.2 0.3 nan 0.5 0.6 0.7 0.8 3\n",
])
def test_garbled_table_is_refused(tmp_path, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_table(path)


@pytest.mark.parametrize("lsb, q", [(0.0, 3.5), (0.2, 3.5), (0.03, 0.0), (0.03, -1.0)])
def test_impossible_tank_is_refused(lsb, q):
    with pytest.raises(ModelError):
        drain_amplitude(3.0, lsb=lsb, q=q)


def test_negative_amplitude_is_refused():
    with pytest.raises(ModelError):
        held_level([-0.1])
