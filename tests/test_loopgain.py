"""Loop gain from two injections, on loops with a known answer."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import loopgain  # noqa: E402

FREQUENCY = np.logspace(4, 11, 1401)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def injections(amplifier, z_out, z_in):
    """Both runs of a loop whose driving side is -A v_y - Z_out i and whose amplifier input is Z_in."""
    # Voltage source of one volt from x to y
    i1 = 1 / (z_in * (1 + amplifier) + z_out)
    vy1 = z_in * i1
    vx1 = vy1 - 1
    # Current of one ampere into y
    i2 = -z_in * (1 + amplifier) / (z_in * (1 + amplifier) + z_out)
    vy2 = z_in * (i2 + 1)
    return (vx1, vy1, i1), (vy2, vy2, i2)


def test_loaded_gain_follows_the_divider():
    print("loopgain: resistive loop, gain 40 into a 1:3 divider")
    amplifier = np.full(FREQUENCY.shape, 40.0 + 0j)
    first, second = injections(amplifier, np.full(FREQUENCY.shape, 1e3), np.full(FREQUENCY.shape, 3e3))
    gain = loopgain.loop_gain(first, second)
    assert np.allclose(gain, 30.0)


def test_capacitive_load_adds_its_pole():
    print("loopgain: 1 kOhm driving 1 pF adds a pole at 159 MHz")
    s = 2j * np.pi * FREQUENCY
    amplifier = two_pole(100, 1e6, 1e12)
    first, second = injections(amplifier, 1e3 + 0 * s, 1 / (s * 1e-12))
    gain = loopgain.loop_gain(first, second)
    expected = amplifier / (1 + s * 1e3 * 1e-12)
    assert np.allclose(gain, expected, rtol=1e-9)


@pytest.mark.parametrize("second, margin, unity", [(1e9, 84.89, 99.50e6), (2e8, 66.16, 91.01e6), (1e8, 52.56, 78.61e6)])
def test_phase_margin_of_two_poles(second, margin, unity):
    print(f"loopgain: poles at 1 MHz and {second:g} Hz, gain 100")
    gain = two_pole(100, 1e6, second)
    found, crossing = loopgain.phase_margin(FREQUENCY, gain)
    assert found == pytest.approx(margin, abs=0.2)
    assert crossing == pytest.approx(unity, rel=0.005)


def test_no_crossing_fails():
    print("loopgain: a loop that stays below one must fail")
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY, two_pole(0.5, 1e6, 1e9))


def test_positive_feedback_fails():
    print("loopgain: the two-pole loop with its sign swapped must fail")
    with pytest.raises(ValueError, match="not real and positive"):
        loopgain.phase_margin(FREQUENCY, -two_pole(100, 1e6, 1e9))


def test_swapped_sign_from_injections_fails():
    print("loopgain: a non-inverting amplifier in the loop must fail")
    s = 2j * np.pi * FREQUENCY
    first, second = injections(-two_pole(100, 1e6, 1e12), 1e3 + 0 * s, 1 / (s * 1e-12))
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY, loopgain.loop_gain(first, second))


def test_first_stage_is_cut():
    print("loopgain: the probe cell moves both first-stage gates")
    netlist = """.subckt katlix_comparator vbus tap q vdd vss
XMp1 o1 tp vddc vddc sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.68
XMn1 o1 tp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68
XMp2 o2 o1 vddc vddc sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84
.ends
"""
    cell = loopgain.probe_cell(netlist)
    assert cell.startswith(".subckt katlix_comparator_probe vbus tap q vdd vss tp gate")
    assert "XMp1 o1 gate vddc" in cell and "XMn1 o1 gate vss" in cell and "XMp2 o2 o1" in cell


def test_missing_stage_fails():
    print("loopgain: a comparator without its first stage must fail")
    with pytest.raises(SystemExit):
        loopgain.probe_cell(".subckt katlix_comparator a b\nXMp2 o2 o1 v v sky130_fd_pr__pfet_01v8_lvt\n.ends\n")
