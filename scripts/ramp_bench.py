#!/usr/bin/env python3
"""Whole-converter ramp in chunks, then its thresholds and DNL."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import agreement  # noqa: E402
import characterise  # noqa: E402
import model_run  # noqa: E402

PERIOD = 20e-9
CLOCK_START = 5e-9  # first rise of CLK in the bench pins
SAMPLING = 12.1e-9  # fall of trk after the rise of CLK
STEP_AT = 19e-9  # input edge in each period, after the strobe and before the next rise of CLK
REGISTER = 30e-9  # output register edge after the rise of CLK that samples
WARMUP = 2  # conversions before the first sample of a chunk
READ = CLOCK_START + REGISTER + PERIOD / 2  # half a period after the register edge that takes the sample


staircase = characterise.staircase


def chunk_levels(chunk, size, levels):
    """Inputs of one chunk's conversions, WARMUP of them ahead of its first sample."""
    first = chunk * size - WARMUP
    return [levels[max(k, 0)] if k < len(levels) else levels[-1] for k in range(first, first + size + WARMUP)]


def read_times(size):
    return [PERIOD * k + READ for k in range(size + WARMUP)]


def chunk_rows(chunk, size, levels, codes):
    """Record rows of one chunk: each sample's input beside the code read for it."""
    if len(codes) != size + WARMUP:
        raise ValueError(f"chunk {chunk} read {len(codes)} codes, not {size + WARMUP}")
    first = chunk * size
    return [(levels[first + k], codes[WARMUP + k]) for k in range(size)]


def ripple_phase(chunk, size, hertz):
    """Ripple phase in degrees at the chunk's time zero, the absolute time of its first conversion."""
    start = PERIOD * (chunk * size - WARMUP)
    return (360.0 * hertz * start) % 360.0


def chunk_deck(chunk, size, levels, args, corner):
    """One chunk of the ramp, started WARMUP conversions early at its absolute time."""
    samples = chunk_levels(chunk, size, levels)
    phase = ripple_phase(chunk, size, args.ripple_hz)
    reads = " ".join(f"{when:.4e}" for when in read_times(size))
    stop = PERIOD * (size + WARMUP - 1) + READ + 5e-9
    ripple = f".param ripple={args.ripple} ripple_hz={args.ripple_hz} ripple_phase={phase:.3f}"
    return characterise.head(f"Katlix ramp chunk {chunk}", corner) + f"""{ripple}
{characterise.include('benches/include/control.spice')}
Vpd pd_pin 0 0
Rpd pd_pin pd 50
Vrst rst_n 0 PWL(0 0 2n 0 2.2n {{vdd}})
Vin vin_pin 0 PWL(
{staircase(samples)})
Rin vin_pin vin 100
Xcore {characterise.CORE_PORTS}
Xlogic {characterise.LOGIC_PORTS}
.tran 0.1n {stop:.4e} 0 1n
.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd_pin)
run
meas tran supply find v(vdd_pin) at=1n
let half = supply / 2
let code = 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
compose reads values {reads}
let index = 0
repeat {size + WARMUP}
  let when = reads[index]
  meas tran got find code at=$&when
  echo "sample $&index $&got"
  let index = index + 1
end
.endc
.end
"""


def run_chunk(chunk, size, levels, args, corner):
    folder = Path(corner["folder"]) / f"chunk{chunk}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chunk.sp").write_text(chunk_deck(chunk, size, levels, args, corner))
    print(f"ramp: chunk {chunk} started", flush=True)
    done = subprocess.run(["ngspice", "-b", "chunk.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "chunk.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|.*d_cosim failed)", log):
        raise SystemExit(f"ramp: chunk {chunk} failed; see {folder / 'chunk.log'}")
    codes = [int(round(float(value))) for value in re.findall(r"(?m)^sample \d+ (\S+)$", log)]
    try:
        rows = chunk_rows(chunk, size, levels, codes)
    except ValueError as error:
        raise SystemExit(f"ramp: {error}; see {folder / 'chunk.log'}") from None
    print(f"ramp: chunk {chunk} done", flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=256)
    parser.add_argument("--chunks", type=int, default=8)
    parser.add_argument("--ripple", type=float, default=0.0, help="peak-to-peak supply ripple in volts")
    parser.add_argument("--ripple-hz", type=float, default=37e6)
    parser.add_argument("--workers", type=int, default=0, help="parallel chunks (default: all the machine's cores)")
    args = parser.parse_args()
    if args.samples % args.chunks:
        sys.exit("ramp: the samples must split into equal chunks")

    try:
        corner = characterise.corner_from_environment()
    except characterise.CharacteriseError as error:
        sys.exit(f"ramp: {error}")
    high, low = corner["top"], corner["bottom"]

    # Full-scale ramp of 1/8 LSB steps from REFLO
    lsb = (high - low) / 32
    step = (high - low) / args.samples
    levels = [low + step * k for k in range(args.samples)]
    size = args.samples // args.chunks
    workers = args.workers or os.cpu_count() or 1
    print(f"ramp: {args.samples} samples in {args.chunks} chunks, ripple {args.ripple * 1000:g} mV pp", flush=True)
    with ThreadPoolExecutor(min(workers, args.chunks)) as pool:
        parts = list(pool.map(lambda chunk: run_chunk(chunk, size, levels, args, corner), range(args.chunks)))

    record = corner["folder"] / "ramp.txt"
    rows = [row for part in parts for row in part]
    done = read_ramp(record, rows, lsb, low, "thresholds.txt")
    print(f"ramp: record written to {record}", flush=True)
    print(done.stdout, end="")
    if done.returncode or "nan" in done.stdout:
        sys.exit(f"ramp: the record gave no DNL: {done.stderr.strip() or 'a transition lies outside the ramp'}")

    try:
        print(f"threshold_error_lsb = {model_agreement(corner, levels, lsb, args):.4f}")
    except (agreement.AgreementError, characterise.CharacteriseError, model_run.ModelError) as error:
        sys.exit(f"ramp: no model agreement: {error}")


def read_ramp(record, rows, lsb, low, thresholds):
    """Write a ramp record and read its DNL and thresholds with scripts/ramp.py."""
    record.write_text("# vin code\n" + "".join(f"{vin:.6f} {code}\n" for vin, code in rows))
    return subprocess.run([sys.executable, str(ROOT / "scripts/ramp.py"), str(record), "--lsb", f"{lsb:.9g}",
                           "--reflo", f"{low:.9g}", "--samples", str(len(rows)),
                           "--thresholds", str(record.with_name(thresholds))], capture_output=True, text=True)


def model_agreement(corner, levels, lsb, args):
    """The model with this corner's parameters on the same ramp, against the transistors' thresholds."""
    folder = corner["folder"]
    parameters = characterise.characterise(corner, folder / "characterise", with_wake=False)
    path = folder / f"katlix_{corner['name']}.params"
    characterise.write_parameters(parameters, path, "the ramp bench (scripts/ramp_bench.py)")
    stimulus = chunk_levels(0, len(levels), levels)
    (folder / "model_levels.txt").write_text("".join(f"{level:.6f}\n" for level in stimulus))
    text = model_run.simulate(path, "ramp", folder / "model", "ramp", LEVELS=str(folder / "model_levels.txt"),
                              SUPPLY=corner["vdd"], TOP=corner["top"], BOTTOM=corner["bottom"],
                              RIPPLE=args.ripple, RIPPLE_HZ=args.ripple_hz, NOISE=0)
    exact, codes = agreement.read_model_record(text, len(stimulus))
    rows = chunk_rows(0, len(levels), levels, codes)
    done = read_ramp(folder / "model_ramp.txt", rows, lsb, corner["bottom"], "model_thresholds.txt")
    if done.returncode or "nan" in done.stdout:
        raise agreement.AgreementError(f"the model's ramp gave no thresholds: {done.stderr.strip()}")
    transistor = agreement.read_thresholds((folder / "thresholds.txt").read_text(), "thresholds.txt")
    read = agreement.read_thresholds((folder / "model_thresholds.txt").read_text(), "model_thresholds.txt")

    # The model's record must show its own exact thresholds, or the two ramps are not aligned
    if args.ripple == 0:
        slip = agreement.threshold_error_lsb(exact, read, lsb)
        if slip > 1 / 16 + 1e-3:
            raise agreement.AgreementError(f"the model's ramp reads its thresholds {slip:.3f} LSB off")
        print(f"ramp: model thresholds read from its ramp within {slip:.4f} LSB of the exact ones")
        return agreement.threshold_error_lsb(transistor, exact, lsb)
    return agreement.threshold_error_lsb(transistor, read, lsb)


if __name__ == "__main__":
    main()
