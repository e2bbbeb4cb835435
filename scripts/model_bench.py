#!/usr/bin/env python3
"""Model parameters from block runs, then the model's SNDR and wake-up"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import characterise  # noqa: E402
import model_run  # noqa: E402

SAMPLES = 4096
TONES = {"sndr_db": 401, "sndr_nyquist_db": 2039}  # 4.90 MHz and 24.89 MHz, both prime bins
AMPLITUDE_DBFS = -1.0
SEED = 7


def sndr(record, bin_number, name):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/sndr.py"), str(record), "--samples", str(SAMPLES),
                           "--bin", str(bin_number), "--amplitude-dbfs", str(AMPLITUDE_DBFS), "--name", name],
                          capture_output=True, text=True)
    found = re.search(rf"(?m)^{name} = (\S+)$", done.stdout)
    if done.returncode or not found:
        raise model_run.ModelError(f"no SNDR from {record}: {done.stderr.strip() or done.stdout.strip()}")
    return float(found[1])


def main():
    try:
        corner = characterise.corner_from_environment()
        folder = corner["folder"]
        parameters = characterise.characterise(corner, folder / "characterise")
        path = folder / f"katlix_{corner['name']}.params"
        characterise.write_parameters(parameters, path, "the model bench (scripts/model_bench.py)")
        print(f"model: parameters written to {path}", flush=True)

        # Full-scale sines at -1 dBFS with the noise estimate
        span = corner["top"] - corner["bottom"]
        amplitude = span / 2 * 10 ** (AMPLITUDE_DBFS / 20)
        results = {}
        for name, bin_number in TONES.items():
            model_run.simulate(path, "sine", folder / "model", name, SAMPLES=SAMPLES, TONE_BIN=bin_number,
                               AMPLITUDE=amplitude, SUPPLY=corner["vdd"], TOP=corner["top"],
                               BOTTOM=corner["bottom"], SEED=SEED, NOISE=1)
            results[name] = sndr(folder / "model" / f"{name}.txt", bin_number, name)

        # Wake-up of the model against the transistors
        text = model_run.simulate(path, "wake", folder / "model", "wake", SUPPLY=corner["vdd"],
                                  TOP=corner["top"], BOTTOM=corner["bottom"], NOISE=0)
        found = re.search(r"(?m)^valid_delay_ns (\S+)$", text)
        if not found:
            raise model_run.ModelError("the model's wake run gave no valid delay")
    except (characterise.CharacteriseError, model_run.ModelError) as error:
        sys.exit(f"model: {error}")

    step = dict(parameters["vddc_step"])
    middle = min(step, key=lambda level: abs(level - (corner["top"] + corner["bottom"]) / 2))
    offsets = [value for _, value in parameters["offset"]]
    held = [value for _, value in parameters["held"]]
    print(f"sndr_db = {results['sndr_db']:.2f}")
    print(f"sndr_nyquist_db = {results['sndr_nyquist_db']:.2f}")
    print(f"sensitivity = {parameters['sensitivity']:.4f}")
    print(f"vddc_step_mv = {1000 * step[middle]:.3f}")
    print(f"offset_range_mv = {1000 * (max(offsets) - min(offsets)):.3f}")
    print(f"held_error_max_mv = {1000 * max(map(abs, held)):.3f}")
    print(f"wake_valid_ns = {parameters['wake_valid_ns']:.2f}")
    print(f"model_valid_ns = {float(found[1]):.2f}")


if __name__ == "__main__":
    main()
