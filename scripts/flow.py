#!/usr/bin/env python3
"""Flow of the control logic"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
FINAL_STA = ROOT / "flow/final_sta.tcl"
MAX_CORES = 2
ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
SLACK = re.compile(r"^corner (\S+) (setup|hold)_slack (\S+)\s*$", re.M)
# Slacks beyond this mean that no path was constrained
LARGEST_SLACK_NS = 1e6


def fail(message):
    sys.exit(f"flow: {message}")


def parse_route_violations(text):
    """Violations left by the last pass of the detailed router."""
    counts = ROUTE_VIOLATIONS.findall(text)
    if not counts:
        fail("the route log holds no count of violations")
    if not counts[-1].isdigit():
        fail(f"unreadable count of route violations: {counts[-1]!r}")
    return int(counts[-1])


def parse_slacks(text, corners):
    """Setup and hold slack in ns of every corner, as {corner: {"setup": ns, "hold": ns}}."""
    slacks = {corner: {} for corner in corners}
    for corner, kind, value in SLACK.findall(text):
        if corner not in slacks:
            fail(f"slack of an unknown corner {corner}")
        if kind in slacks[corner]:
            fail(f"two {kind} slacks at corner {corner}")
        try:
            slack = float(value)
        except ValueError:
            fail(f"unreadable {kind} slack at corner {corner}: {value!r}")
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            fail(f"{kind} slack at corner {corner} is {value}: no constrained path")
        slacks[corner][kind] = slack
    for corner in corners:
        for kind in ("setup", "hold"):
            if kind not in slacks[corner]:
                fail(f"no {kind} slack at corner {corner}")
    return slacks


def worst(slacks):
    """Worst setup and hold slack over the corners, each with its corner."""
    setup = min((values["setup"], corner) for corner, values in slacks.items())
    hold = min((values["hold"], corner) for corner, values in slacks.items())
    return setup, hold


def make_command(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow scripts")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}"]


def flow_variables(command, names):
    """Values of the flow's make variables, as the flow itself sets them."""
    printed = subprocess.run(command + [f"print-{name}" for name in names], capture_output=True, text=True,
                             timeout=120)
    values = {}
    for line in printed.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if printed.returncode != 0 or missing:
        fail(f"the flow's make gives no {', '.join(missing) or 'variables'}:\n{printed.stderr}")
    return values


def run_flow(command, work):
    log = work / "flow.log"
    print(f"flow: {' '.join(command)} (log {log})", flush=True)
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=dict(os.environ, TMPDIR="/tmp"))
        for line in process.stdout:
            output.write(line)
            if line.startswith(("Running ", "Elapsed time")) or "Error" in line:
                print(f"flow: {line.rstrip()}", flush=True)
        status = process.wait()
    if status != 0:
        fail(f"the flow failed with status {status}; see {log}")


def run_final_sta(values, work):
    results = Path(values["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {results / name}")
    env = dict(os.environ, KATLIX_RESULTS=str(results), KATLIX_SDC=str(ROOT / "flow/constraint.sdc"),
               CORNERS=values["CORNERS"], SLOW_LIB_FILES=values["SLOW_LIB_FILES"],
               FAST_LIB_FILES=values["FAST_LIB_FILES"])
    log = work / "final_sta.log"
    print(f"flow: timing of the routed block (log {log})", flush=True)
    done = subprocess.run(["openroad", "-no_init", "-exit", str(FINAL_STA)], capture_output=True, text=True,
                          env=env, timeout=600)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"openroad failed with status {done.returncode}; see {log}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")))
    parser.add_argument("--reuse", action="store_true", help="read the results of an earlier run in --work")
    arguments = parser.parse_args()
    work = arguments.work.resolve()

    # Tools and run folder
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")
    work.mkdir(parents=True, exist_ok=True)
    cores = min(os.cpu_count() or 1, MAX_CORES)
    command = make_command(work, cores)
    values = flow_variables(command, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "LOG_DIR"])

    # Run the flow from a clean folder
    if not arguments.reuse:
        for folder in ("results", "logs", "reports", "objects"):
            shutil.rmtree(work / folder, ignore_errors=True)
        run_flow(command, work)

    # Read the route log and time the routed block
    route_log = Path(values["LOG_DIR"]) / "5_2_route.log"
    if not route_log.is_file():
        fail(f"no route log {route_log}")
    violations = parse_route_violations(route_log.read_text())
    corners = values["CORNERS"].split()
    slacks = parse_slacks(run_final_sta(values, work), corners)
    for corner in corners:
        print(f"flow: corner {corner}: setup slack {slacks[corner]['setup']:.4f} ns, "
              f"hold slack {slacks[corner]['hold']:.4f} ns", flush=True)
    (setup, setup_corner), (hold, hold_corner) = worst(slacks)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", flush=True)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
