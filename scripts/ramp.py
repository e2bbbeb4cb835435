#!/usr/bin/env python3
"""Ramp record to thresholds and DNL"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

CODES = 32
TRANSITIONS = CODES - 1


class RecordError(Exception):
    pass


def read_record(path, samples=None):
    """Input voltages and codes of a ramp record, in record order."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    vin, codes = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: expected 'vin code', got {text!r}")
        try:
            voltage = float(fields[0])
            code = int(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: expected a voltage and an integer code, got {text!r}") from None
        if not math.isfinite(voltage):
            raise RecordError(f"{path}:{number}: input voltage {fields[0]} is not finite")
        if not 0 <= code < CODES:
            raise RecordError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        vin.append(voltage)
        codes.append(code)
    if samples is not None and len(vin) < samples:
        raise RecordError(f"{path}: truncated record, {len(vin)} of {samples} samples")
    if not vin:
        raise RecordError(f"{path}: the record holds no samples")
    return np.array(vin), np.array(codes)


def thresholds(vin, codes):
    """Transitions 1 to 31 in volts, NaN where one lies outside the ramp.

    Transition k lies midway between the two samples that bound the samples
    of codes below k, taken in order of input. For a monotonic record that is
    the midpoint of the two samples around the transition, whichever way the
    ramp runs.
    """
    order = np.argsort(vin, kind="stable")
    vin = np.asarray(vin, dtype=float)[order]
    codes = np.asarray(codes)[order]
    levels = np.full(TRANSITIONS, np.nan)
    for transition in range(1, CODES):
        below = int(np.count_nonzero(codes < transition))
        if 0 < below < len(vin):
            levels[transition - 1] = (vin[below - 1] + vin[below]) / 2
    return levels


def missing_codes(codes):
    """Codes 0 to 31 that never occur."""
    present = set(np.asarray(codes).tolist())
    return [code for code in range(CODES) if code not in present]


def dnl(levels, lsb, missing=()):
    """DNL of codes 1 to 30 in LSB, -1 for a missing code."""
    levels = np.asarray(levels, dtype=float)
    result = np.diff(levels) / lsb - 1
    for code in missing:
        if 1 <= code <= TRANSITIONS - 1:
            result[code - 1] = -1.0
    return result


def ideal_codes(vin, reflo, lsb):
    """Codes that an ideal converter gives for each input."""
    return np.clip(np.floor((np.asarray(vin, dtype=float) - reflo) / lsb), 0, CODES - 1).astype(int)


def code_distance(vin, codes, reflo, lsb):
    """Largest distance in codes of a sample's code from its ideal code."""
    return int(np.abs(np.asarray(codes) - ideal_codes(vin, reflo, lsb)).max())


def backward_steps(vin, codes):
    """Steps against the ramp's direction, taken in order of input."""
    order = np.argsort(vin, kind="stable")
    return int(np.count_nonzero(np.diff(np.asarray(codes)[order]) < 0))


def worst(values):
    """Largest magnitude, NaN if any value is unknown."""
    values = np.abs(np.asarray(values, dtype=float))
    return float("nan") if np.isnan(values).any() else float(values.max())


def write_thresholds(path, levels, record):
    lines = [f"# Code-transition thresholds written by scripts/ramp.py from {record}", "# transition threshold_v"]
    lines += [f"{transition} {level:.6f}" for transition, level in enumerate(levels, 1)]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="text file of 'vin code' lines")
    parser.add_argument("--lsb", type=float, default=0.03125, help="LSB in volts")
    parser.add_argument("--reflo", type=float, default=0.3, help="bottom reference in volts")
    parser.add_argument("--samples", type=int, default=256, help="samples the record must hold")
    parser.add_argument("--thresholds", metavar="FILE", help="write the thresholds to FILE")
    args = parser.parse_args()
    if args.lsb <= 0:
        sys.exit("ramp: --lsb must be positive")

    # Read and check the record
    print(f"ramp: reading {args.record}", flush=True)
    try:
        vin, codes = read_record(args.record, args.samples)
    except RecordError as error:
        sys.exit(f"ramp: {error}")
    direction = "rising" if vin[-1] >= vin[0] else "falling"
    print(f"ramp: {len(vin)} samples, {direction} from {vin[0]:.4f} V to {vin[-1]:.4f} V", flush=True)

    # Find the transitions and the code widths
    levels = thresholds(vin, codes)
    missing = missing_codes(codes)
    widths = dnl(levels, args.lsb, missing)
    outside = [transition for transition, level in enumerate(levels, 1) if np.isnan(level)]
    if outside:
        print(f"ramp: transitions outside the ramp: {' '.join(map(str, outside))}")
    print(f"ramp: missing codes: {' '.join(map(str, missing)) or 'none'}")

    # Print each code with its lower threshold
    counts = np.bincount(codes, minlength=CODES)
    print(f"{'code':>4} {'samples':>7} {'threshold_v':>11} {'dnl_lsb':>7}")
    for code in range(CODES):
        level = f"{levels[code - 1]:11.6f}" if code > 0 else f"{'-':>11}"
        width = f"{round(widths[code - 1], 6) + 0.0:7.3f}" if 0 < code < TRANSITIONS else f"{'-':>7}"
        print(f"{code:>4} {counts[code]:>7} {level} {width}")

    # Write the thresholds for the model comparison
    if args.thresholds:
        write_thresholds(args.thresholds, levels, args.record)
        print(f"ramp: thresholds written to {args.thresholds}")

    print(f"dnl_max_lsb = {worst(widths):.4f}")
    print(f"missing_codes = {len(missing)}")
    print(f"code_distance = {code_distance(vin, codes, args.reflo, args.lsb)}")
    print(f"backward_steps = {backward_steps(vin, codes)}")


if __name__ == "__main__":
    main()
