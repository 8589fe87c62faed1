# ------------------------------------------------------------------------------
# test_drawn_rules.py - current-density table of the drawn core
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import drawn_rules  # noqa: E402

CASES = ROOT / "tests/cases"


def read(monkeypatch, name):
    monkeypatch.setattr(drawn_rules, "RULES", CASES / name)
    return drawn_rules.current_density()


def test_clean_table_gives_its_worst_path(monkeypatch):
    paths, worst = read(monkeypatch, "rules_clean.txt")
    assert [name for name, _ in paths] == ["m1_drain_strap/metal3", "drain_topvia1"]
    assert worst == pytest.approx(0.875)


@pytest.mark.parametrize("name", ["rules_wrong_max.txt", "rules_wrong_ratio.txt",
                                  "rules_garbled.txt", "rules_missing.txt"])
def test_table_that_disagrees_with_itself_or_cannot_be_read_fails(monkeypatch, name):
    with pytest.raises(SystemExit) as stop:
        read(monkeypatch, name)
    assert stop.value.code == 1
