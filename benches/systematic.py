#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# systematic.py - systematic errors of the held difference
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such vector|unable to open|cannot open|could not find|unknown model type", re.I | re.M)
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")

# Figures of each deck, and the parts of the budget among them
HOLD = ["held_error_mv", "best_error_mv", "supply_shift_mv", "best_supply_mv", "droop_96_mv", "settle_error_mv"]
BUSY = ["busy_error_mv", "busy_error_code1_mv", "busy_droop_mv"]
BUDGET = ["held_error_mv", "best_error_mv", "best_supply_mv", "droop_96_mv", "settle_error_mv", "busy_error_mv"]


def fail(message):
    print(f"systematic: {message}", file=sys.stderr)
    sys.exit(1)


def deck(name):
    """A bench deck with its cells taken from $SIGNOFF_NETLIST and the models from $SIGNOFF_HEADER."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    body = text.split("\n", 1)[1]
    body = re.sub(r"(?im)^\.include\s+\S*build/netlist/\S+\n", "", body)
    body = re.sub(r"(?im)^\.include\s+busy_supply\.spice\s*$", f'.include "{ROOT / "benches/busy_supply.spice"}"', body)
    if re.search(r"(?im)^\.include\s+(?!\")", body):
        fail(f"benches/{name}.sp includes a file that this runner does not place")
    head = [f"* {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{STDCELLS}"']
    return "\n".join(head) + "\n" + body


def run(folder, name, wanted):
    (folder / f"{name}.sp").write_text(deck(name))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode:
        fail(f"ngspice exited with {done.returncode} in {name}; see {folder / name}.log")
    if found := FAILURE.search(log):
        fail(f"ngspice failed in {name}: {found[0].strip()}; see {folder / name}.log")
    printed = {key: value for key, value in FIGURE.findall(log) if key in wanted}
    if missing := [key for key in wanted if key not in printed]:
        fail(f"{name} printed no {', '.join(missing)}; see {folder / name}.log")
    try:
        return {key: float(printed[key]) for key in wanted}
    except ValueError:
        fail(f"{name} printed a figure that is not a number: {printed}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    figures = run(folder, "det_hold", HOLD) | run(folder, "det_busy", BUSY)
    figures["systematic_mv"] = sum(figures[key] for key in BUDGET)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["systematic_cpu_s"] = usage.ru_utime + usage.ru_stime
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
