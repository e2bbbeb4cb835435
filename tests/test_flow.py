"""Report parsing of the control logic flow"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

STA_LOG = """\
Startpoint: therm[4] (input port clocked by clk)
                                 2.3986   slack (MET)
corner slow setup_slack {slow_setup}
corner slow hold_slack {slow_hold}
corner fast setup_slack {fast_setup}
corner fast hold_slack {fast_hold}
Warning: There are 2 input ports missing set_input_delay.
"""


def sta_log(slow_setup="2.3986", slow_hold="0.6855", fast_setup="4.7991", fast_hold="0.2166"):
    return STA_LOG.format(slow_setup=slow_setup, slow_hold=slow_hold, fast_setup=fast_setup, fast_hold=fast_hold)


def test_route_violations_of_last_pass():
    print("flow: route log with 6 and then 3 violations")
    assert flow.parse_route_violations(ROUTE_LOG.format(last=3)) == 3
    assert flow.parse_route_violations(ROUTE_LOG.format(last=0)) == 0


@pytest.mark.parametrize("text", ["", ROUTE_LOG.format(last="x"), ROUTE_LOG.format(last="-1"),
                                  "[INFO DRT-0198] Complete detail routing.\n"])
def test_garbled_route_log_fails(text):
    print(f"flow: route log {text[-60:]!r}")
    with pytest.raises(SystemExit):
        flow.parse_route_violations(text)


def test_slacks_of_each_corner():
    print("flow: slacks of a known report")
    slacks = flow.parse_slacks(sta_log(slow_hold="-0.0420"), ["slow", "fast"])
    assert slacks == {"slow": {"setup": 2.3986, "hold": -0.042}, "fast": {"setup": 4.7991, "hold": 0.2166}}


def test_worst_corner_in_both_orders():
    print("flow: worst slacks, slow corner worse, then fast corner worse")
    slacks = flow.parse_slacks(sta_log("1.5", "0.3", "4.0", "0.7"), ["slow", "fast"])
    assert flow.worst(slacks) == ((1.5, "slow"), (0.3, "slow"))
    slacks = flow.parse_slacks(sta_log("4.0", "0.7", "1.5", "-0.3"), ["slow", "fast"])
    assert flow.worst(slacks) == ((1.5, "fast"), (-0.3, "fast"))


@pytest.mark.parametrize("text", [
    "",
    sta_log(fast_hold="abc"),
    sta_log(slow_setup="inf"),
    sta_log(slow_setup="1e+30"),
    sta_log(fast_setup="nan"),
    sta_log().replace("corner fast hold_slack 0.2166\n", ""),
    sta_log() + "corner slow setup_slack 1.0\n",
    sta_log() + "corner typical setup_slack 1.0\n",
])
def test_garbled_timing_report_fails(text):
    print(f"flow: timing report {text[-80:]!r}")
    with pytest.raises(SystemExit):
        flow.parse_slacks(text, ["slow", "fast"])


def test_missing_results_fail(tmp_path):
    print("flow: reading an empty run folder")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/flow.py"), "--reuse", "--work", str(tmp_path)],
                          capture_output=True, text=True, timeout=300)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "route_violations" not in done.stdout


def test_missing_routed_block_fails(tmp_path):
    print("flow: route log present, routed block missing")
    logs = tmp_path / "logs/sky130hd/katlix_control/base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=0))
    done = subprocess.run([sys.executable, str(ROOT / "scripts/flow.py"), "--reuse", "--work", str(tmp_path)],
                          capture_output=True, text=True, timeout=300)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "6_final.odb" in done.stderr
