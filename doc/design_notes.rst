Design notes
============

Each entry is a failure met while building the converter, with its cause and its fix. The runs named
here are block runs of the cell netlists with the corner header from ``scripts/corner.py``, or
``signoff sim`` runs of the project's benches.

Comparator inverters starve at ss_cold
--------------------------------------

The first cut used nfet_01v8 and pfet_01v8 inverters (W = 1 and 2 um, L = 0.5 um). A DC sweep at ss_cold
put the trip point at 0.62 V with 68 nA through the inverter, because the two thresholds add up to nearly
the 1.62 V supply, so the first stage had no speed for a 2 ns compare phase. The three inverters are now
nfet_01v8_lvt and pfet_01v8_lvt, which give 8.9 uA at the trip point at ss_cold and 27 uA at tt for the
first stage (W = 0.84 um, L = 0.35 um).

Second stage rests saturated in auto-zero
-----------------------------------------

With a second stage narrower than the first, the narrow-width shift of its threshold put its trip point
16 mV below the first stage's at ss_cold. Multiplied by a stage gain of 50, its output rested near ground
during auto-zero, and the compare phase first had to pull it out of saturation. Keeping the same width
ratio in both stages and a first-stage gain of about 25 left o2 near the middle at tt, but not o3 at
ss_cold (see Extracted slice misses codes in the converter). All three inverters are now the same
0.84 um device, so their trip points are equal at every corner.

Auto-zero switch against its charge injection
---------------------------------------------

A minimum auto-zero gate (nfet W = 0.42 um, pfet W = 0.42 um) barely conducted at the 0.73 V trip point at
ss_cold, so the top plate did not settle within the auto-zero phase. Widening both devices to 1 um moved
every threshold by 3 to 4 mV, from the nfet's channel charge on the top plate. The gate is now an nfet of
0.42 um with a pfet of 0.84 um, which measured +0.1 mV of injection at tt and -1.2 mV at ss_cold, found by
comparing the top plate before and after the compare phase at zero input.

Large first stage loads the bus
-------------------------------

Doubling the first stage to 1.68 um for speed at ss_cold put about 16 fF of gate on the top plate. With the
top plate floating in the compare phase, each bottom plate then loads the bus with roughly 13 fF, and the
32 plates kick the bus by 80 mV when cmp rises at an input near the top of the range. A first-cut sampler
left 21 mV of that at the fall of trk, so codes 22 to 30 of the function bench read one low (10 code
errors at tt). The first stage went back to 0.84 um at L = 0.35 um, and the sampler was sized for the kick
(see the sampler's cell).

Wide d_cosim input vector
-------------------------

A single 34-bit input vector left every output at 0, because the Verilator shim that ``ngspice vlnggen``
compiles sets each input bit with a shift of a plain int. The wrapper now has two input vectors (3 and 31
bits), and ``make cosim`` checks the order in which Verilator lists them.

Late dummies disturb the held bus
---------------------------------

The sampler's dummy switches were first turned on through an inverter from each switch's own gate, a
stage after the switch opened. In the function bench at tt (``signoff sim signoff/katlix.toml function
--corner tt``) codes 25 to 30 read one high (6 code errors), while ss_cold had none. A transient run at
code centres 5.5, 15.5 and 25.5 showed the held bus swinging by up to -126 mV and +94 mV in the 0.3 ns
after the fall of trk, while the comparators were already deciding, and settling 3 to 8 mV off the
input. The dummies are now switched by the same phase lines as the switches (the nfet dummy by trkb,
the pfet dummy by trk), sized 0.57 and 0.63 of their switches. The same run then gave transients within
-31 and +16 mV and a final error within 1.2 mV at tt and 1.8 mV at ss_cold.

Hold-node leakage at ff_hot
---------------------------

At ff_hot the held bus rises by about 5 mV/ns after trk falls, about 5.5 uA into 1.1 pF, mostly the
junction and gate-induced drain leakage of the 140 um pfet switch and its dummy. It stays below 10 mV
before the strobe ends, which the function row at ff_hot bounds. A smaller pfet with a larger hold
capacitor would cut it, at the cost of the bus kick's settling.

Clock generator leaks in power-down
-----------------------------------

With standard pfets on every output driver, the parked clock generator drew about 9 uA at ff_hot,
because a standard pfet leaks about 116 nA/um there with its gate at VDD. Every pfet whose node is low in
power-down is now a pfet_01v8_hvt, and the parked current is 29.5 nA at ff_hot (``make clockgen-timing``).

REFLO switch over budget at ss and 105 C
----------------------------------------

A 450 um REFLO switch measured 2.4 Ohm at ss_cold but 3.41 Ohm at ss, 1.62 V and 105 C, over the 3 Ohm
budget, in a block run of ``benches/powerdown_block.sp`` at that crossing. It is now 600 um, 2.84 Ohm
there and 2.05 Ohm at ss_cold.

Sampler pfet dummy switched early
---------------------------------

The sampler's pfet dummy is driven by trk, while its switch is opened by trkb, which came one driver stage
later. With the real clock generator trkb rose 174 to 284 ps after trk fell, so the dummy took its charge
from VIN. ``make sampler-block`` on the first cut's cells gave a held-bus error of +9.95 mV at 1.3 V at
ss_cold. The clock generator now drives trk through a pass gate and trkb through an inverter from the
same gate, with a weak cross-coupled pair between them, and the two edges meet within 21 ps at tt
(``make clockgen-timing``).

Matched dummies over-cancel the switch charge
---------------------------------------------

With matched edges and the old dummy sizes the held bus ran 7 to 8 mV low at both ends of the range at
tt, and no pair of dummy sizes kept every level within 8 mV with 0.6 pF. The hold capacitor is now
1.7 pF and the dummies are 0.5 and 0.6 of their switches, which gives a worst held-bus error of
4.61 mV at tt, 3.57 mV at ss_cold and 5.72 mV at ff_hot (``make sampler-block`` with the PDK's ngspice
settings). That is still over the 0.1 LSB budget, and the larger capacitor leaves the bus 8.8 and
10.8 mV off VIN just before trk falls at tt and ff_hot, because it recovers more slowly from the
comparators' kick. The miss stands in the pending list.

Held bus with the extracted slice
---------------------------------

With the extracted slice the held bus was 5.52, 3.87 and 6.94 mV off at tt, ss_cold and ff_hot. Three
more attempts were made on it, each judged at the three corners by the sampler deck (``signoff sim
signoff/katlix.toml sampler --corner CORNER``, or the same deck on copies of the netlists).

.. list-table:: Attempts at the held-bus row, 3.125 mV
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - None (dummies 25 and 84 um, 1.7 pF)
     - 5.52 mV
     - 3.87 mV
     - 6.94 mV
   * - 1. Hold capacitor 22 by 22 um (about 1.0 pF)
     - 5.27 mV
     - 3.83 mV
     - 5.37 mV
   * - 2. 1.7 pF and a longer hold delay (``Mholdcap`` 4 um)
     - 3.00 mV
     - deck failed
     - 4.07 mV
   * - 3. Dummies 23.5 and 80 um, 1.7 pF (committed)
     - 4.01 mV
     - 3.48 mV
     - 4.12 mV

The longer hold delay of attempt 2 stretched to 2.46 ns at ss_cold, where trk fell after the source had
started its next step, and it would take the hold out of its 1.4 to 1.6 ns window at tt. The dummies of
attempt 3 were sized together for the least worst error over the three corners. With every level's
sensitivity to each dummy, a linear fit finds no pair of sizes under about 4.1 mV with 1.7 pF, or 4.4 mV
with 1.0 pF, because two parts of the error do not follow the dummies:

* The bus rises while lat is high, by 1.7 to 3 mV at tt and 2 to 3.5 mV at ff_hot at every level, and
  stops when lat falls. At tt junction leakage cannot explain it, so it comes from the bank's kick at
  the strobe. Its cause is not found yet.
* Levels from 0.63 to 0.74 V read high at every corner (up to 3.48 mV), while each dummy moves every
  level the same way.

At 1.3 V the kick of the plates peaks about 0.5 ns after cmp rises, since those plates wait for cmpb,
and decays with a time constant of about 0.58 ns at tt. More of it drops across the 100 Ohm source
(12.8 mV) than across the switch (about 5.7 mV), so wider switches would not help. The row stands in
the pending list with the committed dummies.

The dummies of attempt 3 were sized at the three corners of the row alone, and at the crossings
(``python3 scripts/crossings.py --blocks powerdown sampler``) the held error grew: 11.17 mV at ff,
1.98 V, -40 C with low passives against 6.60 mV with the earlier dummies, and 4.61 to 7.82 mV at the
other crossings against 3.02 to 5.86 mV. Both sizes miss the budget at every crossing. With the longer strobe (see Latch misses its write at ff_hot) the held bus is 4.21, 3.52 and
3.92 mV at tt, ss_cold and ff_hot in the CI run of commit 30bbdcb.

Keeper holds trk in power-down
------------------------------

At ss_cold the new cross-coupled pair on trk and trkb held trk high after the park latch had set, and
the parked clock generator drew 85.7 uA. ``Mtrkgate_p2`` went from 1 to 3 um, which lets the park path
win at every corner (``make clockgen-timing``).

Hold delay followed the passives
--------------------------------

The sampler's hold delay was an RC of a res_high_po resistor and a MIM capacitor, so the time from the
rise of cmp to the fall of trk ran from 1.20 to 1.77 ns at tt over the passive corners. The delay is now
a long lvt pfet charging a pfet gate, and gives 1.494 ns at tt with typical, high and low passives.

Inrush after short power-down pulses
------------------------------------

The ``near`` latch of the power-down cell never rose at a release. It rose 7 to 28 ns later, so the
estimate of an open-loop ramp of both headers did not come true. The peak came from the pre-charge
current together with the first clock edges after the restart. A 50 ns pulse at ff, -40 C, 1.98 V with
low passives drew 10.36 mA with the first cut's cell (``make pd-pulse``). ``Mref_sink`` is now 5.5 units,
``Mgate_fall`` has L = 4 um and ``Mmirror_full`` L = 2 um, and the worst pulse draws 9.92 mA at ff_hot.
The release from a long power-down still draws 12.05 mA at tt in the wake bench, over the 10 mA budget,
and stands in the pending list.

Clock edges ring the supply during the pre-charge
-------------------------------------------------

With the extracted slice the release from a long power-down drew 13.32 mA at tt and 15.85 mA at
ff_hot in the wake bench, and the short pulses 13.37 mA at ff_hot, against 10 mA. In 5 ns windows of
one wake run at ff_hot the pin current averaged about 10 mA during the pre-charge, and each clock edge
rang it by about 6 mA at some 385 MHz. During the pre-charge the 1 nH of the supply faces the 76 pF of
VDD decoupling alone, because the pre-charge header keeps VDDC's 204 pF apart. In steady operation the
headers join VDDC's decoupling to VDD through about 1 Ohm, which damps the same edges to about 3 mA.

These attempts were run on the wake deck at ff_hot or the power-down block bench:

.. list-table:: Attempts at the inrush rows, 10 mA
   :header-rows: 1

   * - Attempt
     - Figure
   * - ``Mmirror_switch`` with the 10 um fingers of ``Mpre_switch`` (kept)
     - pre-charge 9.36 to 7.88 mA at ff_hot in the block bench, wake 15.85 mA at ff_hot
   * - ``Cmirror`` to VSS in place of VDD (0.81 and 3.2 pF)
     - wake 15.63 and 15.77 mA
   * - ``Rref`` of L = 36 um, about half the pre-charge current
     - pre-charge 5.42 mA, wake 13.44 mA, and VDDC 94.1 ns to recover at ff_hot
   * - The same and 114 pF more VDD decoupling
     - wake 10.39 mA, in a deck cut at 130 ns
   * - Three self-biased Vgs-over-R references with a start-up
     - pre-charge 2.4 to 6.4 mA over the corners, too little at ss_cold (VDDC up to 218 ns to recover)
       or unstable at ff_hot
   * - Clock held until ``near`` (kept in part)
     - wake 10.72 mA at ff_hot, at the first clock edge while the headers closed the last 180 mV

The power-down cell now holds the clock generator parked (``clock_hold``) through the pre-charge and
for some nanoseconds after ``near``, so the comparators sit in auto-zero while VDDC charges, and the
first clock edges come once the headers have closed the gap. The wake count is two periods, since the
count now starts after most of the recovery. ``signoff sim signoff/katlix.toml wake --corner CORNER``
gives 6.96, 4.78 and 8.65 mA at tt, ss_cold and ff_hot, with VALID 142.35, 162.53 and 162.30 ns
after the release and no code error, and ``pd_pulse`` gives 6.65, 3.50 and 8.72 mA. VALID is later
than the plan's 140 ns budget, and within the 200 ns limit.

At ff, 1.98 V and -40 C with low passives the short pulses still drew 10.39 mA (``make pd-pulse
PULSE_CORNERS=ff_cold``). There the hold ended only 6.6 ns after ``near``, while the headers were closing
the last 145 mV, so the first clock edges met the headers' surge. A ``Mref_sink`` of five units gave
10.45 mA, a hold of twice the length 10.13 mA, and ``Mmirror_full`` and ``Mgate_fall`` of twice the
length 10.62 mA. All three lengths together give 8.44, 8.93 and 8.93 mA for the 10, 20 and 50 ns
pulses there, and are kept. The hold now ends 12.9 ns after ``near`` at that crossing, and VALID comes
179.93 ns after the release at ss_cold and 162.30 ns at ff_hot (``signoff sim signoff/katlix.toml wake``),
one clock period later at ss_cold.
The slower headers cost recovery time at the slow-supply crossings: in the block bench at ff, 1.62 V and
105 C VDDC now comes within 10 mV of its final value 107.6 ns after the release, against the bench's
100 ns (``python3 scripts/crossings.py --blocks powerdown``). The clock restarts about 13 ns after
``near`` there too, and the wake bench was not run at that crossing, so the case stands in the pending
list.

Bottom plate settling at ss_cold
--------------------------------

The tap and bus switches are judged by how close each bottom plate comes to its tap and to the bus, not
by their resistance. ``make switch-settling`` reads the plates of taps 13 to 20 at ss_cold after
full-scale alternation, 0.1 ns before az falls and at the fall of lat. The plate of tap 17 was 2.97 mV
from its tap, against 1.56 mV, while every plate followed the bus within 0.014 mV. The devices were
kept, since wider ones add kick on the bus, and the miss stands in the pending list.

With the extracted slice the plate of the worst tap is 7.66 mV from its tap at ss_cold (``make
switch-settling``, 117 s of CPU), after a 1.3 V sample. After a 0.3 V sample it is 2.8 mV off, and every
plate follows the bus within 0.15 mV. Single runs of the settling deck on copies of the extraction and
the bench show what sets the figure:

* The tap switch sets most of it. With both tap devices four times wider the figure is 1.88 mV.
* The ladder taps recover slowly from the bank's kick. Tap 16 jumps by +37 mV in the first nanosecond
  after the compare phase ends and is still 3.9 mV off when az falls. With every tap held by 1 nF the
  figure is 3.85 mV.
* The auto-zero switch does not limit it. With that switch four times wider the plate 0.6 ns before az
  falls moves only from 6.19 to 5.97 mV, and the figure at the read point grows to 10.03 mV from the
  wider switch's kick.
* The read point, 0.1 ns before az crosses 90% of the supply, already holds the start of the az and
  azb edges, which lift the plate by about 2.5 mV. Read 0.6 ns earlier, the plate is 6.19 mV off.
* With CLK high 1.5 ns longer the figure is 3.40 mV, while the compare phase becomes too short for the
  bus (4.25 mV).

Three changes were tried against the row, each judged with the bus kick that it adds. The widths were
changed in copies of the extraction, except in the first attempt, which changed the cell and the drawn
slice.

.. list-table:: Attempts at the settling row, ss_cold, 1.5625 mV
   :header-rows: 1

   * - Attempt
     - Plate from its tap
     - Bus before trk falls at 1.3 V, tt
     - Held bus, tt
   * - None (the cells as committed)
     - 7.66 mV
     - 17.53 mV
     - 5.52 mV
   * - 1. ``Mtapn`` 2 um, drawn and extracted
     - 5.99 mV
     - 19.03 mV
     - 7.04 mV
   * - 2. ``Mtapn`` 2 um and ``Mtapp`` 3 um
     - 4.31 mV
     - 18.10 mV
     - 5.99 mV
   * - 3. ``Mtapn`` 2 um and a ladder of half the resistance
     - 4.27 mV
     -
     -

The plate figures come from the settling deck at ss_cold, the bus figures from the sampler deck at tt
(``signoff sim signoff/katlix.toml sampler --corner tt`` for attempt 1, copies of the extraction with the
junction areas left unscaled for attempt 2), and the bus kick of attempt 3 was not run. The wider nfet
puts more channel charge on the plate when ref falls, so every attempt that settles
faster kicks the bus harder, and the held bus and the code centres at the ends of the range get
worse. With attempt 1 the overrange bench at ss_cold still read one code off (two conversions read 14
where the committed cells read 14 and then 15). A ladder of half the resistance would also take the
REFLO switch's shift past its 1 mV budget (1.27 mV at ss_cold). The cells stay as committed, and the
row stands in the pending list with its three attempts.

Planted faults and the redrawn schematics
-----------------------------------------

The first circuit fault was a patch of ``cells/katlix_comparator.sch``, and it no longer applied once the
schematics were redrawn. Both circuit faults now patch the cell descriptions, and their build redraws the
schematics before netlisting.

Function row misses codes at ff_hot
-----------------------------------

In the whole CI run on a clean clone the function bench read the centres of codes 25 to 30 one code
high at ff_hot (6 code errors), while tt and ss_cold had none. Every code from 25 up came out high,
so the top thresholds sat more than 15.6 mV low there. The same deck with the old 0.1 ns step cap gave
the same 6 errors, so the step cap was not the cause. A single transient of the slice thresholds bench
at ff_hot, with the bus on tap 13 and the schematic slice, showed the cause: after the compare phase
settled, the top plate sat 8 mV above the trip point that auto-zero had stored, of which 3.6 mV came
from a held bus 3.9 mV above VIN and about 4.4 mV from the auto-zero switch. Its pfet (0.84 um) held
more channel charge than its nfet (0.42 um) at the 0.93 V trip point of ff_hot. The same run with the
pfet at 0.84, 0.6 and 0.42 um stepped the top plate by +5.8, +2.7 and +1.2 mV at ff_hot, +1.35, +0.04
and -0.40 mV at tt and -1.42, -1.59 and -1.64 mV at ss_cold (step of the top plate from 0.5 ns before
the fall of az to the strobe, less 0.92 times the step of the bottom plate). The pfet is now 0.42 um,
and with the comparator changes of the next note the function bench reads every code at ff_hot on the
schematic slice (``signoff sim signoff/katlix.toml function --corner ff_hot`` before the slice was
tiled).

Extracted slice misses codes in the converter
---------------------------------------------

With the extracted slice in all eight places of the core, the function bench read the centres of
codes 0 to 3 one code high at tt and every code as 31 at ss_cold, while the schematic slice gave no
error (``signoff sim`` of the function bench with a layout key for katlix_slice). Three causes were
found.

* The core's estimated wire loads (150 fF on every phase line and on vbus) counted again the 19 to
  27 fF that each drawn slice puts on the same lines. With the estimates cut to 30 fF, the wiring
  outside the bank, ss_cold gave 5 code errors (codes 16 to 20 read one low) and tt 4 (codes 0 to 3
  read one high).
* The drawn amplifier nodes were slow at ss_cold. Each first-stage output carried 8.1 fF of wiring,
  4.1 fF of it to VSS and 1.0 fF to the second-stage output. In the slice thresholds bench at
  ss_cold the extracted slice read offsets of +8.9 to +15.0 mV against +1.0 to +1.7 mV for the
  schematic slice. Deleting the extracted capacitors between o1 and o2 gave +6.4 to +11.5 mV,
  deleting those from o1 to the rails +6.6 to +11.4 mV, and deleting every one on o1, o2, o3, l1
  and fb +1.7 to +3.6 mV.
* The drawn bottom plate carries 12.2 fF, 2.1 fF of it the MIM's own bottom plate to the substrate,
  so every plate kicks the bus harder when cmp rises. In the sampler bench at tt the bus was 18.1
  mV from VIN just before trk fell at 1.3 V, against 7.6 mV with the schematic slice.

Single transients of the thresholds bench at ss_cold showed what the strobe decides on. When az and
ref open, the top plate steps down by about 24 mV for 0.5 ns until cmp puts the bottom plate on the
bus, and at the ends of the range the bus kick adds a step of either sign. The first stage's output
swings about 100 mV away, and the second and third stages, which were half as wide as the first, went
to the rails. They rested there even in auto-zero: the narrow-width shift put the second stage's trip
point 8.4 mV below the first stage's at ss_cold (1.9 mV at tt, +0.5 mV at ff_hot, from a DC run of
the three inverters), so o3 sat at 1.616 V. With the extracted wiring they did not come back before
the strobe ended. Two changes of the comparator were tried on the extracted netlist at ss_cold. The
first stage as two fingers of 0.42 um, whose trip point equals the second stage's at every corner,
gave +8.3 to +14.4 mV; the second and third stages at 0.84 um, the same inverter as the first stage,
gave +5.8 to +10.3 mV.

The layout now runs o1 between the VSS and VDD tracks, away from o2 (0.61 fF left between them), and
the core's estimates are 30 fF. With the second and third stages at 0.84 um, the function bench on
the extracted slice read every code at tt and ss_cold and 12 codes high at ff_hot (codes 0 to 11),
from the ff_hot injection of the previous note. With the auto-zero pfet at 0.42 um as well, it read
every code at tt and ss_cold and one code high at ff_hot: the centre of code 0 reads 1, where the bus
kick is largest. The slice is tiled into ``signoff/katlix.toml`` with these changes, and the miss at
ff_hot stands in the pending list. Each comparator now draws the first stage's current three times
(about 81 uA at tt), since all three inverters rest at their trip point.

First code after overrange at ss_cold
-------------------------------------

The overrange bench at ss_cold reads the first conversion after the return from VDD to the centre of
code 15 as 14 (conversion 19, 786 mV), and the next one right. Comparator 15's threshold sits more than
15.6 mV above its tap there. The extracted slice's comparators already sit 6.2 to 11.1 mV high at
ss_cold in the slice thresholds bench, and after a sample at VDD the plates settle to their taps more
slowly than after a full-scale one (10.53 mV off before az falls, against 7.66 mV, in copies of the
settling deck with the input between 0 V and VDD). Four changes were tried, each in a copy of the run
of ``signoff sim signoff/katlix.toml overrange --corner ss_cold``:

.. list-table:: Attempts at the first code after overrange, ss_cold
   :header-rows: 1

   * - Attempt
     - First conversions off
   * - None
     - 1 (conversion 19 reads 14)
   * - 1. ``Mtapn`` 2 um, drawn and extracted
     - 1 (conversions 19 and 20 read 14)
   * - 2. ``Mtapn`` 2 um and ``Mtapp`` 3 um
     - 1 (conversions 19 and 20 read 14)
   * - 3. ``Mtapn`` 2 um and a ladder of half the resistance
     - 1 (conversions 14 and 15 read 15 at the centre of code 16, after 0 V)
   * - 4. Strobe capacitor 5.5 and 6 um
     - 1 (conversion 19 reads 14)

The wider tap switches settle faster but kick the bus harder (see Bottom plate settling at ss_cold),
which takes the margin at the code centre that they give back. The row stands in the pending list.

Latch misses its write at ff_hot
--------------------------------

With the extracted slice the function bench read the centre of code 0 as 1 at ff_hot. A copy of its
deck with more nodes saved showed a timing failure, not an offset. When cmp rises, the 31 plates above
comparator 1 push the bus up by 17.7 mV and its top plate by 72 mV above the trip point. The top plate
is back more than 10 mV below its trip 0.6 ns before lat rises, but o3 crosses mid-supply only 0.28 ns
before lat falls. l1 starts low from the last decision (a high input), rises to 1.56 V, and q1 falls
only to 1.0 V, so the feedback pulls l1 back when the strobe ends and q1 stays high. With ideal strobe
pulses whose fall came 0.1, 0.2 or 0.3 ns later the code was right, and with the fall at the deck's own
time it was not. The static parts all favour the right decision there: the top plate is 18.5 mV below
its trip at the fall of lat.

The strobe's capacitor ``Cstrobe`` is now 6 by 6 um (75.6 fF at tt), which makes the strobe 0.631 ns
long at ff_hot against 0.478 ns (``make clockgen-timing``). The function bench reads every code at
tt, ss_cold and ff_hot (``signoff sim signoff/katlix.toml function --corner CORNER``). The strobe
delay is an RC of passives, so it grows most at ss_cold, where the fall of az to the end of the strobe
is now 4.660 ns in the block bench, against 4.374 ns and the plan's 4.5 ns. A 5.5 um capacitor
gave 4.512 ns there and read every code too, but moved the fall of lat at ff_hot by only 0.09 ns, the
margin that the ideal pulses showed. The plan sets that interval for the ripple error, which the ripple
rows judge directly.

Last strobe beyond the end of two benches
-----------------------------------------

With the drawn slices on the phase lines, the fall of lat at ss_cold comes 4.52 ns after the fall of
az (periods 4 to 11 of the settling bench), later than before. The settling bench looked for the
fall of lat within 10 ns of its period's start and ran to 240 ns, and the sampler bench ran to 280
ns, so the last strobe at ss_cold fell 0.09 to 0.13 ns beyond the window or the end of the run, and
both benches reported a missing measure. The settling bench now looks 12 ns ahead and runs to 242 ns,
and the sampler bench runs to 282 ns; no figure or limit changed. The 4.52 ns is over the plan's 4.5
ns from the fall of az to the end of the strobe, and stands in the pending list.

Trial order moved the first slice threshold
-------------------------------------------

The first slice thresholds bench settled the bank at tap 14 and then tried comparator 13, whose trial
therefore followed a level 1.2 LSB above it, while the others followed a level 1 LSB below. Comparator
13 read -7.5 mV against -3.2 to -4.0 mV for the others at tt (step error 0.13 LSB). The bench now
settles the bank one LSB below the slice before every trial, and the four offsets lie within 0.5 mV of
each other at tt (0.020 LSB).

Latch resolves slowly at ss_cold
--------------------------------

In the slice thresholds bench at ss_cold, 12 of 36 latch decisions were still between 20 and 80% of the
supply 19 ns after the clock edge, all for trials within about 1 mV of their threshold. Read 29 ns after
the edge, one of 36 was, for a trial within 0.13 mV. The output register clocks about 30 ns after the
edge, so an input this close to a threshold reaches the register near its resolution time at ss_cold.
The bench reads 29 ns after the edge and counts such decisions as ``undecided``.

Failed measures read as decisions
---------------------------------

A version of the slice thresholds bench that named its measures after nodes (q1) failed every measure,
and each kept its start value, which the bench read as a low decision. A later check for values below
0 V took the latch's low level of -0.1 mV at ss_cold for a missing measure. The bench now starts each
measure at -1 and voids the search when a value stays below -0.5 V.

Block runs without the PDK's ngspice settings
---------------------------------------------

The block benches that make runs (power-down, sampler, clock generator, switch resistance) started
ngspice without the PDK's own settings (``ngbehavior=hsa``), which signoff always reads, and the
figures differed. At ff, 1.98 V, -40 C with low passives the pre-charge peak read 9.79 mA without them
and 12.75 mA with them (first cut's cell), the ref and cmp overlap at ff_hot 0.126 V against 0.313 V,
and the comparator offset at ff_hot without mismatch -18.2 mV against -9.1 mV. ``scripts/corner.py
--init FOLDER`` now writes the PDK's settings to the run folder's ``.spiceinit``, and every block run
points ngspice at it. The block pages were made again from such runs.

Pre-charge peak and phase overlap at fast corners
-------------------------------------------------

With the PDK's settings the pre-charge peak is 10.08 mA at ff_hot and 11.68 mA at ff, 1.98 V, -40 C with
low passives (``make powerdown-block``), over the 10 mA budget, because the mirror's reference is a
resistor fed from VDD. The falling ref and the rising cmp cross at 0.313 V at ff_hot and 0.470 V at
that crossing, against 0.3 V, although every gap between the phases stays at 0.179 ns or more.

The pre-charge peak is mended by the mirror switch's fingers (see Clock edges ring the supply during
the pre-charge): 8.67 mA at ff_hot in ``make powerdown-block`` and 9.09 mA at worst over the crossings
and their mismatch seeds. For the overlap, ``Mrefsense_n`` of 2.5 and 4 um, which make cmp wait for a
lower ref, gave 0.302 and 0.296 V at ff_hot (``make clockgen-timing``) and 0.469 V at ff, 1.98 V, -40 C
(``scripts/crossings.py --blocks clockgen``), and moved the fall of az to the end of the strobe at
ss_cold from 4.374 to 4.379 and 4.388 ns. The cmp gate opens once refb passes an nfet's threshold, while
the tap pfet is still on, so the sense inverter is not the lever at the cold crossing. The cell was kept
as it is, and the overlap stands in the pending list.

Offset bench read on the strobe
-------------------------------

The offset bench read its decision at 99 ns, which fell on the fifth strobe's fall at ss_cold, and fed
its comparator from a four-segment ladder across 1 V, a 100 Ohm source at 2.5 mA, where the core has
about 800 Ohm and 0.31 mA at mid-ladder. It now uses the bench pins, a full ladder of eight katlix_ladder4
behind the REFLO switch with the comparator on tap 16, and a read 12 ns after the fall of CLK that is
checked against the end of the strobe. A secant step on the first stage's output was tried to save
transients and missed the threshold by 0.47 mV at tt and by 4.4 and 8.9 mV at two crossings, so the
search walks out from the tap in doubling steps and then bisects to 0.1 mV. It costs more than the
nine-step bisection (510, 733 and 933 s of CPU for 30 samples at tt, ss_cold and ff_hot, against 498,
501 and 502 s), because the mean offsets at ss_cold and ff_hot take more steps to reach.

Mean offset at ff_hot
---------------------

The residual offsets of the 30 samples at ff_hot lay from -11.35 to -6.40 mV, and at ss_cold from +3.54
to +5.65 mV. The offset row judges the sigma (1.17 mV at ff_hot), so it met, but the worst sample was
over the 0.35 LSB threshold budget at code centres. The auto-zero pfet of 0.42 um (see Function row
misses codes at ff_hot) took the top-plate step in the slice thresholds bench at ff_hot from +5.8 to
+1.2 mV, yet the offset bench at ff_hot still gives -11.74 to -4.15 mV over its 30 samples (sigma
1.76 mV, ``signoff sim signoff/katlix.toml offset --corner ff_hot``). The offset bench drives one
comparator on tap 16 with its own source in place of the sampler and the other 31 plates, so the
part of its mean that the new pfet did not remove comes from a cause that this bench has and the
converter does not show at the same size; it is not found yet. With TRTOL 1 (see Truncation error in
the switched-capacitor nodes) the 30 samples at ff_hot lie from -11.78 to -7.57 mV (sigma 1.05 mV, CI
run of commit 71bd820), so the mean is not an error of the integration. With KLU as well they lie from
-12.55 to -8.46 mV (mean -10.53 mV, sigma 0.93 mV, CI run of commit 821fe96); the change comes from the
latch's remembered decision (Comparator decision memory at ff_hot), which is about 1 mV and so does not
explain the mean either. The bench that sets the last decision gives -12.08 to -8.03 mV (mean -10.11 mV,
sigma 0.92 mV, CI run of commit a5956cf).

Copies of one sample's deck at ff_hot, with mismatch off (-9.76 mV as built), split the mean into its
parts:

.. list-table:: Parts of the mean offset at ff_hot, offset bench, mismatch off
   :header-rows: 1

   * - Change in the copy
     - Offset
   * - None
     - -9.76 mV
   * - Sampler replaced by 1.7 pF held at VIN
     - -2.66 mV
   * - Sampler, strobe 1 ns later
     - -5.85 mV
   * - Ideal held bus, strobe 1 ns later
     - -1.88 mV
   * - VDDC held at 1.979 V
     - -9.81 mV
   * - The extracted slice's comparator in place of the schematic one
     - -7.15 mV (hysteresis 3.74 mV)

The sampler gives about -7.1 mV of it. About -3 mV is the held level, since the bus sits 3.1 mV above
VIN at the fall of lat. The rest is the kick when trk falls, about +48 mV on the bus and +35 mV on the
top plate 0.2 ns before lat rises, which the amplifier has not recovered from within the strobe. The
auto-zero switch gives about -1.4 mV, and the comparator not settled at the strobe about -0.8 mV. At
mid-range in the converter the same parts act (the top plate 4.3 mV above its ideal value at the fall
of lat, against 4.2 mV in the offset bench). The slice thresholds bench reads less, because there the
extracted comparator follows a low decision in every trial (3.74 mV of hysteresis) and the bank's VDDC
step adds +1.8 mV. The parts of the mean are known now, and the mean is not mended.

Truncation factor and the held bus
----------------------------------

XSPICE lowers ngspice's truncation factor from 7 to 1 in every deck with the logic. Restoring 7 with
``.option xtrtol=7`` and a 1 ns step cap made the function bench 2.8 times faster at tt with the same
34 codes, but it moved the held bus. The second chunk of the ramp at tt (samples 30 to 63) was run four
ways from one netlist of the first cut's cells, reading the bus 0.2 ns before each fall of lat. Against
the deck as it was, the bus moved by up to 4.2 mV with both changes and by up to 0.74 mV with
``xtrtol=7`` alone. The 1 ns step cap alone moved it by at most 0.07 mV and gave the same codes, so only
the step cap was adopted, in the function and ramp decks.

Truncation error in the switched-capacitor nodes
------------------------------------------------

The decks without the logic ran with ngspice's truncation factor of 7, and their figures moved with
the step cap. One mismatch sample of the offset bench at tt (seed 1, sample 1) gave +0.16, -0.52,
+0.98, +1.73 and +1.98 mV with step caps of 0.05, 0.1, 0.2, 0.5 and 1 ns. With ``reltol=1e-4`` it
gave +0.038 mV at both 0.05 and 0.1 ns, which is taken as the converged answer. The sampler bench at
tt read a held-bus error of 7.09 mV as committed, 5.68 mV with ``reltol=1e-4``, 5.71 mV with
``trtol=1`` and 6.58 mV with Gear integration. In the function deck (first 330 ns at tt, the bus read
0.2 ns before each fall of lat over 15 periods), the deck as it runs with the logic, where XSPICE sets
TRTOL to 1, stayed within 0.08 mV of the ``reltol=1e-4`` run, and ``xtrtol=7`` was up to 6.7 mV off
(1334.07 against 1340.75 mV). A tighter charge tolerance, ``chgtol=1e-16`` with the factor of 7,
stayed within 0.23 mV there but took as many time points (4378 against 4445 on 300 ns) and missed the
converged offset by 0.31 mV at ff_hot.

The error comes from the floating top plates and the held bus: a few femtofarads whose charge the
trapezoidal rule loses at the phase edges when the truncation error is judged loosely. Every
configuration now sets ``trtol=1`` in its ``[spice]`` options, the value that the decks with the logic
already ran with, so their figures do not move. With it the offset bench gave the converged threshold
within 0.5 uV at its second, third and fifth strobes at tt, ss_cold and ff_hot (+0.038, +4.613 and
-8.966 mV for that sample), so it now reads the second strobe; the first strobe was 0.16 mV off at tt.
A sample at ss_cold took 64 s of CPU for 11 transients, against about 105 s at the fifth strobe. A ramp
at tt with ``xtrtol=7`` read 4 of its 31 thresholds one ramp step (1/8 LSB) away from the deck as it
runs, which is the size of error that the held bus showed.

The offset runs of that comparison (the step caps, ``reltol=1e-4`` and the strobes, at all three
corners) were started without the PDK's ngspice settings (``ngbehavior=hsa``), which signoff always
gives, so their figures are not the design's. With them, as ``signoff run`` starts the deck, sample 1
reads -0.191, +4.255 and -10.109 mV at tt, ss_cold and ff_hot with TRTOL 1 and the second strobe (CI run
of commit 821fe96). The step caps and the strobes were not compared again with the PDK's settings.

The block runs of ``scripts/corner.py`` now take the sign-off configuration's ngspice options (TRTOL 1
and KLU) in their header, since commit 821fe96. The block pages made from them (clock generator timing,
power-down and sampler blocks, short power-down pulses, switch resistance, crossings) come from runs made
before that commit, without those options. Since then the clock generator timing, the power-down
block, the sampler table (from a CI run) and the crossings of the power-down cell and the sampler were
made again with those options. The switch resistance page, the short-pulse table at every corner, the
noise estimate and the crossings of the comparator, the clock generator and the ladder were not, and
the crossings of the sampler predate the longer strobe.

Slice thresholds bench out of time in CI
----------------------------------------

In the first CI run with TRTOL 1 (commit d924666, stopped after 46 minutes), the slice thresholds bench
ran out of its 30-minute time-out at all three corners. It simulates the whole bank nine times, and it
ran beside the converter's benches with about 40 ngspice runs on eight cores, while the function bench
at ff_hot took 783 s of CPU in 1,980 s of wall time there. ``signoff/katlix_slice.toml`` and
``signoff/katlix.toml`` now set ``patience = 3``, which triples each time-out; a run that does not
finish still fails.

Simulation time
---------------

Each whole-converter run was timed on one core of an otherwise idle machine, from the deck's start to
its last line of output. The function bench (``signoff sim signoff/katlix.toml function --corner
CORNER``) simulates 42 conversions (870 ns) and took 268 s at tt, 272 s at ss_cold and 237 s at ff_hot,
so one conversion costs about 6.5 s at ss_cold. A 256-conversion ramp would take about 28 minutes, more
than the 12 minutes that CI can give one bench, so the ramp and ripple benches run eight chunks of 32
conversions side by side. Each chunk starts two conversions early at its absolute time, so that the clock
and ripple phases match, and takes about as long as the function bench. ``signoff sim
signoff/katlix.toml ramp --corner tt`` took 4 min 56 s of wall time and 33.6 minutes of CPU time on
eight cores.

A full ``signoff run`` holds about 17,000 s of CPU time at three corners (ramp and ripple 4,000 s a
corner, the function bench and its planted fault 270 s each, wake 260 s, offset with 30 mismatch samples
380 s). On eight cores that is about 40 minutes, which is over the 30-minute aim and within the two hours
that CI allows. The first whole run of ``.ci/run`` on a clean clone took 42 minutes on eight cores, of
which the specification rows took 2,266 s and the planted fault 268 s. On a two-core machine it would take about 2.5 hours, so CI there needs shorter ramps or
the model in their place.

With the extracted slice tiled in, ``signoff run signoff/katlix.toml`` took 6,925 s for its spec
check on a machine that also ran the mismatch ramp and the crossings for part of the time, with a
load of up to 33 on eight cores. The function and wake benches ran out of their 30-minute time-out
there and gave no figure; single ``signoff sim`` runs of the function bench with the extracted slice
took about 8 minutes of wall time each with four runs side by side. ``signoff/katlix.toml`` now sets
``patience = 2`` for the larger decks. The CPU time of each bench with the extracted slice at tt and
ss_cold was not measured on an idle machine in that session.

CPU time with the extracted slice
---------------------------------

Single runs, one thread each, with at most three other runs on the eight cores (``signoff sim
signoff/katlix.toml BENCH --corner CORNER``, or the run's deck started again with ``rusage``):

============================== ============ ============ ===========================================
Bench                          tt           ss_cold      Settings
============================== ============ ============ ===========================================
function (870 ns)              399 s        not run      as committed (TRTOL 1 under XSPICE)
function, first 300 ns         176 s        not run      as committed
offset, 30 samples             850 s        not run      TRTOL 1, second strobe
offset, one sample             25 to 35 s   64 s         TRTOL 1, second strobe (6 and 11 transients)
sampler                        238 s        233 s        TRTOL 1
settling                       not run      203 s        TRTOL 1
wake                           360 s        not run      as committed
pd_pulse                       389 s        not run      as committed
overrange                      284 s        not run      as committed
pd                             100 s        not run      TRTOL 7, before this change
power                          144 s        not run      TRTOL 7, before this change
stability                      3 s          not run
============================== ============ ============ ===========================================

Runs beside each other cost more CPU each. One 120 ns function deck took 58.5 s of CPU alone and 79 to
91 s with seven copies beside it. In the CI runs of commits d924666 and 71bd820 on a clean clone,
``signoff run`` started about eight benches at once, and the ramp benches four chunks each, so 18 to 40
ngspice runs shared the eight cores. There the function bench took 1,160 s at tt, 1,240 s at ss_cold
and 971 s at ff_hot, 2.9 times its CPU time in a lightly loaded machine. The CPU times of run 71bd820,
from a wrapper that logged each ngspice run's ``time`` (outside the project), were:

============================== ============ ============ ============
Bench                          tt           ss_cold      ff_hot
============================== ============ ============ ============
function                       1,160 s      1,240 s      971 s
offset, 30 samples             1,079 s      2,999 s      3,375 s
ramp, four chunks of 64        7,197 s      7,910 s      6,087 s
slice thresholds               1,019 s      1,145 s      873 s
============================== ============ ============ ============

The ramp and ripple benches are about two thirds of the whole. The converter now takes about 9 s of CPU
a conversion at tt on a lightly loaded machine (399 s for the function bench), against about 6 s for the
first cut (268 s). The extraction is not the cause: the same deck with the schematic slice took 385 s.
The rest came with the changes to the sampler, the comparator and the power-down cell since the first
cut, which were not timed one by one. How CI now shares the cores is in the next note.

CI past its two hours
---------------------

The CI run of commit e56c1c2 on a clean clone was stopped at CI's two-hour limit while ``make
signoff-runs`` was still running, so it gave no verdict. There the converter's configuration ran about
eight jobs at once, the ramp and ripple benches two chunks each, and the slice and crossings
configurations two runs each beside it: up to 18 ngspice runs on eight cores. Each run then cost about
2.5 to 2.9 times its CPU time on a lightly loaded machine (previous note), so the machine did less than
half the work that it could.

Two changes, both in the simulator's settings and the schedule, with no deck, tolerance or record
changed:

- **KLU.** Every deck now sets ``.option klu`` through the configurations' ``[spice]`` options, in place of
  ngspice's default Sparse 1.3 solver. The first 150 ns of the function deck at tt (the CI run's deck
  with ``rusage all``, the PDK's settings, two runs side by side) took 56.0 s of analysis with KLU and
  95.8 s without, of which the matrix factorisation 6.6 s against 28.8 s, with 2,115 and 2,161 accepted
  time points; the load of the device models, 41 s, is now most of the rest. Over the run, the bus, VDDC
  and one comparator's top plate, bottom plate and first-stage output of the two runs differed by at most
  7 uV at the median and 1.1 mV at the 99th percentile, the latter on edges that moved by a time step.
  Mismatch sample 1 of the offset bench at ss_cold gave 4.25515 mV with both solvers, with the same
  eleven decisions, in 37.9 s of CPU in place of 42.3 s (four runs side by side), and sample 1 at ff_hot
  -10.10885 against -10.10865 mV. Other samples at ff_hot moved by up to 1 mV, because the two solvers
  left the comparator's latch in different states at the operating point (next note). ``signoff sim`` with
  KLU gave a ramp record at tt identical, code for code, to that of the CI run of commit 71bd820, the
  wake bench at ff_hot 139.7 ns and 17.23 mA (17.22 mA in that CI run), and the stability bench at tt
  105.36 degrees as before.
- **No more runs than cores.** The ramp and ripple benches run their four chunks one after another
  (``--workers 1``), so that each of ``signoff run``'s jobs is one ngspice run; the converter's
  configuration takes ``-j`` of the core count, and the slice and crossings configurations one core each.
  A ramp bench at one corner now lasts about four times one chunk, so the last ramp or ripple bench to
  start sets much of the CI's length.

With both changes, ``.ci/run`` on a clean clone of commit 821fe96, with an empty HOME, took 4,761 s
(79 minutes) of wall time and 29,683 s (495 minutes) of CPU time (``/usr/bin/time`` around it), and
ended green: SIGNOFF OPEN for the converter with every failed row in the pending list, SIGNOFF PASS for
the slice and the crossings. The converter's specification check took 4,297 s and its two planted faults
441 s beside it. For its last 20 minutes the machine ran one to three ngspice runs, the last ripple
chunks and the planted faults (load averages read during the run). The 240 CPU-minute aim is missed by
about twice; the ramp and ripple benches are 55% of the CPU.

CPU time of each bench in that run, in seconds, with eight to ten ngspice runs on the eight cores for
most of it (a wrapper outside the project logged each ngspice run's CPU time):

============================== ============ ============ ============
Bench                          tt           ss_cold      ff_hot
============================== ============ ============ ============
function                       441          503          414
ramp, four chunks of 64        2,670        3,122        2,413
ripple, four chunks of 64      2,672        3,030        2,515
offset, 30 samples             880          1,204        1,551
wake                           413          453          435
pd_pulse                       441          454          400
overrange                      317          393          278
sampler                        165          175          157
settling                       not run      152          not run
pd (at 105 C)                  101          91           121
power                          166          not run      not run
stability                      1            1            1
slice thresholds               508          586          507
============================== ============ ============ ============

The faults rerun the function bench at tt (tap_gate_polarity, 433 s) and the wake bench at three corners
(reflo_switch_open, 348, 359 and 336 s). The crossings configuration took about 320 s of offset runs and
5 s of loop-gain runs over its seven crossings.

The CI run of commit a5956cf, with the offset bench's two searches (next note), took 4,559 s (76 minutes)
of wall time and 28,891 s (482 minutes) of CPU time on a clean clone, green with the same verdicts. Its
offset benches took 1,271, 1,543 and 2,423 s of CPU at tt, ss_cold and ff_hot, against 880, 1,204
and 1,551 s with one search.

The power, pd, settling and slice thresholds decks now cap the time step at 1 ns (0.5 ns for the slice
thresholds) in place of 0.1 ns. Each pair of caps was compared in ``signoff sim`` runs on the same
cells at tt and at the corner where the row is tightest, and the figures moved by at most 0.04 mV,
0.001 uA and one bisection step of a slice threshold (0.066 mV); those decks took 10 to 32% less CPU.
The wake, pd_pulse, sampler and offset decks keep 0.1 ns, because there the larger cap moved the
inrush by 0.11 mA, the VDD dip by 0.21 mV, the held bus by up to 0.06 mV and one offset search by a
bisection step, while saving little.

The CI run of commit 30bbdcb on a clean clone, with the clock held through the pre-charge and the
longer strobe, took 4,337 s (72 minutes) of wall time and 26,580 s (443 minutes) of CPU time, green with
the same verdicts. CPU time of each bench in seconds (the same wrapper outside the project):

============================== ============ ============ ============
Bench                          tt           ss_cold      ff_hot
============================== ============ ============ ============
function                       400          454          378
ramp, four chunks of 64        2,340        2,820        2,154
ripple, four chunks of 64      2,295        2,606        2,089
offset, 30 samples             1,081        1,250        1,837
wake                           307          332          324
pd_pulse                       349          403          358
overrange                      313          361          293
sampler                        155          168          140
settling                       not run      118          not run
pd (at 105 C)                  59           64           82
power                          118          not run      not run
slice thresholds               445          477          401
============================== ============ ============ ============

The faults took 396 s (tap_gate_polarity) and 272, 289 and 262 s (reflo_switch_open at tt, ss_cold and
ff_hot). The 240 CPU-minute aim is still missed, by 203 minutes, and the ramp and ripple benches are
54% of the CPU.

Comparator decision memory at ff_hot
------------------------------------

With KLU the offset samples at ff_hot moved against the CI run of commit 71bd820: sigma 0.93 mV in place
of 1.05 mV, the samples from -12.55 to -8.46 mV in place of -11.78 to -7.57 mV. Sample 26 read -12.55 mV
with KLU and -11.55 mV with Sparse 1.3, exactly 1 mV apart. Fixed levels run through the same deck (one
transient each, the decision read at the second strobe) gave a clean threshold with each solver, between
-13.125 and -13.25 mV with KLU and between -12.125 and -12.25 mV with Sparse. The two operating points
differed in the latch, whose q, l1 and fb started high with KLU and low with Sparse, and by 1.5 mV at
the power-down cell's det_gate; no other node differed by more than 0.1 mV. The first strobe then
repeated the latch's state, and the second followed it.

Holding the first period's input 20 mV above or below the middle of the references and then stepping to the test level before
the second period's sampling gave the same split with KLU alone: after a high decision the threshold lay
between -13.0 and -13.5 mV, after a low one between -12.0 and -12.5 mV. The comparator therefore
remembers its last decision by about 1 mV at ff_hot for this sample, about 0.03 LSB. A likely path is the
latch's pass gate: l1 keeps the last decision at a rail until lat opens and shares its charge with o3.
The hysteresis is small against the LSB and the offset row's 4 mV, but the offset bench read whichever
side the operating point picked, so a sample could move by the hysteresis with nothing in the circuit
changed.

The offset bench now sets the last decision itself: a switch ties q low or high through 100 Ohm for the
first nanosecond, the latch keeps that state, and the first strobe repeats it where the input lies
within the hysteresis. It searches the threshold after a high and after a low last decision, the second
search starting from the first one's threshold, and prints the middle of the two as ``offset_mv`` and
their distance as ``hysteresis_mv``. A run fails when q did not start in the state that the search
asked for. Sample 26 at ff_hot now reads -12.076 mV with 0.950 mV of hysteresis, and -12.076 mV with
0.950 mV with Sparse 1.3, within 0.1 uV of each other, in 21 transients against 13 before.
``signoff sim signoff/katlix.toml offset`` with the new bench gave, over the 30 samples, at tt an offset
sigma of 0.71 mV (offsets -2.20 to +1.06 mV) with 0.25 to 0.45 mV of hysteresis in 10 to 13 transients,
and at ff_hot a sigma of 0.92 mV (offsets -12.08 to -8.03 mV, mean -10.11 mV) with 0.65 to 1.25 mV of
hysteresis in 19 to 21 transients. At the crossing ff_105_1v62 it gave -8.89 mV with 0.65 mV of
hysteresis (``signoff sim signoff/katlix_crossings.toml offset --corner ff_105_1v62``), against -9.21 mV
before. In the CI run of commit a5956cf the bench gave the same figures at tt and ff_hot, and at ss_cold
a sigma of 0.68 mV (offsets +2.12 to +5.37 mV) with -0.05 to +0.25 mV of hysteresis, within the search's
0.1 mV resolution of none, in 10 to 15 transients.

Comparison in the power bench's control block
---------------------------------------------

The first run of the power bench with the synthesised logic (``signoff sim signoff/katlix.toml power
--corner tt``) was voided by ten ngspice errors "ambiguous output redirect", and printed no code. The
bench builds the code from its five bits with ``let``, and in a control block ngspice reads ``>`` as a
redirection of the output, not as a comparison. The bench now compares with ``gt``, and the rerun read
codes 22, 28, 29, 25, 18, 9, 3, 2, 5 and 12 at 55 to 235 ns, which follow the 4.9 MHz sine about
two clock periods late.

Model offsets from a lone comparator
------------------------------------

The model's first characterisation took each comparator's residual offset from a lone
comparator of the extracted slice on the full ladder, searched to 0.1 mV as the offset bench
does. At tt its threshold lay +8.4 mV from its tap on tap 2, +3.7 mV on tap 16 and -14.2 mV on
tap 30. The converter's ramp at tt (``scripts/ramp_bench.py`` by hand, with the extracted
slice) put its thresholds -8.7 mV from the taps at the bottom and +16.9 mV at the top, so the
model disagreed by +0.69 LSB at threshold 1 and -0.77 LSB at threshold 31, against the
0.25 LSB limit.

================================================================ ===========================
Attempt                                                          Agreement at tt
================================================================ ===========================
Lone comparator searched through the sampler                     0.77 LSB (same offsets)
Lone comparator with its bus driven through 100 ohm               0.77 LSB
Taps read at the fall of az in the converter, in place of DC      under 0.7 mV from DC, no
                                                                 change
Thresholds read in the converter from rising 5 mV windows         0.13 LSB
================================================================ ===========================

The taps at the fall of az stayed within 0.7 mV of the DC run, so the ladder is not pulled by
the bank's switched capacitors. The top plates are: in one transient of the core, the change
of each top plate from just after az falls to the rise of lat, read on the three comparators
nearest the input, crossed zero at a bus 25 mV below their taps at the bottom of the range and
51 mV above them at the top. The other comparators swing their stages to the rails and kick
each floating top plate through the shared lines by an amount that follows how many of them
lie above the input. A lone comparator cannot see that, so the model bench now reads five
thresholds in the converter itself, each from a rising window of 13 levels 5 mV apart in the
same transient as the held bus, and keeps the lone comparator only for the supply
sensitivity. The transient of 81 conversions took 190 s of CPU time at tt.

CPU time with the model
-----------------------

The CI run of commit f48d955 on a clean clone took 48 minutes of wall time and 17,789 s (296 minutes)
of CPU time, user and system, from ``/usr/bin/time -v`` around ``.ci/run``, against 26,580 s for
the run of commit 30bbdcb. The ramp and ripple benches now include the model's characterisation at
their corner (about 230 s at tt) and still cost less than before, so the earlier run's CPU time was
inflated by the load of its machine. CPU time of each bench in seconds, summed over its ngspice runs
by a wrapper outside the project:

============================== ============ ============ ============
Bench                          tt           ss_cold      ff_hot
============================== ============ ============ ============
function                       198          232          190
ramp, with characterisation    1,534        1,810        1,435
ripple, with characterisation  1,514        1,670        1,463
model                          424          533          537
offset, 30 samples             428          573          703
wake                           138          128          140
pd_pulse                       188          185          160
overrange                      117          151          128
sampler                        86           88           85
settling                       not run      53           not run
pd (at 105 C)                  122          117          136
power                          231          not run      not run
slice thresholds               172          194          140
============================== ============ ============ ============

The power bench now holds 143 logic cells and took 231 s against 118 s before. The logic, reset and
flow benches run no ngspice; the flow took 94 s of CPU time by itself. The faults took 142 s
(tap_gate_polarity), 99, 93 and 77 s (reflo_switch_open) and 355, 277 and 326 s
(reflo_switch_narrow, whose run at ss_cold stopped, see below). The 240 CPU-minute aim is missed by
56 minutes.

The CI run of commit 0eb10f8 on a clean clone, with the wide search in the model bench, took 55
minutes of wall time and 19,378 s (323 minutes) of CPU time, user and system, from
``/usr/bin/time -v`` around ``.ci/run``, recorded beside the 17,789 s of commit f48d955. Most
benches took longer on this machine than on the one that ran f48d955 (the offset samples 588 s
against 428 s at tt, with the same decks), so a part of the difference is the machine. CPU time of
each bench in seconds in that run, by the same wrapper:

============================== ============ ============ ============
Bench                          tt           ss_cold      ff_hot
============================== ============ ============ ============
function                       200          248          199
ramp, with characterisation    1,574        1,830        1,472
ripple, with characterisation  1,488        1,659        1,445
model                          562          523          451
offset, 30 samples             588          707          1,020
wake                           143          183          128
pd_pulse                       134          135          106
overrange                      100          106          83
sampler                        72           70           56
settling                       not run      49           not run
pd (at 105 C)                  118          113          133
power                          285          not run      not run
slice thresholds               177          237          187
============================== ============ ============ ============

The faults took 169 s (tap_gate_polarity), 108, 115 and 114 s (reflo_switch_open) and 432, 849
and 450 s (reflo_switch_narrow, whose wide search runs at ss_cold); the crossings' offset samples
took 180 s. The 240 CPU-minute aim is missed by 83 minutes (signoff/pending, ci_cpu_budget). The
ramp and ripple benches each repeat the model's characterisation at their corner, 2,440 s of CPU in
all in that run, on decks that are the same as the model bench's; sharing one characterisation per
corner and netlist among the three benches is the largest saving found and is not built.

Model bench on a broken ladder
------------------------------

In the CI run of commit f48d955 the planted fault ``reflo_switch_narrow`` was caught at tt (11.34 dB)
and ff_hot (12.11 dB), but at ss_cold the model bench stopped: comparator 2 did not turn within its window of
0.8267 to 0.8867 V about its DC tap, because with a switch of several kilohms the bank's charge
moves the bottom of the ladder far from its DC level. A stopped bench is no catch, so signoff ended
FAIL. The bench now searches again, in a second transient with windows of +-200 mV, for any
comparator that does not turn in its own window, and stops only if one misses that too. A working
converter never needs the second transient. In the CI run of commit 0eb10f8 the fault read 6.64 dB
at ss_cold after the wide search, and 11.34 and 12.11 dB at tt and ff_hot, so spec:sndr caught it at
every corner.
