#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py - search logic testbench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/cal_search.sv"
LEVELS = ROOT / "tests/cases/levels.txt"

# testbench top, source, the figure that it must print once
BENCHES = [
    ("cal_search_tb",       ROOT / "tests/logic/cal_search_tb.sv",       "failures"),
    ("cal_search_reset_tb", ROOT / "tests/logic/cal_search_reset_tb.sv", "unknown_outputs"),
]
OWN_FIGURES = ("searches", "longest_search_cycles", "least_hold_gap_ns")


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, log):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode:
        print(text, file=sys.stderr)
        fail(f"{command[0]} exited with code {done.returncode}; see {log}")
    return text


def figure(text, name, log):
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(values) != 1:
        fail(f"{log} prints {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        fail(f"{log} prints {name} as {values[0]!r}")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    for path in [RTL, LEVELS] + [source for _, source, _ in BENCHES]:
        if not path.is_file():
            fail(f"{path} is missing")

    figures = {}
    for top, source, name in BENCHES:
        compiled = folder / f"{top}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(compiled), str(RTL), str(source)],
            folder, folder / f"{top}.compile.log")
        log = folder / f"{top}.log"
        text = run(["vvp", "-n", str(compiled), f"+levels={LEVELS}"], folder, log)

        # Listing of each failure
        for line in text.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(line)

        figures[name] = figure(text, name, log)
        for own in OWN_FIGURES:
            if re.search(rf"(?m)^{own} = ", text):
                figures[own] = figure(text, own, log)

    if figures.get("searches", 0) < 1:
        fail("the testbench ran no search")

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
