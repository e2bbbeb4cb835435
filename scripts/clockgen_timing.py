#!/usr/bin/env python3
"""Clock generator timing sweep"""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corner as corner_settings  # noqa: E402
BENCH = ROOT / "benches/clockgen_timing.sp"
NETLIST = ROOT / "build/xschem/katlix_clockgen.spice"
RUNS = ROOT / "build/clockgen"
DOC = ROOT / "doc/clockgen_timing.rst"
# Run name and corner.py arguments. Typical transistors carry each passive corner, since the hold
# window is held at typical transistors.
CORNERS = {
    "tt": ["tt"],
    "tt_rc_high": ["custom", "--process", "tt", "--vdd", "1.8", "--temp", "27", "--passives", "high"],
    "tt_rc_low": ["custom", "--process", "tt", "--vdd", "1.8", "--temp", "27", "--passives", "low"],
    "ss_cold": ["ss_cold"],
    "ff_hot": ["ff_hot"],
}
TYPICAL = ["tt", "tt_rc_high", "tt_rc_low"]
COMMAND = "make clockgen-timing"

NS = 1e-9
GAPS = [
    ("gap_az_ref", "az off to ref off"),
    ("gap_ref_cmp", "ref off to cmp on"),
    ("gap_cmp_az", "cmp off to az on"),
    ("gap_cmp_ref", "cmp off to ref on"),
    ("gap_cmp_trk", "cmp off to trk on"),
    ("gap_trk_lat", "trk off to lat on"),
]
LINES = ["az", "azb", "ref", "refb", "cmp", "cmpb", "trk", "trkb", "lat", "latb", "lclk"]
PARKED_HIGH = ["az", "ref", "cmpb", "trkb", "latb"]
PARKED_LOW = ["azb", "refb", "cmp", "trk", "lat", "lclk"]
EDGES_AFTER_FALL = ["az_fall", "azb_rise", "ref_fall", "refb_rise", "cmp_rise", "cmpb_fall", "trk_fall",
                    "trkb_rise", "lat_rise", "latb_fall", "lat_fall", "latb_rise", "lclk_rise"]
EDGES_AFTER_RISE = ["cmp_fall", "cmpb_rise", "az_rise", "azb_fall", "ref_rise", "refb_fall", "trk_rise",
                    "trkb_fall", "lclk_fall"]

# Limits
HOLD_RANGE = (1.4 * NS, 1.6 * NS)
MAX_INTERVAL = 4.5 * NS
MAX_OVERLAP = 0.3
MAX_EDGE = 0.3 * NS
MAX_TRK_SKEW = 0.05 * NS
MAX_POWER = 0.8e-3
MAX_PD_CURRENT = 1e-6
RAIL_FRACTION = 0.1
MIN_RESTART_WIDTH = 0.95


def measure_names(deck):
    return re.findall(r"^\.meas\s+tran\s+(\w+)", deck, re.M | re.I)


def parse(log, names):
    """Measured values by name, and every problem that makes the run unusable."""
    problems = []
    if re.search(r"transient op", log, re.I):
        problems.append("the operating point failed and ngspice fell back to a transient one")
    if re.search(r"timestep too small|simulation interrupted|doanalyses", log, re.I):
        problems.append("the transient run stopped early")
    section = log.split("Measurements for Transient Analysis", 1)
    if len(section) < 2:
        problems.append("the log holds no measurements")
        return {}, problems
    found = {}
    for line in section[1].split("\n"):
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line.strip())
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                problems.append(f"measure {match[1]} reads '{match[2]}'")
    for name in names:
        if name not in found and not any(f"measure {name} " in problem for problem in problems):
            problems.append(f"measure {name} is missing")
    return found, problems


def edge_time(values, name):
    reference = values["clk_fall"] if name in EDGES_AFTER_FALL else values["clk_rise_next"]
    return values[name] - reference


def judge(corner, values, vdd):
    """Checks of one corner as (quantity, value, limit, passed, group), where passed is None for a figure only shown."""
    checks = []

    def check(quantity, value, limit, passed, group="timing"):
        checks.append((quantity, value, limit, passed, group))

    for name, quantity in GAPS:
        check(quantity, values[name], "above 0", values[name] > 0)

    hold = values["hold_cmp_trk"]
    check("cmp rise to trk fall", hold, "1.4 to 1.6 ns at tt, any passives",
          HOLD_RANGE[0] <= hold <= HOLD_RANGE[1] if corner in TYPICAL else None)
    check("trkb rise after trk fall", values["trkb_rise"] - values["trk_fall"], f"within {MAX_TRK_SKEW / NS * 1000:.0f} ps",
          abs(values["trkb_rise"] - values["trk_fall"]) <= MAX_TRK_SKEW)
    check("trk fall to lat fall", values["sample_to_strobe_end"], "", None)
    check("lat high time", values["strobe_width"], "above 0", values["strobe_width"] > 0)
    check("az fall to lat fall", values["az_to_strobe_end"], "at most 4.5 ns",
          values["az_to_strobe_end"] <= MAX_INTERVAL)
    check("ref and cmp overlap", values["ref_cmp_overlap"], "below 0.3 V", values["ref_cmp_overlap"] < MAX_OVERLAP)

    edges = [values[f"{line}_{edge}_time"] for line in LINES for edge in ("rise", "fall")]
    check("slowest edge, 10 to 90 %", max(edges), "at most 0.3 ns at tt",
          max(edges) <= MAX_EDGE if corner in TYPICAL else None)
    skews = [values[f"skew_{line}"] for line in ("az", "ref", "cmp", "trk", "lat")]
    check("largest complement skew", max(skews), "", None)

    power = values["supply_power"]
    check("supply power, running", power, "at most 0.8 mW at tt", power <= MAX_POWER if corner in TYPICAL else None,
          "power")
    check("supply current, parked", values["pd_current"], "below 1 uA", values["pd_current"] < MAX_PD_CURRENT, "power")

    # Compare the parked levels with the rail each line must sit on
    worst = max([vdd - values[f"park_{line}"] for line in PARKED_HIGH] + [values[f"park_{line}"] for line in PARKED_LOW])
    check("parked level, worst distance from its rail", worst, "below 10 % of vdd", worst < RAIL_FRACTION * vdd,
          "power")
    quiet = max(values[f"quiet_{line}"] for line in ("cmp", "lat", "lclk"))
    check("cmp, lat and lclk while parked", quiet, "below 10 % of vdd", quiet < RAIL_FRACTION * vdd, "power")

    # Check that the first pulses after pd falls follow the next clk fall at their running width
    first = min(values[f"restart_{line}_rise"] for line in ("cmp", "lat", "lclk")) - values["restart_clk_fall"]
    check("first rise after release, from the next clk fall", first, "above 0", first > 0, "power")
    running = {"cmp": values["cmp_fall"] - values["cmp_rise"], "lat": values["strobe_width"],
               "lclk": values["lclk_fall"] - values["lclk_rise"]}
    ratio = min(values[f"restart_{line}_width"] / running[line] for line in running)
    check("first pulse width after release, of the running width", ratio, "at least 0.95",
          ratio >= MIN_RESTART_WIDTH, "power")
    return checks


def header(corner, folder):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/corner.py")] + CORNERS[corner] + ["--init", str(folder)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"corner.py {corner}: {result.stderr.strip()}")
    (folder / "corner.spice").write_text(result.stdout)
    match = re.search(r"^\.param vdd=(\S+)", result.stdout, re.M)
    return float(match[1])


def simulate(corner, names):
    folder = RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    vdd = header(corner, folder)
    print(f"clockgen-timing: {corner} started", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(BENCH)], cwd=folder, capture_output=True, text=True,
                            env=corner_settings.runner_environment(folder))
    log = result.stdout + result.stderr
    (folder / "log.txt").write_text(log)
    values, problems = parse(log, names)
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with {result.returncode}")
    print(f"clockgen-timing: {corner} finished in {time.monotonic() - start:.0f} s, "
          f"{len(values)} of {len(names)} measures", flush=True)
    return {"vdd": vdd, "values": values, "problems": problems}


def show(quantity, value):
    if value is None:
        return "missing"
    if "power" in quantity:
        return f"{value * 1e3:.3f} mW"
    if "current" in quantity:
        return f"{value * 1e9:.1f} nA"
    if "overlap" in quantity or "level" in quantity or "while parked" in quantity:
        return f"{value:.3f} V"
    if "width after" in quantity:
        return f"{value:.3f}"
    return f"{value / NS:.3f} ns"


def table(header_row, rows):
    widths = [max(len(str(row[column])) for row in [header_row] + rows) for column in range(len(header_row))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header_row, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def result_rows(results, group):
    corners = list(results)
    quantities = []
    for corner in corners:
        for quantity, _, limit, _, kind in results[corner]["checks"] or []:
            if kind == group and quantity not in [row[0] for row in quantities]:
                quantities.append((quantity, limit))
    rows = []
    for quantity, limit in quantities:
        row = [quantity]
        for corner in corners:
            entry = next((item for item in results[corner]["checks"] or [] if item[0] == quantity), None)
            if entry is None:
                row.append("missing")
            else:
                row.append(show(quantity, entry[1]) + (" FAIL" if entry[3] is False else ""))
        rows.append(row + [limit])
    return rows


def strobe_note(results):
    values = results.get("tt", {}).get("values", {})
    if not all(name in values for name in ("sample_to_strobe_end", "strobe_width", "lat_rise", "trk_fall")):
        return ""
    return (f"At tt the strobe ends {values['sample_to_strobe_end'] / NS:.2f} ns after trk falls. lat rises "
            f"{(values['lat_rise'] - values['trk_fall']) / NS:.2f} ns after trk falls, because it waits for trkb "
            f"through its own gate and driver, and it is high for {values['strobe_width'] / NS:.2f} ns.")


def write_doc(results):
    corners = list(results)
    timing = result_rows(results, "timing")
    power = result_rows(results, "power")

    edge_rows = []
    for name in EDGES_AFTER_FALL + EDGES_AFTER_RISE:
        line, edge = name.split("_")
        after = "clk fall" if name in EDGES_AFTER_FALL else "clk rise"
        row = [f"{line} {'rises' if edge == 'rise' else 'falls'}", after]
        for corner in corners:
            values = results[corner]["values"]
            known = all(key in values for key in (name, "clk_fall", "clk_rise_next"))
            row.append(f"{edge_time(values, name) / NS:.3f}" if known else "missing")
        edge_rows.append(row)

    failures = []
    for corner in corners:
        failures += [f"{corner}: {problem}" for problem in results[corner]["problems"]]
        failures += [f"{corner}: {quantity} is {show(quantity, value)}, limit {limit}"
                     for quantity, value, limit, passed, _ in results[corner]["checks"] or [] if passed is False]
    if failures:
        verdict = "These checks failed:\n\n" + "\n".join(f"- {failure}" for failure in failures)
    else:
        verdict = f"All checks passed at {', '.join(corners)}."

    text = f"""..
   Generated by scripts/clockgen_timing.py from the runs of {COMMAND}. Edit the script, not this file.

Clock generator timing
======================

katlix_clockgen derives the comparator phases az, ref and cmp, the sampler phase trk, the latch strobe lat
and the logic clock lclk from the 50 MHz clk. Each phase except lclk has a complement, since the switches
it drives are transmission gates. The fall of clk starts the compare sequence and the next rise of clk
ends it. az, azb, ref and refb each have a gate of their own. cmp, trk and lat each have one gate, and
their complements are taken from it through one more inverter. Each gate waits for the lines of the
switch before it:

- az falls, and ref and refb follow az and azb through two stages.
- cmp rises once ref is low and refb is high. Its gate senses the ref line through a small inverter.
- trk falls when a delay node, charged from the cmp line through a long lvt pfet into a pfet gate
  capacitor, crosses the threshold of its detector. The delay is made of transistors alone, because an RC
  of res_high_po and MIM moved the hold from 1.20 to 1.77 ns over the passive corners at typical
  transistors.
- trk and trkb leave the trk gate through two matched paths, a pass gate and a driver for trk and two
  inverters for trkb, with a weak cross-coupled pair between the driver inputs. The fall of trk and the
  rise of trkb must coincide, because each line turns one sampler switch off and the other switch's
  dummy on.
- lat rises once trkb is high. It falls when an RC delay, charged from the trkb line, crosses the
  threshold of its detector.

When clk rises, cmp falls first. Then az, ref and trk rise, and an nfet on cmpb empties the hold delay
node. lclk is the inverse of the gated clock and rises on each fall of clk.

When pd rises, a park latch forces the gated clock high, which is the auto-zero state, and holds trk and
lat low. The latch is cleared only while clk is high. After pd falls, the first phases therefore start at
the next fall of clk with their full width. The pfets on nodes that are low in power-down are
pfet_01v8_hvt, because a standard pfet leaks about 0.1 uA/um at ff 105 C.

Testbench
---------

The testbench (benches/clockgen_timing.sp) drives clk through 50 ohm with 0.2 ns edges. trk and trkb
drive the sampler cell itself, tracking REFHI through 100 ohm with 0.5 pF more on the bus, and every other
line drives a capacitor to vss:

{table(["Line", "Load"], [["az, azb", "246 fF"], ["ref, refb", "310 fF"], ["cmp, cmpb", "310 fF"],
                           ["trk, trkb", "katlix_sampler and 50 fF"], ["lat, latb", "246 fF"],
                           ["lclk", "50 fF"]])}

The corners are tt, ss_cold and ff_hot of the specification, and typical transistors with high
(tt_rc_high) and low (tt_rc_low) resistors and capacitors. ss_cold carries high passives and ff_hot low
ones.

It runs five clock periods with pd low. pd then rises at 105 ns, while trk is high, and falls at 175 ns,
while clk is low, and two more periods follow. Edges are timed at half the supply in the period that
starts at 60 ns. A gap runs from the last gate edge of the switch that opens to the first gate edge of the
switch that closes, which covers both lines of each pair. The overlap is the largest value over the whole
run of min(max(ref, vdd - refb), max(cmp, vdd - cmpb)). Supply power is averaged over three running
periods and the parked current over two periods in power-down with clk running.

Results
-------

{table(["Quantity"] + corners + ["Limit"], timing)}

{strobe_note(results)}

{table(["Quantity"] + corners + ["Limit"], power)}

{verdict}

Edge times
----------

Times are in ns after the clk edge at the cell pin.

{table(["Edge", "After"] + corners, edge_rows)}

Running the sweep
-----------------

You can run the sweep again with ``{COMMAND}``, which netlists the cell and calls
``python3 scripts/clockgen_timing.py``. Each corner runs in build/clockgen/CORNER/, which holds the corner
header and the ngspice log. The script exits with an error when a measure is missing or a check fails.
"""
    DOC.write_text(text)


def self_test():
    names = ["first", "second", "third"]
    log = "Circuit: test\n  Measurements for Transient Analysis\n\nfirst  =  1.5e-09\nsecond =   failed\n"
    values, problems = parse(log, names)
    assert values == {"first": 1.5e-9}, values
    assert any("second" in problem for problem in problems), problems
    assert any("third is missing" in problem for problem in problems), problems
    assert parse("Note: Transient op started\n" + log, names)[1][0].startswith("the operating point")
    assert "no measurements" in parse("garbled", names)[1][0]

    # Build a clean corner and break it one way at a time
    good = {name: 1 * NS for name, _ in GAPS}
    good.update({"trk_fall": 72.5 * NS, "trkb_rise": 72.51 * NS})
    good.update({"hold_cmp_trk": 1.5 * NS, "sample_to_strobe_end": 1 * NS, "strobe_width": 0.8 * NS,
                 "az_to_strobe_end": 3 * NS, "ref_cmp_overlap": 0.05, "supply_power": 0.5e-3, "pd_current": 30e-9,
                 "restart_clk_fall": 190 * NS, "cmp_rise": 71 * NS, "cmp_fall": 80.5 * NS, "lclk_rise": 70.3 * NS,
                 "lclk_fall": 80.3 * NS})
    good.update({f"{line}_{edge}_time": 0.25 * NS for line in LINES for edge in ("rise", "fall")})
    good.update({f"skew_{line}": 0.05 * NS for line in ("az", "ref", "cmp", "trk", "lat")})
    good.update({f"park_{line}": 1.8 for line in PARKED_HIGH})
    good.update({f"park_{line}": 0.0 for line in PARKED_LOW})
    good.update({f"quiet_{line}": 0.001 for line in ("cmp", "lat", "lclk")})
    good.update({"restart_cmp_rise": 190.6 * NS, "restart_lat_rise": 192.2 * NS, "restart_lclk_rise": 190.3 * NS,
                 "restart_cmp_width": 9.5 * NS, "restart_lat_width": 0.8 * NS, "restart_lclk_width": 10 * NS})

    def failed(changes, corner="tt"):
        values = dict(good, **changes)
        return [quantity for quantity, _, _, passed, _ in judge(corner, values, 1.8) if passed is False]

    assert failed({}) == [], failed({})
    assert failed({"gap_ref_cmp": -0.05 * NS}) == ["ref off to cmp on"]
    assert failed({"hold_cmp_trk": 0.75 * NS}) == ["cmp rise to trk fall"]
    assert failed({"hold_cmp_trk": 3 * NS}) == ["cmp rise to trk fall"]
    assert failed({"hold_cmp_trk": 3 * NS}, "ss_cold") == []
    assert failed({"hold_cmp_trk": 1.75 * NS}, "tt_rc_high") == ["cmp rise to trk fall"]
    assert failed({"hold_cmp_trk": 1.27 * NS}, "tt_rc_low") == ["cmp rise to trk fall"]
    assert failed({"trkb_rise": 72.78 * NS}, "ss_cold") == ["trkb rise after trk fall"]
    assert failed({"trkb_rise": 72.22 * NS}, "ff_hot") == ["trkb rise after trk fall"]
    assert failed({"az_to_strobe_end": 4.6 * NS}, "ss_cold") == ["az fall to lat fall"]
    assert failed({"ref_cmp_overlap": 0.6}) == ["ref and cmp overlap"]
    assert failed({"park_cmp": 0.9}) == ["parked level, worst distance from its rail"]
    assert failed({"park_az": 0.9}) == ["parked level, worst distance from its rail"]
    assert failed({"restart_lat_rise": 189 * NS}) == ["first rise after release, from the next clk fall"]
    assert failed({"restart_cmp_width": 4.7 * NS}) == ["first pulse width after release, of the running width"]
    assert failed({"pd_current": 2e-6}, "ff_hot") == ["supply current, parked"]
    print("clockgen-timing: self-test passed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--self-test", action="store_true", help="check the parser and the checks, then stop")
    args = parser.parse_args()

    self_test()
    if args.self_test:
        return 0
    if not NETLIST.exists():
        sys.exit(f"clockgen-timing: {NETLIST.relative_to(ROOT)} is missing; run make {NETLIST.relative_to(ROOT)}")

    # Run the corners, two at a time at most
    names = [name.lower() for name in measure_names(BENCH.read_text())]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = dict(zip(args.corners, pool.map(lambda corner: simulate(corner, names), args.corners)))

    # Judge each corner that measured everything
    for corner, run in runs.items():
        complete = all(name in run["values"] for name in names)
        run["checks"] = judge(corner, run["values"], run["vdd"]) if complete else None
        for quantity, value, limit, passed, _ in run["checks"] or []:
            if passed is False:
                print(f"clockgen-timing: {corner}: {quantity} is {show(quantity, value)}, limit {limit}")
        for problem in run["problems"]:
            print(f"clockgen-timing: {corner}: {problem}")

    write_doc(runs)
    print(f"clockgen-timing: wrote {DOC.relative_to(ROOT)}")
    bad = [corner for corner, run in runs.items()
           if run["problems"] or run["checks"] is None or any(item[3] is False for item in run["checks"])]
    if bad:
        print(f"clockgen-timing: FAIL at {', '.join(bad)}")
        return 1
    print("clockgen-timing: every check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
