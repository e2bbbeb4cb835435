"""Committed schematics against their cell descriptions"""

import filecmp
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.cell"))


@pytest.mark.parametrize("cell", CELLS, ids=[cell.stem for cell in CELLS])
def test_schematic_matches_its_description(tmp_path, cell):
    # Draw the cell and its children again and compare with the committed files
    for description in CELLS:
        shutil.copy(description, tmp_path)
    for symbol in (ROOT / "cells").glob("*.sym"):
        shutil.copy(symbol, tmp_path)
    subprocess.run([sys.executable, str(ROOT / "cells/draw.py"), str(tmp_path / cell.name)], check=True)
    for suffix in (".sch", ".sym"):
        print(f"comparing {cell.stem}{suffix}")
        assert filecmp.cmp(tmp_path / f"{cell.stem}{suffix}", ROOT / "cells" / f"{cell.stem}{suffix}",
                           shallow=False), f"cells/{cell.stem}{suffix} differs from cells/draw.py's drawing"


def test_groups_become_rows(tmp_path):
    # Two groups give two labelled rows, in file order
    description = tmp_path / "sample.cell"
    description.write_text("# sample\nport a in\nport b out\nport vss inout\n\n# First stage\n"
                           "M1 b a vss vss nfet_01v8 W=1 L=0.15 | a reason\n\n# Second stage\n"
                           "M2 b a vss vss nfet_01v8 W=2 L=0.15\n")
    subprocess.run([sys.executable, str(ROOT / "cells/draw.py"), str(description)], check=True)
    text = (tmp_path / "sample.sch").read_text()
    first, second = text.index("T {First stage}"), text.index("T {Second stage}")
    assert first < text.index("name=M1 ") < second < text.index("name=M2 ")
    assert "T {a reason}" in text
