"""Control logic in ngspice through d_cosim"""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/cosim_check.sp"
RUN = ROOT / "build/cosim_check"

# Match the count and the clock of the deck
WAKE_CYCLES = 2
PERIOD = 20e-9
FIRST_EDGE = 10.05e-9
PATH_DELAY = 0.2e-9

# Expect these codes in the sample slots of the deck
SLOTS = [
    (0, "all comparators low"),
    (31, "all comparators high"),
    (21, "code 21"),
    (10, "code 10"),
    (1, "therm[0] alone, the bit below reads high"),
    (16, "code 16"),
    (15, "code 15"),
    (20, "bubble at therm[10] inside the ones"),
    (12, "stray one at therm[25]"),
    (11, "bubble at the top one, therm[11]"),
    (30, "therm[29] low under therm[30], the bit above reads low"),
    (0, "stray one at therm[25] over code 0"),
    (21, "code 21 before power-down"),
    (0, "power-down clears the register"),
    (0, "power-down holds the register through a clock edge"),
    (21, "first edge after power-down"),
]


@pytest.fixture(scope="module")
def figures():
    # Build the library, then run the deck from the project root
    print("\nbuilding the d_cosim library")
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True)
    print(f"running {DECK.name}")
    RUN.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (RUN / "run.log").write_text(log)
    assert result.returncode == 0, f"ngspice failed, see {RUN / 'run.log'}"
    assert "d_cosim failed" not in log and "Cannot open" not in log, "d_cosim did not load the library"
    assert "WARNING" not in log, "d_cosim warned, see the log"
    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+(\S+)", log, re.M):
        values[match[1]] = float(match[2])
    return values


def first_edge_after(time):
    return FIRST_EDGE + math.ceil((time - FIRST_EDGE) / PERIOD) * PERIOD


def expected_valid_rise(release):
    # Add two synchroniser edges to the count
    return first_edge_after(release) + (WAKE_CYCLES + 1) * PERIOD


@pytest.mark.parametrize("slot", range(len(SLOTS)), ids=[f"slot{index}" for index in range(len(SLOTS))])
def test_code(figures, slot):
    expected, pattern = SLOTS[slot]
    name = f"code_{slot}"
    assert name in figures, f"{name} was not measured"
    print(f"{pattern}: code {figures[name]:g}, expected {expected}")
    assert figures[name] == expected, pattern


def test_deck_timing(figures):
    # Check the pulses that the other tests rely on
    assert figures["pd_fall_2"] - figures["pd_rise_2"] < PERIOD / 2
    assert figures["pd_fall_3"] - figures["pd_rise_3"] < PERIOD / 2
    assert figures["pd_rise_3"] < expected_valid_rise(figures["pd_fall_2"])


def test_valid_after_reset(figures):
    expected = expected_valid_rise(figures["reset_release"])
    print(f"valid rose at {figures['valid_rise_1'] * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert 0 <= figures["valid_rise_1"] - expected < PATH_DELAY


def test_valid_falls_with_pd(figures):
    for edge in (1, 2):
        delay = figures[f"valid_fall_{edge}"] - figures[f"pd_rise_{edge}"]
        print(f"power-down {edge}: valid fell {delay * 1e12:.0f} ps after pd")
        assert 0 <= delay < PATH_DELAY


def test_valid_after_power_down(figures):
    expected = expected_valid_rise(figures["pd_fall_1"])
    print(f"valid rose at {figures['valid_rise_2'] * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert 0 <= figures["valid_rise_2"] - expected < PATH_DELAY


def test_short_pulses_restart_count(figures):
    # Count again from the pulse that lands inside the count
    expected = expected_valid_rise(figures["pd_fall_3"])
    print(f"valid rose at {figures['valid_rise_3'] * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert 0 <= figures["valid_rise_3"] - expected < PATH_DELAY
    assert "valid_rise_4" not in figures and "valid_fall_3" not in figures, "valid toggled again"
