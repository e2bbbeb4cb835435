#!/usr/bin/env python3
"""Code-transition thresholds of the model against the transistors"""

import math
import re

TRANSITIONS = 31


class AgreementError(Exception):
    pass


def read_thresholds(text, source):
    """Thresholds 1 to 31 from 'transition threshold_v' lines."""
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            transition, level = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise AgreementError(f"{source}:{number}: expected 'transition threshold_v', got {line!r}") from None
        if len(fields) != 2 or not 1 <= transition <= TRANSITIONS or transition in levels:
            raise AgreementError(f"{source}:{number}: unexpected line {line!r}")
        levels[transition] = level
    if sorted(levels) != list(range(1, TRANSITIONS + 1)):
        raise AgreementError(f"{source}: {len(levels)} of {TRANSITIONS} thresholds")
    return [levels[k] for k in range(1, TRANSITIONS + 1)]


def read_model_record(text, count):
    """Exact thresholds and the codes of a ramp record from the model's record testbench."""
    exact = dict((int(k), float(v)) for k, v in re.findall(r"(?m)^threshold (\d+) (\S+)$", text))
    samples = dict((int(k), int(v)) for k, v in re.findall(r"(?m)^sample (\d+) (\d+)$", text))
    if sorted(exact) != list(range(1, TRANSITIONS + 1)):
        raise AgreementError(f"the model record holds {len(exact)} of {TRANSITIONS} thresholds")
    if sorted(samples) != list(range(count)):
        raise AgreementError(f"the model record holds {len(samples)} of {count} samples")
    return [exact[k] for k in range(1, TRANSITIONS + 1)], [samples[k] for k in range(count)]


def threshold_error_lsb(transistor, model, lsb):
    """Largest difference between two sets of thresholds, in LSB."""
    if len(transistor) != TRANSITIONS or len(model) != TRANSITIONS:
        raise AgreementError(f"expected {TRANSITIONS} thresholds in each set")
    differences = [model_level - level for level, model_level in zip(transistor, model)]
    if not all(math.isfinite(value) for value in differences):
        raise AgreementError("a threshold is unknown")
    return max(abs(value) for value in differences) / lsb
