"""Synthesised netlist to kit-cell SPICE"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/logic_spice.py"

KIT = """.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__nor2b_1 A B_N VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def design():
    # A flop of bit 1 of a two-bit input, cleared by nor2b, with a tie cell
    cells = {
        "flop": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "D": [4], "RESET_B": [7], "Q": [5]}},
        "clear": {"type": "sky130_fd_sc_hd__nor2b_1", "connections": {"A": [3], "B_N": [8], "Y": [7]}},
        "tie": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [8]}},
    }
    ports = {"clk": {"direction": "input", "bits": [2]}, "pd": {"direction": "input", "bits": [3]},
             "data": {"direction": "input", "bits": [6, 4]}, "out": {"direction": "output", "bits": [5]}}
    tie = {"ports": {"HI": {"direction": "output", "bits": [2]}, "LO": {"direction": "output", "bits": [3]}}}
    return {"modules": {"top": {"ports": ports, "cells": cells}, "sky130_fd_sc_hd__conb_1": tie}}


def convert(tmp_path, netlist):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    path = tmp_path / "top.json"
    if netlist is not None:
        path.write_text(json.dumps(netlist) if isinstance(netlist, dict) else netlist)
    out = tmp_path / "top.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), str(kit), "--top", "top", "--subckt", "top_cells",
                             "--out", str(out)], capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr, sep="\n")
    return result, out


def test_pins_in_kit_order(tmp_path):
    result, out = convert(tmp_path, design())
    assert result.returncode == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* top in kit cells, written by scripts/logic_spice.py")
    assert lines[1] == ".subckt top_cells clk pd data0 data1 out VPWR VGND"
    assert lines[2] == "X0 clk data1 n7 VGND VGND VPWR VPWR out sky130_fd_sc_hd__dfrtp_1"
    assert lines[3] == "X1 pd n8 VGND VGND VPWR VPWR n7 sky130_fd_sc_hd__nor2b_1"
    assert lines[4] == "X2 VGND VGND VPWR VPWR n8 open2_LO sky130_fd_sc_hd__conb_1"
    assert lines[5] == ".ends top_cells"


def broken(kind):
    netlist = design()
    cells = netlist["modules"]["top"]["cells"]
    if kind == "constant":
        cells["clear"]["connections"]["B_N"] = ["1"]
    elif kind == "open input":
        del cells["flop"]["connections"]["D"]
    elif kind == "unknown cell":
        cells["clear"]["type"] = "sky130_fd_sc_hd__nor2b_4"
    elif kind == "no cells":
        netlist["modules"]["top"]["cells"] = {}
    elif kind == "shared port":
        netlist["modules"]["top"]["ports"]["out"]["bits"] = [3]
    elif kind == "other top":
        netlist["modules"]["other"] = netlist["modules"].pop("top")
    return netlist


@pytest.mark.parametrize("kind, reason", [("constant", "not one net"), ("open input", "not one net"),
                                          ("unknown cell", "does not hold"), ("no cells", "holds no cells"),
                                          ("shared port", "tied to another port"), ("other top", "no module top")])
def test_broken_netlist_fails(tmp_path, kind, reason):
    print(f"netlist with {kind}")
    result, out = convert(tmp_path, broken(kind))
    assert result.returncode != 0
    assert reason in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text", [None, "", "{\"modules\": "])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    result, out = convert(tmp_path, text)
    assert result.returncode != 0
    assert not out.exists()
