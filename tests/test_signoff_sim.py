# ------------------------------------------------------------------------------
# test_signoff_sim.py - signoff sim runs kept whatever their rows say
# ------------------------------------------------------------------------------

import os
import stat

import pytest

from crux_measure.signoff_sim import judged, main, rows

MET    = "row s21_3p55, met on the schematic: 13.563 dB (at least 12) at ss_hot"
MISSED = "row c1_s11_gate30, missed on the schematic: -9.441 dB (at most -10) at ss_hot"
LOST   = "row s21_3p55, not measured: 1 of 5 runs gave no value: at ss_hot, ngspice: timestep too small"


def log_text(*lines, status):
    return "\n".join([*lines, f"signoff sim exit {status}"]) + "\n"


def fake_signoff(folder, monkeypatch, lines, status):
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines) + f"exit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# Judging one log

def test_a_missed_row_is_listed_and_passes():
    missed, faults = judged(log_text(MET, MISSED, status=1))
    assert missed == [MISSED]
    assert faults == []


def test_every_row_met_passes():
    assert judged(log_text(MET, status=0)) == ([], [])


def test_a_row_with_no_value_fails():
    missed, faults = judged(log_text(LOST, MISSED, status=1))
    assert missed == [MISSED]
    assert faults == ["s21_3p55 was not measured"]


@pytest.mark.parametrize("text, fault", [
    (log_text("SIGNOFF ERROR: there is no bench rf", status=2), "could not run (exit 2)"),
    (log_text(status=0), "judged no row"),
    (log_text(MET, status=1), "exited 1 with no row missed"),
    (f"{MET}\n", "did not finish"),
])
def test_a_run_that_judged_nothing_fails(text, fault):
    _, faults = judged(text)
    assert len(faults) == 1 and fault in faults[0]


# Listing the rows of several logs

def test_rows_lists_the_missed_rows(tmp_path, capsys):
    (tmp_path / "rf.log").write_text(log_text(MET, MISSED, status=1))
    (tmp_path / "calibration.log").write_text(log_text(MET, status=0))
    assert rows([tmp_path / "rf.log", tmp_path / "calibration.log"]) == 0
    printed = capsys.readouterr().out
    assert f"  {MISSED}" in printed
    assert "calibration.log: no row missed" in printed


def test_rows_fails_on_any_faulty_log(tmp_path, capsys):
    (tmp_path / "rf.log").write_text(log_text(MET, MISSED, status=1))
    (tmp_path / "calibration.log").write_text(log_text(LOST, status=1))
    assert rows([tmp_path / "rf.log", tmp_path / "calibration.log", tmp_path / "missing.log"]) == 1
    complaints = capsys.readouterr().err
    assert "s21_3p55 was not measured" in complaints
    assert "missing.log: cannot be read" in complaints


# Running signoff sim

@pytest.mark.parametrize("status, exit_code", [(0, 0), (1, 0), (2, 2)])
def test_run_keeps_output_and_status(tmp_path, monkeypatch, capsys, status, exit_code):
    fake_signoff(tmp_path, monkeypatch, [MISSED], status)
    log = tmp_path / "logs/rf.log"
    assert main(["run", str(log), "signoff/crux_tune.toml", "rf", "--corner", "tt"]) == exit_code
    assert MISSED in capsys.readouterr().out
    assert log.read_text() == log_text(MISSED, status=status)


def test_run_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    log = tmp_path / "rf.log"
    assert main(["run", str(log), "signoff/crux_tune.toml", "rf"]) == 127
    assert judged(log.read_text())[1] == ["signoff sim could not run (exit 127)"]


def test_a_call_without_log_is_refused():
    assert main(["rows"]) == 2
