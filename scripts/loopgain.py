#!/usr/bin/env python3
"""Auto-zero loop gain of the comparator's first stage."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CELL = "katlix_comparator"
STAGE = ("XMp1", "XMn1")


def probe_cell(netlist):
    """The comparator with its first-stage gate cut off the top plate, both ends brought out as ports."""
    match = re.search(rf"(?ims)^\.subckt {CELL} (.*?)$(.*?)^\.ends\b", netlist)
    if not match:
        raise SystemExit(f"loopgain: no .subckt {CELL} in the netlist")
    body = match[2].replace("\n+", " ")
    lines, cut = [], 0
    for line in body.split("\n"):
        words = line.split()
        if words and words[0] in STAGE:
            if words[2] != "tp":
                raise SystemExit(f"loopgain: {words[0]} has its gate on {words[2]}, not on the top plate tp")
            words[2] = "gate"
            cut += 1
            line = " ".join(words)
        lines.append(line)
    if cut != len(STAGE):
        raise SystemExit(f"loopgain: found {cut} of the first-stage devices {', '.join(STAGE)}")
    return f".subckt {CELL}_probe {match[1].strip()} tp gate\n" + "\n".join(lines).strip() + f"\n.ends {CELL}_probe\n"


def loop_gain(first, second):
    """Return ratio from a voltage-injection run and a current-injection run at one break.

    Each run gives the voltages on both sides of the break (x drives, y is the amplifier input) and the
    current from x to y. The driving side is v_x = -A v_y - Z_out i and the amplifier input v_y = Z_in i_y,
    so two runs fix A, Z_out and Z_in, and the loaded loop gain is A Z_in / (Z_in + Z_out).
    """
    vx1, vy1, i1 = first
    vx2, vy2, i2 = second
    z_in = vy1 / i1
    determinant = vy1 * i2 - vy2 * i1
    gain = (-vx1 * i2 + vx2 * i1) / determinant
    z_out = (-vy1 * vx2 + vy2 * vx1) / determinant
    return gain * z_in / (z_in + z_out)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first fall of |T| through one, with the unity-gain frequency."""
    # Refuse positive feedback: a negative loop's gain is real and positive at low frequency
    start = gain[0]
    if not start.real > 0 or abs(np.degrees(np.angle(start))) > 10:
        raise ValueError(f"the loop gain at the lowest frequency is {start:.3g}, not real and positive")

    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or not below.size:
        raise ValueError("the loop gain never falls through one in the swept range")
    k = below[0]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    phase = np.unwrap(np.angle(gain))
    at_crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return 180 + np.degrees(at_crossing), crossing


DECK = """Katlix auto-zero loop gain
.include "{header}"
.include "{netlist}"
.include "probe.spice"
Vdd vdd 0 {{vdd}}
Vddc vddc 0 {{vdd}}
Vtap tap 0 {{(vrefhi+vreflo)/2}}
Vbus vbus 0 {{(vrefhi+vreflo)/2}}
Vaz az 0 {{vdd}}
Vazb azb 0 0
Vref ref 0 {{vdd}}
Vrefb refb 0 0
Vcmp cmp 0 0
Vcmpb cmpb 0 {{vdd}}
Vlat lat 0 0
Vlatb latb 0 {{vdd}}
Xdut vbus tap az azb ref refb cmp cmpb lat latb q vddc vdd 0 tp gate {cell}_probe
Cq q 0 30f
Vprobe gate tp dc 0 ac 1
Iprobe 0 gate dc 0 ac 0
.control
set wr_singlescale
ac dec 40 1e5 1e12
let ix = -i(vprobe)
wrdata voltage.txt v(tp) v(gate) ix
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e5 1e12
let ix = -i(vprobe)
wrdata current.txt v(tp) v(gate) ix
.endc
.end
"""


def main():
    folder, netlist, header = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"))
    print(f"loopgain: cutting the first stage of {CELL} off its top plate")
    (folder / "probe.spice").write_text(probe_cell(netlist.read_text()))
    (folder / "loopgain.sp").write_text(DECK.format(header=header, netlist=netlist, cell=CELL))
    print("loopgain: running the voltage and current injections")
    run = subprocess.run(["ngspice", "-b", "loopgain.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loopgain.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"(?m)^Error", run.stdout + run.stderr):
        sys.exit(f"loopgain: ngspice failed; see {folder / 'loopgain.log'}")
    (margin, crossing), gain = read_runs_pair(folder)
    print(f"dc_loop_gain = {abs(gain[0]):.2f}")
    print(f"unity_gain_mhz = {crossing / 1e6:.1f}")
    print(f"phase_margin_deg = {margin:.2f}")


def read_runs_pair(folder):
    frequency, first = read_columns(folder / "voltage.txt")
    other, second = read_columns(folder / "current.txt")
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise SystemExit("loopgain: the two runs swept different frequencies")
    gain = loop_gain(first, second)
    return phase_margin(frequency, gain), gain


def read_columns(path):
    rows = np.loadtxt(path)
    if rows.ndim != 2 or rows.shape[1] != 7:
        raise SystemExit(f"loopgain: {path} does not hold three complex columns")
    return rows[:, 0], [rows[:, 1 + 2 * n] + 1j * rows[:, 2 + 2 * n] for n in range(3)]


if __name__ == "__main__":
    main()
