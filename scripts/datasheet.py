#!/usr/bin/env python3
"""Katlix datasheet from a sign-off run"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import agreement  # noqa: E402
import ramp  # noqa: E402

CONFIG = ROOT / "signoff/katlix.toml"
TEMPLATE = ROOT / "doc/datasheet.rst.in"
SLICE_PICTURE = ROOT / "doc/katlix_slice_layout.png"
TYPICAL = "tt"
PERIOD_NS = 20.0
SAMPLE_RATE = 50e6
FULL_SCALE_CODES = ramp.CODES / 2
FLOOR_DBFS = -100.0
SETTLED_V = 0.010
WAKE_ROW = "wake_valid"
FIGURE_SIZE = (6, 3.5)
FIGURE_DPI = 80
PICTURE_LIMIT = 80_000

# Marks of each bench's figures
EXTRACTED = "extracted layout (slice)"
MARKS = {
    "function": EXTRACTED, "ramp": EXTRACTED, "ripple": EXTRACTED, "wake": EXTRACTED, "pd": EXTRACTED,
    "power": EXTRACTED, "pd_pulse": EXTRACTED, "overrange": EXTRACTED, "sampler": EXTRACTED,
    "settling": EXTRACTED, "offset": "schematic", "stability": "schematic", "model": "model",
    "logic": "RTL", "reset": "RTL", "flow": "routed logic",
}
AGREEMENT_QUANTITY = "threshold_error_lsb"
AGREEMENT_MARK = f"model against {EXTRACTED}"

STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")
WHERE = re.compile(r"(?P<point>(?P<corner>[\w.+-]+)(?P<changes>(?: [A-Za-z_]\w*=\S+)*)(?: sample (?P<seed>\d+))?)"
                   r"(?:, (?P<statistic>" + "|".join(map(re.escape, STATISTICS)) + r") of (?P<count>\d+) samples)?")
NETLISTS = ("layout", "schematic", "configured")
PARAMETER_KEYS = ("az_fall_ns", "sample_ns", "strobe_end_ns", "clock_hold_ns")
PARAMETER_LINES = ("corner", "tap", "offset", "held", "vddc_step", "sensitivity", "noise_rms", *PARAMETER_KEYS)


class DatasheetError(Exception):
    pass


def read_config(path):
    """Corners and specification rows, the included files first."""
    path = Path(path)
    try:
        top = tomllib.loads(path.read_text())
        parts = [tomllib.loads((ROOT / name).read_text()) for name in top.get("include", [])] + [top]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the configuration {path}: {error}") from None
    corners = {corner["name"]: dict(corner.get("params", {})) for part in parts for corner in part.get("corner", [])}
    rows = [dict(row) for part in parts for row in part.get("spec", [])]
    if TYPICAL not in corners:
        raise DatasheetError(f"{path} has no corner {TYPICAL}")
    for row in rows:
        if "figure" not in row or "." not in row["figure"]:
            raise DatasheetError(f"row {row.get('name')} names no BENCH.NAME figure")
        row["bench"], _, row["quantity"] = row["figure"].rpartition(".")
        if row["bench"] not in MARKS:
            raise DatasheetError(f"row {row['name']}: bench {row['bench']} has no mark; add it to MARKS")
    return corners, rows


def parse_where(text, corners, source):
    found = WHERE.fullmatch(text)
    if not found:
        raise DatasheetError(f"{source}: cannot read where {text!r}")
    if found["corner"] not in corners:
        raise DatasheetError(f"{source}: {found['corner']} is not a corner of the configuration")
    return {"text": text, "corner": found["corner"], "point": found["point"],
            "plain": found["point"] == found["corner"], "statistic": found["statistic"],
            "count": int(found["count"]) if found["count"] else 0}


def read_values(path, rows, corners):
    """Values of each row from values.csv, as (value, where) in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    known = {row["name"]: row for row in rows}
    values = {name: [] for name in known}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: expected the header row,where,value,unit,netlist")
    for number, fields in enumerate(lines[1:], 2):
        source = f"{path}:{number}"
        if len(fields) != 5:
            raise DatasheetError(f"{source}: expected 5 fields, got {fields!r}")
        name, where, text, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{source}: no row {name!r} in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{source}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{source}: value {text!r} is not finite")
        if unit != known[name].get("unit", ""):
            raise DatasheetError(f"{source}: unit {unit!r}, but row {name} is in {known[name].get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{source}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        values[name].append((value, parse_where(where, corners, source)))
    return values


def margin(row, value):
    """Distance inside the row's limits; negative outside."""
    bars = []
    if "min" in row:
        bars.append(value - row["min"])
    if "max" in row:
        bars.append(row["max"] - value)
    return min(bars, default=0.0)


def summary(row, values):
    """Least, typical and greatest value; typical is the worst at the typical corner, None when not run there."""
    if not values:
        return None
    numbers = [value for value, _ in values]
    typical = [value for value, where in values if where["corner"] == TYPICAL]
    worst = min(typical, key=lambda value: margin(row, value)) if typical else None
    return min(numbers), worst, max(numbers)


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(row):
    bars = []
    if "min" in row:
        bars.append(f"at least {row['min']:g}")
    if "max" in row:
        bars.append(f"at most {row['max']:g}")
    return ", ".join(bars)


def mark(row):
    return AGREEMENT_MARK if row["quantity"] == AGREEMENT_QUANTITY else MARKS[row["bench"]]


def list_table(title, header, lines, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell != "" else "     -" for cell in line[1:]]
    return "\n".join(text)


def characteristics(rows, values, label):
    lines = []
    for row in rows:
        about = row.get("about", row["name"])
        statistics = {(where["statistic"], where["count"]) for _, where in values[row["name"]] if where["statistic"]}
        about += "".join(f", {statistic} of {count} samples" for statistic, count in sorted(statistics))
        if row.get("stretch") and "stretch" not in about:
            about += " (stretch)"
        found = summary(row, values[row["name"]])
        if found is None:
            cells = ["", "not measured", ""]
        else:
            least, typical, greatest = found
            shown = number(typical) if typical is not None else f"not run at {TYPICAL}"
            cells = [number(least), shown, number(greatest)]
        lines.append([about, limit_text(row), *cells, row.get("unit", ""), mark(row)])
    header = ["Characteristic", "Limit", "Minimum", f"Typical ({TYPICAL})", "Maximum", "Unit", "From"]
    return list_table(f"Electrical characteristics, {label}", header, lines, [34, 11, 9, 9, 9, 7, 14])


# Records
def points_of(values, rows, bench):
    """Plain corner runs of a bench that gave a value, in corner order of first appearance."""
    found = []
    for row in rows:
        if row["bench"] == bench:
            found += [where["point"] for _, where in values[row["name"]] if where["plain"]]
    return list(dict.fromkeys(found))


def folder_of(run, bench, point):
    return Path(run) / "spec" / bench / re.sub(r"[^\w.+-]", "_", point)


def need(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing record")
    return Path(path)


def read_levels(path):
    """Thresholds 1 to 31 of a ramp record, in transition order whatever the order of the lines."""
    try:
        levels = np.array(agreement.read_thresholds(need(path).read_text(), str(path)))
    except agreement.AgreementError as error:
        raise DatasheetError(str(error)) from None
    if not np.isfinite(levels).all():
        raise DatasheetError(f"{path}: a threshold is not a number")
    if (np.diff(levels) < 0).any():
        raise DatasheetError(f"{path}: thresholds fall from one transition to the next")
    return levels


def linearity(levels, reflo, lsb):
    """DNL of codes 1 to 30 and INL of transitions 1 to 31 in LSB, and the codes of no width."""
    missing = [code for code in range(1, ramp.TRANSITIONS) if levels[code] <= levels[code - 1]]
    widths = ramp.dnl(levels, lsb, missing)
    ideal = reflo + lsb * np.arange(1, ramp.TRANSITIONS + 1)
    return widths, (np.asarray(levels) - ideal) / lsb, missing


def read_codes(path):
    """Sample count, tone bin and codes of a sine record."""
    lines = need(path).read_text().splitlines()
    header = re.fullmatch(r"# samples (\d+) bin (\d+)", lines[0].strip()) if lines else None
    if not header:
        raise DatasheetError(f"{path}:1: expected '# samples N bin K'")
    count, tone = int(header[1]), int(header[2])
    codes = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(r"\d+", field) for field in fields):
            raise DatasheetError(f"{path}:{number}: expected 'index code', got {line!r}")
        index, code = map(int, fields)
        if index != len(codes) or code >= ramp.CODES:
            raise DatasheetError(f"{path}:{number}: sample {index} code {code} out of order or range")
        codes.append(code)
    if len(codes) != count:
        raise DatasheetError(f"{path}: {len(codes)} of {count} samples")
    if not 0 < tone < count // 2:
        raise DatasheetError(f"{path}: tone bin {tone} is not between 0 and {count // 2}")
    return count, tone, np.array(codes, dtype=float)


def spectrum(codes):
    """Frequencies in MHz and amplitudes in dBFS of bins 1 to N/2, a full-scale sine at 0 dBFS."""
    count = len(codes)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean()))[1:count // 2 + 1] / count
    amplitude[-1] /= 2
    hertz = np.arange(1, count // 2 + 1) * SAMPLE_RATE / count
    return hertz / 1e6, 20 * np.log10(np.maximum(amplitude, 1e-12) / FULL_SCALE_CODES)


def read_wake(path):
    """Time, VDDC, VALID, code and PD of a wrdata record of four vectors."""
    rows = []
    for number, line in enumerate(need(path).read_text().splitlines(), 1):
        try:
            fields = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a line of numbers: {line!r}") from None
        if len(fields) != 8 or not all(map(math.isfinite, fields)):
            raise DatasheetError(f"{path}:{number}: expected 8 finite columns, got {len(fields)}")
        if len({fields[0], fields[2], fields[4], fields[6]}) != 1:
            raise DatasheetError(f"{path}:{number}: the four time columns differ")
        rows.append(fields[1::2] + [fields[0]])
    if len(rows) < 10:
        raise DatasheetError(f"{path}: {len(rows)} lines, too short for a wake-up")
    vddc, valid, code, pd, time = np.array(rows).T
    if (np.diff(time) <= 0).any():
        raise DatasheetError(f"{path}: time does not rise")
    return {"time": time * 1e9, "vddc": vddc, "valid": valid, "code": code, "pd": pd}


def crossing(time, signal, level, rising, start=-math.inf):
    """First interpolated crossing of level after start, or None."""
    above = signal > level
    edges = np.nonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1]))[0]
    edges = edges[time[edges + 1] > start]
    if not len(edges):
        return None
    k = edges[0]
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def wake_events(trace, path):
    """Release, VDDC settled, VALID rise and the first code, in ns after the release."""
    time, half = trace["time"], trace["pd"].max() / 2
    release = crossing(time, trace["pd"], half, rising=False)
    if release is None:
        raise DatasheetError(f"{path}: PD never falls")
    valid = crossing(time, trace["valid"], half, rising=True, start=release)
    if valid is None:
        raise DatasheetError(f"{path}: VALID never rises after the release")
    final = trace["vddc"][time >= time[-1] - 2 * PERIOD_NS].mean()
    away = np.nonzero((np.abs(trace["vddc"] - final) > SETTLED_V) & (time > release))[0]
    if not len(away) or away[-1] + 1 >= len(time):
        raise DatasheetError(f"{path}: VDDC does not settle within {SETTLED_V * 1e3:g} mV in the record")
    settled = time[away[-1] + 1]
    after = np.nonzero(time >= valid + PERIOD_NS / 4)[0]
    if not len(after):
        raise DatasheetError(f"{path}: the record ends at VALID")
    return {"release": release, "settled": settled - release, "valid": valid - release,
            "code": int(round(trace["code"][after[0]]))}


def read_parameters(path, corner):
    """Phase and clock hold times of a model parameter file."""
    found = {}
    for number, line in enumerate(need(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] not in PARAMETER_LINES:
            raise DatasheetError(f"{path}:{number}: unknown line {line!r}")
        if fields[0] == "corner" and fields[1:] != [corner]:
            raise DatasheetError(f"{path}:{number}: parameters of {' '.join(fields[1:])}, not {corner}")
        if fields[0] in PARAMETER_KEYS:
            if len(fields) != 2 or fields[0] in found:
                raise DatasheetError(f"{path}:{number}: unexpected line {line!r}")
            try:
                found[fields[0]] = float(fields[1])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    if lacking := [key for key in PARAMETER_KEYS if key not in found]:
        raise DatasheetError(f"{path}: no {', '.join(lacking)}")
    return found


# Pictures
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    plot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    pyplot().close(figure)
    size = Path(path).stat().st_size
    print(f"datasheet: wrote {path} ({size // 1000} kB)", flush=True)
    if size > PICTURE_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over {PICTURE_LIMIT}")


def plot_linearity(curves, path):
    plot = pyplot()
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for (name, (widths, errors, missing)), style in zip(curves.items(), ("o-", "s--")):
        upper.plot(range(1, ramp.TRANSITIONS), widths, style, markersize=3, linewidth=1, label=name)
        lower.plot(range(1, ramp.TRANSITIONS + 1), errors, style, markersize=3, linewidth=1, label=name)
        if missing:
            upper.plot(missing, [-1.0] * len(missing), "kx", markersize=7, label=f"missing at {name}")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    upper.legend(loc="best", fontsize=7)
    save(figure, path)


def plot_spectrum(megahertz, level, tone, path):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=FIGURE_SIZE)
    axes.plot(megahertz, np.maximum(level, FLOOR_DBFS), linewidth=0.7)
    axes.plot(megahertz[tone - 1], level[tone - 1], "rv", markersize=5)
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_ylim(FLOOR_DBFS, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Amplitude (dBFS)")
    save(figure, path)


def plot_wake(traces, path):
    plot = pyplot()
    figure, (upper, middle, lower) = plot.subplots(3, 1, sharex=True, figsize=(6, 4.5))
    for name, (trace, events) in traces.items():
        time = trace["time"] - events["release"]
        upper.plot(time, trace["vddc"], linewidth=1, label=f"VDDC {name}")
        middle.plot(time, trace["valid"], linewidth=1, label=f"VALID {name}")
        lower.step(time, trace["code"], where="post", linewidth=1, label=f"CODE {name}")
    trace, events = traces[next(iter(traces))]
    upper.plot(trace["time"] - events["release"], trace["pd"], "k:", linewidth=1, label="PD")
    upper.set_ylabel("V")
    middle.set_ylabel("V")
    lower.set_ylabel("code")
    lower.set_xlabel("Time after the release of PD (ns)")
    upper.legend(loc="lower right", fontsize=7)
    middle.legend(loc="upper left", fontsize=7)
    lower.legend(loc="upper left", fontsize=7)
    save(figure, path)


# Text timing diagrams
LEVELS = {"H": ("H", "H"), "L": ("L", "L"), "C": ("L", "L"), "R": ("L", "H")}
FILL = {"H": "\u203e", "L": "_"}
RAMP = "\x00"


def waveform(spans, width):
    """One signal's line: spans between events of H, L, C (clock), R (rising) or a bus label."""
    cells = []
    for index, span in enumerate(spans):
        if index:
            before, after = spans[index - 1], span
            ends = LEVELS.get(before, ("B", "B"))[1], LEVELS.get(after, ("B", "B"))[0]
            if before == after == "R":
                cells.append(RAMP)
            elif ends[0] == "B" or ends[1] == "B":
                cells.append("=" if before == after else "X")
            elif ends[0] == ends[1]:
                cells.append(FILL[ends[0]])
            else:
                cells.append("/" if ends[1] == "H" else "\\")
        if span in FILL:
            cells.append(FILL[span] * width)
        elif span == "C":
            cells.append(("_/\u203e\\" * width)[:width - 1] + "_")
        elif span == "R":
            cells.append(RAMP * width)
        elif index and span == spans[index - 1]:
            cells.append("=" * width)
        else:
            cells.append(f"={span}".ljust(width, "="))
    line = "".join(cells)
    # Draw each run of rising spans as one ramp
    for run in re.finditer(f"{RAMP}+", line):
        length = run.end() - run.start()
        ramp_text = "".join("_.-\u203e"[min(3, 4 * k // length)] for k in range(length))
        line = line[:run.start()] + ramp_text + line[run.end():]
    return line


def diagram(events, signals, width=9, name_width=6):
    """Letters over the event columns, then each signal."""
    letters = ""
    for index, letter in enumerate(events):
        letters = letters.ljust(name_width + width + index * (width + 1)) + letter
    lines = [letters] + [name.ljust(name_width) + waveform(spans, width) for name, spans in signals]
    return "::\n\n" + indent("\n".join(lines), 4)


def phase_diagram():
    events = "ABCDEFGH"
    signals = [
        ("CLK", ["H", "L", "L", "L", "L", "L", "L", "H", "L"]),
        ("az", ["H", "H", "L", "L", "L", "L", "L", "H", "H"]),
        ("cmp", ["L", "L", "L", "H", "H", "H", "H", "L", "L"]),
        ("trk", ["H", "H", "H", "H", "L", "L", "L", "H", "H"]),
        ("lat", ["L", "L", "L", "L", "L", "H", "L", "L", "L"]),
        ("lclk", ["L", "H", "H", "H", "H", "H", "H", "L", "H"]),
        ("CODE", ["n-2", "n-1", "n-1", "n-1", "n-1", "n-1", "n-1", "n-1", "n"]),
    ]
    return diagram(events, signals)


def wake_diagram(events, code):
    """Drawn in the order of the typical corner's events."""
    order = sorted(events, key=lambda item: item[1])
    names = [name for name, _ in order]
    times = dict(order)

    def spans(rule):
        return [rule(-math.inf)] + [rule(times[name]) for name in names]

    signals = [
        ("PD", spans(lambda at: "H" if at < times["P"] else "L")),
        ("VDDC", spans(lambda at: "L" if at < times["P"] else "R" if at < times["R"] else "H")),
        ("lclk", spans(lambda at: "L" if at < times["Q"] else "C")),
        ("VALID", spans(lambda at: "L" if at < times["S"] else "H")),
        ("CODE", spans(lambda at: "0" if at < times["Q"] else "any" if at < times["S"] else str(code))),
    ]
    return diagram(names, signals)


def corner_table(title, quantities, columns):
    header = ["Event", "After", *columns]
    return list_table(title, header, quantities, [40, 14] + [10] * len(columns))


def indent(text, spaces):
    return "\n".join((" " * spaces + line).rstrip() for line in text.splitlines())


def fill(template, fields):
    """Replace @name@ placeholders, keeping the placeholder's indent on every line of the text."""
    used = set()

    def place(found):
        name = found["name"]
        if name not in fields:
            raise DatasheetError(f"the template has an unknown field @{name}@")
        used.add(name)
        lines = fields[name].splitlines() or [""]
        return "\n".join([found["lead"] + lines[0]] + [(found["lead"] + line).rstrip() for line in lines[1:]])

    text = re.sub(r"(?m)^(?P<lead>[ \t]*)@(?P<name>\w+)@[ \t]*$", place, template)
    if stray := re.findall(r"@\w+@", text):
        raise DatasheetError(f"the template holds {stray[0]} inside a line; a field stands on a line of its own")
    if unused := sorted(set(fields) - used):
        raise DatasheetError(f"the template lacks the fields {', '.join(unused)}")
    return text


def linearity_fields(run, values, rows, corners, picture):
    """DNL and INL at the typical corner and at the other corner with the largest DNL."""
    def linearity_of(point):
        corner = parse_where(point, corners, "ramp")["corner"]
        params = corners[corner]
        if "vrefhi" not in params or "vreflo" not in params:
            raise DatasheetError(f"corner {corner} sets no vrefhi and vreflo")
        lsb = (params["vrefhi"] - params["vreflo"]) / ramp.CODES
        return linearity(read_levels(folder_of(run, "ramp", point) / "thresholds.txt"), params["vreflo"], lsb)

    curves = {point: linearity_of(point) for point in points_of(values, rows, "ramp")}
    if TYPICAL not in curves:
        return {"linearity_figure": f"The ramp was not measured at {TYPICAL} in this run.", "linearity_table": ""}

    # Rank the other corners by DNL, then INL
    others = sorted((point for point in curves if point != TYPICAL), reverse=True,
                    key=lambda point: (ramp.worst(curves[point][0]), ramp.worst(curves[point][1])))
    shown = {point: curves[point] for point in [TYPICAL, *others[:1]]}
    plot_linearity(shown, picture)
    words = words_of(shown)
    figure = (f".. figure:: {picture.name}\n   :alt: DNL and INL against code at {words}\n\n"
              f"   DNL of each code and INL of each code's lower transition at {words}"
              + f", the corner with the largest DNL besides {TYPICAL}" * bool(others)
              + ". The INL is taken against the ideal transitions of REFLO plus k LSB, so it includes the offset.")
    table = list_table("Largest DNL and INL magnitude from the ramp thresholds",
                       ["Corner", "DNL (LSB)", "INL (LSB)", "Missing codes"],
                       [[point, number(ramp.worst(widths)), number(ramp.worst(errors)),
                         " ".join(map(str, missing)) or "none"] for point, (widths, errors, missing) in curves.items()],
                       [20, 15, 15, 20])
    return {"linearity_figure": figure, "linearity_table": table}


def spectrum_fields(run, values, rows, picture):
    if TYPICAL not in points_of(values, rows, "model"):
        return {"spectrum_figure": f"The model was not run at {TYPICAL} in this run."}
    record = folder_of(run, "model", TYPICAL) / "model/sndr_db.txt"
    count, tone, codes = read_codes(record)
    megahertz, level = spectrum(codes)
    if int(np.argmax(level)) + 1 != tone:
        raise DatasheetError(f"{record}: the largest bin is {int(np.argmax(level)) + 1}, not the tone bin {tone}")
    plot_spectrum(megahertz, level, tone, picture)
    return {"spectrum_figure": (
        f".. figure:: {picture.name}\n   :alt: Model output spectrum at {TYPICAL}\n\n"
        f"   Output spectrum of the model at {TYPICAL}, {count} samples at 50 MS/s, the tone in bin {tone} "
        f"({megahertz[tone - 1]:.3f} MHz) at {level[tone - 1]:.2f} dBFS.")}


def ns(value):
    return f"{value:.2f} ns"


def timing_fields(run, values, rows, label, picture):
    """Phase edges and wake-up of each corner that the model bench ran."""
    points = points_of(values, rows, "model")
    fields = {"phase_diagram": phase_diagram()}
    if not points:
        return fields | {"phase_table": "The model bench, which records the phase edges, was not run.",
                         "wake_diagram": "The model bench, which records the wake-up, was not run.",
                         "wake_corner": "", "wake_table": "", "wake_figure": ""}

    # Read each corner's parameters and wake-up record
    parameters = {point: read_parameters(folder_of(run, "model", point) / f"katlix_{point}.params", point)
                  for point in points}
    wakes = {}
    for point in points:
        record = folder_of(run, "model", point) / "characterise/wake.txt"
        trace = read_wake(record)
        wakes[point] = (trace, wake_events(trace, record))

    def each(key):
        return [ns(parameters[point][key]) for point in points]

    def event(key):
        return [ns(wakes[point][1][key]) for point in points]

    fields["phase_table"] = corner_table(f"Phase edges in the whole converter, {label}", [
        ["B, az falls, the end of auto-zero", "A, CLK falls", *each("az_fall_ns")],
        ["D, trk falls, VIN is sampled", "A, CLK falls", *each("sample_ns")],
        ["F, lat falls, the decisions are latched", "A, CLK falls", *each("strobe_end_ns")],
    ], points)
    bench_row = next(row for row in rows if row["name"] == WAKE_ROW)
    fields["wake_table"] = corner_table(f"Wake-up, {label}", [
        ["Q, the clock hold ends", "P, PD falls", *each("clock_hold_ns")],
        [f"R, VDDC within {SETTLED_V * 1e3:g} mV of its final value", "P, PD falls", *event("settled")],
        ["S, VALID rises", "P, PD falls", *event("valid")],
        ["VALID rises, worse of two release phases (wake bench)", "PD falls", *values_at(bench_row, values, points)],
        ["CODE after VALID, input at the centre of code 21", "", *(str(wakes[point][1]["code"]) for point in points)],
    ], points)

    # Draw the wake-up in the order of the typical corner's events
    shown = TYPICAL if TYPICAL in wakes else points[0]
    events = wakes[shown][1]
    fields["wake_diagram"] = wake_diagram([("P", 0.0), ("Q", parameters[shown]["clock_hold_ns"]),
                                           ("R", events["settled"]), ("S", events["valid"])], events["code"])
    fields["wake_corner"] = f"The diagram is drawn in the order of the events at {shown}."
    plot_wake(wakes, picture)
    fields["wake_figure"] = (
        f".. figure:: {picture.name}\n   :alt: VDDC, PD, VALID and CODE after the release of PD\n\n"
        f"   VDDC, PD, VALID and CODE after the release of PD at {words_of(wakes)}, from the model bench's "
        "transistor run with the control logic.")
    return fields


def build(run, label, out, config=CONFIG, template=TEMPLATE):
    run, out = Path(run), Path(out)
    if not label.strip():
        raise DatasheetError("the run label is empty")
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such run folder")
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the template: {error}") from None

    # Read the rows and their values
    print(f"datasheet: reading {run}", flush=True)
    corners, rows = read_config(config)
    values = read_values(run / "spec/values.csv", rows, corners)
    print(f"datasheet: {sum(map(bool, values.values()))} of {len(rows)} rows have values", flush=True)

    # Make the tables, diagrams and pictures
    out.parent.mkdir(parents=True, exist_ok=True)
    pictures = {name: out.with_name(f"{out.stem}_{name}.png") for name in ("linearity", "spectrum", "wake")}
    fields = {"run_label": f"Every figure on this page comes from one sign-off run: {label}.",
              "characteristics": characteristics(rows, values, label),
              "slice_picture": (f".. image:: {os.path.relpath(SLICE_PICTURE, out.parent)}\n"
                                "   :alt: katlix_slice layout, ladder at the bottom, capacitors in the middle row")}
    fields |= linearity_fields(run, values, rows, corners, pictures["linearity"])
    fields |= spectrum_fields(run, values, rows, pictures["spectrum"])
    fields |= timing_fields(run, values, rows, label, pictures["wake"])

    # Write the page under its generated line
    page = fill(text, fields)
    first = f".. Generated by scripts/datasheet.py from the sign-off run {label!r} in {run}; do not edit."
    out.write_text(first + "\n\n" + page.rstrip() + "\n")
    print(f"datasheet: wrote {out}", flush=True)


def words_of(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def values_at(row, values, points):
    """The worst value of a row at each plain corner, or 'not measured'."""
    cells = []
    for point in points:
        found = [value for value, where in values[row["name"]] if where["point"] == point]
        worst = min(found, key=lambda value: margin(row, value)) if found else None
        cells.append(f"{number(worst)} {row.get('unit', '')}".strip() if found else "not measured")
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/katlix", help="sign-off run folder")
    parser.add_argument("--run-label", required=True, help="words naming the run, e.g. 'CI run of commit abc1234'")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.rst"), help="page to write; pictures go beside it")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--template", default=str(TEMPLATE))
    args = parser.parse_args()
    try:
        build(args.run, args.run_label, args.out, args.config, args.template)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
