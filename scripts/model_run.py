#!/usr/bin/env python3
"""Records of the real-number model in Icarus"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/model/record_tb.sv", ROOT / "model/katlix_model.sv", ROOT / "rtl/katlix_control.sv"]


class ModelError(Exception):
    pass


def simulate(parameters, mode, folder, name, **settings):
    """Compile the record testbench with its settings, run it, and return the record's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    values = {"PARAMETERS": str(Path(parameters).resolve()), "MODE": mode, "RECORD": str(record.resolve())}
    values.update(settings)
    options = []
    for key, value in values.items():
        text = f'"{value}"' if isinstance(value, (str, Path)) else repr(value) if isinstance(value, float) \
            else str(int(value))
        options.append(f"-Precord_tb.{key}={text}")
    binary = folder / f"{name}.vvp"
    print(f"model: {name} compiled", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *options, *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog failed for {name}: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^(FATAL|ERROR)", log) or not record.exists():
        raise ModelError(f"the model run {name} failed; see {folder / (name + '.log')}")
    print(f"model: {name} done", flush=True)
    return record.read_text()
