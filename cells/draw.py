#!/usr/bin/env python3
"""Schematic writer for the leaf cells."""

import os
import re
import sys
import textwrap
from pathlib import Path

SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/sky130_fd_pr"
PITCH_X, COLUMNS = 400, 6
STUB = 30  # wire from a pin to its label, clear of the symbol's own texts
REASON_WIDTH = 44  # characters a line under a device

# Kit devices: symbol, its pin names in SPICE order, and the attributes that the netlister needs.
KIT = {
    "nfet_01v8": "nfet_01v8", "nfet_01v8_lvt": "nfet_01v8_lvt",
    "pfet_01v8": "pfet_01v8", "pfet_01v8_lvt": "pfet_01v8_lvt", "pfet_01v8_hvt": "pfet_01v8_hvt",
    "cap_mim_m3_1": "cap_mim_m3_1",
    "res_high_po_0p35": "res_high_po_0p35", "res_high_po_0p69": "res_high_po_0p69",
    "res_high_po_1p41": "res_high_po_1p41", "res_high_po_2p85": "res_high_po_2p85",
    "res_high_po_5p73": "res_high_po_5p73",
}
PINS = {"M": ["D", "G", "S", "B"], "C": ["c0", "c1"], "R": ["P", "M", "B"]}


def pin_places(symbol):
    """Centre of each pin box of a symbol, by pin name."""
    places = {}
    for line in Path(symbol).read_text().split("\n"):
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            places[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return places


def fet_template(w, nf):
    """Junction areas and perimeters as the kit's own symbols compute them."""
    return (f'ad="\'int(({nf}+1)/2) * {w}/{nf} * 0.29\'" pd="\'2*int(({nf}+1)/2) * ({w}/{nf} + 0.29)\'" '
            f'as="\'int(({nf}+2)/2) * {w}/{nf} * 0.29\'" ps="\'2*int(({nf}+2)/2) * ({w}/{nf} + 0.29)\'" '
            f'nrd="\'0.29 / {w}\'" nrs="\'0.29 / {w}\'" sa=0 sb=0 sd=0')


def read(path, groups=None):
    """Ports and devices of a cell description: one line each, with the reason after '|'.

    A comment names the group of the devices below it. Where several comments stand together, the last
    names the group and the others are notes, kept in groups as (label, notes, device indices).
    """
    ports, devices, pending = [], [], []
    for number, raw in enumerate(Path(path).read_text().split("\n"), 1):
        text, _, reason = raw.partition("|")
        words = text.split()
        if not words:
            continue
        if words[0].startswith("#"):
            if ports:
                pending.append(raw.lstrip("# ").strip())
            continue
        if words[0] == "port":
            ports.append((words[1], words[2]))
            continue
        if groups is not None and (pending or not groups):
            groups.append((pending[-1] if pending else "", pending[:-1], []))
            pending = []
        if groups is not None:
            groups[-1][2].append(len(devices))
        name, letter = words[0], words[0][0].upper()
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if letter not in "MCRX" or len(plain) < 2:
            sys.exit(f"{path}:{number}: cannot read '{raw.strip()}'")
        devices.append((name, plain[:-1], plain[-1], values, reason.strip()))
    return ports, devices


def write_symbol(folder, cell, ports):
    left = [name for name, kind in ports if kind == "in"]
    right = [name for name, kind in ports if kind != "in"]
    height = 20 * max(len(left), len(right), 1) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -60 -10 60 -10 {{}}", f"L 4 60 -10 60 {height - 10} {{}}",
             f"L 4 60 {height - 10} -60 {height - 10} {{}}", f"L 4 -60 {height - 10} -60 -10 {{}}",
             f"T {{@name}} -55 -30 0 0 0.2 0.2 {{}}", f"T {{@symname}} -55 {height - 5} 0 0 0.2 0.2 {{}}"]
    boxes = []
    for name, kind in ports:
        side, index = (-1, left.index(name)) if kind == "in" else (1, right.index(name))
        x, y = side * 80, 20 * index + 10
        direction = {"in": "in", "out": "out"}.get(kind, "inout")
        boxes.append((name, f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}"))
        lines += [f"L 4 {x} {y} {side * 60} {y} {{}}", f"T {{{name}}} {side * 55} {y - 6} 0 {int(side > 0)} 0.15 0.15 {{}}"]
    # Pin boxes in port order, so that @pinlist follows the .subckt line.
    lines += [box for _, box in boxes]
    (folder / f"{cell}.sym").write_text("\n".join(lines) + "\n")


def device_view(folder, source, name, nodes, model, values):
    """Symbol, attributes and pin places of one device, with the kit's junction areas for a transistor."""
    letter = name[0].upper()
    if letter == "X":
        pins = [port for port, _ in read(folder / f"{model}.cell")[0]]
        return f"{model}.sym", f"name={name}", pins, pin_places(folder / f"{model}.sym")
    if model not in KIT:
        sys.exit(f"{source}: {name}: {model} is not a kit device known here")
    attributes = f"name={name} model={model} spiceprefix=X " + " ".join(f"{key}={value}" for key, value in values.items())
    if letter == "M":
        attributes += " mult=1 " + fet_template(values["W"], values.get("nf", 1))
        attributes += "" if "nf" in values else " nf=1"
    elif letter == "C":
        attributes += " MF=1"
    else:
        attributes += " mult=1"
    return (f"sky130_fd_pr/{KIT[model]}.sym", attributes, PINS[letter],
            pin_places(SYMBOLS / f"{KIT[model]}.sym"))


def pin_label(name, pin, node, x, y, px, py, subcircuit):
    """A label on each pin, off to the side away from the symbol and its texts."""
    if subcircuit or px < -5:
        return [f"C {{lab_pin.sym}} {x + px} {y + py} 0 {int(px > 0)} {{name=l_{name}_{pin} lab={node}}}"]
    # Take pins on the right or at the ends out on a short wire, clear of the symbol's texts
    if abs(py) < 5:
        end_x, end_y = x + px + 4 * STUB, y + py
    else:
        end_x, end_y = x + px, y + py + (STUB if py > 0 else -STUB)
    return [f"N {x + px} {y + py} {end_x} {end_y} {{lab={node}}}",
            f"C {{lab_pin.sym}} {end_x} {end_y} 0 1 {{name=l_{name}_{pin} lab={node}}}"]


def write_schematic(folder, cell, ports, devices, groups, source):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Generated by cells/draw.py from cells/{source}; edit that file, not this one.}} 0 -200 0 0 0.3 0.3 {{}}"]

    # Ports in a column on the left
    for index, (name, kind) in enumerate(ports):
        symbol = {"in": "ipin", "out": "opin"}.get(kind, "iopin")
        lines.append(f"C {{{symbol}.sym}} -300 {30 * index} 0 0 {{name=p{index + 1} lab={name} sim_pinnumber={index + 1}}}")

    # One row of devices for each group, under its label and notes
    top = 0
    for label, notes, members in groups:
        for note in notes:
            lines.append(f"T {{{note}}} 0 {top} 0 0 0.22 0.22 {{}}")
            top += 30
        lines.append(f"T {{{label}}} 0 {top} 0 0 0.4 0.4 {{}}")
        top += 40
        for start in range(0, len(members), COLUMNS):
            row = [devices[index] for index in members[start:start + COLUMNS]]
            views = [device_view(folder, source, name, nodes, model, values) for name, nodes, model, values, _ in row]
            rise = max(-min(py for _, _, _, places in views for _, py in places.values()), 30) + STUB + 20
            drop = max(max(py for _, _, _, places in views for _, py in places.values()), 30) + STUB + 10
            y = top + rise
            depth = 0
            for column, ((name, nodes, model, values, reason), (symbol, attributes, pins, places)) in \
                    enumerate(zip(row, views)):
                if len(nodes) != len(pins):
                    sys.exit(f"{source}: {name} has {len(nodes)} nodes for the pins {' '.join(pins)}")
                x = 100 + PITCH_X * column
                lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
                for pin, node in zip(pins, nodes):
                    px, py = places[pin]
                    lines += pin_label(name, pin, node, x, y, px, py, name[0].upper() == "X")
                wrapped = textwrap.wrap(reason, REASON_WIDTH)
                if wrapped:
                    lines.append(f"T {{{chr(10).join(wrapped)}}} {x - 60} {y + drop} 0 0 0.2 0.2 {{}}")
                depth = max(depth, 22 * len(wrapped))
            top = y + drop + depth + 60
    (folder / f"{cell}.sch").write_text("\n".join(lines) + "\n")


def main():
    for argument in sys.argv[1:]:
        path = Path(argument)
        groups = []
        ports, devices = read(path, groups)
        write_symbol(path.parent, path.stem, ports)
        write_schematic(path.parent, path.stem, ports, devices, groups, path.name)
        print(f"draw: {path.stem}: {len(ports)} ports, {len(devices)} devices")


if __name__ == "__main__":
    main()
