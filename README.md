# Katlix

Katlix is a 5-bit, 50 MS/s flash ADC hard macro in SKY130 for the baseband channel of a short-range
radar sensor. It shares the 1.8 V supply with the chip's signal-processing logic and is powered down
between chirps. A transmission-gate sampler drives a shared input bus, and 32 auto-zeroed inverter
comparators compare it with the taps of a res_high_po ladder between REFLO (0.3 V) and REFHI (1.3 V),
so one LSB is 31.25 mV. Each comparator stores its tap minus its own trip point on a cap_mim_m3_1
capacitor while its first inverter is shorted, then takes the input, amplifies through two more
inverters and latches. The control logic filters bubbles, counts the ones of the thermometer code and
raises VALID once the comparators have auto-zeroed after power-down.

```
                  REFHI ───────────────┐
                                 ladder, 32 x 100 Ohm (8 x katlix_ladder4)
 VIN ── katlix_sampler ── vbus ──► 32 x katlix_comparator ──► therm[30:0] ──► katlix_control ──► CODE[4:0]
                                        ▲          ▲                              ▲          └──► VALID
 REFLO ── REFLO switch ─────────────────┘          │ az ref cmp trk lat           │ lclk
 CLK ── katlix_clockgen ───────────────────────────┴──────────────────────────────┤
 PD ─── katlix_powerdown (headers, VDDC, REFLO switch), clock gate, logic clear ──┘
```

The converter is complete as transistors. The comparator slice (katlix_slice, four comparators on their
ladder segments) is drawn in Magic, 80.0 um by 76.1 um (6,087 um2), signed off on its own in DRC, LVS
and its threshold row (doc/slice_layout.rst), and tiled into the converter: every converter bench
simulates the slice's extraction in all eight places, with the other blocks as schematics. The
converter reads every code centre at tt, ss_cold and ff_hot. The rows that it still misses are listed
with their figures in `signoff/pending`.

## Results

The full table is written by `signoff run signoff/katlix.toml` to `build/signoff/katlix/spec/table.md`,
and one bench at one corner can be run with `signoff sim signoff/katlix.toml BENCH --corner CORNER`.
Rows that are not met, or not built yet, are listed in `signoff/pending`, which CI prints.

| Row | Limit | Worst over corners and samples | Where | Typical corner | From |
|---|---|---|---|---|---|
| Codes off their ideal value at 34 levels, typical corner | 0 | 0 | tt | 0 | extracted layout (slice), run 1 |
| Codes off their ideal value at 34 levels | 0 | 0 | every corner | 0 | extracted layout (slice), run 1 |
| DNL, 256-sample ramp | within ±0.5 LSB | 0.125 LSB, the ramp's resolution | every corner | 0.125 LSB | extracted layout (slice), run 1 |
| Missing codes | 0 | 0 | every corner | 0 | extracted layout (slice), run 1 |
| Ramp code distance from the ideal code, backward steps | 1 code, 0 | 1 code, 0 | every corner | 1 code, 0 | extracted layout (slice), run 1 |
| Residual offset sigma, 30 samples, the middle of the thresholds after a high and a low last decision | at most 4 mV | 0.88 mV | ff_hot | 0.63 mV | schematic (one comparator), run 1 |
| DNL with 20 mV, 37 MHz supply ripple | within ±0.75 LSB (stretch ±0.5) | 0.25 LSB | every corner | 0.25 LSB | extracted layout (slice), run 1 |
| VALID after PD release | at most 200 ns | 179.93 ns | ss_cold | 162.34 ns | extracted layout (slice), run 1 |
| Code error after VALID | at most 1 LSB | 0 | every corner | 0 | extracted layout (slice), run 1 |
| Power-down current at 105 C, with the synthesised logic | at most 10 uA | 0.43 uA | ff_hot | 0.064 uA | extracted layout (slice), run 1 |
| Power at 50 MS/s, with the synthesised logic | at most 7 mW | | | 3.66 mW | extracted layout (slice), run 1 |
| Auto-zero loop phase margin | at least 60 deg | 102.6 deg | ff_hot | 105.4 deg | schematic (one comparator), run 1 |
| First code after a clipped input at 0 V or VDD returns (a recovery figure, not an operating range) | 0 | 1, not met after three attempts | ss_cold | 0 | extracted layout (slice), run 1 |
| Inrush after PD pulses of 10, 20 and 50 ns | at most 10 mA | 7.39 mA | ff_hot | 5.21 mA | extracted layout (slice), run 1 |
| Inrush at release from a long power-down | at most 10 mA | 8.65 mA | ff_hot | 6.96 mA | extracted layout (slice), run 1 |
| SNDR, 4.9 MHz at -1 dBFS | at least 28 dB | 30.25 dB | ss_cold | 30.27 dB | model, run 1 |
| SNDR near Nyquist (stretch) | at least 29.5 dB | 30.26 dB | ss_cold | 30.27 dB | model, run 1 |
| Model against transistors, code-transition thresholds | within 0.25 LSB | 0.164 LSB | ff_hot | 0.130 LSB | model against extracted layout (slice), run 1 |
| Model against transistors under supply ripple (project row) | within 0.375 LSB | 0.25 LSB | tt | 0.25 LSB | model against extracted layout (slice), run 1 |
| Logic testbench around the model, failed checks | 0 | 0 | | 0 | RTL in the model, run 1 |
| Outputs unknown after reset and power-down, Icarus | 0 | 0 | | 0 | RTL, run 1 |
| Routing violations, sky130_fd_sc_hd flow at 50 MHz | 0 | 0 | | 0 | routed logic, run 1 |
| Worst setup and hold slack, slow and fast views, 5% derate | at least 0 | 2.3986 ns setup (slow), 0.2166 ns hold (fast) | | | routed logic, run 1 |
| Slice threshold step error on a full ladder | at most 0.375 LSB | 0.048 LSB | ss_cold | 0.020 LSB | extracted layout (slice), run 1 |
| DNL with mismatch, seeds 1 to 3 | within ±0.5 LSB | 0.25 LSB, no missing code | tt | 0.125 LSB (seeds 1, 2) | extracted layout (slice), run 2 |

The runs:

1. `.ci/run` on a clean clone of commit 0eb10f8, with an empty HOME, TRTOL 1 and the KLU solver in
   every deck: `signoff run` of `signoff/katlix.toml` (SIGNOFF OPEN: every row met but the three rows
   that are out of reach, which stay open on the pending list; all four planted faults caught),
   `signoff/katlix_slice.toml` (SIGNOFF PASS, clean in DRC and LVS) and `signoff/katlix_crossings.toml`
   (SIGNOFF PASS). It took 55 minutes of wall time and 19,378 s of CPU time. The datasheet,
   doc/datasheet.rst, is generated from this run by `make datasheet`.
2. `make mismatch-ramp` on the cells of commit 0fae5cd, with the target as committed in b9a65fb
   (doc/mismatch_ramp.rst).

signoff's own table marks every converter row "on the schematic", because the sampler, clock
generator and power-down cell are schematics; the deck's `cells.spice` holds the extracted slice.
The power and power-down benches hold the control logic as sky130_fd_sc_hd cells, synthesised by
`make logic-cells`, on the converter's supply and clocked by lclk, so their figures are measured at the
pins with the logic in place. The model rows come from the real-number model (doc/model.rst), whose
parameters the model bench takes from the converter's transistors at each corner. The wake bench releases PD at two phases of CLK and reports the
worse.

CI's DNL and missing-code rows run without mismatch, so they show the design's systematic errors
alone. Mismatch of the whole converter is checked by `make mismatch-ramp`, the same ramp at tt with
mismatch seeds 1 to 3, on the extracted slice: DNL 0.125, 0.125 and 0.25 LSB with no missing code
(doc/mismatch_ramp.rst). The offset row runs 30
mismatch samples at every corner. The project's rows and the plan's budgets that the converter misses
(held bus, bottom-plate settling, the first code after overrange, the VDDC step, power, the time to
VALID, the strobe interval at ss_cold, the phase overlap at fast corners) are listed with their
figures in `signoff/pending`. The held bus, the bottom-plate settling and the first code after
overrange stand there as out of reach after three recorded attempts each (doc/design_notes.rst).

## Commands

`make` runs the converter's main job: the function bench at the typical corner, which converts 34 input
levels and prints each code beside the level that made it.

`make test` runs everything that CI runs: it netlists the schematics, builds the control logic for
ngspice, synthesises it into kit cells, runs the Python tests and then `signoff run` on every
configuration in `signoff/`.

Longer sweeps write their results to `doc/`:

| Target | Result |
|---|---|
| `make clockgen-timing` | clock generator gaps and strobe order at tt, tt with high and low passives, ss_cold and ff_hot, doc/clockgen_timing.rst |
| `make switch-resistance` | on-resistance of every switch and the settling of the bottom plates at ss_cold, doc/switch_resistance.rst |
| `make switch-settling` | bottom plates against their taps and the bus at ss_cold, after full-scale alternation |
| `make sampler-block` | held-bus error at ten levels at three corners, doc/powerdown.rst |
| `make powerdown-block` | power-down cell at three corners and at ff, 1.98 V, -40 C, doc/powerdown.rst |
| `make pd-pulse` | power-down pulses of 10, 20 and 50 ns in the running converter, doc/powerdown.rst |
| `make cell-figures` | the device values that the cell comments quote |
| `make crossings` | each block's shortest bench at seven crossings of the operating range, doc/crossings.rst |
| `make noise` | comparator input noise estimate at three corners, doc/noise.rst |
| `make mismatch-ramp` | the ramp at tt with mismatch seeds 1 to 3, doc/mismatch_ramp.rst |
| `make layout`, `make layout-png` | the slice layout in build/layout/katlix_slice.gds, and its picture doc/katlix_slice_layout.png |
| `make model-params` | the model's typical parameter set, model/katlix_tt.params, from the model bench at tt |
| `make flow`, `make flow-png` | the control logic through the sky130hd flow in build/flow, and its picture doc/katlix_control_layout.png |
| `make reset-test` | the logic's reset test in Icarus |
| `make datasheet RUN_LABEL="..."` | doc/datasheet.rst and its plots from the sign-off run in build/signoff/katlix |

## Tools

The project needs ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, pytest and matplotlib
(for the datasheet's plots), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that
judges the benches against the specification's limits. The last line that `signoff run` prints is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells and the slice as xschem schematics and symbols, with the descriptions that `cells/draw.py` draws them from |
| layout/ | Magic Tcl script that draws katlix_slice |
| spice/ | katlix_core, hand-written SPICE with estimated wire loads |
| rtl/ | control logic in SystemVerilog and its d_cosim wrapper |
| model/ | real-number model of the macro and its typical parameter set (doc/model.rst) |
| flow/ | settings and constraints of the control logic's sky130hd flow |
| benches/ | ngspice testbenches |
| scripts/ | ramp-to-threshold, loop-gain and sweep scripts |
| signoff/ | sign-off configurations of the converter, the drawn slice and the crossings, the locked limits and the pending list |
| tests/ | Python tests, their cases and the planted faults |
| doc/ | design review table, design notes and sweep results |
