"""Reset test of the control logic"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "scripts/reset_test.py"
RTL = ROOT / "rtl/katlix_control.sv"
sys.path.insert(0, str(ROOT / "scripts"))
import reset_test  # noqa: E402


def run_driver(tmp_path, rtl, env=None):
    done = subprocess.run([sys.executable, str(DRIVER), "--rtl", str(rtl), "--work", str(tmp_path / "work")],
                          capture_output=True, text=True, timeout=600, env=env)
    print(done.stdout, done.stderr)
    return done


def unknown_outputs(done):
    assert done.returncode == 0
    return int(re.search(r"^unknown_outputs = (\d+)$", done.stdout, re.M).group(1))


def mutate(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) >= 1
    mutant = tmp_path / "katlix_control.sv"
    mutant.write_text(text.replace(old, new, 1))
    return mutant


def test_design_clears_every_output(tmp_path):
    print("reset-test: RTL as committed")
    assert unknown_outputs(run_driver(tmp_path, RTL)) == 0


def test_valid_left_out_of_clear_is_caught(tmp_path):
    print("reset-test: valid left out of the clear")
    mutant = mutate(tmp_path, "            valid      <= 1'b0;\n", "")
    assert unknown_outputs(run_driver(tmp_path, mutant)) > 0


def test_synchronous_code_register_is_caught(tmp_path):
    # The code register then clears only on a clock edge, which the stopped clock never gives
    print("reset-test: code register with a synchronous clear")
    mutant = mutate(tmp_path, "always_ff @(posedge clk or negedge clear_n)", "always_ff @(posedge clk)")
    assert unknown_outputs(run_driver(tmp_path, mutant)) > 0


def test_missing_rtl_fails(tmp_path):
    print("reset-test: missing RTL")
    done = run_driver(tmp_path, tmp_path / "nothing.sv")
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_compile_error_fails(tmp_path):
    print("reset-test: RTL that does not compile")
    mutant = mutate(tmp_path, "endmodule", "")
    assert run_driver(tmp_path, mutant).returncode != 0


def test_missing_simulator_fails(tmp_path):
    print("reset-test: no iverilog on PATH")
    env = dict(os.environ, PATH=str(Path(sys.executable).parent))
    done = run_driver(tmp_path, RTL, env)
    assert done.returncode != 0
    assert "iverilog not found" in done.stderr


@pytest.mark.parametrize("text", [
    "",
    "reset_tb: 170 checks of six outputs\n",
    "reset_tb: 170 checks of six outputs\nunknown_outputs = x\n",
    "reset_tb: 170 checks of six outputs\nunknown_outputs = 0\nunknown_outputs = 0\n",
    "reset_tb: 0 checks of six outputs\nunknown_outputs = 0\n",
    "unknown_outputs = 0\n",
])
def test_garbled_log_fails(text):
    print(f"reset-test: parse {text!r}")
    with pytest.raises(SystemExit):
        reset_test.parse(text)


def test_log_parses():
    assert reset_test.parse("reset_tb: 12 checks of six outputs\nunknown_outputs = 3\n") == 3
