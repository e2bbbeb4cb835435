"""Logic testbench around the model: clean logic, the bubble-filter fault and broken inputs"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "scripts/logic_bench.py"
FILES = [SCRIPT, "benches/logic_bench.sv", "model/katlix_model.sv", "rtl/katlix_control.sv",
         "tests/faults/majority_neighbour.patch"]

# Wake-up of the clean logic, in ns from the last release of PD or RST_N
# Counted by hand for the bench clock (falls at 15 ns and every 20 ns) and a clock hold
# of 130 ns. The clock generator leaves its hold on the next fall of CLK, which is the first
# logic edge, and the fourth edge raises VALID. A 3 ns pulse in the high half ends its hold
# 4 ns after a fall of CLK and wakes after 130 + 76 ns, one in the low half ends it 14 ns
# after a fall and wakes after 130 + 66 ns.
WAKE_NS = {
    "start-up": 69.0,
    "3.0 ns power-down pulse while CLK is high": 206.0,
    "3.0 ns power-down pulse while CLK is low": 196.0,
    "7.0 ns power-down pulse while CLK is high": 202.0,
    "7.0 ns power-down pulse while CLK is low": 192.0,
    "power-down pulse during the wake-up count": 206.0,
    "PD released before RST_N, RST_N before the clock release": 129.0,
    "PD released before RST_N, RST_N after the clock release": 69.0,
    "RST_N released before PD": 209.0,
    "reset pulse while CLK is high": 66.0,
    "reset pulse while CLK is low": 76.0,
}


def write_parameters(path, extra=""):
    """Ideal taps with flat errors, in the model's format."""
    lines = ["# ideal ladder for the logic bench tests", "corner tt"]
    lines += [f"tap {k} {k / 32:.6f}" for k in range(1, 32)]
    for curve, value in (("offset", 0.001), ("held", -0.002), ("vddc_step", 0.004)):
        lines += [f"{curve} 0.3 {value}", f"{curve} 1.3 {value}"]
    lines += ["sensitivity 0.5", "noise_rms 0.0003", "az_fall_ns 0.41", "sample_ns 2.5",
              "strobe_end_ns 3.6", "clock_hold_ns 130", extra]
    path.write_text("\n".join(lines) + "\n")
    return path


def copy_project(tmp_path):
    project = tmp_path / "project"
    for name in FILES:
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, project / name)
    return project


def run_bench(project, parameters, env=None):
    print(f"running {SCRIPT} in {project}")
    result = subprocess.run([sys.executable, str(project / SCRIPT), "--parameters", str(parameters),
                             "--out", str(project / "run")],
                            capture_output=True, text=True, timeout=900, env=env)
    print(result.stdout[-2000:] + result.stderr[-2000:])
    return result


def failures(result):
    counts = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    assert len(counts) == 1, "expected one failures line"
    return int(counts[0])


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    return run_bench(copy_project(folder), write_parameters(folder / "ideal.params"))


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    folder = tmp_path_factory.mktemp("faulty")
    project = copy_project(folder)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/majority_neighbour.patch"], cwd=project, check=True)
    return run_bench(project, write_parameters(folder / "ideal.params"))


def test_clean_logic_passes(clean):
    assert clean.returncode == 0
    assert failures(clean) == 0
    for phase in ("rising ramp", "falling ramp", "sine of 0.520 V", "single bubbles"):
        assert re.search(rf"^{phase}.*, 0 failed checks$", clean.stdout, re.M), phase


def test_wake_up_times_match_the_hand_count(clean):
    found = {match[1]: float(match[2]) for match in
             re.finditer(r"^(.+): VALID rose at \S+ ns, (\S+) ns after the last release$", clean.stdout, re.M)}
    print(found)
    assert found == pytest.approx(WAKE_NS, abs=0.001)


def test_fault_patch_is_caught_by_the_bubble_checks(faulty):
    assert faulty.returncode == 0
    assert failures(faulty) > 0
    assert re.search(r"^single bubbles: .*, [1-9]\d* failed checks$", faulty.stdout, re.M)
    assert "a bubble away from the transition must be removed" in faulty.stdout
    assert "a bubble next to the transition moves the code by one step" in faulty.stdout


def test_missing_parameter_file_fails(tmp_path):
    result = run_bench(copy_project(tmp_path), tmp_path / "absent.params")
    assert result.returncode != 0
    assert "no parameter file" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_source_fails(tmp_path):
    project = copy_project(tmp_path)
    (project / "model/katlix_model.sv").unlink()
    result = run_bench(project, write_parameters(tmp_path / "ideal.params"))
    assert result.returncode != 0
    assert "no source" in result.stderr


def test_compile_error_fails(tmp_path):
    project = copy_project(tmp_path)
    with open(project / "rtl/katlix_control.sv", "a") as source:
        source.write("module broken (\n")
    result = run_bench(project, write_parameters(tmp_path / "ideal.params"))
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


def test_fatal_stop_fails(tmp_path):
    # The model stops on a line it cannot read
    result = run_bench(copy_project(tmp_path), write_parameters(tmp_path / "garbled.params", "slope 1 2"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_failures_line_fails(tmp_path):
    project = copy_project(tmp_path)
    bench = project / "benches/logic_bench.sv"
    text = bench.read_text()
    assert '$display("failures = %0d", failures);' in text
    bench.write_text(text.replace('$display("failures = %0d", failures);', ""))
    result = run_bench(project, write_parameters(tmp_path / "ideal.params"))
    assert result.returncode != 0
    assert "found 0" in result.stderr


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_bench(copy_project(tmp_path), write_parameters(tmp_path / "ideal.params"), env={"PATH": str(empty)})
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
