# ------------------------------------------------------------------------------
# test_logic_bench.py - summary lines of the logic bench
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)


def test_summary_figure_is_read():
    text = "FAIL row full at 5.000 ns: code 3, expected 4\nsearches = 188\nfailures = 12\n"
    assert logic_bench.figure(text, "failures", "tb.log") == 12
    assert logic_bench.figure(text, "searches", "tb.log") == 188


@pytest.mark.parametrize("text", [
    "searches = 188\n",
    "failures = 0\nfailures = 0\n",
    "failures = none\n",
    "failures=0\n",
])
def test_missing_doubled_or_garbled_summary_fails(text):
    with pytest.raises(SystemExit) as stop:
        logic_bench.figure(text, "failures", "tb.log")
    assert stop.value.code == 1


def test_bench_refuses_to_run_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        logic_bench.main()
    assert stop.value.code == 1
