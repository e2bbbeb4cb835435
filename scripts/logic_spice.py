#!/usr/bin/env python3
"""Synthesised netlist to a SPICE subcircuit of kit cells"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class NetlistError(Exception):
    pass


def kit_ports(path):
    """Port order of every subcircuit in the kit's SPICE."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    return {match[1]: match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", path.read_text())}


def bit_names(module):
    """SPICE port names for the module's port bits, one per bit, in port order."""
    names = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        offset = entry.get("offset", 0)
        for position, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{offset + position}"
            if bit in names or isinstance(bit, str):
                raise NetlistError(f"port bit {name} is tied to another port or a constant")
            names[bit] = name
    return names


def convert(design, top, cells, subcircuit):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"the netlist holds no module {top}")
    module = modules[top]
    ports = bit_names(module)
    if not module.get("cells"):
        raise NetlistError(f"module {top} holds no cells")

    # Write one instance for each cell, its pins in the kit's order
    lines = []
    for number, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"cell {name} is a {kind}, which the kit's SPICE does not hold")
        nodes = []
        for pin in cells[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin, [])
            direction = modules.get(kind, {}).get("ports", {}).get(pin, {}).get("direction")
            if not bits and direction == "output":
                nodes.append(f"open{number}_{pin}")
                continue
            if len(bits) != 1 or isinstance(bits[0], str):
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) is {bits or 'open'}, not one net")
            nodes.append(ports.get(bits[0], f"n{bits[0]}"))
        lines.append(f"X{number} {' '.join(nodes)} {kind}")

    header = f".subckt {subcircuit} {' '.join(ports.values())} VPWR VGND"
    return [header, *lines, f".ends {subcircuit}"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist after technology mapping")
    parser.add_argument("kit", help="the kit's SPICE of the standard cells")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--subckt", required=True, help="name of the written subcircuit")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    args = parser.parse_args()

    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        try:
            design = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise NetlistError(f"{path}: {error}") from None
        lines = convert(design, args.top, kit_ports(args.kit), args.subckt)
    except NetlistError as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1

    title = f"* {args.top} in kit cells, written by scripts/logic_spice.py from {args.netlist}"
    Path(args.out).write_text("\n".join([title, *lines, ""]))
    print(f"wrote {args.out}: {len(lines) - 2} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
