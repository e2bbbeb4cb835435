"""SNDR script on synthetic sine records"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/sndr.py"

SAMPLES = 4096
TONE_BIN = 401
AMPLITUDE_DBFS = -1.0
BITS = 5


def sine(periods=TONE_BIN, amplitude_dbfs=AMPLITUDE_DBFS, samples=SAMPLES):
    amplitude = 16 * 10 ** (amplitude_dbfs / 20)
    return 16 + amplitude * np.sin(2 * np.pi * periods * np.arange(samples) / samples + 0.3)


def quantise(signal, step=1):
    return np.clip(step * np.floor(signal / step), 0, 31).astype(int)


def write_record(path, codes, samples=SAMPLES, tone_bin=TONE_BIN, lines=None):
    if lines is None:
        lines = [f"{index} {code}" for index, code in enumerate(codes)]
    path.write_text("\n".join([f"# samples {samples} bin {tone_bin}", *lines]) + "\n")
    return path


def run_script(record, tone_bin=TONE_BIN, amplitude_dbfs=AMPLITUDE_DBFS, name="sndr_db"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(record), "--samples", str(SAMPLES), "--bin",
                             str(tone_bin), "--amplitude-dbfs", str(amplitude_dbfs), "--name", name],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr, sep="\n")
    return result


def figure(result, name="sndr_db"):
    assert result.returncode == 0, result.stderr
    match = re.search(rf"^{name} = (\S+)$", result.stdout, re.M)
    assert match, f"{name} was not printed"
    return float(match[1])


def fitted_sndr(codes, periods=TONE_BIN):
    """SNDR from a least-squares sine fit at the known frequency, without a transform."""
    phase = 2 * np.pi * periods * np.arange(len(codes)) / len(codes)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(len(codes))])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ weights
    return 10 * np.log10((weights[0] ** 2 + weights[1] ** 2) / 2 / np.mean(residual ** 2))


def fails(result, reason):
    assert result.returncode != 0, "the script passed a bad record"
    assert re.search(reason, result.stderr), f"the script failed for another reason than {reason!r}"


def test_ideal_quantiser(tmp_path):
    codes = quantise(sine())
    expected = fitted_sndr(codes)
    textbook = 6.02 * BITS + 1.76 + AMPLITUDE_DBFS
    print(f"ideal {BITS}-bit quantiser: fit {expected:.2f} dB, 6.02N + 1.76 at {AMPLITUDE_DBFS} dBFS {textbook:.2f} dB")
    measured = figure(run_script(write_record(tmp_path / "ideal.txt", codes)))
    assert abs(measured - expected) < 0.3
    assert abs(measured - textbook) < 0.5


def test_coarser_quantiser_reads_six_db_lower(tmp_path):
    # Steps of two codes make a 4-bit quantiser, so the noise power grows fourfold
    fine = figure(run_script(write_record(tmp_path / "fine.txt", quantise(sine()))))
    codes = quantise(sine(), step=2)
    coarse = figure(run_script(write_record(tmp_path / "coarse.txt", codes)))
    print(f"5 bits {fine:.2f} dB, 4 bits {coarse:.2f} dB")
    assert abs(coarse - fitted_sndr(codes)) < 0.3
    assert 5.0 < fine - coarse < 7.0


def test_inverted_codes_read_the_same(tmp_path):
    codes = quantise(sine())
    upright = figure(run_script(write_record(tmp_path / "upright.txt", codes)))
    inverted = figure(run_script(write_record(tmp_path / "inverted.txt", 31 - codes)))
    assert abs(upright - inverted) < 0.01


def test_name_is_printed(tmp_path):
    record = write_record(tmp_path / "ideal.txt", quantise(sine()))
    assert figure(run_script(record, name="sndr_nyquist_db"), "sndr_nyquist_db") > 30


@pytest.mark.parametrize("record_dbfs, expected_dbfs", [(AMPLITUDE_DBFS - 6.02, AMPLITUDE_DBFS),
                                                        (AMPLITUDE_DBFS, AMPLITUDE_DBFS - 6.02)])
def test_amplitude_off_by_two_fails(tmp_path, record_dbfs, expected_dbfs):
    record = write_record(tmp_path / "amplitude.txt", quantise(sine(amplitude_dbfs=record_dbfs)))
    fails(run_script(record, amplitude_dbfs=expected_dbfs), "amplitude")


def test_tone_between_bins_fails(tmp_path):
    record = write_record(tmp_path / "between.txt", quantise(sine(periods=TONE_BIN + 0.5)))
    fails(run_script(record), "amplitude|largest bin")


def test_tone_in_another_bin_fails(tmp_path):
    record = write_record(tmp_path / "other.txt", quantise(sine(periods=TONE_BIN + 2)))
    fails(run_script(record), "largest bin is 403")


def test_header_disagreeing_fails(tmp_path):
    codes = quantise(sine())
    fails(run_script(write_record(tmp_path / "bin.txt", codes, tone_bin=403)), "header")
    fails(run_script(write_record(tmp_path / "samples.txt", codes, samples=2048)), "header")


@pytest.mark.parametrize("kept", [SAMPLES - 1, SAMPLES // 2])
def test_truncated_record_fails(tmp_path, kept):
    record = write_record(tmp_path / "truncated.txt", quantise(sine())[:kept])
    fails(run_script(record), f"{kept} samples, expected {SAMPLES}")


def test_long_record_fails(tmp_path):
    record = write_record(tmp_path / "long.txt", quantise(sine(samples=SAMPLES + 1)))
    fails(run_script(record), f"{SAMPLES + 1} samples")


def test_missing_record_fails(tmp_path):
    fails(run_script(tmp_path / "absent.txt"), "no such record")


def garbled_lines(kind):
    lines = [f"{index} {code}" for index, code in enumerate(quantise(sine()))]
    if kind == "text":
        lines[100] = "100 x"
    elif kind == "fraction":
        lines[100] = "100 12.5"
    elif kind == "one field":
        lines[100] = "100"
    elif kind == "range":
        lines[100] = "100 32"
    elif kind == "negative":
        lines[100] = "100 -1"
    elif kind == "swapped":
        lines[100], lines[101] = lines[101], lines[100]
    elif kind == "shifted":
        lines = [f"{index + 1} {line.split()[1]}" for index, line in enumerate(lines)]
    return lines


@pytest.mark.parametrize("kind, reason", [("text", "two integers"), ("fraction", "two integers"),
                                          ("one field", "two integers"), ("range", "outside"),
                                          ("negative", "outside"), ("swapped", "out of order"),
                                          ("shifted", "out of order")])
def test_garbled_record_fails(tmp_path, kind, reason):
    print(f"garbled record: {kind}")
    record = write_record(tmp_path / "garbled.txt", None, lines=garbled_lines(kind))
    fails(run_script(record), reason)


def test_garbled_header_fails(tmp_path):
    record = tmp_path / "header.txt"
    record.write_text("# samples 4096\n" + "".join(f"{index} 16\n" for index in range(SAMPLES)))
    fails(run_script(record), "expected '# samples N bin K'")
