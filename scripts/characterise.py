#!/usr/bin/env python3
"""Model parameters of one corner from block runs"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TAPS = 31
PERIOD = 20e-9
CLOCK_START = 5e-9
STEP_AT = 19e-9
WARMUP = 2

# Held-bus levels as fractions of the reference span: rising like the ramp, closer together near the
# top where the sampler's error bends
CORE_LEVELS = [0.0, 0.08, 0.16, 0.24, 0.32, 0.40, 0.48, 0.56, 0.64, 0.72, 0.78, 0.83, 0.87, 0.91, 0.94,
               0.97, 1.0]

# Comparators whose thresholds are read in the core, each from a rising window of levels about its tap
THRESHOLD_TAPS = [2, 9, 16, 23, 30]
WINDOW_STEP = 5e-3
WINDOW_STEPS = 6
WIDE_STEPS = 40
SENSITIVITY_TAP = 16
STEP_CURRENT = 6e-3  # drawn from VDDC until just after az falls, as the bank's current falls when cmp rises
RESOLUTION = 0.1e-3

CORE_PORTS = ("vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16\n"
              "+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss katlix_core")
LOGIC_PORTS = ("lclk rst_n pd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16\n"
               "+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 code0 code1 code2 code3 code4 valid "
               "katlix_logic")


class CharacteriseError(Exception):
    pass


def corner_from_environment():
    environment = os.environ
    try:
        return {"name": environment["SIGNOFF_CORNER"], "folder": Path(environment["SIGNOFF_DIR"]),
                "header": environment["SIGNOFF_HEADER"], "netlist": environment["SIGNOFF_NETLIST"],
                "top": float(environment["SIGNOFF_VREFHI"]), "bottom": float(environment["SIGNOFF_VREFLO"]),
                "vdd": float(environment["SIGNOFF_VDD"])}
    except KeyError as missing:
        raise CharacteriseError(f"{missing} is not set; run this through signoff") from None


def include(name):
    return (ROOT / name).read_text().replace("$ROOT", str(ROOT))


def head(title, corner):
    return (f"{title}\n.include \"{corner['header']}\"\n.include \"{corner['netlist']}\"\n"
            f".include \"{ROOT / 'spice/katlix_core.spice'}\"\n{include('benches/include/pins.spice')}\n")


def tap_net(k):
    """Core net of tap k: every fourth is a core net, the others lie inside their slice."""
    if k % 4 == 0:
        return f"xcore.t{k}"
    return f"xcore.xslice{(k - 1) // 4 + 1}.t{k % 4}"


def run(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    print(f"characterise: {name} started", flush=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|.*d_cosim failed|.*FAIL)", log):
        raise CharacteriseError(f"{name} failed; see {folder / (name + '.log')}")
    print(f"characterise: {name} done", flush=True)
    return log


def figures(log, pattern):
    return [tuple(float(value) for value in match) for match in re.findall(pattern, log)]


def ladder(corner, folder):
    """Tap fractions between the reference pins from a DC run with the REFLO switch and the pins."""
    probes = "\n".join(f"let tap{k} = v({tap_net(k)})\necho \"tap {k} $&tap{k}\"" for k in range(1, TAPS + 1))
    deck = head("Katlix ladder taps", corner) + f"""
Vpd pd_pin 0 0
Rpd pd_pin pd 50
Vin vin_pin 0 {{(vrefhi+vreflo)/2}}
Rin vin_pin vin 100
Xcore {CORE_PORTS}
.control
op
let top = v(refhi_pin)
let bottom = v(reflo_pin)
echo "pins $&top $&bottom"
{probes}
.endc
.end
"""
    log = run(deck, folder, "ladder")
    pins = figures(log, r"(?m)^pins (\S+) (\S+)$")
    taps = dict((int(k), value) for k, value in figures(log, r"(?m)^tap (\d+) (\S+)$"))
    if len(pins) != 1 or sorted(taps) != list(range(1, TAPS + 1)):
        raise CharacteriseError("the ladder run printed no pins or not every tap")
    top, bottom = pins[0]
    return {k: (taps[k] - bottom) / (top - bottom) for k in taps}


def staircase(levels):
    """PWL points: each level is applied after the strobe of the period before its own, with a 1 ns edge."""
    points = [f"0 {levels[0]:.6f}"]
    for index in range(1, len(levels)):
        start = PERIOD * (index - 1) + STEP_AT
        points.append(f"{start:.4e} {levels[index - 1]:.6f} {start + 1e-9:.4e} {levels[index]:.6f}")
    return "\n".join("+ " + " ".join(points[k:k + 4]) for k in range(0, len(points), 4))


def core_levels(fractions, corner, taps=None, steps=None, held=True):
    """Rising input levels: the held-bus staircase merged with a window across each searched threshold."""
    span = corner["top"] - corner["bottom"]
    windows = {}
    for tap in taps or THRESHOLD_TAPS:
        centre = corner["bottom"] + fractions[tap] * span
        reach = steps or WINDOW_STEPS
        windows[tap] = [round(centre + WINDOW_STEP * k, 6) for k in range(-reach, reach + 1)]
    held_levels = [corner["bottom"] + level * span for level in CORE_LEVELS] if held else []
    levels = sorted(set(held_levels) | {level for window in windows.values() for level in window})
    return levels, held_levels, windows


def core(corner, folder, fractions, taps=None, steps=None, held=True, name="core"):
    """Held bus, VDDC change and the searched comparators' decisions in each conversion of a rising
    staircase through the whole core."""
    levels, held_levels, windows = core_levels(fractions, corner, taps, steps, held)
    stimulus = [levels[0]] * WARMUP + levels
    count = len(stimulus)
    decisions = " ".join(f"v(q{tap})" for tap in THRESHOLD_TAPS)
    reads = "\n".join(f"  let decision{tap} = -1\n  meas tran decision{tap} find v(q{tap}) at=$&read"
                      for tap in THRESHOLD_TAPS)
    values = " ".join(f"$&decision{tap}" for tap in THRESHOLD_TAPS)
    stop = CLOCK_START + PERIOD * count + 2e-9
    deck = head("Katlix core staircase", corner) + f"""
Vpd pd_pin 0 0
Rpd pd_pin pd 50
Vin vin_pin 0 PWL(
{staircase(stimulus)})
Rin vin_pin vin 100
Xcore {CORE_PORTS}
.tran 0.1n {stop:.4e} 0 0.1n
.control
save v(vdd_pin) v(clk_pin) v(vin_pin) v(xcore.vbus) v(xcore.vddc) v(xcore.az) v(xcore.trk) v(xcore.lat)
save {decisions}
run
meas tran supply find v(vdd_pin) at=1n
let half = supply / 2
let period = {WARMUP}
repeat {count - WARMUP}
  let start = {CLOCK_START:.4e} + 20n * period
  let clockfall = -1
  let azfall = -1
  let trkfall = -1
  let latfall = -1
  let level = -1
  let held = -1
  let vddc_az = -1
  let vddc_lat = -1
  meas tran clockfall when v(clk_pin)=half fall=1 from=$&start
  meas tran azfall when v(xcore.az)=half fall=1 from=$&clockfall
  meas tran trkfall when v(xcore.trk)=half fall=1 from=$&clockfall
  meas tran latfall when v(xcore.lat)=half fall=1 from=$&trkfall
  meas tran level find v(vin_pin) at=$&trkfall
  meas tran held find v(xcore.vbus) at=$&latfall
  meas tran vddc_az find v(xcore.vddc) at=$&azfall
  meas tran vddc_lat find v(xcore.vddc) at=$&latfall
  let read = latfall + 1n
{reads}
  let late = clockfall + 10n
  if clockfall < start | azfall < clockfall | trkfall < azfall | latfall < trkfall | latfall > late | held < 0
    echo "core: FAIL no strobe in period $&period"
  end
  let az_ns = 1e9 * (azfall - clockfall)
  let trk_ns = 1e9 * (trkfall - clockfall)
  let lat_ns = 1e9 * (latfall - clockfall)
  let step = vddc_lat - vddc_az
  echo "conversion $&level $&held $&step $&az_ns $&trk_ns $&lat_ns $&half {values}"
  let period = period + 1
end
.endc
.end
"""
    log = run(deck, folder, name)
    rows = figures(log, r"(?m)^conversion " + " ".join([r"(\S+)"] * (7 + len(THRESHOLD_TAPS))) + "$")
    if len(rows) != len(levels):
        raise CharacteriseError(f"the core run read {len(rows)} conversions, not {len(levels)}")
    for row, wanted in zip(rows, levels):
        if abs(row[0] - wanted) > 1e-5:
            raise CharacteriseError(f"the core run sampled {row[0]} V where the staircase sets {wanted} V")
        if min(row[7:]) < -0.5:
            raise CharacteriseError(f"a decision was not read at {wanted} V")
    by_level = {round(row[0], 5): row for row in rows}
    conversions = [by_level[round(level, 5)] for level in held_levels]
    thresholds = {tap: window_threshold(tap, [by_level[round(level, 5)] for level in window])
                  for tap, window in windows.items()}
    return conversions, thresholds


def thresholds_in_core(corner, folder, fractions):
    """The core staircase, and a second run with wide windows for any comparator that did not turn
    within its own window, as one does when the ladder or the bank is far from its design."""
    conversions, thresholds = core(corner, folder, fractions)
    missed = [tap for tap, found in thresholds.items() if found is None]
    if missed:
        print(f"characterise: comparators {missed} did not turn within their windows; searching wider")
        _, wider = core(corner, folder, fractions, missed, WIDE_STEPS, held=False, name="core_wide")
        thresholds.update(wider)
    for tap, found in thresholds.items():
        if found is None:
            raise CharacteriseError(f"comparator {tap} does not turn exactly once in a window of "
                                    f"+-{WIDE_STEPS * WINDOW_STEP * 1e3:.0f} mV about its tap")
    return conversions, thresholds


def window_threshold(tap, rows):
    """Threshold of one comparator from a rising window: midway between its last low and first high
    decision, with the held bus and the VDDC change of those two conversions. None unless it turns
    exactly once."""
    index = 7 + THRESHOLD_TAPS.index(tap)
    above = [row[index] > row[6] for row in rows]
    flips = [k for k in range(1, len(rows)) if above[k] != above[k - 1]]
    if above[0] or not above[-1] or len(flips) != 1:
        return None
    low, high = rows[flips[0] - 1], rows[flips[0]]
    return {"threshold": (low[0] + high[0]) / 2, "error": (low[1] - low[0] + high[1] - high[0]) / 2,
            "step": (low[2] + high[2]) / 2}


def comparator_deck(corner, tap, current, start):
    """One extracted slice in its place on the ladder, the searched comparator on the given tap."""
    place = (tap - 1) // 4 + 1
    position = (tap - 1) % 4 + 1
    bottom = f"t{4 * (place - 1)}"
    top = "refhi" if place == 8 else f"t{4 * place}"
    segments = "\n".join(f"Xladder{k} t{4 * (k - 1)} t{4 * k - 3} t{4 * k - 2} t{4 * k - 1} "
                         f"{'refhi' if k == 8 else f't{4 * k}'} vss katlix_ladder4"
                         for k in range(1, 9) if k != place)
    outputs = " ".join(f"q{k}" for k in range(1, 5))
    tap_probe = f"xslice.t{position}" if position < 4 else f"t{tap}"
    search = f"""
let period_start = 25n
let clock_fall = 35n
let read = 47n
let stop = 48n
let runs = 0
let failed = 0
let step = 1m
let lowest = -1
let highest = 1
let point = {start:.4e}
let done = 0
while (done eq 0) & (failed eq 0) & (runs lt 24)
  alterparam dvin = $&point
  reset
  tran 0.1n $&stop 0 0.1n
  let runs = runs + 1
  let tried = point
  meas tran supply find v(vdd_pin) at=1n
  let half = supply / 2
  let trkfall = -1
  let latfall = -1
  let azfall = -1
  meas tran azfall when v(az)=half fall=1 from=$&clock_fall
  meas tran trkfall when v(trk)=half fall=1 from=$&clock_fall
  meas tran latfall when v(lat)=half fall=1 from=$&trkfall
  let latest = clock_fall + 10n
  if (trkfall lt clock_fall) | (latfall lt trkfall) | (latfall gt latest) | (azfall lt clock_fall)
    echo "search: FAIL no strobe in run $&runs"
    let failed = 1
  end
  let decision = -1
  let preset = -1
  meas tran decision find v(q{position}) at=$&read
  meas tran preset find v(q{position}) at=2n
  if (decision lt -0.5) | (preset lt -0.5) | (preset gt half)
    echo "search: FAIL the decision of run $&runs was not read"
    let failed = 1
  end
  let above = decision gt half
  if above
    if tried lt highest
      let highest = tried
    end
  else
    if tried gt lowest
      let lowest = tried
    end
  end
  if (lowest gt -1) & (highest lt 1)
    if highest - lowest lt {RESOLUTION * 1.001:.4e}
      let done = 1
    end
    let point = (lowest + highest) / 2
  else
    if above
      let point = tried - step
    else
      let point = tried + step
    end
    let step = step * 2
  end
end
if done & (failed eq 0)
  alterparam dvin = $&highest
  reset
  tran 0.1n $&stop 0 0.1n
  meas tran supply find v(vdd_pin) at=1n
  let half = supply / 2
  meas tran azfall when v(az)=half fall=1 from=$&clock_fall
  meas tran trkfall when v(trk)=half fall=1 from=$&clock_fall
  meas tran latfall when v(lat)=half fall=1 from=$&trkfall
  meas tran tap avg v({tap_probe}) from=$&period_start to=$&read
  meas tran input find v(vin_pin) at=$&trkfall
  meas tran held find v(vbus) at=$&latfall
  meas tran vddc_az find v(vddc) at=$&azfall
  meas tran vddc_lat find v(vddc) at=$&latfall
  let threshold = input - (highest - lowest) / 2
  let step = vddc_lat - vddc_az
  echo "threshold {tap} $&tap $&threshold $&held $&input $&step $&runs"
else
  echo "search: FAIL no threshold within $&runs runs"
end
"""
    return head(f"Katlix comparator on tap {tap}", corner) + f"""
.param dvin=0
Vpd pd_pin 0 0
Rpd pd_pin pd 50
Vin vin_pin 0 {{vreflo+{tap}*(vrefhi-vreflo)/32+dvin}}
Rin vin_pin vbus 100

* The bus is driven through the source resistance, so that the search finds the comparator's own
* threshold on the bus whatever the sampler does; the sampler stays as the phases' load, shorted
Xclock clk pd az azb ref refb cmp cmpb trk trkb lat latb lclk vdd vss katlix_clockgen
Xsampler vbus vbus trk trkb vdd vss katlix_sampler
Xpower pd vdd vddc reflo t0 vss clock_hold katlix_powerdown
Xslice vbus {bottom} {top} az azb ref refb cmp cmpb lat latb {outputs} vddc vdd vss katlix_slice
{segments}

Cbus vbus vss 540f
Caz az vss 220f
Cazb azb vss 220f
Cref ref vss 270f
Crefb refb vss 270f
Ccmp cmp vss 270f
Ccmpb cmpb vss 270f
Clat lat vss 220f
Clatb latb vss 220f
Ctrk trk vss 50f
Ctrkb trkb vss 50f
Clclk lclk vss 50f
Cq1 q1 vss 30f
Cq2 q2 vss 30f
Cq3 q3 vss 30f
Cq4 q4 vss 30f

Vprior prior_gate 0 PWL(0 1 1n 1 1.1n 0)
Sprior q{position} 0 prior_gate 0 prior_switch
.model prior_switch sw vt=0.5 vh=0 ron=100 roff=1e12
Istep vddc 0 PWL(0 {current} 35.9n {current} 36.1n 0)
.control
save v(vdd_pin) v(vin_pin) v(vbus) v(vddc) v(az) v(trk) v(lat) v(q{position}) v({tap_probe})
{search}
.endc
.end
"""


def comparator(corner, folder, tap, current=0.0, start=0.0):
    name = f"tap{tap}" + ("_step" if current else "")
    log = run(comparator_deck(corner, tap, current, start), folder, name)
    rows = figures(log, rf"(?m)^threshold {tap} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")
    if len(rows) != 1:
        raise CharacteriseError(f"the search on tap {tap} found no threshold; see {folder / (name + '.log')}")
    tap_level, threshold, held, sampled, step, runs = rows[0]
    # Threshold on the bus at the end of the strobe, against the tap
    offset = threshold + (held - sampled) - tap_level
    return {"tap": tap_level, "threshold": threshold, "offset": offset, "step": step, "runs": int(runs)}


def wake(corner, folder):
    """Release from a long power-down: the clock generator's hold and the logic's VALID."""
    deck = head("Katlix wake-up for the model", corner) + f"""
{include('benches/include/control.spice')}
Vpd pd_pin 0 PWL(0 {{vdd}} 55.6n {{vdd}} 55.8n 0)
Rpd pd_pin pd 50
Vrst rst_n 0 {{vdd}}
Vin vin_pin 0 {{vreflo+21.5*(vrefhi-vreflo)/32}}
Rin vin_pin vin 100
Xcore {CORE_PORTS}
Xlogic {LOGIC_PORTS}
.tran 0.1n 270n
.control
save v(vdd_pin) v(pd_pin) v(xcore.clock_hold) v(xcore.vddc) v(lclk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
run
meas tran supply find v(vdd_pin) at=1n
let half = supply / 2
let pdfall = -1
let holdfall = -1
let validrise = -1
meas tran pdfall when v(pd_pin)=half fall=1
meas tran holdfall when v(xcore.clock_hold)=half fall=1 from=$&pdfall
meas tran validrise when v(valid)=half rise=1 from=$&pdfall
if (pdfall lt 0) | (holdfall lt pdfall) | (validrise lt holdfall)
  echo "wake: FAIL no release, hold or valid"
end
let hold_ns = 1e9 * (holdfall - pdfall)
let valid_ns = 1e9 * (validrise - pdfall)
echo "wake $&hold_ns $&valid_ns"
let code = 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
linearize
wrdata wake.txt v(xcore.vddc) v(valid) code v(pd_pin)
.endc
.end
"""
    log = run(deck, folder, "wake")
    rows = figures(log, r"(?m)^wake (\S+) (\S+)$")
    if len(rows) != 1:
        raise CharacteriseError("the wake run printed no hold or valid time")
    return {"hold_ns": rows[0][0], "valid_ns": rows[0][1]}


def noise_estimate(corner_name):
    """Total input-referred noise of the corner, from the table that make noise writes."""
    text = (ROOT / "doc/noise.rst").read_text()
    header = re.search(r"(?m)^Contribution\s+(tt)\s+(ss_cold)\s+(ff_hot)\s*$", text)
    row = re.search(r"(?m)^Total input-referred \(mV rms\)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s*$", text)
    if not header or not row:
        raise CharacteriseError("doc/noise.rst has no total noise row")
    names = list(header.groups())
    if corner_name not in names:
        raise CharacteriseError(f"doc/noise.rst has no noise estimate for {corner_name}")
    return float(row[names.index(corner_name) + 1]) * 1e-3


def characterise(corner, folder, with_wake=True):
    """Every parameter of the model at one corner."""
    fractions = ladder(corner, folder)
    conversions, thresholds = thresholds_in_core(corner, folder, fractions)

    # Supply sensitivity from a VDDC step after az falls, on one comparator of the extracted slice
    plain = comparator(corner, folder, SENSITIVITY_TAP)
    stepped = comparator(corner, folder, SENSITIVITY_TAP, STEP_CURRENT, plain["offset"])
    change = stepped["step"] - plain["step"]
    if abs(change) < 2e-3:
        raise CharacteriseError(f"the VDDC step moved VDDC by only {change * 1e3:.2f} mV")
    sensitivity = (stepped["offset"] - plain["offset"]) / change

    # Residual offset of each read comparator in the converter, less its held error and VDDC shift
    span = corner["top"] - corner["bottom"]
    offsets = []
    for tap, found in sorted(thresholds.items()):
        level = corner["bottom"] + fractions[tap] * span
        offsets.append((level, found["threshold"] - level + found["error"] - sensitivity * found["step"]))
    parameters = {
        "corner": corner["name"],
        "tap": fractions,
        "offset": offsets,
        "held": [(level, level - held) for level, held, *_ in conversions],
        "vddc_step": [(level, step) for level, _, step, *_ in conversions],
        "sensitivity": sensitivity,
        "noise_rms": noise_estimate(corner["name"]),
        "az_fall_ns": sum(row[3] for row in conversions) / len(conversions),
        "sample_ns": sum(row[4] for row in conversions) / len(conversions),
        "strobe_end_ns": sum(row[5] for row in conversions) / len(conversions),
    }
    if with_wake:
        woken = wake(corner, folder)
        parameters["clock_hold_ns"] = woken["hold_ns"]
        parameters["wake_valid_ns"] = woken["valid_ns"]
    else:
        parameters["clock_hold_ns"] = 0.0
    return parameters


def write_parameters(parameters, path, command):
    lines = [f"# Generated by {command}; do not edit",
             f"corner {parameters['corner']}"]
    lines += [f"tap {k} {parameters['tap'][k]:.9f}" for k in sorted(parameters["tap"])]
    for key in ("offset", "held", "vddc_step"):
        lines += [f"{key} {level:.6f} {value:.9f}" for level, value in parameters[key]]
    for key in ("sensitivity", "noise_rms", "az_fall_ns", "sample_ns", "strobe_end_ns", "clock_hold_ns"):
        lines.append(f"{key} {parameters[key]:.6g}")
    if "wake_valid_ns" in parameters:
        lines.append(f"# VALID {parameters['wake_valid_ns']:.3f} ns after the release in the wake run")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-wake", action="store_true", help="thresholds only")
    args = parser.parse_args()
    try:
        corner = corner_from_environment()
        folder = corner["folder"] / "characterise"
        parameters = characterise(corner, folder, not args.no_wake)
    except CharacteriseError as error:
        sys.exit(f"characterise: {error}")
    path = corner["folder"] / f"katlix_{corner['name']}.params"
    write_parameters(parameters, path, "scripts/characterise.py")
    print(f"characterise: parameters written to {path}")


if __name__ == "__main__":
    main()
