#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibration.py - whole-circuit calibration and its AC check
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from crux_measure import MeasurementError, calibration, codes, ngspice_data  # noqa: E402

STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"unable to open|cannot open|could not find", re.I | re.M)


def fail(message):
    print(f"calibration: {message}", file=sys.stderr)
    sys.exit(1)


def local_netlists(folder):
    """Copies of the levels above the leaves, which take their leaves from $SIGNOFF_NETLIST alone."""
    leaves = re.compile(r"(?im)^\.include\s+\S*build/netlist/\S+\n")
    analog = leaves.sub("", (ROOT / "netlist/crux_tune.spice").read_text())
    analog = analog.replace(".include coil.spice", f'.include "{ROOT / "netlist/coil.spice"}"')
    (folder / "crux_tune.spice").write_text(analog)

    # ngspice lowers the case of a path in sim_args, so the logic is linked here
    logic = folder / "cal_search.vvp"
    logic.unlink(missing_ok=True)
    logic.symlink_to(ROOT / "build/logic/cal_search.vvp")
    top = (ROOT / "netlist/crux_tune_top.spice").read_text()
    top = re.sub(r"(?im)^\.include\s+\S*crux_tune\.spice\s*$", '.include "crux_tune.spice"', top)
    (folder / "crux_tune_top.spice").write_text(top)


def gate_probe(body):
    """The transient's probe of M1's gate, renamed where rf_core comes as a flat extracted netlist."""
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    core = re.search(r"(?ims)^\.subckt\s+rf_core\b.*?^\.ends", netlist)
    if not core:
        fail(f"no subcircuit rf_core in {os.environ['SIGNOFF_NETLIST']}")
    if re.search(r"\bx1_g\b", core[0]):
        return body.replace("xrf.x1.g", "xrf.x1_g")
    if not re.search(r"(?im)^x1\s.*\blna_core\s*$", core[0]):
        fail("rf_core is neither flat with the net x1_g nor holds lna_core as x1")
    return body


def simulate(folder, name, body, includes):
    deck = folder / f"{name}.sp"
    lines = [f"* {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{STDCELLS}"', f'.include "{ROOT / "netlist/board.spice"}"']
    lines += [f'.include "{path}"' for path in includes]
    deck.write_text("\n".join(lines) + "\n" + body + "\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode or (found := FAILURE.search(text)):
        fail(f"ngspice failed in {name}: {found[0] if done.returncode == 0 else f'exit code {done.returncode}'}; see {folder / name}.log")
    return text, seconds


def body(name):
    text = (ROOT / "benches" / name).read_text()
    return "\n".join(line for line in text.split("\n")[1:])


def tone(text, dbm):
    """The transient with the tone's available power set, as the peak voltage of its 50 ohm source."""
    volts = math.sqrt(8 * 50 * 10 ** (dbm / 10) / 1e3)
    line = re.compile(r"(?m)^\.param tone_volts = \S+$")
    if not line.search(text):
        fail("the transient deck has no line .param tone_volts")
    return line.sub(f".param tone_volts = {volts:.6g}", text)


def rewrite(text, lines, deck):
    """Each pattern replaced on exactly one line of the deck."""
    for pattern, replacement in lines.items():
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            fail(f"the {deck} deck has {count} lines matching {pattern}, not one")
    return text


def busy(text):
    """The transient with vdd and vss through the package, and the baseband's pulses on them.

    The pulses start half a cycle after each rising clock edge, so they
    straddle the falling edges on which the hold switches open. They take
    the place of the supply step between codes.
    """
    lines = {r"(?m)^\.param supply_step = \S+$": ".param supply_step = 0",
             r"(?m)^rsupply\s+supply_step_node vdd_pin \S+$":
                 "xpackage   supply_step_node vdd_pin vss_pin busy_package phase=9.5n",
             r"(?m)^(xtop\s.*\svdd_pin) 0 (crux_tune_top)$": r"\1 vss_pin \2"}
    return rewrite(text, lines, "transient")


def busy_ac(text):
    """The AC check behind the same package, quiet, so that its best code is the packaged circuit's."""
    lines = {r"(?m)^vsupply\s+vdd_pin 0\s+(\S+)$":
                 "vsupply    ball 0             \\1\nxpackage   ball vdd_pin vss_pin busy_package peak=0",
             r"(?m)^(\+ cmp_clk cmp vdd_pin) 0 (crux_tune)$": r"\1 vss_pin \2"}
    return rewrite(text, lines, "AC")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tone-dbm", type=float, default=-30.0)
    parser.add_argument("--busy", action="store_true", help="supply through the package, with the baseband's pulses")
    options = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    local_netlists(folder)

    # Transient from power-up
    transient = gate_probe(tone(body("calibration_transient.sp"), options.tone_dbm))
    includes = [folder / "crux_tune.spice", folder / "crux_tune_top.spice"]
    if options.busy:
        transient = busy(transient)
        includes.append(ROOT / "benches/busy_supply.spice")
    _, seconds = simulate(folder, "transient", transient, includes)
    wave = ngspice_data.read_columns(folder / "calibration_transient.txt", required=calibration.TRANSIENT_NAMES)
    wave = calibration.uniform(wave)
    search = calibration.transient_figures(wave, vdd)

    # Comparator range above the held levels
    floor = float(np.max(search["held_mv"])) / 1e3
    text = re.sub(r"(?m)^let floor = \S+$", f"let floor = {floor:.4f}", body("comparator_range.sp"))
    text = re.sub(r"(?m)^let supply = \S+$", f"let supply = {vdd:.4f}", text)
    log, _ = simulate(folder, "range", text, [])
    ranges = {name: float(value) for name, value in
              re.findall(r"(?m)^(comparator_cm_max_mv|comparator_headroom_mv) = (\S+)$", log)}
    if len(ranges) != 2:
        fail(f"the comparator range run printed {sorted(ranges)}, not its two figures; see {folder / 'range.log'}")

    # AC over the eight codes
    ac = body("calibration_ac.sp")
    if options.busy:
        ac = busy_ac(ac)
    log, _ = simulate(folder, "ac", ac, [folder / "crux_tune.spice"] + includes[2:])
    rows = {state: [line.split()[1:] for line in log.split("\n") if line.startswith(f"ac_row_{state} ")] for state in (0, 1)}
    gain, drain_off = calibration.ac_rows(rows[0])
    _, drain_on = calibration.ac_rows(rows[1])
    if options.busy:
        # The pulses move the held levels of alternate codes by about 10 mV
        # at tt, so no detector slope is fitted and only the code is judged.
        sweep = {"ac_best_code": codes.best_code(gain)}
    else:
        sweep = calibration.ac_figures(gain, drain_off, drain_on, search["held_mv"])

    held = search.pop("held_mv")
    figures = search | sweep | ranges
    figures["code_error_lsb"] = abs(search["cal_code"] - sweep["ac_best_code"])
    figures["transient_cpu_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for code, value in enumerate(gain):
        print(f"ac_s21_code{code}_db = {20 * np.log10(value):.4f}")
    for code, value in enumerate(held):
        print(f"held_code{code}_mv = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        fail(str(error))
