Slice layout
============

``katlix_slice`` holds four comparators on four ladder segments, and eight slices side by side
make the comparator bank. The layout is drawn by ``layout/katlix_slice.tcl``, a Magic script that
places the kit's own devices with ``magic::gencell`` and wires them on a fixed grid of rows and
channels. You draw it with ``make layout``, which writes ``build/layout/katlix_slice.gds``, and
``make layout-png`` renders the picture below with KLayout.

.. image:: katlix_slice_layout.png
   :alt: katlix_slice layout, ladder at the bottom, capacitors in the middle row

Floorplan
---------

The tile is 80.0 um wide and 76.1 um high (6087 um2). Eight tiles abut at a pitch of 80.0 um, so
the bank is 640 um long. Each comparator owns a 20.0 um column, and every column is drawn by the
same loop, so the four comparators are identical. From the bottom up a column contains:

* the ladder row, shared by the four columns,
* the tap channel with the tap track and the ref, refb, cmpb and cmp lines,
* the switch row (tap and bus switches),
* the bp channel with the vss, vdd and vbus lines,
* the capacitor row,
* the tp channel, which holds the tp track and nothing else,
* the first stage with its auto-zero switches, the az and azb lines, the gain stages, the latch
  with the lat and latb lines, and the output q, which leaves the top edge on metal1.

Global lines run on metal3 through the whole tile, so abutted tiles join them. Local tracks run on
metal2 inside a column, and device terminals reach them on metal1. VSS is a metal4 and metal5 band
under the lower half of the tile, and VDDC is a metal5 band over the upper half, above the tp
channel. Metal4 straps at the right edge of each column join the metal3 rails of vss, vdd and
vddc to each other and to the bands.

Ports
-----

Every port is labelled on metal in the top cell.

========================================== ======== ==========================================
Port                                       Layer    Place
========================================== ======== ==========================================
bot, top                                   metal1   bottom joint strip, left and right edge
az, azb, ref, refb, cmp, cmpb, lat, latb   metal3   lines through the tile, left edge
vbus, vdd                                  metal3   lines through the tile, left edge
vss                                        metal5   lower band, also on every vss line
vddc                                       metal5   upper band, also on both vddc lines
q1 to q4                                   metal1   top edge of each column
========================================== ======== ==========================================

Matching
--------

* The four comparators are drawn by one loop at a column pitch of 20.0 um, so in the bank every
  comparator has the same neighbours. The extraction gives every top plate 7.98 fF of wiring and
  every bottom plate 12.15 fF, equal to 0.01 fF in all four columns.
* The four capacitors sit in one row, in one orientation, with the same metal around each. No
  metal5 crosses the capacitor row.
* No phase or latch line runs in the bp, capacitor or tp channels. The extraction finds no
  coupling from lat or latb to any top plate, bottom plate or vbus.
* The ladder is one row of ten equal res_high_po_5p73 units (L = 2.25 um), a shorted dummy at
  each end and two units in parallel for each segment. The joints are metal1 and metal2 over the
  unit heads, and the joint between tiles adds metal3.

The bank's end tiles still lack a neighbour on one side. Dummy columns belong to the bank, which is
not drawn yet.

Extraction figures
------------------

The figures come from ``signoff extract signoff/katlix_slice.toml``, which writes
``build/extracted/katlix_slice.spice`` (capacitance only), and from the thresholds testbench. The
resistances are computed from the drawn geometry with the typical sheet resistances of Magic's
sky130A technology file: metal1 and metal2 0.125 ohm/sq, metal3 and metal4 0.047 ohm/sq, metal5
0.029 ohm/sq.

=========================================== ==================== =====================================
Figure                                      Value                How it was made
=========================================== ==================== =====================================
Top plate wiring, each comparator           7.98 fF (3.93 fF     sum of the extracted capacitors on
                                            of it to bp)         xcompK_tp
Bottom plate wiring, each comparator        12.15 fF (2.07 fF    the same for xcompK_bp; the MIM's
                                            of it the MIM's own  own part from a lone 6 by 6 um
                                            bottom plate)        cap_mim_m3_1 extracted by Magic
First-stage output wiring, each comparator  8.21 fF (4.62 fF to  the same for xcompK_o1
                                            VSS, 0.63 fF to o2)
Coupling from lat or latb to tp, bp, vbus   none extracted       extracted netlist
Top plate step at the az edges              about -1.2 mV        105 aF from az against 37 aF from azb,
                                                                 1.8 V edges, about 90 fF on tp
Offsets at the four positions               see below            thresholds testbench in ``signoff run
                                                                 signoff/katlix_slice.toml``
Ladder joints t1, t2, t3                    0.37 ohm             metal1 and metal2, 2.05 um wide, with
                                                                 the unit currents of each pair
Joint between tiles (top to bot)            0.37 ohm             metal1 to metal3, 3.0 um wide, 32 um
                                                                 between the pairs, and two straps
VSS rail, eight tiles end to end            0.48 ohm             metal4 23.44 um, metal5 23.19 um and
                                                                 five metal3 lines over 640 um
VDDC rail, eight tiles end to end           0.48 ohm             metal5 38.5 um and two metal3 lines
                                                                 over 640 um
=========================================== ==================== =====================================

The thresholds testbench (``benches/slice_thresholds.sp``) puts the extracted slice in the fourth
place of a full 32-segment ladder. The other seven segments are schematic ``katlix_ladder4`` cells,
and the bus carries the other 28 comparators as schematic cells, with the sampler, clock generator
and power-down cell of the converter and the core's wire loads. Two conversions one LSB below the
slice settle the bank, and then each comparator gets one trial level, so every trial follows a
level one LSB below it. Nine transients bisect the four thresholds together within half an LSB of
their ideal transitions, to 0.06 mV. The bench prints the largest step error between
neighbouring thresholds, |(T(k+1) - T(k)) / LSB - 1|, and the offset of each threshold from its
tap. A missing measure or a search that ends at its window edge prints no figure, so the row
fails.

=========== ========== ========== ========== ========== ================
Corner      offset 13  offset 14  offset 15  offset 16  step error
=========== ========== ========== ========== ========== ================
tt          0.52 mV    0.87 mV    0.77 mV    0.94 mV    0.010 LSB
ss_cold     6.38 mV    7.48 mV    9.32 mV    11.35 mV   0.060 LSB
ff_hot      -2.62 mV   -4.42 mV   -2.30 mV   -0.89 mV   0.020 LSB
=========== ========== ========== ========== ========== ================

These figures come from ``signoff run signoff/katlix_slice.toml`` with the comparator whose three
inverters are all 0.84 um and whose auto-zero pfet is 0.42 um (see the design notes, Extracted slice
misses codes in the converter). The offsets are thresholds against the drawn taps, so they include
the bank's common shift at each corner, and they grow with the tap at ss_cold, where the first
stage recovers slowest from the step of the top plate when az and ref open. At ss_cold one latch
was still between the rails at the read time, 29 ns after its clock edge, for a trial close to its
threshold. Such a decision is taken by its side of mid-supply and counted in the figure
``undecided``. Before the comparator change the same run gave +8.85 to +15.04 mV at ss_cold and
-9.24 to -10.15 mV at ff_hot. The search took 155 s of CPU time at tt and 176 s at ss_cold with the
earlier comparator (``signoff sim`` with ``/usr/bin/time``); it was not timed again.

Sign-off
--------

``signoff run signoff/katlix_slice.toml`` checks the layout and the slice row. The kit's KLayout
deck and Magic's full rules find no DRC violation, and netgen matches 92 devices and 18 ports
(the two shorted dummy units are dropped). The row ``slice_step`` holds the step error to at most
0.375 LSB at tt, ss_cold and ff_hot. The planted fault ``slice_taps_exchanged`` exchanges the taps
of comparators 2 and 3 in the script's tap list, which joins t2 and t3, and LVS must fail on it.

Tiled into the converter
------------------------

``signoff/katlix.toml`` lists katlix_slice with its layout, so every converter bench simulates the
extraction of the drawn slice in all eight places of the core, and the make targets that run the
whole converter (``make sampler-block``, ``make switch-settling``, ``make pd-pulse``) include the
same extraction, ``build/extracted/katlix_slice.spice`` from ``signoff extract``, while
``make mismatch-ramp`` gives signoff the layout key. The core
adds 30 fF of estimated wiring on vbus and on each phase line for the lines outside the bank. With
the extracted slice the function bench reads every code at tt, ss_cold and ff_hot, since the strobe
was lengthened for the latch at ff_hot (CI run of commit 30bbdcb).
