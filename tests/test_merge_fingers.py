# ------------------------------------------------------------------------------
# test_merge_fingers.py - fingers of the extracted core merged
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import NetlistError, merge  # noqa: E402

CASE = (ROOT / "tests/cases/fingers.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_fingers_of_one_device_merge_with_their_sides_summed():
    merged = devices(merge(CASE))
    assert sorted(merged) == ["X1", "X4", "X5"]
    words = merged["X1"]
    assert words[1:5] == ["d", "g", "s", "vss"]
    assert "ng=3" in words and "w=7.5u" in words and "l=0.13u" in words
    assert "ad=1.5p" in words and "as=1.2p" in words
    assert "pd=9u" in words and "ps=6u" in words


def test_every_merged_device_keeps_its_full_capacitance():
    merged = devices(merge(CASE))
    for name in ("X1", "X4"):
        assert merged[name].count("pre_layout=1") == 1
        assert "pre_layout=0" not in merged[name]
    lone = devices(merge("X9 d g s vss sg13_lv_pmos ad=0.5p pd=3u as=0.4p ps=2u w=1u l=0.13u\n"))
    assert "pre_layout=1" in lone["X9"]


def test_other_gate_and_other_devices_stay_apart():
    merged = devices(merge(CASE))
    assert "ng=1" in merged["X4"]
    assert merged["X5"][-2:] == ["l=5u", "w=5u"]
    assert "Cw0 d g 1e-15" in merge(CASE)


@pytest.mark.parametrize("line, message", [
    ("X1 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p w=2.5u l=0.13u", "no ps"),
    ("X1 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2.5x l=0.13u", "not a number"),
    ("X1 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2.5u l=0.13u ng=2", "more than one finger"),
    ("X1 d g s vss sg13_lv_nmos ad=0.5p garbage", "not a parameter"),
])
def test_garbled_devices_fail(line, message):
    with pytest.raises(NetlistError, match=message):
        merge(line + "\n" + line.replace("X1", "X2") + "\n")
