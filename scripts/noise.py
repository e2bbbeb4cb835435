#!/usr/bin/env python3
"""Comparator input noise estimate"""

import argparse
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corner as corner_settings  # noqa: E402
BENCH = ROOT / "benches/noise.sp"
NETLISTS = ROOT / "build/xschem"
RUNS = ROOT / "build/noise"
DOC = ROOT / "doc/noise.rst"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COMMAND = "make noise"

BOLTZMANN = 1.380649e-23
LSB = 1.0 / 32
LADDER_BAND = 0.1e6
LADDER_RANGE = (0.9, 1.1)
MAX_BIAS_ERROR = 0.01
FIGURES = ["coupling_farad", "hold_farad", "az_noise", "compare_noise", "compare_gain", "compare_bandwidth",
           "bus_noise", "ladder_band_noise", "ladder_ohm"]


class NoiseError(Exception):
    pass


def subcircuit(netlist, cell):
    match = re.search(rf"(?ims)^\.subckt {cell} (.*?)$(.*?)^\.ends\b", netlist)
    if not match:
        raise NoiseError(f"no .subckt {cell} in the netlist")
    return match[1].strip(), match[2]


def probe_cells(comparator, sampler):
    """The comparator with tp and o1 brought out, and the coupling and hold capacitors on their own."""
    ports, body = subcircuit(comparator, "katlix_comparator")
    if not re.search(r"(?m)^XMn1 o1 tp ", body):
        raise NoiseError("the first-stage nfet XMn1 does not sit between o1 and tp")
    lines = [f".subckt katlix_comparator_probe {ports} tp o1{body}.ends katlix_comparator_probe"]
    for name, (ports_body, cell) in {"XCc": (body, "katlix_coupling_alone"),
                                     "XChold": (subcircuit(sampler, "katlix_sampler")[1], "katlix_hold_alone")}.items():
        match = re.search(rf"(?m)^{name} \S+ \S+ (sky130_fd_pr__cap_mim_m3_\d .*)$", ports_body)
        if not match:
            raise NoiseError(f"no MIM capacitor {name}")
        lines.append(f".subckt {cell} top bottom\n{name} top bottom {match[1]}\n.ends {cell}")
    return "\n".join(lines) + "\n"


def parse(log):
    """Figures echoed or measured by the noise deck, and the stored trip point of the compare copy."""
    found = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", log):
        found[match[1].lower()] = match[2]
    for match in re.finditer(r"(?m)^v\((\w+)\)\s*=\s*(\S+)", log):
        found[f"v_{match[1]}"] = match[2]
    values = {}
    for name in FIGURES + ["v_tp_cmp", "v_o1_cmp"]:
        if name not in found:
            raise NoiseError(f"no value for {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise NoiseError(f"{name} reads '{found[name]}'")
        if not math.isfinite(values[name]):
            raise NoiseError(f"{name} is {found[name]}")
    return values


def estimate(values, temp_c):
    """Input-referred noise from the three sampled contributions, in volts rms unless named otherwise."""
    kelvin = temp_c + 273.15
    if min(values["coupling_farad"], values["hold_farad"], values["compare_gain"], values["ladder_ohm"]) <= 0:
        raise NoiseError("a capacitance, the gain or the ladder impedance is not positive")
    compare = values["compare_noise"] / values["compare_gain"]
    total = math.sqrt(values["az_noise"] ** 2 + values["bus_noise"] ** 2 + compare ** 2)
    density = values["ladder_band_noise"] / math.sqrt(LADDER_BAND)
    return {
        "coupling_ktc": math.sqrt(BOLTZMANN * kelvin / values["coupling_farad"]),
        "hold_ktc": math.sqrt(BOLTZMANN * kelvin / values["hold_farad"]),
        "bus_farad": BOLTZMANN * kelvin / values["bus_noise"] ** 2,
        "az": values["az_noise"],
        "bus": values["bus_noise"],
        "compare": compare,
        "total": total,
        "total_lsb": total / LSB,
        "ladder_density": density,
        "ladder_ratio": density / math.sqrt(4 * BOLTZMANN * kelvin * values["ladder_ohm"]),
        "bias_error": values["v_tp_cmp"] - values["v_o1_cmp"],
    }


def problems_of(result):
    problems = []
    low, high = LADDER_RANGE
    if not low <= result["ladder_ratio"] <= high:
        problems.append(f"the ladder's noise is {result['ladder_ratio']:.3f} of 4kTR, so its resistors are not "
                        "modelled as noisy")
    if abs(result["bias_error"]) > MAX_BIAS_ERROR:
        problems.append(f"the compare copy rests {result['bias_error'] * 1e3:.1f} mV off its trip point")
    return problems


def simulate(corner):
    folder = RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = subprocess.run([sys.executable, str(ROOT / "scripts/corner.py"), corner], capture_output=True, text=True)
    if header.returncode:
        raise NoiseError(header.stderr.strip())
    (folder / "corner.spice").write_text(header.stdout)
    temp = float(re.search(r"(?m)^\.temp (\S+)", header.stdout)[1])
    (folder / "comparator_probe.spice").write_text(probe_cells((NETLISTS / "katlix_comparator.spice").read_text(),
                                                               (NETLISTS / "katlix_sampler.spice").read_text()))
    # Read the PDK's own ngspice settings, as signoff does
    (folder / ".spiceinit").write_text(corner_settings.spice_init())
    print(f"noise: {corner} started", flush=True)
    done = subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", "cpu.txt", "ngspice", "-b", str(BENCH)],
                          cwd=folder, capture_output=True, text=True,
                          env=corner_settings.runner_environment(folder))
    log = done.stdout + done.stderr
    (folder / "log.txt").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|.*aborted)", log):
        raise NoiseError(f"ngspice failed at {corner}; see {folder / 'log.txt'}")
    result = estimate(parse(log), temp)
    result["cpu_s"] = sum(float(word) for word in (folder / "cpu.txt").read_text().split()[-2:])
    result["gain"] = parse(log)["compare_gain"]
    result["bandwidth"] = parse(log)["compare_bandwidth"]
    print(f"noise: {corner} total {result['total'] * 1e3:.3f} mV rms", flush=True)
    return result


def table(header_row, rows):
    widths = [max(len(str(row[column])) for row in [header_row] + rows) for column in range(len(header_row))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header_row, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def write_doc(results):
    corners = list(results)

    def row(name, key, scale, digits, unit=""):
        return [name] + [f"{results[corner][key] * scale:.{digits}f}{unit}" for corner in corners]

    rows = [
        row("kT/C of the coupling capacitor (mV)", "coupling_ktc", 1e3, 3),
        row("kT/C of the hold capacitor (mV)", "hold_ktc", 1e3, 3),
        row("Auto-zero, sampled across the coupling capacitor (mV)", "az", 1e3, 3),
        row("Bus at the end of tracking (mV)", "bus", 1e3, 3),
        row("Bus capacitance that this noise implies (pF)", "bus_farad", 1e12, 2),
        row("First stage in compare, gain from the bus", "gain", 1, 1),
        row("First stage in compare, bandwidth (MHz)", "bandwidth", 1e-6, 0),
        row("First stage in compare, input-referred (mV)", "compare", 1e3, 3),
        row("Total input-referred (mV rms)", "total", 1e3, 3),
        row("Total input-referred (LSB rms)", "total_lsb", 1, 4),
    ]
    ladder_rows = [
        row("Tap 16 noise density (nV/rtHz)", "ladder_density", 1e9, 3),
        row("Against 4kTR of its impedance", "ladder_ratio", 1, 3),
    ]
    cpu = [row("CPU time (s)", "cpu_s", 1, 1)]
    problems = [f"{corner}: {problem}" for corner in corners for problem in problems_of(results[corner])]
    verdict = ("These checks failed:\n\n" + "\n".join(f"- {line}" for line in problems) if problems else
               textwrap.fill("The ladder's resistors make their thermal noise, and the compare copy rests within "
                             f"{MAX_BIAS_ERROR * 1e3:.0f} mV of its trip point at every corner.", 104))
    largest = max(results[corner]["total"] for corner in corners)
    summary = textwrap.fill("The transient testbenches carry no noise, so no row of the specification includes it. "
                            f"The largest total, {largest * 1e3:.2f} mV rms ({largest / LSB:.3f} LSB), is small "
                            "against the 4 mV limit on the residual offset sigma.", 104)
    text = f"""..
   Generated by scripts/noise.py from the runs of {COMMAND}. Edit the script, not this file.

Comparator input noise
======================

The comparator's noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. Three sampled contributions add as independent noise:

- When az opens, the first stage's auto-zero loop, its switches and the ladder tap leave a sample of
  their noise across the coupling capacitor, which shifts the threshold by about the same voltage.
- When trk falls, the sampler leaves the noise of the bus on the hold capacitor and the bank.
- During compare, the first stage adds its own noise at its output until the strobe. It is integrated
  over the stage's bandwidth and referred to the bus through the stage's gain.

Each comes from a ``.noise`` run of ``benches/noise.sp`` around the DC operating point of that phase,
with the comparator on tap 16 and the bus at the same 0.8 V, integrated from 1 MHz (1 kHz for the
bus) to 100 GHz. Below 1 MHz the auto-zero of every 20 ns period removes the first stage's slow noise,
and the ladder's thermal noise there is a few microvolts. The runs use ngspice's default sparse
matrix, since KLU breaks ``.noise``, and read the PDK's own ngspice settings as signoff does. In the
compare copy the top plate keeps its trip point through a noiseless 1 GOhm to the first stage's
output, which stands for the charge that auto-zero stored, and the loop it closes is open above a
few kHz.

Results
-------

{table(["Contribution"] + corners, rows)}

{summary}

Ladder noise
------------

``res_high_po`` must be noisy in ngspice for the tap noise to be counted. A copy of the ladder between
ideal references is read at tap 16 from 1 to 1.1 MHz and compared with 4kTR of the impedance that
an AC run finds there.

{table(["Check"] + corners, ladder_rows)}

{verdict}

Running the estimate
--------------------

You can run it again with ``{COMMAND}``, which calls ``python3 scripts/noise.py``. Each corner runs in
``build/noise/CORNER/`` with its header, the probe netlist and the log.

{table(["Run"] + corners, cpu)}
"""
    DOC.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    args = parser.parse_args()
    missing = [cell for cell in ("katlix_comparator", "katlix_ladder4", "katlix_sampler", "katlix_powerdown")
               if not (NETLISTS / f"{cell}.spice").exists()]
    if missing:
        sys.exit(f"noise: no netlist for {', '.join(missing)}; run make netlists")
    try:
        results = {corner: simulate(corner) for corner in args.corners}
    except NoiseError as error:
        sys.exit(f"noise: {error}")
    write_doc(results)
    print(f"noise: wrote {DOC.relative_to(ROOT)}")
    problems = [f"{corner}: {problem}" for corner in results for problem in problems_of(results[corner])]
    for problem in problems:
        print(f"noise: FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
