"""Parsers and figures of the crossing runs, on logs and ladders with a known answer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

LSB = 1.0 / 32


def ideal_taps(low=0.3, high=1.3, bottom_shift=0.0):
    return [low + bottom_shift + k * (high - low - bottom_shift) / 32 for k in range(33)]


def test_figures_read_from_print_lines():
    print("crossings: print lines with a plot prefix and a .meas line")
    log = "tran6.offset_mv = 2.959500e-01\ntransients = 6.000000e+00\nphase_margin_deg = 101.52\n"
    figures = crossings.parse_figures(log, ["offset_mv", "transients", "phase_margin_deg"])
    assert figures == {"offset_mv": pytest.approx(0.29595), "transients": 6.0, "phase_margin_deg": 101.52}


def test_missing_figure_fails():
    print("crossings: a log without offset_mv must fail")
    with pytest.raises(crossings.RunError, match="offset_mv"):
        crossings.parse_figures("offset: no threshold within 16 runs\ntransients = 16\n", ["offset_mv", "transients"])


def test_garbled_figure_fails():
    print("crossings: a figure that reads 'failed' or nan must fail")
    with pytest.raises(crossings.RunError):
        crossings.parse_figures("offset_mv = failed\n", ["offset_mv"])
    with pytest.raises(crossings.RunError):
        crossings.parse_figures("offset_mv = nan\n", ["offset_mv"])


POWERDOWN_LOG = """powerdown: power-down supply current 0.38 nA
powerdown: near 62.7 ns after release, with vddc 93.9 mV below vdd
powerdown: vddc within 10 mV of 1.7985 V at 71.3 ns after release
powerdown: peak supply current 7.52 mA, vdd dip 9 mV
powerdown: vdd to vddc 1.01 Ohm at 1.03 mA
powerdown: REFLO switch 1.8 Ohm
powerdown: vddc step from az fall to strobe end 3.48 mV
powerdown: vddc decoupling 204.1 pF near vdd
powerdown: failures 0
"""


def test_powerdown_lines():
    print("crossings: the power-down bench's lines give every figure")
    figures = crossings.parse_lines(POWERDOWN_LOG, crossings.POWERDOWN_LINES)
    assert figures["recovery_ns"] == 71.3
    assert figures["near_ns"] == 62.7
    assert figures["inrush_ma"] == 7.52
    assert figures["headers_ohm"] == 1.01
    assert figures["reflo_ohm"] == 1.8
    assert figures["step_mv"] == 3.48
    assert figures["decap_pf"] == 204.1
    assert figures["failures"] == 0


def test_truncated_powerdown_log_fails():
    print("crossings: a power-down log cut before its last lines must fail")
    with pytest.raises(crossings.RunError, match="step_mv"):
        crossings.parse_lines(POWERDOWN_LOG.split("powerdown: vddc step")[0], crossings.POWERDOWN_LINES)


HSA = "Note: Compatibility modes selected: hs a\n"


def test_run_problems():
    print("crossings: a fallback operating point, an error line, an exit code or a run without hsa is a problem")
    assert crossings.run_problems(HSA + "Note: Transient op started\n", 0)
    assert crossings.run_problems(HSA + "Error: no such vector q\n", 0)
    assert crossings.run_problems(HSA, 1)
    assert crossings.run_problems("Note: No compatibility mode selected!\n", 0)
    assert crossings.run_problems(HSA + "Note: Starting dynamic gmin stepping\n", 0) == []


def test_ideal_ladder():
    print("crossings: an ideal ladder has no tap error, no DNL and the REFLO switch it was given")
    taps = ideal_taps()
    figures = crossings.ladder_figures(taps, 0.3, 1.3, 0.3, 2e-3 / 6.4)
    assert figures["tap_error_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["segment_dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["reflo_ohm"] == pytest.approx(0, abs=1e-9)


def test_long_segment():
    print("crossings: one segment 1.5 times the others gives DNL +0.5 and a tap error above it")
    steps = [1.0] * 32
    steps[10] = 1.5
    scale = 1.0 / sum(steps)
    taps = [0.3]
    for step in steps:
        taps.append(taps[-1] + step * scale)
    figures = crossings.ladder_figures(taps, 0.3, 1.3, 0.3, 0.31e-3)
    mean = 1.0 / 32
    assert figures["segment_dnl_lsb"] == pytest.approx(1.5 * scale / mean - 1, rel=1e-9)
    assert figures["segment_dnl_lsb"] > 0.4
    # Tap 11 sits above segment 10, so it is the highest against its ideal
    expected = (taps[11] - (0.3 + 11 * LSB)) / LSB
    assert figures["tap_error_lsb"] == pytest.approx(expected, rel=1e-9)
    assert figures["tap_error_lsb"] > 0


def test_short_segment_keeps_its_sign():
    print("crossings: a short segment gives a negative DNL, whichever end it is at")
    for where in (0, 31):
        steps = [1.0] * 32
        steps[where] = 0.4
        scale = 1.0 / sum(steps)
        taps = [0.3]
        for step in steps:
            taps.append(taps[-1] + step * scale)
        figures = crossings.ladder_figures(taps, 0.3, 1.3, 0.3, 0.31e-3)
        assert figures["segment_dnl_lsb"] == pytest.approx(0.4 * scale * 32 - 1, rel=1e-9)


def test_reflo_switch_from_its_drop():
    print("crossings: 0.93 mV across the switch at 0.31 mA is 3 Ohm")
    taps = ideal_taps(bottom_shift=0.00093)
    figures = crossings.ladder_figures(taps, 0.3, 1.3, 0.3, 0.31e-3)
    assert figures["reflo_ohm"] == pytest.approx(3.0, rel=1e-6)
    assert figures["tap_error_lsb"] == pytest.approx(0.00093 * 31 / 32 / LSB, rel=1e-6)


def test_broken_ladder_fails():
    print("crossings: a ladder with a missing node or no current must fail")
    with pytest.raises(crossings.RunError):
        crossings.ladder_figures(ideal_taps()[:32], 0.3, 1.3, 0.3, 0.31e-3)
    with pytest.raises(crossings.RunError):
        crossings.ladder_figures(ideal_taps(), 0.3, 1.3, 0.3, 0.0)


@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [0.2, 0.1, -0.3], [-0.3, 0.2, 0.1]])
def test_worst_keeps_sign_in_any_order(values):
    print(f"crossings: worst of {values} is -0.3")
    assert crossings.worst(values) == -0.3


@pytest.mark.parametrize("values", [[7.5, 9.1, 8.0], [9.1, 8.0, 7.5]])
def test_worst_against_limit_in_any_order(values):
    print(f"crossings: worst of {values} against an upper limit is 9.1, against a lower one 7.5")
    assert crossings.worst_against(values, "max") == 9.1
    assert crossings.worst_against(values, "min") == 7.5


def test_worst_of_nothing_fails():
    print("crossings: the worst of no values must fail")
    with pytest.raises(crossings.RunError):
        crossings.worst([])
    with pytest.raises(crossings.RunError):
        crossings.worst_against([], "max")


def test_mismatch_header():
    print("crossings: a seeded header turns the kit's mismatch on")
    text = crossings.header("tt_27_1v8_high", seed=2)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_MM_SWITCH=0" not in text
    assert text.rstrip().endswith(".option seed=2")
    assert "res_high" in text
    nominal = crossings.header("sf_m40_1v62")
    assert ".param MC_MM_SWITCH=0" in nominal and "seed" not in nominal
    assert "parameters_fet_sf" in nominal and ".temp -40" in nominal and ".param vdd=1.62" in nominal


def test_shown_values_lose_a_negative_zero():
    print("crossings: -0.00001 shows as 0.0000, -0.5 keeps its sign")
    assert crossings.show(-0.00001, 4) == "0.0000"
    assert crossings.show(-0.5, 2) == "-0.50"
    assert crossings.show(0.126, 2) == "0.13"
