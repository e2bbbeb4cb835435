#!/usr/bin/env python3
"""SNDR of a coherent sine record"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

CODES = 32
FULL_SCALE_AMPLITUDE = CODES / 2
# A converter that clips the tone still gets a figure, and a factor of 2 (6 dB) still fails
AMPLITUDE_TOLERANCE_DB = 2.0

RECORD_HELP = ("text file whose first line is '# samples N bin K' (K sine periods in N samples) "
               "and whose other lines are 'index code', index 0 to N-1 in order and code 0 to 31")


class RecordError(Exception):
    pass


def read_record(path, samples, tone_bin):
    """Codes of a record in index order, after checking its header against the arguments."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()

    # Check the header against the arguments
    header = lines[0].split() if lines else []
    if len(header) != 5 or header[:2] != ["#", "samples"] or header[3] != "bin":
        raise RecordError(f"{path}:1: expected '# samples N bin K', got {lines[0] if lines else ''!r}")
    try:
        header_samples, header_bin = int(header[2]), int(header[4])
    except ValueError:
        raise RecordError(f"{path}:1: N and K must be integers, got {lines[0]!r}") from None
    if (header_samples, header_bin) != (samples, tone_bin):
        raise RecordError(f"{path}: header says {header_samples} samples in bin {header_bin}, "
                          f"expected {samples} in bin {tone_bin}")

    # Parse every sample line, in order
    codes = []
    for number, line in enumerate(lines[1:], 2):
        try:
            index, code = map(int, line.split())
        except ValueError:
            raise RecordError(f"{path}:{number}: expected 'index code' as two integers, got {line!r}") from None
        if index != len(codes):
            raise RecordError(f"{path}:{number}: index {index} out of order, expected {len(codes)}")
        if not 0 <= code < CODES:
            raise RecordError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        codes.append(code)
    if len(codes) != samples:
        raise RecordError(f"{path}: {len(codes)} samples, expected {samples}")
    return np.array(codes, dtype=float)


def measure(codes, tone_bin):
    """SNDR in dB and tone amplitude in codes, from the unwindowed spectrum without DC."""
    # Take the tone's bin as signal and every other bin but DC as noise and distortion
    spectrum = np.fft.rfft(codes - codes.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    largest = int(np.argmax(power))
    if largest != tone_bin:
        raise RecordError(f"the largest bin is {largest}, not the tone's bin {tone_bin}")
    signal = power[tone_bin]
    noise = power.sum() - signal
    # The Nyquist bin is real and counts once; every other bin stands for two
    if len(codes) % 2 == 0:
        noise -= power[-1] / 2
    if noise <= 0:
        raise RecordError("the record holds no noise or distortion to measure")
    amplitude = 2 * math.sqrt(signal) / len(codes)
    return 10 * math.log10(signal / noise), amplitude


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help=RECORD_HELP)
    parser.add_argument("--samples", type=int, default=4096, help="samples N that the record must hold")
    parser.add_argument("--bin", type=int, required=True, help="sine periods K in the record, coprime with N")
    parser.add_argument("--amplitude-dbfs", type=float, required=True,
                        help="expected tone amplitude against 32 codes peak to peak")
    parser.add_argument("--name", default="sndr_db", help="name under which the figure is printed")
    args = parser.parse_args()

    try:
        if not 0 < args.bin < args.samples / 2 or math.gcd(args.bin, args.samples) != 1:
            raise RecordError(f"bin {args.bin} must lie below N/2 and be coprime with {args.samples}")
        print(f"reading {args.record}")
        codes = read_record(args.record, args.samples, args.bin)
        sndr, amplitude = measure(codes, args.bin)
        expected = FULL_SCALE_AMPLITUDE * 10 ** (args.amplitude_dbfs / 20)
        error_db = 20 * math.log10(amplitude / expected)
        print(f"tone amplitude {amplitude:.3f} codes, expected {expected:.3f} ({error_db:+.2f} dB)")
        if abs(error_db) > AMPLITUDE_TOLERANCE_DB:
            raise RecordError(f"tone amplitude is {error_db:+.2f} dB off {args.amplitude_dbfs} dBFS")
    except RecordError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
