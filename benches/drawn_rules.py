#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drawn_rules.py - antenna and current-density rules of the drawn core
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from crux_model import ModelError, ngspice  # noqa: E402

GDS = ROOT / "build/gds/rf_core.gds"
RULES = ROOT / "build/gds/rf_core_rules.txt"
TOP = "rf_core"

# The layout script sizes every DC path for this M1 drain current, the most
# that row r1_m1_current of crux_tune allows.
DESIGN_CURRENT_MA = 7.0

PATH_LINE = re.compile(r"^path (\S+)((?: \w+=\S+)+)$")
MAX_LINE = re.compile(r"^em_ratio_max = (\S+)$")


def fail(message):
    print(f"drawn_rules: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Antenna deck
# ------------------------------------------------------------------------------
# The deck exits 1 on violations as well as on a crash, so the count comes
# from its report, and the exit code must agree with it.

def antenna_violations(folder):
    python = os.environ.get("PYTHON_EXE")
    kit = os.environ.get("PDK_ROOT")
    if not python or not kit:
        fail("PYTHON_EXE and PDK_ROOT must be set")
    deck = pathlib.Path(kit) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not deck.is_file():
        fail(f"{deck} is missing")

    run_dir = folder / "antenna"
    log = folder / "antenna.log"
    command = [python, str(deck), f"--path={GDS}", f"--topcell={TOP}",
               f"--run_dir={run_dir}", "--antenna_only"]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)

    reports = sorted(run_dir.glob("*antenna.lyrdb"))
    if len(reports) != 1:
        fail(f"the antenna deck left {len(reports)} reports in {run_dir}, not one; see {log}")
    try:
        tree = ElementTree.parse(reports[0])
    except ElementTree.ParseError as error:
        fail(f"{reports[0]} can't be read: {error}")
    if tree.getroot().findtext("top-cell") != TOP:
        fail(f"{reports[0]} is not a report on {TOP}")

    items = tree.getroot().findall("./items/item")
    if done.returncode not in (0, 1) or (done.returncode == 0) != (len(items) == 0):
        fail(f"the antenna deck exited with code {done.returncode} and reported "
             f"{len(items)} violations; see {log}")
    return items


# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------

def current_density():
    if not RULES.is_file():
        fail(f"{RULES} is missing; make layout writes it")
    paths = []
    printed_max = None
    for number, line in enumerate(RULES.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = PATH_LINE.match(line)
        if match:
            fields = dict(field.split("=", 1) for field in match.group(2).split())
            try:
                current = float(fields["current_ma"])
                limit = float(fields["limit_ma"])
                ratio = float(fields["ratio"])
            except (KeyError, ValueError):
                fail(f"{RULES}:{number} lacks current_ma, limit_ma or ratio: {line}")
            if limit <= 0 or abs(current / limit - ratio) > 0.005 + 0.005 * ratio:
                fail(f"{RULES}:{number} gives a ratio that its current and limit do not: {line}")
            layer = fields.get("layer")
            paths.append((f"{match.group(1)}/{layer}" if layer else match.group(1), ratio))
            continue
        match = MAX_LINE.match(line)
        if match and printed_max is None:
            printed_max = float(match.group(1))
            continue
        fail(f"{RULES}:{number} can't be read: {line}")

    if not paths or printed_max is None:
        fail(f"{RULES} holds {len(paths)} paths and no em_ratio_max line")
    worst = max(ratio for _, ratio in paths)
    if abs(worst - printed_max) > 0.005:
        fail(f"{RULES} prints em_ratio_max {printed_max} where its paths reach {worst}")
    return paths, worst


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
# Ls and Ld are shorted, which gives M1 a few mV more gate drive than the
# coils' loss would, so the current found bounds the real one.

OPERATING_POINT = """* drawn_rules operating point
.include "{header}"
.include "{netlist}"
vdd        vdd 0              {vdd}
iref       vdd iref           100u
vdrain     vdd drain          0
vsrc       src 0              0
rrfin      rfin 0             1g
vbank0     b0 0               0
vbank1     b1 0               0
vbank2     b2 0               0
xcore      rfin src drain rfout iref b0 b1 b2 vdd 0 rf_core
.control
op
let m1_current_ma = i(vsrc) * 1000
print m1_current_ma
.endc
.end
"""


def m1_current(folder):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            fail(f"{name} is not set")
    deck = folder / "operating_point.sp"
    deck.write_text(OPERATING_POINT.format(header=os.environ["SIGNOFF_HEADER"],
                                           netlist=os.environ["SIGNOFF_NETLIST"],
                                           vdd=os.environ["SIGNOFF_VDD"]))
    log = folder / "operating_point.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode:
        fail(f"ngspice exited with code {done.returncode}; see {log}")
    try:
        if found := ngspice.failures(text):
            fail(f"ngspice failed: {found}; see {log}")
        return ngspice.measures(text, ["m1_current_ma"])["m1_current_ma"]
    except ModelError as error:
        fail(f"{error}; see {log}")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    if not GDS.is_file():
        fail(f"{GDS} is missing; make layout writes it")

    items = antenna_violations(folder)
    paths, worst = current_density()
    current = m1_current(folder)
    if not 0 < current < 100:
        fail(f"M1 draws {current} mA at the operating point")
    scale = max(1.0, current / DESIGN_CURRENT_MA)

    with open(folder / "paths.txt", "w") as table:
        for name, ratio in sorted(paths, key=lambda path: -path[1]):
            table.write(f"{name:32} {ratio * scale:.3f}\n")

    print(f"antenna_violations = {len(items)}")
    print(f"m1_current_ma = {current:.3f}")
    print(f"em_ratio_max = {worst * scale:.3f}")


if __name__ == "__main__":
    main()
