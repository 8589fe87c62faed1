# ------------------------------------------------------------------------------
# test_noise_source.py - noise temperature of the rf bench's source
# ------------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest
from scipy.constants import Boltzmann

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = re.compile(r"^(rsource\s+\S+\s+\S+\s+)(\S+)(.*)$", re.M)


def source_line():
    found = SOURCE.search((ROOT / "benches/rf.sp").read_text())
    assert found, "benches/rf.sp has no rsource line"
    return found


def noise_temperature(folder, celsius, found, ohm=50.0):
    """Noise temperature of a source resistor line, set to 50 ohm as the bench's .noise run sets it."""
    resistor = f"{found[1]}{ohm:g}{found[3]}"
    deck = folder / "source.sp"
    deck.write_text("\n".join([
        "* lone noise source", f".temp {celsius}", "vport1 port1 0 dc 0 ac 1", resistor, "rload feed 0 1e12",
        ".control", "set num_threads=1", "noise v(feed) vport1 lin 1 3.55e9 3.55e9", "print onoise_spectrum",
        ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, f"ngspice failed:\n{run.stdout}\n{run.stderr}"
    values = re.findall(r"onoise_spectrum\s*=\s*(\S+)", run.stdout)
    assert len(values) == 1, f"no single onoise_spectrum in the output:\n{run.stdout}"
    return float(values[0]) ** 2 / (4 * Boltzmann * ohm)


@pytest.mark.parametrize("celsius", [-20, 27, 85])
def test_source_is_at_290_kelvin(tmp_path, celsius):
    assert abs(noise_temperature(tmp_path, celsius, source_line()) - 290) < 1


def test_tnom_relative_temp_is_caught(tmp_path):
    # temp=16.85 reads as 317 K in ngspice 45, which the 1 K bound must reject
    wrong = SOURCE.search("rsource port1 feed 1m temp=16.85")
    assert abs(noise_temperature(tmp_path, 27, wrong) - 317) < 1
