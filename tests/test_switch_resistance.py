"""Settling figures and budgets of the switch sweep."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import switch_resistance  # noqa: E402

LOG = "settling: period 4, worst tap error 1.03 mV\nsettling: failures 0\n" \
      "tap_settling_mv = 1.030000e+00\nbus_settling_mv = 2.000000e-01\nsettling_error_mv = 1.030000e+00\n"


def row(settling):
    return {"title": "Tap switch", "budget": switch_resistance.SETTLING, "value": 16900.0, "settling": settling}


def test_known_log():
    print("switch_resistance: reading a known settling log")
    assert switch_resistance.read_settling(LOG) == {"Tap switch": 1.03, "Bus switch": 0.2}


def test_budget_is_a_twentieth_of_an_lsb():
    print("switch_resistance: budget of 0.05 LSB and its verdicts")
    assert switch_resistance.SETTLING_BUDGET_MV == pytest.approx(1.5625)
    assert switch_resistance.meets(row(1.03))
    assert not switch_resistance.meets(row(2.06))
    assert not switch_resistance.meets(row(1.57))


def test_worst_in_both_orders():
    print("switch_resistance: worst switch in both orders")
    assert switch_resistance.worst({"Tap switch": 1.03, "Bus switch": 0.2}) == ("Tap switch", 1.03)
    assert switch_resistance.worst({"Tap switch": 0.2, "Bus switch": 1.03}) == ("Bus switch", 1.03)


@pytest.mark.parametrize("log", [
    LOG.replace("bus_settling_mv", "bus_mv"),
    LOG.replace("1.030000e+00\nbus", "garbled\nbus"),
    LOG.replace("2.000000e-01", "-2.000000e-01"),
    "settling: FAIL tap17 found no value in period 4\n" + LOG,
    "",
])
def test_bad_logs_fail(log):
    print("switch_resistance: a bad settling log must be refused")
    with pytest.raises(ValueError):
        switch_resistance.read_settling(log)


def test_missing_run_fails():
    print("switch_resistance: a missing settling run fails the tap and bus rows")
    results = [row(None), {"title": "Sampler", "budget": 800, "value": 198.0}]
    del results[0]["settling"]
    switch_resistance.attach_settling(results, None)
    assert "missing" in results[0]["problem"]
    assert "problem" not in results[1]
