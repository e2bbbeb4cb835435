"""Ramp script on synthetic records"""

import filecmp
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "scripts/ramp.py"
sys.path.insert(0, str(ROOT / "scripts"))

import ramp  # noqa: E402

LSB = 0.03125
REFLO = 0.3


def ideal_levels():
    return REFLO + LSB * np.arange(1, 32)


def analyse(name):
    vin, codes = ramp.read_record(CASES / name, 256)
    levels = ramp.thresholds(vin, codes)
    missing = ramp.missing_codes(codes)
    return levels, ramp.dnl(levels, LSB, missing), missing


def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                            timeout=60)
    print(result.stdout[-400:], result.stderr, sep="\n")
    return result


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.M)
    assert match, f"{name} was not printed"
    return float(match[1])


def test_cases_match_generator(tmp_path):
    # Regenerate the records and compare them with the committed ones
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True, capture_output=True)
    for made in sorted(tmp_path.glob("*.txt")):
        print(f"comparing {made.name}")
        assert filecmp.cmp(made, CASES / made.name, shallow=False), f"{made.name} differs from its generator"


@pytest.mark.parametrize("name", ["rising_known_dnl.txt", "falling_known_dnl.txt"])
def test_known_dnl(name):
    levels, widths, missing = analyse(name)
    expected_levels = ideal_levels()
    expected_levels[10] = REFLO + 10.5 * LSB
    expected = np.zeros(30)
    expected[9], expected[10] = -0.5, 0.5
    print(f"{name}: dnl of codes 10 and 11 {widths[9]:+.4f} {widths[10]:+.4f}")
    assert levels == pytest.approx(expected_levels, abs=1e-9)
    assert widths == pytest.approx(expected, abs=1e-9)
    assert missing == []


@pytest.mark.parametrize("name, worst_code, worst_dnl, other_code, other_dnl", [
    ("rising_worst_last.txt", 20, -0.625, 5, 0.25),
    ("rising_worst_first.txt", 5, 0.625, 20, -0.25),
])
def test_worst_dnl(name, worst_code, worst_dnl, other_code, other_dnl):
    levels, widths, missing = analyse(name)
    print(f"{name}: dnl of code {worst_code} {widths[worst_code - 1]:+.4f}, code {other_code} "
          f"{widths[other_code - 1]:+.4f}")
    assert widths[worst_code - 1] == pytest.approx(worst_dnl, abs=1e-9)
    assert widths[other_code - 1] == pytest.approx(other_dnl, abs=1e-9)
    assert np.count_nonzero(np.abs(widths) > 1e-9) == 2
    assert ramp.worst(widths) == pytest.approx(abs(worst_dnl), abs=1e-9)
    output = run_script(CASES / name, "--lsb", LSB, "--samples", 256)
    assert output.returncode == 0
    assert figure(output.stdout, "dnl_max_lsb") == pytest.approx(abs(worst_dnl), abs=1e-4)


@pytest.mark.parametrize("name", ["rising_missing_code.txt", "falling_missing_code.txt"])
def test_missing_code(name):
    levels, widths, missing = analyse(name)
    print(f"{name}: missing {missing}, dnl of codes 17 and 18 {widths[16]:+.4f} {widths[17]:+.4f}")
    assert missing == [17]
    assert levels[16] == pytest.approx(REFLO + 17 * LSB, abs=1e-9)
    assert levels[17] == pytest.approx(REFLO + 17 * LSB, abs=1e-9)
    assert levels[18] == pytest.approx(REFLO + 18.5 * LSB, abs=1e-9)
    assert widths[16] == -1.0
    assert widths[17] == pytest.approx(0.5, abs=1e-9)
    output = run_script(CASES / name, "--lsb", LSB, "--samples", 256)
    assert output.returncode == 0
    assert figure(output.stdout, "missing_codes") == 1
    assert figure(output.stdout, "dnl_max_lsb") == pytest.approx(1.0, abs=1e-4)


def test_missing_end_codes():
    # Drop codes 0 and 1, so both edges of code 1 lie below the ramp
    vin, codes = ramp.read_record(CASES / "rising_known_dnl.txt")
    keep = codes >= 2
    levels = ramp.thresholds(vin[keep], codes[keep])
    missing = ramp.missing_codes(codes[keep])
    widths = ramp.dnl(levels, LSB, missing)
    print(f"missing {missing}, dnl of codes 1 and 2 {widths[0]:+.4f} {widths[1]}")
    assert missing == [0, 1]
    assert np.isnan(levels[:2]).all()
    assert widths[0] == -1.0
    assert np.isnan(widths[1])
    assert np.isnan(ramp.worst(widths))


def test_known_dnl_command(tmp_path):
    # Run the command line and read the threshold file back
    written = tmp_path / "thresholds.txt"
    output = run_script(CASES / "falling_known_dnl.txt", "--lsb", LSB, "--samples", 256, "--thresholds", written)
    assert output.returncode == 0
    assert "falling" in output.stdout
    assert figure(output.stdout, "dnl_max_lsb") == pytest.approx(0.5, abs=1e-4)
    assert figure(output.stdout, "missing_codes") == 0
    assert figure(output.stdout, "code_distance") == 1
    assert figure(output.stdout, "backward_steps") == 0
    assert len(re.findall(r"^\w+ = ", output.stdout, re.M)) == 4, "only the four figures may read 'name = number'"
    table = np.loadtxt(written)
    expected = ideal_levels()
    expected[10] = REFLO + 10.5 * LSB
    assert table[:, 0] == pytest.approx(np.arange(1, 32))
    assert table[:, 1] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("rising_truncated.txt", "truncated record, 200 of 256 samples"),
    ("garbled_one_field.txt", "expected 'vin code'"),
    ("garbled_text.txt", "integer code"),
    ("garbled_code_range.txt", "code 32 is outside"),
    ("no_such_record.txt", "no such record"),
])
def test_bad_record_fails(name, message):
    output = run_script(CASES / name, "--lsb", LSB, "--samples", 256)
    assert output.returncode != 0
    assert message in output.stderr
    assert "dnl_max_lsb" not in output.stdout


def test_sparkle_codes_are_seen():
    # Three sparkles leave the DNL at the ramp's resolution, so the code distance must catch them
    vin, codes = ramp.read_record(CASES / "rising_sparkle.txt", 256)
    distance = ramp.code_distance(vin, codes, REFLO, LSB)
    steps = ramp.backward_steps(vin, codes)
    print(f"sparkle: code distance {distance}, backward steps {steps}")
    assert distance == 26
    assert steps == 3
    output = run_script(CASES / "rising_sparkle.txt", "--lsb", LSB, "--reflo", REFLO, "--samples", 256)
    assert output.returncode == 0
    assert figure(output.stdout, "dnl_max_lsb") == pytest.approx(0.125, abs=1e-4)
    assert figure(output.stdout, "code_distance") == 26
    assert figure(output.stdout, "backward_steps") == 3


def test_inverted_record_is_seen():
    output = run_script(CASES / "rising_inverted.txt", "--lsb", LSB, "--reflo", REFLO, "--samples", 256)
    assert output.returncode == 0
    print("inverted: dnl", figure(output.stdout, "dnl_max_lsb"))
    assert figure(output.stdout, "code_distance") == 31
    assert figure(output.stdout, "backward_steps") == 31


@pytest.mark.parametrize("name", ["rising_known_dnl.txt", "falling_known_dnl.txt"])
def test_good_ramp_distance(name):
    # Code 10 is half an LSB wide, so samples just above its top edge read one code high
    vin, codes = ramp.read_record(CASES / name, 256)
    print(f"{name}: code distance {ramp.code_distance(vin, codes, REFLO, LSB)}")
    assert ramp.code_distance(vin, codes, REFLO, LSB) == 1
    assert ramp.backward_steps(vin, codes) == 0


def test_distance_follows_reflo():
    # A ramp read against a bottom reference one LSB off is one code off everywhere
    vin, _ = ramp.read_record(CASES / "rising_worst_first.txt", 256)
    ideal = ramp.ideal_codes(vin, REFLO, LSB)
    assert ramp.code_distance(vin, ideal, REFLO, LSB) == 0
    assert ramp.code_distance(vin, ideal, REFLO + LSB, LSB) == 1


@pytest.mark.parametrize("first, second", [(5, 2), (2, 5)])
def test_distance_takes_the_largest_in_either_order(first, second):
    vin = REFLO + (np.arange(256) + 0.5) * LSB / 8
    codes = ramp.ideal_codes(vin, REFLO, LSB)
    codes[30] = codes[30] + first
    codes[220] = codes[220] - second
    print(f"distances {first} then {second}")
    assert ramp.code_distance(vin, codes, REFLO, LSB) == 5
