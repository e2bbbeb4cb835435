#!/usr/bin/env python3
"""Switch on-resistance at ss_cold"""

import argparse
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import corner  # noqa: E402

NETLISTS = ROOT / "build/xschem"
RUNS = ROOT / "build/switch_resistance"
DOC = ROOT / "doc/switch_resistance.rst"
COMMAND = "make switch-resistance"
CORNER = "ss_cold"
DELTA = 1e-3

# The tap and bus switches are judged by the settling of the bottom plate, not by a resistance
SETTLING_LOG = ROOT / "build/blocks/switch_settling/ss_cold/log.txt"
SETTLING_COMMAND = "make switch-settling"
SETTLING_BUDGET_MV = 0.05 * 1000 / 32
SETTLING = "settling"

# Name, cell, devices, budget in Ohm (None where the architecture sets none, SETTLING where the
# settling run judges it), levels (first, last, step) or None for the supply level
SWITCHES = [
    ("Sampler", "katlix_sampler", ["Mswitch_n", "Mswitch_p"], 800, (0.3, 1.3, 0.01)),
    ("Tap switch", "katlix_comparator", ["Mtapn", "Mtapp"], SETTLING, (0.3, 1.3, 0.01)),
    ("Bus switch", "katlix_comparator", ["Mbusn", "Mbusp"], SETTLING, (0.3, 1.3, 0.01)),
    ("Auto-zero switch", "katlix_comparator", ["Mazn", "Mazp"], None, (0.3, 1.3, 0.01)),
    ("REFLO switch", "katlix_powerdown", ["Mreflo"], 3, (0.3, 0.3, 0.01)),
    ("Main header", "katlix_powerdown", ["Mmain1", "Mmain2", "Mmain3", "Mmain4", "Mmain5"], 3, None),
]


def shown(path):
    """A path relative to the repository where it lies inside it."""
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def cards(text):
    """Netlist cards with their continuation lines joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def device(text, name):
    """Terminals, model and parameter text of one netlisted transistor."""
    for card in cards(text):
        words = card.split()
        if words and words[0].lower() == f"x{name}".lower():
            if len(words) < 6 or "fet" not in words[5]:
                raise ValueError(f"{name} is not a transistor card: {card}")
            return {"drain": words[1], "gate": words[2], "source": words[3], "body": words[4],
                    "model": words[5], "parameters": " ".join(words[6:])}
    raise ValueError(f"no device {name}")


def rail(node):
    """Bias of a body terminal: n-wells on VDD (or VDDC, which equals it when on), p-wells on ground."""
    if node.lower() in ("vdd", "vddc"):
        return "vdd"
    if node.lower() == "vss":
        return "0"
    raise ValueError(f"body on {node}, which is not a supply")


def deck(title, devices, levels, header, vdd):
    """A DC deck with copies of the devices between nodes a and b, gates at their on level."""
    first, last, step = (vdd, vdd, 0.01) if levels is None else levels
    lines = [f"Switch on-resistance: {title}", header, "Vdd vdd 0 {vdd}", f"Vlevel a 0 {first}"]
    sweep = f"dc Vlevel {first} {last} {step}"
    lines += [f"Vdelta b a {DELTA / 2}"]
    for name, found in devices.items():
        gate = "vdd" if "nfet" in found["model"] else "0"
        lines.append(f"X{name} b {gate} a {rail(found['body'])} {found['model']} {found['parameters']}")
    lines += [".control", "set num_threads=1", sweep,
              "wrdata plus.txt i(Vdelta)", f"alter Vdelta dc={-DELTA / 2}", sweep,
              "wrdata minus.txt i(Vdelta)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    """Level and current columns of an ngspice wrdata file."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        values = [float(word) for word in line.split()]
        if len(values) != 2:
            raise ValueError(f"{path}: expected two columns, read '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no sweep")
    return rows


def resistances(plus, minus):
    """R = dV/dI at each level, from the runs with the two signs of the small step."""
    if len(plus) != len(minus):
        raise ValueError("the two sweeps differ in length")
    result = []
    for (level, current_plus), (other, current_minus) in zip(plus, minus):
        if abs(level - other) > 1e-9:
            raise ValueError(f"the sweeps disagree at {level} V and {other} V")
        difference = abs(current_plus - current_minus)
        result.append((level, DELTA / difference if difference > 0 else float("inf")))
    return result


def largest(values):
    """The highest resistance and its level."""
    level, value = max(values, key=lambda pair: pair[1])
    return value, level


def simulate(folder, text):
    """Run one deck in its own folder; the log and data stay there."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("plus.txt", "minus.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "switch.sp").write_text(text)
    (folder / ".spiceinit").write_text(corner.spice_init())
    run = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=folder, capture_output=True, text=True,
                         env=corner.runner_environment(folder))
    (folder / "log.txt").write_text(run.stdout + run.stderr)
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"error|fatal|could not find", log, re.I):
        raise RuntimeError(f"ngspice failed, see {shown(folder / 'log.txt')}")
    return resistances(read_sweep(folder / "plus.txt"), read_sweep(folder / "minus.txt"))


def read_settling(text):
    """Worst bottom-plate errors in mV against the tap and the bus, from the log of the settling run."""
    if re.search(r"^settling: FAIL", text, re.M):
        raise ValueError("the settling run reports a failed measure")
    figures = {}
    for name in ("tap_settling_mv", "bus_settling_mv"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise ValueError(f"the settling run printed no {name}")
        try:
            figures[name] = float(match[1])
        except ValueError:
            raise ValueError(f"{name} reads '{match[1]}'") from None
        if not 0 <= figures[name] < 1000:
            raise ValueError(f"{name} reads {match[1]}, which no settled plate can give")
    return {"Tap switch": figures["tap_settling_mv"], "Bus switch": figures["bus_settling_mv"]}


def worst(settling):
    """The switch whose bottom plate is furthest from where it should be, and its error."""
    return max(settling.items(), key=lambda pair: pair[1])


def size(found, key):
    match = re.search(rf"\b{key}=(\S+)", found["parameters"])
    return match[1] if match else "?"


def measure(entry, header, vdd):
    title, cell, names, budget, levels = entry
    netlist = NETLISTS / f"{cell}.spice"
    if not netlist.exists():
        return {"title": title, "budget": budget, "problem": f"{shown(netlist)} is missing, build it with make {shown(netlist)}"}
    try:
        text = netlist.read_text()
        devices = {name: device(text, name) for name in names}
        folder = RUNS / re.sub(r"\W+", "_", title.lower()).strip("_")
        value, level = largest(simulate(folder, deck(title, devices, levels, header, vdd)))
    except (ValueError, RuntimeError) as problem:
        return {"title": title, "budget": budget, "problem": str(problem)}
    sizes = ", ".join(f"{name} {found['model'].split('__')[-1]} {size(found, 'W')}/{size(found, 'L')}"
                      for name, found in devices.items())
    return {"title": title, "budget": budget, "value": value, "level": level, "levels": levels, "sizes": sizes}


def ohms(value):
    if value is None:
        return "none set"
    if value == SETTLING:
        return f"bottom plate within {SETTLING_BUDGET_MV:.3g} mV"
    return f"{value / 1000:.3g} kOhm" if value >= 1000 else f"{value:.3g} Ohm"


def meets(row):
    if row["budget"] == SETTLING:
        return row["settling"] <= SETTLING_BUDGET_MV
    return row["budget"] is None or row["value"] <= row["budget"]


def attach_settling(results, text):
    """Give the tap and bus rows their settling figure, or a problem where the run gave none."""
    try:
        settling = read_settling(text) if text is not None else None
    except ValueError as problem:
        settling, reason = None, str(problem)
    else:
        reason = f"{shown(SETTLING_LOG)} is missing, run {SETTLING_COMMAND}"
    for row in results:
        if row["budget"] == SETTLING and "problem" not in row:
            if settling is None:
                row["problem"] = reason
            else:
                row["settling"] = settling[row["title"]]


def write_doc(results, vdd):
    failures = [row for row in results if "problem" in row or not meets(row)]
    lines = [
        "Switch on-resistance",
        "====================",
        "",
        f".. Generated by scripts/switch_resistance.py ({COMMAND}). Run it again rather than edit this file.",
        "",
        "Every switch of the converter is held here against its budget from the Katlix architecture",
        f"(Budgets) at ss_cold (ss devices, {vdd} V, -40 C). The table was made by ``{COMMAND}``, which",
        "you can run again after any change to a cell.",
        "",
        "Each switch is copied from its netlist with the same model, sizes and junction areas. The",
        "gates sit at their on levels, n-wells on VDD and p-wells on ground. Both terminals are held",
        "at the same level, which is swept in 10 mV steps, and the resistance is a 1 mV step across",
        "the switch divided by the change of its current. The REFLO switch is read at 0.3 V and the",
        "main header at VDD.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Switch",
        "     - Devices (W/L in um)",
        "     - Levels",
        "     - Largest resistance",
        "     - Budget",
        "     - Result",
    ]
    for row in results:
        if "problem" in row:
            cells = [row["title"], "", "", "not measured", ohms(row["budget"]), f"fails: {row['problem']}"]
        else:
            levels = row["levels"]
            span = f"{vdd} V" if levels is None else (
                f"{levels[0]} V" if levels[0] == levels[1] else f"{levels[0]} to {levels[1]} V")
            where = "" if levels is None or levels[0] == levels[1] else f" at {row['level']:.2f} V"
            verdict = "no budget" if row["budget"] is None else ("meets" if meets(row) else "fails")
            if row["budget"] == SETTLING:
                verdict += f", {row['settling']:.2f} mV"
            cells = [row["title"], row["sizes"], span, ohms(row["value"]) + where, ohms(row["budget"]), verdict]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines += ["", "The main header row covers its five devices alone. In operation the pre-charge path is in",
              "parallel with them. The architecture sets no budget for the auto-zero switch, so its row is",
              "given for reference only.", "",
              "The tap and bus switches have no resistance budget. Their gate is weak only over a narrow band",
              "near 0.83 V at ss_cold, so they are judged by the bottom plate instead, which must be within",
              f"0.05 LSB ({SETTLING_BUDGET_MV:.3g} mV) of its tap 0.1 ns before az starts to fall, when the charge",
              "on the coupling capacitor is fixed, and of the bus at the end of the strobe, when the latches",
              "close. The plate is read before the edge of az, because the kick of that edge belongs to the",
              "offset of the auto-zero switch. The figure comes from ``benches/switch_settling.sp`` at ss_cold,",
              "run by",
              f"``{SETTLING_COMMAND}``. It covers taps 13 to 20 (0.71 to 0.93 V) over eight conversions of",
              "VIN alternating between 0.3 and 1.3 V, and the worst plate of those is given in the table.", ""]
    if failures:
        lines += ["Failures", "--------", ""]
        lines += [f"* {row['title']}: " + (row["problem"] if "problem" in row else
                  (f"bottom plate {row['settling']:.2f} mV from {'its tap' if row['title'] == 'Tap switch' else 'the bus'}, "
                   f"against {SETTLING_BUDGET_MV:.3g} mV."
                   if row["budget"] == SETTLING else f"{ohms(row['value'])} against {ohms(row['budget'])}."))
                  for row in failures]
        lines.append("")
    DOC.write_text("\n".join(lines))
    return failures


def check():
    """Known answers for the extraction, and a garbled sweep that must fail."""
    header = corner.header("tt", 1.8, 27)
    with tempfile.TemporaryDirectory() as scratch:
        # Read two known resistors
        for ohm in (1234.0, 2.5):
            text = (f"Known resistor\n{header}\nVdd vdd 0 1.8\nVlevel a 0 0.3\nVdelta b a {DELTA / 2}\n"
                    f"R1 b a {ohm}\n.control\nset num_threads=1\n"
                    f"dc Vlevel 0.3 1.3 0.5\nwrdata plus.txt i(Vdelta)\nalter Vdelta dc={-DELTA / 2}\n"
                    "dc Vlevel 0.3 1.3 0.5\nwrdata minus.txt i(Vdelta)\n.endc\n.end\n")
            value, _ = largest(simulate(Path(scratch) / f"r{ohm}", text))
            assert abs(value / ohm - 1) < 1e-3, f"a {ohm} Ohm resistor reads {value} Ohm"
            print(f"switch_resistance: check: {ohm} Ohm resistor reads {value:.6g} Ohm")
        # Pick the worst in both orders
        for order in ([(0.3, 100.0), (0.8, 700.0)], [(0.3, 700.0), (0.8, 100.0)]):
            assert largest(order)[0] == 700.0, f"largest picks the wrong value from {order}"
        # Refuse bad sweeps
        garbled = Path(scratch) / "garbled.txt"
        garbled.write_text("0.3 1e-3 7\n")
        try:
            read_sweep(garbled)
        except ValueError:
            print("switch_resistance: check: a garbled sweep is refused")
        else:
            raise AssertionError("a garbled sweep was accepted")
        try:
            resistances([(0.3, 1e-3)], [(0.4, 2e-3)])
        except ValueError:
            print("switch_resistance: check: sweeps at different levels are refused")
        else:
            raise AssertionError("sweeps at different levels were accepted")
        # Read the settling figures, and refuse a run that failed, printed nothing or printed nonsense
        good = "settling: failures 0\ntap_settling_mv = 1.030000e+00\nbus_settling_mv = 2.000000e-01\n"
        assert read_settling(good) == {"Tap switch": 1.03, "Bus switch": 0.2}, read_settling(good)
        for bad in (good.replace("bus_settling_mv", "bus_mv"), good.replace("1.030000e+00", "nan?"),
                    "settling: FAIL tap17 found no value in period 4\n" + good, ""):
            try:
                read_settling(bad)
            except ValueError:
                pass
            else:
                raise AssertionError(f"a bad settling log was accepted: {bad!r}")
        print("switch_resistance: check: settling figures are read, and bad settling logs are refused")
        for order in ({"Tap switch": 1.03, "Bus switch": 0.2}, {"Tap switch": 0.2, "Bus switch": 1.03}):
            assert worst(order)[1] == 1.03, f"worst picks the wrong switch from {order}"
        missing = Path(scratch) / "missing.txt"
        try:
            read_sweep(missing)
        except (OSError, ValueError):
            print("switch_resistance: check: a missing sweep is refused")
        else:
            raise AssertionError("a missing sweep was accepted")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="test the extraction on known resistors")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at once")
    args = parser.parse_args()
    if args.check:
        check()
        return 0

    # Take the model header of the corner
    settings = corner.corners()[CORNER]
    header = corner.header(settings["process"], settings["vdd"], settings["temp"], settings.get("res", "typ"),
                           settings.get("cap", "typ"), settings.get("params"))
    # Measure up to two switches at a time, one ngspice thread each
    print(f"switch_resistance: {len(SWITCHES)} switches at {CORNER}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda entry: measure(entry, header, settings["vdd"]), SWITCHES))
    attach_settling(results, SETTLING_LOG.read_text() if SETTLING_LOG.exists() else None)
    # Report each switch and write the table
    for row in results:
        if "problem" in row:
            print(f"switch_resistance: {row['title']}: FAIL, {row['problem']}")
        else:
            verdict = ("no budget set" if row["budget"] is None else
                       ("meets " if meets(row) else "FAIL, above ") + ohms(row["budget"]))
            if row["budget"] == SETTLING:
                verdict = f"bottom plate {row['settling']:.2f} mV, " + verdict
            print(f"switch_resistance: {row['title']}: {ohms(row['value'])} at {row['level']:.2f} V, {verdict}")
    settled = {row["title"]: row["settling"] for row in results if "settling" in row}
    if settled:
        title, value = worst(settled)
        print(f"switch_resistance: worst bottom plate on the {title.lower()}, {value:.2f} mV")
    failures = write_doc(results, settings["vdd"])
    print(f"switch_resistance: wrote {shown(DOC)}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
