"""Make targets that guard CI"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_no_configuration_fails(tmp_path):
    # A tree whose signoff/ holds only the limits must not pass
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/katlix.limits.toml", tmp_path / "signoff")
    print("make signoff-runs with no configuration")
    done = subprocess.run(["make", "--no-print-directory", "signoff-runs"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "no sign-off configuration" in done.stdout


def test_configurations_are_found():
    done = subprocess.run(["make", "--no-print-directory", "-n", "signoff-runs"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0
    assert "signoff/katlix.toml" in done.stdout
    assert "katlix.limits.toml" not in done.stdout
    assert "katlix.spice.toml" not in done.stdout
