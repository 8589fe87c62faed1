#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# signoff_sim.py - signoff sim runs kept whatever their rows say
# ------------------------------------------------------------------------------
# signoff sim exits 1 when a row misses as well as when a run fails, which
# would stop make before the Touchstone and datasheet writers. `run` keeps
# the output and the exit status in a log and fails only when signoff could
# not run. `rows` comes after the writers: it lists the rows that missed and
# fails when a row has no value, since a run that measured nothing is no pass.

import pathlib
import re
import subprocess
import sys

STATUS = re.compile(r"^signoff sim exit (-?\d+)$", re.M)
ROW = re.compile(r"^row (?P<name>\S+), (?P<status>[^:]+):.*$", re.M)


def run(log, arguments):
    """Exit status of signoff sim, whose output is printed and kept in the log."""
    log = pathlib.Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["signoff", "sim", *arguments], stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as error:
            print(f"signoff sim: cannot start ({error.strerror})", file=sys.stderr)
            stream.write("signoff sim exit 127\n")
            return 127
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            stream.write(line)
        status = process.wait()
        stream.write(f"signoff sim exit {status}\n")
    return status


def judged(text):
    """Lines of the rows that missed, and the faults, of one log of signoff sim."""
    found = STATUS.findall(text)
    if not found:
        return [], ["signoff sim did not finish"]
    status = int(found[-1])
    rows = list(ROW.finditer(text))
    missed = [row[0] for row in rows if row["status"].startswith("missed")]
    faults = [f"{row['name']} was not measured" for row in rows if row["status"].startswith("not measured")]
    if status not in (0, 1):
        faults.insert(0, f"signoff sim could not run (exit {status})")
    elif not rows:
        faults.append("signoff sim judged no row")
    elif status == 1 and not missed and not faults:
        faults.append("signoff sim exited 1 with no row missed")
    return missed, faults


def rows(logs):
    """Prints the rows that missed in each log; 1 when a log holds a fault."""
    failed = False
    for log in map(pathlib.Path, logs):
        try:
            missed, faults = judged(log.read_text(errors="replace"))
        except OSError as error:
            missed, faults = [], [f"cannot be read ({error.strerror})"]
        print(f"{log}: " + (f"{len(missed)} row{'s' * (len(missed) > 1)} missed" if missed else "no row missed"))
        for line in missed:
            print(f"  {line}")
        for fault in faults:
            print(f"{log}: {fault}", file=sys.stderr)
        failed |= bool(faults)
    return int(failed)


def main(argv):
    if len(argv) > 2 and argv[0] == "run":
        status = run(argv[1], argv[2:])
        return 0 if status in (0, 1) else status
    if len(argv) > 1 and argv[0] == "rows":
        return rows(argv[1:])
    print("usage: signoff_sim.py run LOG CONFIG BENCH [OPTIONS]\n       signoff_sim.py rows LOG ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
