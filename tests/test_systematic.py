# ------------------------------------------------------------------------------
# test_systematic.py - runner of the systematic-error decks
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("systematic", ROOT / "benches/systematic.py")
systematic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(systematic)


@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_decks_take_cells_from_the_netlist(signoff_files):
    for name in ("det_hold", "det_busy"):
        text = systematic.deck(name)
        assert text.startswith(f"* {name}\n")
        assert "build/netlist" not in text
        assert str(signoff_files / "cells.spice") in text
        if name == "det_busy":
            assert str(ROOT / "benches/busy_supply.spice") in text


def test_budget_parts_are_printed_by_the_decks():
    assert set(systematic.BUDGET) <= set(systematic.HOLD) | set(systematic.BUSY)


def test_missing_figure_fails(signoff_files, monkeypatch):
    log = "held_error_mv = 0.1\n"
    monkeypatch.setattr(systematic, "deck", lambda name: "* deck\n.end\n")

    class Done:
        returncode = 0

    def fake_run(argv, cwd, stdout, stderr):
        stdout.write(log)
        return Done()

    monkeypatch.setattr(systematic.subprocess, "run", fake_run)
    with pytest.raises(SystemExit):
        systematic.run(signoff_files, "det_hold", ["held_error_mv", "best_error_mv"])
    assert systematic.run(signoff_files, "det_hold", ["held_error_mv"]) == {"held_error_mv": 0.1}


def test_error_in_log_fails(signoff_files, monkeypatch):
    monkeypatch.setattr(systematic, "deck", lambda name: "* deck\n.end\n")

    class Done:
        returncode = 0

    def fake_run(argv, cwd, stdout, stderr):
        stdout.write("Error: no such vector level\nheld_error_mv = 0.1\n")
        return Done()

    monkeypatch.setattr(systematic.subprocess, "run", fake_run)
    with pytest.raises(SystemExit):
        systematic.run(signoff_files, "det_hold", ["held_error_mv"])
