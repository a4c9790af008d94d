"""Runs the benches behind the datasheet's curves through signoff sim and draws each curve.

Every run is recorded in build/datasheet/runs.md with its command, date, commit, wall time and
CPU time, and each plot's printed figures go to build/datasheet/curves.log as well as the screen.
"""

import datetime
import os
import resource
import subprocess
import sys
import time

from margin_load_plot import LOADS

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONFIG = "signoff/tough_hold.toml"
OUT = os.path.join(ROOT, "build", "datasheet")
JOBS = "3"
LOADS_ESR = ["--at", "esr=5m"]

# bench, extra arguments, whether missed rows may end the run non-zero
RUNS = [
    # The sweep runs the loop bench's rows at every load, and they miss 50 deg above about 160 nF.
    # The curves are drawn with no load current; the rows with 100 uA drawn or returned have their
    # own loads, which --at replaces here. The mismatch samples of ugf_mismatch are left out, or
    # they would run at every load of the sweep.
    ("loop", ["--at", "cload=" + ",".join(LOADS), *LOADS_ESR, "--at", "iload=0", "--samples", "0"], True),
    ("wake", LOADS_ESR, False),
    ("offset", [], False),
    ("noise", ["--at", "cload=4.7n,100n", *LOADS_ESR], False),
    ("psrr", ["--at", "cload=4.7n,100n", *LOADS_ESR], False),
    ("supply_step", ["--at", "cload=4.7n,100n", *LOADS_ESR], False),
    ("load_step", ["--at", "cload=4.7n,100n", *LOADS_ESR], False),
]

# script, bench whose runs it reads, picture
PLOTS = [
    ("loop_gain_plot.py", "loop", "loop_gain.png"),
    ("margin_load_plot.py", "loop", "margin_load.png"),
    ("wake_corners_plot.py", "wake", "wake_corners.png"),
    ("offset_histogram.py", "offset", "offset_histogram.png"),
    ("noise_plot.py", "noise", "noise.png"),
    ("psrr_plot.py", "psrr", "psrr.png"),
    ("supply_step_plot.py", "supply_step", "supply_step.png"),
    ("load_step_plot.py", "load_step", "load_step.png"),
]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return head + " with uncommitted changes" * bool(dirty.strip())


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def simulate(bench, arguments, may_miss, record):
    command = ["signoff", "sim", CONFIG, bench, *arguments, "-j", JOBS]
    print(f"datasheet_curves: running {' '.join(command)}", flush=True)
    started, wall, cpu = datetime.datetime.now().isoformat(timespec="seconds"), time.monotonic(), cpu_seconds()
    with open(os.path.join(OUT, f"{bench}.log"), "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    wall, cpu = time.monotonic() - wall, cpu_seconds() - cpu
    record.write(f"| `{' '.join(command)}` | {started} | {commit()} | {wall:.0f} s | {cpu:.0f} s | {done.returncode} |\n")
    record.flush()
    print(f"datasheet_curves: {bench} took {wall:.0f} s of wall time and {cpu:.0f} s of CPU, exit {done.returncode}", flush=True)

    # Rows that miss their limit end signoff sim with 1; a run that failed is caught by the plots,
    # which read every run that they need.
    if done.returncode != 0 and not may_miss:
        sys.exit(f"datasheet_curves: signoff sim {bench} failed, see {OUT}/{bench}.log")


def main():
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, "runs.md"), "w") as record:
        record.write("| Command | Started | Commit | Wall | CPU | Exit |\n|---|---|---|---|---|---|\n")
        for bench, arguments, may_miss in RUNS:
            simulate(bench, arguments, may_miss, record)

    # each curve from its bench's runs
    here = os.path.dirname(os.path.abspath(__file__))
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([ROOT, here]))
    with open(os.path.join(OUT, "curves.log"), "w") as log:
        for script, bench, picture in PLOTS:
            spec = os.path.join(ROOT, "build", "signoff", f"tough_hold.sim.{bench}", "spec")
            done = subprocess.run([sys.executable, os.path.join(here, script), spec, os.path.join(here, picture)],
                                  cwd=ROOT, env=environment, capture_output=True, text=True)
            print(done.stdout + done.stderr, end="", flush=True)
            log.write(done.stdout + done.stderr)
            if done.returncode != 0:
                sys.exit(f"datasheet_curves: {script} failed")
    print(f"datasheet_curves: runs recorded in {OUT}/runs.md, figures in {OUT}/curves.log")


if __name__ == "__main__":
    main()
