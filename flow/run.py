#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py - cal_search through the stock OpenROAD flow
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

FLOW_DIR = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(FLOW_DIR.parent / "python"))

from crux_measure import MeasurementError  # noqa: E402
from crux_measure.flow_report import corner_slacks, design_size, route_violations, total_power_w  # noqa: E402

THREADS      = 1
CORNERS      = ("slow", "fast")
POWER_CORNER = "slow"


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None


def flow_variables(make, names):
    """Values that the flow's Makefile gives to some of its variables."""
    result = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    if result.returncode:
        raise MeasurementError(f"the flow's Makefile cannot be read:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise MeasurementError(f"the flow sets no {', '.join(missing)}")
    return values


def main(argv):
    if len(argv) > 1:
        folder = pathlib.Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        raise MeasurementError("give a run folder or set SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise MeasurementError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    # Run folder
    # The flow skips steps whose results are newer than their inputs, so an
    # old tree is removed to time and report a whole run.
    work = folder.resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make = ["make", "-f", str(pathlib.Path(flow_home, "Makefile")),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    variables = flow_variables(make, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "LOG_DIR", "REPORTS_DIR", "RESULTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])
    reports = pathlib.Path(variables["REPORTS_DIR"])
    results = pathlib.Path(variables["RESULTS_DIR"])

    # Flow
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(make + ["finish"], cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if status:
        raise MeasurementError(f"the flow stopped with status {status}, see {work / 'flow.log'}")

    # Routed timing, one corner loaded at a time
    slacks = {}
    for corner in CORNERS:
        report = reports / f"6_sta_{corner}.rpt"
        environment = dict(os.environ,
                           CORNER=corner,
                           LIB_FILES=variables[f"{corner.upper()}_LIB_FILES"],
                           ODB=str(results / "6_final.odb"),
                           SDC=str(FLOW_DIR / "constraint.sdc"),
                           SPEF=str(results / "6_final.spef"),
                           REPORT=str(report))
        with open(logs / f"6_sta_{corner}.log", "w") as log:
            status = subprocess.run(["openroad", "-no_init", "-exit", "-threads", str(THREADS),
                                     str(FLOW_DIR / "sta.tcl")],
                                    cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
        if status:
            raise MeasurementError(f"timing at {corner} stopped with status {status}, see {logs}")
        slacks[corner] = corner_slacks(read(report), corner)

    # Other reports
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    power = total_power_w(read(reports / "6_finish.rpt"), POWER_CORNER)
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{logs / '6_report.json'}: {error}") from None
    area, cells = design_size(metrics)

    # Figures
    # The power is the flow's estimate at the slow corner (1.08 V, 125 C)
    # with its default switching activity.
    figures = {
        "route_violations":    violations,
        "setup_slack_slow_ns": slacks["slow"][0],
        "hold_slack_slow_ns":  slacks["slow"][1],
        "setup_slack_fast_ns": slacks["fast"][0],
        "hold_slack_fast_ns":  slacks["fast"][1],
        "logic_power_uw":      power * 1e6,
        "core_area_um2":       area,
        "cell_count":          cells,
        "flow_seconds":        seconds,
        "flow_cpu_seconds":    cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
