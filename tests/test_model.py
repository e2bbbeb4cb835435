"""Real-number model and its agreement figure against known answers"""

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import agreement  # noqa: E402
import model_run  # noqa: E402
import ramp_bench  # noqa: E402

IDEAL = ROOT / "tests/cases/model_ideal.params"
LSB = 1 / 32
RAMP = [0.3 + k * LSB / 8 for k in range(256)]
EXACT = [0.3 + k * LSB for k in range(1, 32)]



def shifted(parameters, tmp_path, **changes):
    """A copy of a parameter file with some lines replaced."""
    lines = []
    for line in parameters.read_text().splitlines():
        key = line.split()[0]
        lines.append(changes.pop(key) if key in changes else line)
    lines += changes.values()
    path = tmp_path / "changed.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def model_ramp(parameters, folder, **settings):
    stimulus = ramp_bench.chunk_levels(0, len(RAMP), RAMP)
    levels = Path(folder) / "levels.txt"
    levels.parent.mkdir(parents=True, exist_ok=True)
    levels.write_text("".join(f"{level:.6f}\n" for level in stimulus))
    text = model_run.simulate(parameters, "ramp", folder, "ramp", LEVELS=str(levels), SUPPLY=1.8, TOP=1.3,
                              BOTTOM=0.3, NOISE=0, **settings)
    exact, codes = agreement.read_model_record(text, len(stimulus))
    rows = ramp_bench.chunk_rows(0, len(RAMP), RAMP, codes)
    return exact, rows


def midpoints(rows):
    levels = []
    for transition in range(1, 32):
        below = [vin for vin, code in rows if code < transition]
        above = [vin for vin, code in rows if code >= transition]
        levels.append((max(below) + min(above)) / 2)
    return levels


def test_tools_are_installed():
    for tool in ("iverilog", "vvp"):
        print(f"model: looking for {tool}")
        assert shutil.which(tool), f"{tool} is not installed"


def test_ideal_model_reads_its_ladder_on_the_ramp(tmp_path):
    exact, rows = model_ramp(IDEAL, tmp_path)
    print(f"model: first thresholds {exact[:3]}")
    assert exact == pytest.approx(EXACT, abs=1e-9)
    error = agreement.threshold_error_lsb(exact, midpoints(rows), LSB)
    print(f"model: ramp midpoints within {error:.4f} LSB of the exact thresholds")
    assert error <= 1 / 16 + 1e-6


def test_record_shifted_by_one_sample_is_seen(tmp_path):
    exact, rows = model_ramp(IDEAL, tmp_path)
    late = [(vin, code) for (vin, _), (_, code) in zip(rows[1:], rows[:-1])]
    error = agreement.threshold_error_lsb(exact, midpoints(late), LSB)
    print(f"model: a record one sample late reads {error:.4f} LSB off")
    assert error > 1 / 16 + 1e-3


def test_each_term_moves_the_thresholds_its_own_way(tmp_path):
    # Offset +2 mV, held error -1 mV, VDDC step 10 mV at a sensitivity of 0.3: +4 mV in all
    changed = shifted(IDEAL, tmp_path, sensitivity="sensitivity 0.3")
    text = changed.read_text()
    text = text.replace("offset 0.300000 0", "offset 0.300000 0.002").replace("offset 1.300000 0", "offset 1.300000 0.002")
    text = text.replace("held 0.300000 0", "held 0.300000 -0.001").replace("held 1.300000 0", "held 1.300000 -0.001")
    text = text.replace("vddc_step 0.300000 0", "vddc_step 0.300000 0.01")
    text = text.replace("vddc_step 1.300000 0", "vddc_step 1.300000 0.01")
    changed.write_text(text)
    exact, _ = model_ramp(changed, tmp_path / "run")
    moved = [(level - ideal) * 1000 for level, ideal in zip(exact, EXACT)]
    print(f"model: thresholds moved by {min(moved):.4f} to {max(moved):.4f} mV")
    assert moved == pytest.approx([4.0] * 31, abs=1e-6)


def test_supply_ripple_moves_the_thresholds(tmp_path):
    changed = shifted(IDEAL, tmp_path, sensitivity="sensitivity 0.5")
    _, steady = model_ramp(changed, tmp_path / "steady")
    _, rippled = model_ramp(changed, tmp_path / "ripple", RIPPLE=0.2, RIPPLE_HZ=37e6)
    changes = sum(code != other for (_, code), (_, other) in zip(steady, rippled))
    print(f"model: 100 mV of ripple at a sensitivity of 0.5 changed {changes} codes")
    assert changes > 10


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_ramp(tmp_path / "none.params", tmp_path)


def test_missing_tap_fails(tmp_path):
    text = "\n".join(line for line in IDEAL.read_text().splitlines() if not line.startswith("tap 17 "))
    broken = tmp_path / "broken.params"
    broken.write_text(text + "\n")
    with pytest.raises(model_run.ModelError):
        model_ramp(broken, tmp_path / "run")


def test_agreement_picks_the_worst_in_both_orders():
    base = list(EXACT)
    high = list(base)
    high[3] += 0.2 * LSB
    high[20] -= 0.3 * LSB
    print("agreement: worst of +0.2 and -0.3 LSB")
    assert agreement.threshold_error_lsb(base, high, LSB) == pytest.approx(0.3)
    assert agreement.threshold_error_lsb(high, base, LSB) == pytest.approx(0.3)


def test_agreement_rejects_unknown_or_short_sets():
    with pytest.raises(agreement.AgreementError):
        agreement.threshold_error_lsb(EXACT, EXACT[:-1], LSB)
    with pytest.raises(agreement.AgreementError):
        agreement.threshold_error_lsb(EXACT, EXACT[:-1] + [math.nan], LSB)


def test_threshold_files_must_be_whole():
    good = "# transition threshold_v\n" + "".join(f"{k} {level:.6f}\n" for k, level in enumerate(EXACT, 1))
    assert agreement.read_thresholds(good, "good") == pytest.approx(EXACT, abs=1e-6)
    with pytest.raises(agreement.AgreementError):
        agreement.read_thresholds(good.replace("17 ", "seventeen "), "garbled")
    with pytest.raises(agreement.AgreementError):
        agreement.read_thresholds("\n".join(good.splitlines()[:-1]), "truncated")
