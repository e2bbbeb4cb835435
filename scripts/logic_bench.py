#!/usr/bin/env python3
"""Logic testbench around the model, in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/logic_bench.sv", "model/katlix_model.sv", "rtl/katlix_control.sv"]
DEFAULT_PARAMETERS = "model/katlix_tt.params"
FAILURES = re.compile(r"^failures = (\d+)$", re.M)


def stop(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def follow(stream, lines):
    for line in stream:
        print(line, end="", flush=True)
        lines.append(line)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help=f"model parameter file (default {DEFAULT_PARAMETERS})")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/logic_bench)")
    parser.add_argument("--timeout", type=float, default=600.0, help="seconds for the simulation")
    args = parser.parse_args()

    # Find the tools, the sources and the parameter file
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} not found")
    parameters = Path(args.parameters).resolve() if args.parameters else ROOT / DEFAULT_PARAMETERS
    if not parameters.is_file():
        stop(f"no parameter file {parameters}")
    sources = [ROOT / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            stop(f"no source {source}")
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_bench").resolve()
    out.mkdir(parents=True, exist_ok=True)

    # Compile
    image = out / "logic_bench.vvp"
    image.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", "-s", "logic_bench", "-o", str(image),
                       f'-DLOGIC_BENCH_PARAMETERS="{parameters}"'] + [str(source) for source in sources]
    print(f"logic bench: compiling with parameters {parameters}", flush=True)
    result = subprocess.run(compile_command, cwd=out, capture_output=True, text=True)
    (out / "compile.log").write_text(" ".join(compile_command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        print(result.stdout + result.stderr, file=sys.stderr)
        stop(f"iverilog failed with status {result.returncode}")

    # Run, passing every line on as it comes
    print("logic bench: running vvp", flush=True)
    lines = []
    process = subprocess.Popen(["vvp", "-n", str(image)], cwd=out, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    reader = threading.Thread(target=follow, args=(process.stdout, lines))
    reader.start()
    try:
        status = process.wait(timeout=args.timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        reader.join()
        stop(f"vvp ran past {args.timeout:.0f} s")
    reader.join()
    log = "".join(lines)
    (out / "run.log").write_text(log)

    # A stop before the end leaves no failures line
    if status != 0:
        stop(f"vvp stopped with status {status}")
    if "FATAL" in log:
        stop("the simulation stopped on $fatal")
    counts = FAILURES.findall(log)
    if len(counts) != 1:
        stop(f"expected one 'failures =' line, found {len(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
