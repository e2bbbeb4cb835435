#!/usr/bin/env python3
"""Model header for one corner, for block runs outside signoff."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff/katlix.limits.toml"
CONFIG = Path(__file__).resolve().parent.parent / "signoff/katlix.spice.toml"


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def spice_options():
    """The ngspice options of the sign-off runs, so that block runs integrate as they do."""
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    if not options:
        sys.exit(f"corner: {CONFIG} sets no [spice] options")
    return options


def section(path, name):
    """The cards of one section of the kit's library, with its nested sections written out."""
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        sys.exit(f"corner: no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process, vdd, temp, res="typ", cap="typ", params=None):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = "\n".join(section(library, process))
    # Swap the passive corner in, since the kit pairs it with typical devices only
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    lines = [text, f".option {spice_options()}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n"


def spice_init():
    """The PDK's own ngspice settings, which signoff reads too, with one thread."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/spinit"
    lines = [line for line in kit.read_text().split("\n") if line.startswith("set ")]
    if "set ngbehavior=hsa" not in lines:
        sys.exit(f"corner: {kit} does not set ngbehavior=hsa")
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def runner_environment(folder):
    """Environment that points ngspice at a run folder's .spiceinit, as signoff does for its runs."""
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="a corner of the limits file, or 'custom'")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--passives", default="typ", choices=["typ", "high", "low"])
    parser.add_argument("--init", metavar="FOLDER", help="also write the PDK's ngspice settings to FOLDER/.spiceinit")
    args = parser.parse_args()
    if args.init:
        Path(args.init).mkdir(parents=True, exist_ok=True)
        (Path(args.init) / ".spiceinit").write_text(spice_init())
    if args.corner == "custom":
        print(header(args.process, args.vdd, args.temp, args.passives, args.passives, {"vrefhi": 1.3, "vreflo": 0.3}), end="")
        return
    known = corners()
    if args.corner not in known:
        sys.exit(f"corner: {args.corner} is none of {', '.join(known)}")
    corner = known[args.corner]
    print(header(corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"), corner.get("cap", "typ"),
                 corner.get("params")), end="")


if __name__ == "__main__":
    main()
