"""Ramp bench staircase, chunk mapping and ripple phase against known answers"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ramp_bench  # noqa: E402

LSB = 0.03125
REFLO = 0.3
LEVELS = [REFLO + k * LSB / 8 for k in range(256)]


def pwl_points(text):
    numbers = [float(word) for word in text.replace("+", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def ideal_code(vin):
    return int(np.clip(np.floor((vin - REFLO) / LSB), 0, 31))


def sampling_instant(index):
    return ramp_bench.CLOCK_START + ramp_bench.SAMPLING + ramp_bench.PERIOD * index


def test_clock_start_matches_the_bench_pins():
    # The first CLK rise is the PULSE delay of the bench clock
    pins = (ROOT / "benches/include/pins.spice").read_text()
    delay = re.search(r"^Vclk .*PULSE\(\S+ \S+ (\S+)n", pins, re.M)
    print(f"clock: first rise at {delay[1]} ns")
    assert float(delay[1]) * 1e-9 == pytest.approx(ramp_bench.CLOCK_START)


def test_staircase_holds_each_level_at_its_sampling_instant():
    levels = LEVELS[:40]
    times, values = pwl_points(ramp_bench.staircase(levels))
    assert np.all(np.diff(times) > 0), "PWL times must rise"
    for index, level in enumerate(levels):
        # Level k must be settled while the sampler tracks (trk rises 11.9 ns before it falls) and to the strobe
        settled = np.interp([sampling_instant(index) - 11.9e-9 * (index > 0), sampling_instant(index),
                             sampling_instant(index) + 1.5e-9], times, values)
        assert settled == pytest.approx(level, abs=1e-6), f"sample {index}"
    print(f"staircase: {len(levels)} levels held at their sampling instants")


def test_staircase_shifted_by_one_is_rejected():
    # The same check on a staircase one period late must fail
    levels = LEVELS[:40]
    times, values = pwl_points(ramp_bench.staircase(levels))
    late = np.interp([sampling_instant(index) for index in range(1, 40)], times + ramp_bench.PERIOD, values)
    assert not np.allclose(late, levels[1:40])


def test_read_falls_between_register_edges():
    for index, when in enumerate(ramp_bench.read_times(32)):
        edge = ramp_bench.CLOCK_START + ramp_bench.REGISTER + ramp_bench.PERIOD * index
        assert edge + 5e-9 <= when <= edge + ramp_bench.PERIOD - 5e-9, f"read {index}"
        assert when > sampling_instant(index) + ramp_bench.REGISTER - ramp_bench.SAMPLING
    print("reads: each lies between the edge that takes its sample and the next")


@pytest.mark.parametrize("chunks", [8, 4])
def test_chunks_rebuild_the_ramp(chunks):
    # Convert each chunk's inputs with an ideal converter, as a chunk run would
    size = len(LEVELS) // chunks
    record = []
    for chunk in range(chunks):
        inputs = ramp_bench.chunk_levels(chunk, size, LEVELS)
        codes = [ideal_code(vin) for vin in inputs]
        record += ramp_bench.chunk_rows(chunk, size, LEVELS, codes)
    print(f"{chunks} chunks of {size}: {len(record)} rows")
    assert [vin for vin, _ in record] == LEVELS
    assert all(code == ideal_code(vin) for vin, code in record)


def test_chunk_shifted_by_one_sample_is_rejected():
    size = 32
    inputs = ramp_bench.chunk_levels(3, size, LEVELS)
    codes = [ideal_code(vin) for vin in inputs]
    shifted = ramp_bench.chunk_rows(3, size, LEVELS, codes[1:] + codes[-1:])
    wrong = [vin for vin, code in shifted if code != ideal_code(vin)]
    print(f"shifted chunk: {len(wrong)} rows off their ideal code")
    assert wrong


def test_chunk_starts_with_its_warmup():
    inputs = ramp_bench.chunk_levels(2, 32, LEVELS)
    assert len(inputs) == 32 + ramp_bench.WARMUP
    assert inputs[:ramp_bench.WARMUP] == LEVELS[62:64]
    assert inputs[ramp_bench.WARMUP] == LEVELS[64]
    assert ramp_bench.chunk_levels(0, 32, LEVELS)[:ramp_bench.WARMUP] == [LEVELS[0]] * ramp_bench.WARMUP


def test_short_chunk_fails():
    with pytest.raises(ValueError, match="read 33 codes, not 34"):
        ramp_bench.chunk_rows(0, 32, LEVELS, [0] * 33)


@pytest.mark.parametrize("chunk", [0, 1, 5, 7])
def test_ripple_phase_is_absolute(chunk):
    # The ripple at each sampling instant of a chunk equals that of one long run
    size, hertz = 32, 37e6
    phase = np.radians(ramp_bench.ripple_phase(chunk, size, hertz))
    for index in range(size + ramp_bench.WARMUP):
        local = 2 * np.pi * hertz * sampling_instant(index) + phase
        absolute = 2 * np.pi * hertz * sampling_instant(chunk * size - ramp_bench.WARMUP + index)
        assert np.sin(local) == pytest.approx(np.sin(absolute), abs=1e-6)
    late = np.radians(ramp_bench.ripple_phase(chunk + 1, size, hertz))
    assert np.sin(2 * np.pi * hertz * sampling_instant(0) + late) != pytest.approx(
        np.sin(2 * np.pi * hertz * sampling_instant(chunk * size - ramp_bench.WARMUP)), abs=1e-3)
    print(f"chunk {chunk}: ripple phase {np.degrees(phase):.1f} deg")
