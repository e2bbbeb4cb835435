#!/usr/bin/env python3
"""Block benches at the crossings of the operating range"""

import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import clockgen_timing  # noqa: E402
import corner  # noqa: E402
from clockgen_timing import table  # noqa: E402
RUNS = ROOT / "build/crossings"
RESULTS = RUNS / "results.json"
DOC = ROOT / "doc/crossings.rst"
NETLISTS = ROOT / "build/xschem"
COMMAND = "make crossings"

# Process, supply, temperature and passives of each crossing
CROSSINGS = {
    "ss_m40_1v62": ("ss", 1.62, -40, "typ"),
    "sf_m40_1v62": ("sf", 1.62, -40, "typ"),
    "fs_m40_1v62": ("fs", 1.62, -40, "typ"),
    "ff_105_1v62": ("ff", 1.62, 105, "typ"),
    "ff_m40_1v98_low": ("ff", 1.98, -40, "low"),
    "tt_27_1v8_high": ("tt", 1.8, 27, "high"),
    "tt_27_1v8_low": ("tt", 1.8, 27, "low"),
}
BLOCKS = ["comparator", "clockgen", "powerdown", "ladder", "sampler"]
SEEDS = [1, 2, 3]
CELLS = ["katlix_comparator", "katlix_ladder4", "katlix_sampler", "katlix_clockgen", "katlix_powerdown", "katlix_slice"]

# Budgets and limits that the tables are judged against
LSB = 1.0 / 32
MIN_PHASE_MARGIN = 60.0
MIN_LOOP_GAIN = 10.0
MAX_OFFSET_LSB = 0.35
MAX_TAP_ERROR_LSB = 0.35
MAX_SEGMENT_DNL_LSB = 0.375
MAX_REFLO_OHM = 3.0

POWERDOWN_LINES = {
    "leak_na": r"power-down supply current (\S+) nA",
    "near_ns": r"near (\S+) ns after release",
    "near_mv": r"with vddc (\S+) mV below vdd",
    "recovery_ns": r"vddc within 10 mV of \S+ V at (\S+) ns after release",
    "inrush_ma": r"peak supply current (\S+) mA",
    "dip_mv": r"vdd dip (\S+) mV",
    "headers_ohm": r"vdd to vddc (\S+) Ohm",
    "reflo_ohm": r"REFLO switch (\S+) Ohm",
    "step_mv": r"vddc step from az fall to strobe end (\S+) mV",
    "decap_pf": r"vddc decoupling (\S+) pF",
    "failures": r"powerdown: failures (\S+)",
}
SAMPLER_FIGURES = ["held_error_mv", "track_error_mv"]


class RunError(Exception):
    pass


def number(text):
    try:
        value = float(text.rstrip(","))
    except ValueError:
        raise RunError(f"'{text}' is not a number")
    if not math.isfinite(value):
        raise RunError(f"'{text}' is not a finite number")
    return value


def parse_figures(log, names):
    """Values printed as 'name = number' (print, .meas), the last of each; a missing one is an error."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)", log):
        if match[1].lower() in names:
            found[match[1].lower()] = number(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"no value for {', '.join(missing)}")
    return found


def parse_lines(log, patterns):
    """Figures read from the echo lines of a block bench; each pattern must match once at least."""
    found = {}
    for name, pattern in patterns.items():
        matches = re.findall(pattern, log)
        if not matches:
            raise RunError(f"no line for {name}")
        found[name] = number(matches[-1])
    return found


def run_problems(log, returncode):
    """Signs in an ngspice log that a run cannot be trusted."""
    problems = []
    if returncode:
        problems.append(f"exited with {returncode}")
    if re.search(r"transient op", log, re.I):
        problems.append("the operating point fell back to a transient one")
    if re.search(r"timestep too small|simulation interrupted", log, re.I):
        problems.append("the transient stopped early")
    if "Compatibility modes selected: hs a" not in log:
        problems.append("ngspice ran without the PDK's ngbehavior=hsa")
    errors = re.findall(r"(?m)^Error[: ].*$", log)
    if errors:
        problems.append(errors[0].strip())
    return problems


def ladder_figures(taps, reflo_pin, refhi_pin, reflo, current):
    """Tap errors against the ideal transitions, segment DNL and the REFLO switch of a DC run.

    taps holds the 33 node voltages t0 (the bottom of the ladder, behind the REFLO switch) to t32 (REFHI).
    """
    if len(taps) != 33:
        raise RunError(f"{len(taps)} ladder nodes, not 33")
    if current <= 0:
        raise RunError("the ladder carries no current")
    lsb = (refhi_pin - reflo_pin) / 32
    errors = [(taps[k] - (reflo_pin + k * lsb)) / lsb for k in range(1, 32)]
    span = (taps[32] - taps[0]) / 32
    dnl = [(taps[k] - taps[k - 1]) / span - 1 for k in range(1, 33)]
    return {
        "tap_error_lsb": worst(errors),
        "segment_dnl_lsb": worst(dnl),
        "reflo_ohm": (taps[0] - reflo) / current,
        "ladder_ma": current * 1e3,
    }


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise RunError("nothing to take the worst of")
    return max(values, key=abs)


def worst_against(values, limit_kind):
    """The value closest to failing: the largest for an upper limit, the smallest for a lower one."""
    if not values:
        raise RunError("nothing to take the worst of")
    return max(values) if limit_kind == "max" else min(values)


def header(crossing, seed=None):
    process, vdd, temp, passives = CROSSINGS[crossing]
    done = subprocess.run([sys.executable, str(ROOT / "scripts/corner.py"), "custom", "--process", process,
                           "--vdd", str(vdd), "--temp", str(temp), "--passives", passives],
                          capture_output=True, text=True)
    if done.returncode:
        raise RunError(f"corner.py: {done.stderr.strip()}")
    text = done.stdout
    if seed is not None:
        # Mismatch as signoff applies it: the kit's switch on, and a fixed seed
        if ".param MC_MM_SWITCH=0" not in text:
            raise RunError("the corner header has no MC_MM_SWITCH to turn on")
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1") + f".option seed={seed}\n"
    return text


def prepare(folder, crossing, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header(crossing, seed))
    (folder / ".spiceinit").write_text(corner.spice_init())


def timed(command, folder, environment=None):
    """Run a command in its folder and return its log, exit code and CPU seconds."""
    cpu_file = folder / "cpu.txt"
    cpu_file.unlink(missing_ok=True)
    # Point ngspice at the folder's .spiceinit, as signoff does for its own runs
    environment = dict(environment or os.environ, **corner.runner_environment(folder))
    done = subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", str(cpu_file)] + command, cwd=folder,
                          capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "log.txt").write_text(log)
    try:
        user, system = cpu_file.read_text().split()[-2:]
        cpu = float(user) + float(system)
    except (OSError, ValueError):
        cpu = float("nan")
    return log, done.returncode, cpu


def local_deck(bench, title, folder):
    """A signoff deck made runnable by hand: the corner header and the cell netlists first.

    d_cosim does not expand $ROOT, so the bench includes are copied into the run folder with the
    project's path written in.
    """
    (folder / "include").mkdir(exist_ok=True)
    for include in (ROOT / "benches/include").glob("*.spice"):
        (folder / "include" / include.name).write_text(include.read_text().replace("$ROOT", str(ROOT)))
    lines = bench.read_text().split("\n")
    includes = [".include corner.spice"] + [f".include {NETLISTS / cell}.spice" for cell in CELLS]
    body = "\n".join(lines[1:]).replace("$ROOT/benches/include/", "include/").replace("$ROOT", str(ROOT))
    return "\n".join([title] + includes) + "\n" + body


def run_offset(crossing):
    folder = RUNS / crossing / "offset"
    prepare(folder, crossing)
    (folder / "run.sp").write_text(local_deck(ROOT / "benches/offset.sp", "Katlix offset at a crossing", folder))
    log, code, cpu = timed(["ngspice", "-b", "run.sp"], folder)
    problems = run_problems(log, code)
    figures = parse_figures(log, ["offset_mv", "transients"])
    return {"figures": figures, "problems": problems, "cpu_s": cpu}


def run_loopgain(crossing):
    folder = RUNS / crossing / "stability"
    prepare(folder, crossing)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "corner.spice"),
                       SIGNOFF_NETLIST=str(NETLISTS / "katlix_comparator.spice"))
    log, code, cpu = timed([sys.executable, str(ROOT / "scripts/loopgain.py")], folder, environment)
    problems = [f"loopgain.py exited with {code}: {log.strip().splitlines()[-1] if log.strip() else ''}"] if code else []
    spice_log = folder / "loopgain.log"
    problems += run_problems(spice_log.read_text(), 0) if spice_log.exists() else ["loopgain.py left no ngspice log"]
    figures = parse_figures(log, ["dc_loop_gain", "unity_gain_mhz", "phase_margin_deg"])
    return {"figures": figures, "problems": problems, "cpu_s": cpu}


def run_clockgen(crossing):
    folder = RUNS / crossing / "clockgen"
    prepare(folder, crossing)
    bench = ROOT / "benches/clockgen_timing.sp"
    names = [name.lower() for name in clockgen_timing.measure_names(bench.read_text())]
    log, code, cpu = timed(["ngspice", "-b", str(bench)], folder)
    values, problems = clockgen_timing.parse(log, names)
    problems = run_problems(log, code) + problems
    if problems:
        raise RunError("; ".join(problems))
    checks = clockgen_timing.judge(crossing, values, CROSSINGS[crossing][1])
    figures = {
        "smallest_gap_ns": min(values[name] for name, _ in clockgen_timing.GAPS) * 1e9,
        "hold_ns": values["hold_cmp_trk"] * 1e9,
        "az_to_strobe_end_ns": values["az_to_strobe_end"] * 1e9,
        "sample_to_strobe_end_ns": values["sample_to_strobe_end"] * 1e9,
        "strobe_end_ns": (values["lat_fall"] - values["clk_fall"]) * 1e9,
        "overlap_v": values["ref_cmp_overlap"],
        "parked_na": values["pd_current"] * 1e9,
    }
    failed = [f"{quantity} {clockgen_timing.show(quantity, value)}, limit {limit}"
              for quantity, value, limit, passed, _ in checks if passed is False]
    return {"figures": figures, "problems": failed, "cpu_s": cpu}


def run_block_bench(crossing, bench, patterns, seed=None):
    name = bench if seed is None else f"{bench}_seed{seed}"
    folder = RUNS / crossing / name
    prepare(folder, crossing, seed)
    log, code, cpu = timed(["ngspice", "-b", str(ROOT / f"benches/{bench}.sp")], folder)
    problems = run_problems(log, code)
    problems += [line.split(": FAIL", 1)[1].strip() for line in re.findall(r"(?m)^\w+: FAIL.*$", log)]
    figures = parse_lines(log, patterns)
    if figures["failures"] and not problems:
        problems.append(f"{figures['failures']:.0f} failures")
    return {"figures": figures, "problems": problems, "cpu_s": cpu}


def run_sampler(crossing):
    folder = RUNS / crossing / "sampler"
    prepare(folder, crossing)
    (folder / "run.sp").write_text(local_deck(ROOT / "benches/sampler_block.sp", "Katlix sampler at a crossing", folder))
    log, code, cpu = timed(["ngspice", "-b", "run.sp"], folder)
    problems = run_problems(log, code)
    problems += [line.split(": FAIL", 1)[1].strip() for line in re.findall(r"(?m)^\w+: FAIL.*$", log)]
    figures = parse_figures(log, SAMPLER_FIGURES)
    return {"figures": figures, "problems": problems, "cpu_s": cpu}


LADDER_DECK = """Katlix ladder taps
.include corner.spice
.include {netlists}/katlix_ladder4.spice
.include {netlists}/katlix_powerdown.spice

* Supply, references through their pins, and PD low
Vsupply vdd 0 {{vdd}}
Vrefhi refhi_pin 0 {{vrefhi}}
Rrefhi refhi_pin t32 10
Vreflo reflo_pin 0 {{vreflo}}
Rreflo reflo_pin reflo 10
Vpd pd 0 0

* REFLO switch and the eight ladder cells of the core
Xpower pd vdd vddc reflo t0 0 clock_hold katlix_powerdown
{ladder}

.control
op
{prints}
print i(vrefhi)
.endc
.end
"""


def run_ladder(crossing, seed=None):
    folder = RUNS / crossing / ("ladder" if seed is None else f"ladder_seed{seed}")
    prepare(folder, crossing, seed)
    ladder = "\n".join(f"Xladder{k + 1} t{4 * k} t{4 * k + 1} t{4 * k + 2} t{4 * k + 3} t{4 * k + 4} 0 katlix_ladder4"
                       for k in range(8))
    nodes = [f"t{k}" for k in range(33)] + ["reflo", "reflo_pin", "refhi_pin"]
    prints = "\n".join(f"print v({node})" for node in nodes)
    (folder / "run.sp").write_text(LADDER_DECK.format(netlists=NETLISTS, ladder=ladder, prints=prints))
    log, code, cpu = timed(["ngspice", "-b", "run.sp"], folder)
    problems = run_problems(log, code)
    voltages = {}
    for match in re.finditer(r"(?m)^v\((\w+)\)\s*=\s*(\S+)", log):
        voltages[match[1]] = number(match[2])
    current = re.findall(r"(?m)^i\(vrefhi\)\s*=\s*(\S+)", log)
    missing = [node for node in nodes if node not in voltages]
    if missing or not current:
        raise RunError(f"no value for {', '.join(missing) or 'i(vrefhi)'}")
    figures = ladder_figures([voltages[f"t{k}"] for k in range(33)], voltages["reflo_pin"], voltages["refhi_pin"],
                             voltages["reflo"], -number(current[-1]))
    return {"figures": figures, "problems": problems, "cpu_s": cpu}


def jobs(blocks, crossings):
    """(crossing, key, function) for every run; the sampler goes last."""
    planned = []
    for block in blocks:
        for crossing in crossings:
            if block == "comparator":
                planned.append((crossing, "offset", lambda c=crossing: run_offset(c)))
                planned.append((crossing, "stability", lambda c=crossing: run_loopgain(c)))
            elif block == "clockgen":
                planned.append((crossing, "clockgen", lambda c=crossing: run_clockgen(c)))
            elif block == "powerdown":
                for seed in [None] + SEEDS:
                    key = "powerdown" if seed is None else f"powerdown_seed{seed}"
                    planned.append((crossing, key, lambda c=crossing, s=seed: run_block_bench(
                        c, "powerdown_block", POWERDOWN_LINES, s)))
            elif block == "ladder":
                for seed in [None] + SEEDS:
                    key = "ladder" if seed is None else f"ladder_seed{seed}"
                    planned.append((crossing, key, lambda c=crossing, s=seed: run_ladder(c, s)))
            elif block == "sampler":
                planned.append((crossing, "sampler", lambda c=crossing: run_sampler(c)))
    return sorted(planned, key=lambda job: job[1] == "sampler")


def netlist_hashes():
    return {cell: hashlib.sha1((NETLISTS / f"{cell}.spice").read_bytes()).hexdigest()[:12] for cell in CELLS}


def execute(crossing, key, function):
    print(f"crossings: {crossing} {key} started", flush=True)
    netlists = netlist_hashes()
    start = time.monotonic()
    try:
        result = function()
    except RunError as error:
        result = {"figures": {}, "problems": [f"the run failed: {error}"], "cpu_s": float("nan")}
    result["wall_s"] = time.monotonic() - start
    result["netlists"] = netlists
    state = "FAIL: " + "; ".join(result["problems"]) if result["problems"] else "ok"
    print(f"crossings: {crossing} {key} done in {result['wall_s']:.0f} s, {state}", flush=True)
    return crossing, key, result


def load_results():
    if RESULTS.exists():
        return json.loads(RESULTS.read_text())
    return {}


def show(value, digits):
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def cell(results, crossing, key, figure, digits, scale=1.0):
    run = results.get(crossing, {}).get(key)
    if run is None:
        return "not run"
    if figure not in run["figures"]:
        return "failed"
    return show(run["figures"][figure] * scale, digits)


def seeds_worst(results, crossing, key, figure, kind, digits):
    values = [results.get(crossing, {}).get(f"{key}_seed{seed}", {}).get("figures", {}).get(figure) for seed in SEEDS]
    values = [value for value in values if value is not None]
    if len(values) < len(SEEDS):
        return "not run" if not values else "failed"
    if kind == "abs":
        return show(worst(values), digits)
    return show(worst_against(values, kind), digits)


def verdict(results, crossing, keys):
    runs = [results.get(crossing, {}).get(key) for key in keys]
    if any(run is None for run in runs):
        return "not run"
    problems = [problem for run in runs for problem in run["problems"]]
    return "FAIL" if problems else "pass"


def failures(results):
    lines = []
    for crossing in CROSSINGS:
        for key, run in results.get(crossing, {}).items():
            lines += [f"{crossing}, {key}: {problem}" for problem in run["problems"]]
    return lines


def comparator_checks(results):
    """Offset and loop checks that the benches themselves do not make."""
    for crossing in CROSSINGS:
        for key, figure, test, limit in [
                ("offset", "offset_mv", lambda value: abs(value) <= MAX_OFFSET_LSB * LSB * 1e3,
                 f"within {MAX_OFFSET_LSB * LSB * 1e3:.1f} mV"),
                ("stability", "phase_margin_deg", lambda value: value >= MIN_PHASE_MARGIN,
                 f"at least {MIN_PHASE_MARGIN:.0f} deg"),
                ("stability", "dc_loop_gain", lambda value: value >= MIN_LOOP_GAIN, f"at least {MIN_LOOP_GAIN:.0f}")]:
            run = results.get(crossing, {}).get(key)
            if run and figure in run["figures"] and not test(run["figures"][figure]):
                message = f"{figure} {run['figures'][figure]:.2f}, limit {limit}"
                if message not in run["problems"]:
                    run["problems"].append(message)
        for key in ["ladder"] + [f"ladder_seed{seed}" for seed in SEEDS]:
            run = results.get(crossing, {}).get(key)
            if not run or not run["figures"]:
                continue
            figures = run["figures"]
            for figure, limit in [("tap_error_lsb", MAX_TAP_ERROR_LSB), ("segment_dnl_lsb", MAX_SEGMENT_DNL_LSB),
                                  ("reflo_ohm", MAX_REFLO_OHM)]:
                if abs(figures[figure]) > limit:
                    message = f"{figure} {figures[figure]:.3f}, limit {limit}"
                    if message not in run["problems"]:
                        run["problems"].append(message)


def cpu_rows(results):
    rows = []
    for crossing in CROSSINGS:
        row = [crossing]
        for keys in (["offset"], ["stability"], ["clockgen"], ["powerdown"] + [f"powerdown_seed{s}" for s in SEEDS],
                     ["ladder"] + [f"ladder_seed{s}" for s in SEEDS], ["sampler"]):
            values = [results.get(crossing, {}).get(key, {}).get("cpu_s") for key in keys]
            values = [value for value in values if value is not None and math.isfinite(value)]
            row.append(f"{sum(values):.1f}" if values else "not run")
        rows.append(row)
    return rows


def write_doc(results):
    crossing_rows = [[name, process, f"{vdd:.2f} V", f"{temp} C", passives]
                     for name, (process, vdd, temp, passives) in CROSSINGS.items()]
    comparator = [[c, cell(results, c, "offset", "offset_mv", 2), cell(results, c, "offset", "transients", 0),
                   cell(results, c, "stability", "dc_loop_gain", 1), cell(results, c, "stability", "unity_gain_mhz", 0),
                   cell(results, c, "stability", "phase_margin_deg", 1), verdict(results, c, ["offset", "stability"])]
                  for c in CROSSINGS]
    clockgen = [[c] + [cell(results, c, "clockgen", figure, digits) for figure, digits in
                       [("smallest_gap_ns", 3), ("hold_ns", 3), ("az_to_strobe_end_ns", 3), ("strobe_end_ns", 3),
                        ("overlap_v", 3), ("parked_na", 1)]] + [verdict(results, c, ["clockgen"])] for c in CROSSINGS]
    powerdown_keys = ["powerdown"] + [f"powerdown_seed{seed}" for seed in SEEDS]
    powerdown = [[c, cell(results, c, "powerdown", "recovery_ns", 1),
                  seeds_worst(results, c, "powerdown", "recovery_ns", "max", 1),
                  cell(results, c, "powerdown", "inrush_ma", 2), seeds_worst(results, c, "powerdown", "inrush_ma", "max", 2),
                  cell(results, c, "powerdown", "headers_ohm", 2), cell(results, c, "powerdown", "reflo_ohm", 2),
                  cell(results, c, "powerdown", "step_mv", 2), seeds_worst(results, c, "powerdown", "step_mv", "max", 2),
                  cell(results, c, "powerdown", "decap_pf", 0), verdict(results, c, powerdown_keys)]
                 for c in CROSSINGS]
    ladder_keys = ["ladder"] + [f"ladder_seed{seed}" for seed in SEEDS]
    ladder = [[c, cell(results, c, "ladder", "tap_error_lsb", 3), seeds_worst(results, c, "ladder", "tap_error_lsb", "abs", 3),
               cell(results, c, "ladder", "segment_dnl_lsb", 4),
               seeds_worst(results, c, "ladder", "segment_dnl_lsb", "abs", 4),
               cell(results, c, "ladder", "reflo_ohm", 2), cell(results, c, "ladder", "ladder_ma", 3),
               verdict(results, c, ladder_keys)] for c in CROSSINGS]
    sampler = [[c] + [cell(results, c, "sampler", figure, 2) for figure in SAMPLER_FIGURES]
               + [verdict(results, c, ["sampler"])] for c in CROSSINGS]
    failed = failures(results)
    failed_text = ("These checks failed or could not run:\n\n" + "\n".join(f"- {line}" for line in failed)
                   if failed else "Every check that ran passed.")
    missing = [c for c in CROSSINGS for key in ("offset", "stability", "clockgen", "powerdown", "ladder", "sampler")
               if key not in results.get(c, {})]
    missing_text = ("Runs marked \"not run\" were not made in the run that wrote this file." if missing else "")

    text = f"""..
   Generated by scripts/crossings.py from the runs of {COMMAND}. Edit the script, not this file.

Crossings of the operating range
================================

The sign-off corners tt, ss_cold and ff_hot pair slow devices with cold and fast devices with hot. The
operating range of 1.62 to 1.98 V and -40 to 105 C also allows the crossings below, where one
mechanism is pushed against another. Each block's shortest testbench is run once at each of them,
outside CI, from the schematic netlists. Every table on this page comes from ``{COMMAND}``, which
calls ``python3 scripts/crossings.py``.

{table(["Crossing", "Devices", "VDD", "Temperature", "Passives"], crossing_rows)}

The headers come from ``scripts/corner.py custom``, and set the ngspice options of the converter's
sign-off runs (TRTOL 1 and the KLU solver). The sf and fs crossings use those sections of
the PDK's combined library. The power-down and ladder runs add three mismatch samples, which turn on
the PDK's ``MC_MM_SWITCH`` and fix ``.option seed`` to 1, 2 and 3, as signoff does for a row with
samples. Every run reads the PDK's own
ngspice settings (``ngbehavior=hsa``) from a ``.spiceinit`` in its folder, as signoff's runs do, and a
run whose log does not show them fails. Each run has its own folder under
``build/crossings/CROSSING/`` with its header, deck and log.

Comparator
----------

The offset comes from ``benches/offset.sp`` without mismatch, so it is the systematic part. It is held
to {MAX_OFFSET_LSB} LSB, the threshold budget at code centres. The loop figures come from
``scripts/loopgain.py``, run with the crossing's header in place of signoff's. The phase margin limit
is the specification's {MIN_PHASE_MARGIN:.0f} deg, and the dc loop gain is the first-stage gain,
budgeted at {MIN_LOOP_GAIN:.0f} V/V at least.

{table(["Crossing", "Offset (mV)", "Transients", "DC loop gain", "Unity gain (MHz)", "Phase margin (deg)",
        "Result"], comparator)}

Clock generator
---------------

``benches/clockgen_timing.sp`` is judged by the checks of ``scripts/clockgen_timing.py``. The
smallest gap covers every pair of switches and the strobe order (trk off to lat on). The strobe
end is the fall of lat after the fall of clk, which sets where the offset testbench may read its
decision.

{table(["Crossing", "Smallest gap (ns)", "cmp rise to trk fall (ns)", "az fall to lat fall (ns)",
        "Strobe end (ns)", "ref and cmp overlap (V)", "Parked (nA)", "Result"], clockgen)}

Power-down cell
---------------

``benches/powerdown_block.sp`` judges its own figures: VDDC back within 10 mV of its final value
within 100 ns, peak supply current at most 10 mA, headers and REFLO switch at most 3 Ohm, VDDC step
at most 4 mV and decoupling at least 200 pF. The nominal run is shown beside the worst of the three
mismatch samples.

{table(["Crossing", "Recovery (ns)", "Worst of seeds", "Inrush (mA)", "Worst of seeds", "Headers (Ohm)",
        "REFLO switch (Ohm)", "VDDC step (mV)", "Worst of seeds", "Decoupling (pF)", "Result"], powerdown)}

Ladder
------

A DC run of the eight ``katlix_ladder4`` cells behind the REFLO switch of ``katlix_powerdown``, with
10 Ohm in each reference pin, gives every tap. The tap error is taken against the ideal transition
REFLO + k LSB at the pins and is held to {MAX_TAP_ERROR_LSB} LSB. The segment DNL is taken against the
ladder's own mean segment and is held to {MAX_SEGMENT_DNL_LSB} LSB, the static DNL design target. The
REFLO switch is held to {MAX_REFLO_OHM:.0f} Ohm.

{table(["Crossing", "Tap error (LSB)", "Worst of seeds", "Segment DNL (LSB)", "Worst of seeds",
        "REFLO switch (Ohm)", "Ladder (mA)", "Result"], ladder)}

Sampler
-------

``benches/sampler_block.sp`` runs the core with the clock generator and the comparator bank and
judges its own figures. The held error is the worst bus error against the input at the fall of lat,
and the tracking error the worst just before trk starts to fall.

{table(["Crossing", "Held error (mV)", "Tracking error (mV)", "Result"], sampler)}

Failures
--------

{failed_text}

{missing_text}

CPU time
--------

Seconds of CPU for each block at each crossing, with the mismatch samples added in, from
``/usr/bin/time`` around each run.

{table(["Crossing", "Offset", "Loop gain", "Clock generator", "Power-down", "Ladder", "Sampler"], cpu_rows(results))}

Running the crossings
---------------------

``{COMMAND}`` netlists the cells and runs every block at every crossing, three runs at a time. You can
rerun part of it with ``python3 scripts/crossings.py --blocks sampler`` or ``--crossings ss_m40_1v62``.
The results are kept in ``build/crossings/results.json`` and merged, so this page always shows the
latest run of each block, with the SHA-1 of every netlist that the run read. The script exits with an
error when any check fails or cannot run.
"""
    while "\n\n\n" in text:
        text = text.replace("\n\n\n", "\n\n")
    DOC.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", nargs="+", default=BLOCKS, choices=BLOCKS)
    parser.add_argument("--crossings", nargs="+", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=3, choices=[1, 2, 3])
    parser.add_argument("--doc-only", action="store_true", help="write the page from the kept results")
    args = parser.parse_args()

    missing = [cell for cell in CELLS if not (NETLISTS / f"{cell}.spice").exists()]
    if missing:
        sys.exit(f"crossings: no netlist for {', '.join(missing)}; run make netlists")

    results = load_results()
    if not args.doc_only:
        planned = jobs(args.blocks, args.crossings)
        print(f"crossings: {len(planned)} runs, {args.jobs} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for crossing, key, result in pool.map(lambda job: execute(*job), planned):
                results.setdefault(crossing, {})[key] = result
        RUNS.mkdir(parents=True, exist_ok=True)
        RESULTS.write_text(json.dumps(results, indent=1))

    comparator_checks(results)
    write_doc(results)
    print(f"crossings: wrote {DOC.relative_to(ROOT)}")
    failed = failures(results)
    for line in failed:
        print(f"crossings: FAIL {line}")
    if failed:
        return 1
    print("crossings: every check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
