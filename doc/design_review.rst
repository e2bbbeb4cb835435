Design review findings
======================

Before design work, concrete cases were worked through the plan to find its faults. The table keeps each
finding with its fix and the test or run that covers it. A test that is not built yet is marked so, and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - At ss_cold a transmission gate of standard devices passes nothing from about 0.73 to 1.02 V, where ten
       taps, the bus and the auto-zero short (trip point near 0.72 V) sit.
     - fatal
     - Every switch on a tap, the bus, VIN or the auto-zero short is a transmission gate of nfet_01v8_lvt and
       pfet_01v8_lvt, sized to the resistance budgets.
     - ``make switch-resistance`` (doc/switch_resistance.rst); function and ramp rows at ss_cold. The
       comparator's tap and bus gates are judged by the settling of their plates (C8).
     - yes
   * - R2
     - In power-down with CLK running, free-running flip-flops draw about 15 uA at ff and 100 C, over the
       10 uA limit.
     - fatal
     - The logic clock comes from the clock generator and stops with PD. PD clears the sequencer, VALID and
       the output register asynchronously.
     - pd row with the synthesised logic as kit cells; logic_bench row (PD pulses in both halves of
       CLK, PD and RST_N in both orders)
     - yes
   * - R3
     - When cmp rises the bank current falls by most of its value and VDDC rises through the header, moving
       every threshold together.
     - serious
     - Bank current at most 1 mA at tt, main header at most 3 Ohm, VDDC step at most 4 mV at ff_hot, and the
       model adds the common shift.
     - function row at every corner; ``vddc_step_mv`` printed by the function and model benches; the
       model applies the step of each level read in the converter; model_agreement row
     - yes
   * - R4
     - A 20 mV, 37 MHz supply ripple moves every threshold together between auto-zero and the strobe, which
       adds to the static DNL on a ramp of 1/8 LSB steps.
     - serious
     - The interval from the fall of az to the end of the strobe is at most 4.5 ns at ss_cold, the first
       stage's trip sensitivity to VDDC at most 0.4.
     - dnl_ripple and dnl_ripple_stretch rows at every corner; ``make clockgen-timing``
     - yes
   * - R5
     - A whole-converter ramp at ss_cold can take far longer than CI allows.
     - serious
     - The CPU time of one conversion is measured, and the ramp and ripple benches run four chunks of 64
       conversions side by side, each started two conversions early at its absolute time.
     - CPU times in doc/design_notes.rst; CI wall time
     - yes
   * - R6
     - A 256-sample ramp reads each threshold only to 1/8 LSB, and the agreement figure had no bench.
     - serious
     - Transistor thresholds are the midpoint of the two samples around each transition, and the ramp bench
       runs the model too.
     - tests/test_ramp.py on synthetic codes; tests/test_model.py (a record one sample late); model_agreement
       row
     - yes
   * - R7
     - Phases timed from the wrong edge tied the bus to every tap at ss_cold, and the strobe started as the
       sampler opened.
     - serious
     - Every phase follows the edge that causes it through a cross-coupled non-overlap stage, and lat is
       triggered by the fall of trk.
     - ``make clockgen-timing`` at the three corners (doc/clockgen_timing.rst); function row
     - yes
   * - R8
     - VALID followed PD only through the synchroniser, so stale codes showed as valid and a short PD pulse
       could be missed.
     - serious
     - PD clears the sequencer, VALID and the output register asynchronously.
     - tests/test_cosim.py (PD pulses in both clock halves); wake row; logic_bench row (PD pulses of 3 and
       7 ns in both halves of CLK, PD and RST_N in both orders)
     - yes
   * - R9
     - A hard-switched header at PD release dips the shared rail by 50 to 100 mV through the bond wire.
     - serious
     - A pre-charge header limits the inrush to 10 mA, and every whole-converter bench feeds VDD and VSS
       through 0.2 Ohm and 1 nH.
     - wake bench, which prints ``vdd_dip_mv`` and ``inrush_ma``
     - yes
   * - R10
     - A 10 Ohm REFLO switch shifts the ladder by 3.1 mV.
     - minor
     - One REFLO switch of at most 3 Ohm; REFHI needs none because the ladder floats at REFHI.
     - function row at every corner; ``make switch-resistance``
     - yes

A second reading of the plan found two more cases from its text alone, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - S1
     - The model's supply sensitivity, taken from residual offsets at static supplies of VDD and
       VDD +/- 50 mV, is close to zero, because auto-zero cancels a static change. The real error comes
       from VDDC moving between the fall of az and the strobe, about 0.15 LSB for 10 mV, so the model
       would show a converter immune to supply noise.
     - serious
     - Characterise the sensitivity by stepping VDDC between the fall of az and the strobe, apply it to the
       supply difference between those two instants, and compare one rippled case with the transistors.
     - model bench (a 6 mA step drawn from VDDC ends just after az falls; sensitivity 0.24 at tt);
       ripple_model_agreement row on the rippled ramp
     - yes
   * - S2
     - PD is asynchronous, so VALID rises 120 to 140 ns after release depending on the phase of CLK. A
       bench that releases PD at one phase shows only one of them, and the shorter case gives the least
       time for VDDC to recover before the first valid conversion's auto-zero.
     - serious
     - The wake bench releases PD twice, just after the CLK fall that restarts the clocks and early enough
       to catch it, and reports the worst delay and the worst code error of the two.
     - wake rows at every corner. At ss_cold (``signoff sim signoff/katlix.toml wake --corner ss_cold``)
       VALID rose 122.5 ns and 139.9 ns after release, with no code error in either case.
     - yes

The first cut was then reviewed as built, with its benches and scripts. Each case below was shown by a run
or a record, and its fix comes with the test or run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - C1
     - The sampler's pfet dummy was driven by trk while its switch was opened by trkb, which came 174 to
       284 ps later, so the dummy took its charge from VIN. The held bus was +9.95 mV off at 1.3 V at
       ss_cold. ``make sampler-block`` failed, because it probed a net that the cell no longer had.
     - serious
     - trk leaves the trk gate through a pass gate and trkb through an inverter, with a weak cross-coupled
       pair between them, so the edges meet within 21 ps at tt. The hold capacitor is 1.7 pF and the
       dummies 0.5 and 0.6 of their switches. The sampler bench was rewritten around the running
       converter at ten levels from 0.3 to 1.3 V, and its page follows the cell.
     - ``make sampler-block`` and the held_bus row (4.61 mV at tt, 3.57 mV at ss_cold and 5.72 mV at
       ff_hot against 3.125 mV, so the row stands in the pending list); the trkb skew check of ``make
       clockgen-timing``; function row, met at tt and ss_cold and missed by 6 codes at ff_hot (pending)
     - yes
   * - C2
     - The wake bench compared the codes after VALID only with the code at 415 ns of the same run, so a
       REFLO switch that stayed open (every code 0) passed both wake rows.
     - serious
     - Every code from VALID to the end of the run is compared with the code that the input should give,
       at codes 21 and 6, for both release phases.
     - wake rows; the planted fault reflo_switch_open (gate of the REFLO switch on pd) gave 21 LSB at tt
     - yes
   * - C3
     - The ramp script judged a record by its DNL and missing codes alone. Three samples of a test record
       changed to codes 31, 0 and 3 left the DNL at 0.125 LSB, and a record with every code c replaced by
       31 - c gave 0.000 LSB.
     - serious
     - ``scripts/ramp.py`` prints ``code_distance``, the largest distance of a sample's code from the
       code that its input should give, and ``backward_steps``, the codes that step back on the rising
       ramp. The project rows ramp_code_distance (at most 1 code), ramp_backward_steps (0) and
       ripple_code_distance (at most 1 code) hold them at every corner.
     - ``tests/test_ramp.py`` with the records ``rising_sparkle.txt`` (distance 26, three backward
       steps) and ``rising_inverted.txt`` (distance 31); the three rows
     - yes
   * - C4
     - ``phase_margin()`` of a loop gain with its sign swapped returned 264.9 degrees and passed, so a loop
       with positive feedback would have met the stability row.
     - serious
     - The loop gain must be real and positive at the lowest frequency, within 10 degrees, or the script
       fails.
     - ``tests/test_loopgain.py``: the two-pole loop with its sign swapped, and a non-inverting amplifier
       through both injections, must fail
     - yes
   * - C5
     - ``scripts/ramp_bench.py`` had no tests. A record shifted by one sample gives the same DNL but moves
       every threshold by 1/8 LSB.
     - serious
     - The staircase, the read instants and the chunk-to-sample mapping are functions of their own, tested
       against known answers. The ripple phase of a chunk is now that of its first conversion's absolute
       time, two periods earlier than before. The old phase was the same for every chunk, so the records
       were still consistent.
     - ``tests/test_ramp_bench.py``: every level is held while the sampler tracks it, a staircase one
       period late is rejected, reads fall between register edges, eight and four chunks rebuild an ideal
       ramp, a chunk shifted by one sample is rejected, and the ripple phase matches one long run
     - yes
   * - C6
     - The offset bench fed its comparator unlike the core. VDD had no 1 nH, VSS was ideal, PD had no
       50 Ohm, the tap came from one four-segment ladder across 1 V, and the read at 99 ns fell on the
       fifth strobe's fall at ss_cold. A threshold outside +/-32 mV could not be seen.
     - serious
     - Bench pins, PD through 50 Ohm, a full ladder behind the REFLO switch with the comparator on tap 16,
       a read 12 ns after the fall of CLK checked against the end of the strobe, and a search that walks
       out in doubling steps and bisects to 0.1 mV.
     - offset_sigma at every corner: 0.761, 0.599 and 1.170 mV at tt, ss_cold and ff_hot over 30 samples
       (old bench 0.893, 0.666 and 1.542 mV), from ``signoff sim signoff/katlix.toml offset``
     - yes
   * - C7
     - ``make test`` passed when signoff/ held no configuration, because the loop over configurations ran
       zero times.
     - minor
     - ``make signoff-runs`` fails with "no sign-off configuration" when the list is empty.
     - ``tests/test_make.py`` runs the target in a tree that holds only the limits file
     - yes
   * - C8
     - The tap and bus switches were held to 2 kOhm, which they reach only near the rails (16.9 kOhm at
       0.83 V at ss_cold), although what matters is how close each bottom plate comes to its tap and to
       the bus.
     - serious
     - The budget is a settling error: each bottom plate within 0.05 LSB of its tap 0.1 ns before az falls
       and of the bus at the fall of lat, at ss_cold after full-scale alternation. The devices were kept.
     - ``make switch-settling`` and the bottom_plate_settling row at ss_cold: the plate of tap 17 was
       2.97 mV from its tap and every plate within 0.014 mV of the bus, so the row stands in the pending
       list; ``make switch-resistance`` judges the two switches by this run
     - yes
   * - C9
     - Power-down pulses shorter than the long power-down of the wake bench were never run, and a pulse
       under about 20 ns was expected to ramp both headers open-loop.
     - serious
     - ``near`` was found never to rise at the release itself. The peak came from the pre-charge together
       with the first clock edges, and a 50 ns pulse drew 10.36 mA at ff, -40 C, 1.98 V with low
       passives. ``Mref_sink`` is 5.5 units, ``Mgate_fall`` has L = 4 um and ``Mmirror_full`` L = 2 um.
     - ``make pd-pulse`` and the pd_pulse_inrush row (worst 9.92 mA at ff_hot); the wake_inrush row holds
       the long power-down, 12.05 mA at tt, in the pending list
     - yes
   * - C10
     - The sampler's hold delay was an RC of a res_high_po resistor and a MIM capacitor, so cmp rise to
       trk fall ran from 1.20 to 1.77 ns at tt over the passive corners, outside the 1.4 to 1.6 ns window.
     - serious
     - The delay is a long lvt pfet charging a pfet gate, 1.494 ns at tt with typical, high and low
       passives.
     - ``make clockgen-timing`` at tt, tt with high and low passives, ss_cold and ff_hot, with the real
       sampler on trk and trkb; az fall to strobe end 4.334 ns at ss_cold
     - yes
   * - C11
     - Comments stated numbers that were false: the tap switch under 2 kOhm (16.9 kOhm), Rref 16 kOhm
       (16.9 kOhm), kT/C well under 0.3 mV (0.283 mV at ff_hot), a model bin of 1010 um that does not
       exist, and two 0.84 um devices called minimum.
     - minor
     - Every number in the five leaf cells' comments was checked against a run and corrected, and the
       pages of the power-down cell, the clock generator and the switches were made again.
     - ``make cell-figures`` (resistors, capacitors, kT/C, alpha, first-stage trip, gain, current and
       supply sensitivity at three corners)
     - yes
   * - C12
     - The drawn schematics were a four-column grid in file order. Group labels were dropped, labels on the
       right-hand pins sat over the devices, and the clock generator's 87 devices showed none of its latches
       and gates. The redraw rules left out the comparator and the ladder.
     - minor
     - ``cells/draw.py`` draws one labelled row for each group of a description, takes right-hand and end
       pins out on short wires to their labels, and wraps each reason under its device. The slice is a
       description of its own (``cells/katlix_slice.cell``), drawn from the comparator and ladder symbols.
       One pattern rule in the Makefile redraws any cell.
     - ``tests/test_draw.py`` draws every cell again and compares it with the committed files; the netlists
       of the redrawn cells were compared with the old ones, line by line after sorting, and were the same
     - yes
   * - K1
     - The block benches that make runs started ngspice without the PDK's ``ngbehavior=hsa``, which
       signoff reads. The pre-charge peak at ff, 1.98 V, -40 C read 9.79 mA against 12.75 mA with it,
       and the ref and cmp overlap at ff_hot 0.126 V against 0.313 V.
     - serious
     - ``scripts/corner.py --init`` writes the PDK's settings to each run folder, and every block run
       reads them. The crossings runs fail when a log does not show them.
     - ``make powerdown-block``, ``make sampler-block``, ``make clockgen-timing``, ``make
       switch-resistance`` and ``make crossings``; the overlap and peak misses stand in the pending list
     - yes
   * - L1
     - With the extracted slice in all eight places of the core, the function bench read codes 0 to 3 one
       high at tt and every code as 31 at ss_cold. The core's 150 fF wire estimates counted the drawn
       phase lines again, the drawn first-stage outputs slowed the amplifier at ss_cold (slice offsets
       +9.4 to +15.5 mV against +1.0 to +1.7 mV), and the drawn bottom plates kicked the bus harder (18.1
       mV off VIN before trk fell at tt, against 7.6 mV).
     - fatal
     - The core's wire estimates are 30 fF, o1 runs between the rails away from o2, the second and third
       inverters are the first stage's 0.84 um device, and the auto-zero pfet is 0.42 um. The slice is
       tiled into ``signoff/katlix.toml`` with its layout key. The one code high that remained at ff_hot
       (code 0 read 1) was a latch that missed its write, and the strobe capacitor is now 6 by 6 um
       (design notes, Latch misses its write at ff_hot).
     - function, ramp and every other row of ``signoff/katlix.toml`` on the extracted slice; the function
       bench reads every code at the three corners in the CI run of commit 30bbdcb
     - yes
   * - N1
     - The decks without the logic ran at ngspice's truncation factor of 7 and lost charge on the floating
       top plates and the held bus. One offset sample at tt moved from -0.52 to +1.98 mV with the step
       cap, against +0.038 mV converged, and the sampler bench read a held-bus error of 7.09 mV against
       5.68 mV. The offset runs of this comparison lacked the PDK's ngspice settings (design notes).
     - serious
     - Every configuration sets ``trtol=1``, as XSPICE already did in the decks with the logic. The offset
       bench reads its second strobe, which gave the converged threshold within 0.5 uV at three corners.
     - Every row in CI runs with the setting. The comparisons with ``reltol=1e-4`` runs (offset, sampler
       and function decks) are recorded in the design notes (Truncation error in the switched-capacitor
       nodes).
     - yes (the comparisons are runs, not in CI)
   * - M1
     - The comparator remembers its last decision: at ff_hot one mismatch sample's threshold lay 1 mV
       lower after a high decision than after a low one, and the offset bench read whichever side the
       latch took at the operating point, so the solver alone moved that sample by 1 mV.
     - minor
     - The hysteresis, about 0.03 LSB, is left in the comparator. The offset bench sets the last decision
       through a switch on q for the first nanosecond, searches the threshold after a high and after a
       low decision, and prints their middle as the offset and their distance as the hysteresis.
     - offset_sigma at every corner; a run fails when q did not start in the asked state. Sample 26 at
       ff_hot gave the same offset with KLU and Sparse within 0.1 uV (design notes, Comparator decision
       memory at ff_hot).
     - yes
   * - X1
     - No bench drove the input beyond the references, although a radar baseband clips when a strong near
       target appears.
     - minor
     - ``benches/overrange.sp`` holds the input at 0 V and at VDD for three conversions each, twice, and
       returns it to a code centre.
     - overrange_recovery and overrange_codes at every corner; a copy with two wrong expected codes was
       rejected
     - yes
   * - P1
     - The clock ran through the pre-charge. Its edges rang the 1 nH supply against the VDD decoupling
       alone, since the pre-charge header keeps VDDC's capacitance apart, and the release from a long
       power-down drew 15.85 mA at ff_hot (13.32 mA at tt) with a pre-charge current of 7.9 mA.
     - serious
     - The power-down cell holds the clock generator parked until about 13 ns after ``near``, and the
       wake count is two periods from the restart of the clock.
     - wake_inrush and pd_pulse_inrush at every corner; the wake rows (design notes, Clock edges ring the
       supply during the pre-charge)
     - yes
   * - K1
     - The model's offsets, taken from a lone comparator of the extracted slice, ran from +8.4 mV on
       tap 2 to -14.2 mV on tap 30 at tt, while the converter's thresholds lay -8.7 mV and +16.9 mV
       from those taps, so the model missed the transistors' thresholds by up to 0.77 LSB.
     - serious
     - The model bench reads the thresholds of comparators 2, 9, 16, 23 and 30 in the converter, each
       from a rising window of 5 mV steps in the same transient as the held bus, and keeps the lone
       comparator for the supply sensitivity alone.
     - model_agreement row at every corner (0.13 LSB at tt, by hand, against the ramp of tt); design
       notes, Model offsets from a lone comparator
     - yes
   * - X2
     - VIN at 0 V or VDD drives first-inverter gates and auto-zero switches beyond the rails.
     - serious
     - Datasheet: keep VIN between REFLO and REFHI; the 0 V and VDD rows are clipped-input figures.
     - the datasheet's VIN and overrange rows
     - yes
