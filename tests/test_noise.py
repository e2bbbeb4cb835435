"""Noise estimate from the .noise figures, on values with a known answer."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import noise  # noqa: E402

KT = noise.BOLTZMANN * 300.15

LOG = """v(tp_cmp) = 8.417468e-01
v(o1_cmp) = 8.416308e-01
coupling_farad = 7.5645E-14
hold_farad = 5.88245E-13
az_noise = 0.000243868
compare_noise = 0.00597132
compare_gain        =  1.951898e+01
compare_bandwidth   =  3.081004e+08
bus_noise = 5.30031E-05
ladder_band_noise = 1.15214E-06
ladder_ohm = 800.808
"""

COMPARATOR = """.subckt katlix_comparator vbus tap az q vddc vdd vss
XCc tp bp sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
XMn1 o1 tp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84
.ends
"""
SAMPLER = """.subckt katlix_sampler vin vbus trk trkb vdd vss
XChold vbus vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
.ends
"""


def figures(**changes):
    values = noise.parse(LOG)
    values.update(changes)
    return values


def test_parse_reads_every_figure():
    print("noise: the deck's echo, meas and print lines give every figure")
    values = noise.parse(LOG)
    assert values["compare_gain"] == pytest.approx(19.51898)
    assert values["ladder_ohm"] == 800.808
    assert values["v_tp_cmp"] == pytest.approx(0.8417468)


def test_missing_or_garbled_figure_fails():
    print("noise: a log without az_noise, or with a nan, must fail")
    with pytest.raises(noise.NoiseError, match="az_noise"):
        noise.parse(LOG.replace("az_noise = 0.000243868\n", ""))
    with pytest.raises(noise.NoiseError, match="bus_noise"):
        noise.parse(LOG.replace("5.30031E-05", "nan"))
    with pytest.raises(noise.NoiseError):
        noise.parse(LOG.replace("5.30031E-05", "failed"))


def test_known_total():
    print("noise: 0.3 mV, 0.4 mV and 12 mV over a gain of 10 add to 1.3 mV")
    result = noise.estimate(figures(az_noise=0.3e-3, bus_noise=0.4e-3, compare_noise=12e-3, compare_gain=10.0), 27)
    assert result["compare"] == pytest.approx(1.2e-3)
    assert result["total"] == pytest.approx(1.3e-3)
    assert result["total_lsb"] == pytest.approx(1.3e-3 * 32)


def test_gain_divides_the_compare_noise():
    print("noise: doubling the gain halves the first stage's share")
    low = noise.estimate(figures(compare_gain=10.0), 27)["compare"]
    high = noise.estimate(figures(compare_gain=20.0), 27)["compare"]
    assert low == pytest.approx(2 * high)


def test_ktc_and_temperature():
    print("noise: kT/C of 75.6 fF at 27 C is 0.234 mV, and grows as the root of the temperature")
    result = noise.estimate(figures(), 27)
    assert result["coupling_ktc"] == pytest.approx(math.sqrt(KT / 7.5645e-14), rel=1e-6)
    assert result["coupling_ktc"] == pytest.approx(0.234e-3, rel=0.01)
    hot = noise.estimate(figures(), 105)
    assert hot["coupling_ktc"] / result["coupling_ktc"] == pytest.approx(math.sqrt(378.15 / 300.15), rel=1e-9)
    assert result["bus_farad"] == pytest.approx(KT / 5.30031e-5 ** 2, rel=1e-9)


def test_ladder_noise_check():
    print("noise: 1.152 uV over 0.1 MHz on 800.8 Ohm is thermal noise; a tenth of it is not")
    good = noise.estimate(figures(), 27)
    assert good["ladder_ratio"] == pytest.approx(1.0, abs=0.01)
    assert noise.problems_of(good) == []
    silent = noise.estimate(figures(ladder_band_noise=1.152e-7), 27)
    assert any("ladder" in problem for problem in noise.problems_of(silent))
    doubled = noise.estimate(figures(ladder_band_noise=2 * 1.152e-6), 27)
    assert any("ladder" in problem for problem in noise.problems_of(doubled))


def test_bias_check_either_side():
    print("noise: the compare copy 20 mV off its trip point fails, on either side")
    for offset in (0.02, -0.02):
        result = noise.estimate(figures(v_tp_cmp=0.84 + offset, v_o1_cmp=0.84), 27)
        assert any("trip point" in problem for problem in noise.problems_of(result))


def test_bad_values_fail():
    print("noise: a zero gain or capacitance must fail")
    with pytest.raises(noise.NoiseError):
        noise.estimate(figures(compare_gain=0.0), 27)
    with pytest.raises(noise.NoiseError):
        noise.estimate(figures(coupling_farad=0.0), 27)


def test_probe_cells():
    print("noise: the probe netlist brings tp and o1 out and copies both capacitors")
    text = noise.probe_cells(COMPARATOR, SAMPLER)
    assert ".subckt katlix_comparator_probe vbus tap az q vddc vdd vss tp o1" in text
    assert "XCc top bottom sky130_fd_pr__cap_mim_m3_1 W=6 L=6" in text
    assert "XChold top bottom sky130_fd_pr__cap_mim_m3_1 W=17 L=17" in text


def test_probe_cells_rejects_a_changed_cell():
    print("noise: a comparator without its first stage on tp, or without a MIM capacitor, must fail")
    with pytest.raises(noise.NoiseError):
        noise.probe_cells(COMPARATOR.replace("XMn1 o1 tp", "XMn1 o1 tq"), SAMPLER)
    with pytest.raises(noise.NoiseError):
        noise.probe_cells(COMPARATOR, SAMPLER.replace("XChold", "XCbig"))
    with pytest.raises(noise.NoiseError):
        noise.probe_cells("* empty\n", SAMPLER)
