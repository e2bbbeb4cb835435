#!/usr/bin/env python3
"""Reset test of the control logic"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^unknown_outputs = (\d+)\s*$")
CHECKS = re.compile(r"^reset_tb: (\d+) checks of six outputs\s*$")


def fail(message):
    sys.exit(f"reset_test: {message}")


def parse(text):
    """Return the unknown output count that the testbench printed; exit if it is missing or garbled."""
    figures = [int(match.group(1)) for line in text.splitlines() if (match := FIGURE.match(line))]
    checks = [int(match.group(1)) for line in text.splitlines() if (match := CHECKS.match(line))]
    if len(figures) != 1:
        fail(f"expected one line 'unknown_outputs = N', found {len(figures)}")
    if len(checks) != 1 or checks[0] == 0:
        fail("the testbench reported no checks")
    return figures[0]


def run(rtl, bench, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")
    for source in (rtl, bench):
        if not source.is_file():
            fail(f"no file {source}")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    if image.exists():
        image.unlink()

    # Compile the testbench around the RTL
    print(f"reset_test: compiling {bench} with {rtl}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                               str(bench), str(rtl)], capture_output=True, text=True, timeout=300)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        fail(f"iverilog failed with status {compiled.returncode}")

    # Simulate and read the count
    print("reset_test: simulating", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work, timeout=300)
    sys.stdout.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        fail(f"vvp failed with status {simulated.returncode}")
    return parse(simulated.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl/katlix_control.sv")
    parser.add_argument("--bench", type=Path, default=ROOT / "benches/logic/reset_tb.sv")
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/reset")))
    arguments = parser.parse_args()
    unknown = run(arguments.rtl, arguments.bench, arguments.work)
    print(f"reset_test: {unknown} unknown output bits", flush=True)


if __name__ == "__main__":
    main()
