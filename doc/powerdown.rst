Power-down and sampler blocks
=============================

Power-down block
----------------

``katlix_powerdown`` switches the comparator bank's supply VDDC off and on and disconnects the
ladder from REFLO. In operation five hvt headers of 800 um (``Mmain1`` to ``Mmain5``) connect VDDC
to VDD, the pre-charge header is fully on in parallel with them, and ``Mreflo`` connects the ladder
to the REFLO pin. VDDC carries 204 pF of nfet gate decoupling and VDD carries another 76 pF.

When pd falls, the block wakes up in four steps.

1. A reference current of 52 uA at tt (``Rref`` into ``Mref_diode``) is mirrored into the
   pre-charge header ``Mpre``, an lvt device at low overdrive behind the hvt switch
   ``Mpre_switch``. It charges VDDC with a nearly constant current, so the supply current after
   the release peaks at 4.91 mA at ss_cold and 9.03 mA at ff, 1.98 V and -40 C (table below).
   ``Mmirror_switch`` has the 10 um fingers of ``Mpre_switch``, so both switches drop the same
   voltage. At the same time ``Mgate_sink`` pulls the main header gate down onto the
   clamp ``Mclamp``, a diode-connected fifth of the header, so the gate waits just below threshold.
2. The detector compares VDDC with VDD through a pair of matched pfets whose sinks differ by
   eight units against half a unit, so its threshold is a weak-inversion offset. ``det`` rises once
   VDDC is within about 100 mV of VDD and sets the ``near`` latch.
3. ``near`` turns the reference, the clamp and the detector off. ``Mmirror_full`` turns the
   pre-charge header fully on while the gap is already small, and ``Mgate_fall`` takes the main
   header gate from the clamp level to ground. Both act over several nanoseconds, because the
   headers then turn on with no current limit and the last 70 to 120 mV of the gap across them.
   Once VDDC has recovered, the block draws no current of its own.
4. ``clock_hold``, which parks the clock generator, falls some time after ``near`` (12.9 ns at ff,
   1.98 V and -40 C), when a weak nfet (``Mhold_slow_n``) has discharged about 0.14 pF of gate. The comparators therefore sit in
   auto-zero through the pre-charge, and the first clock edges come once the headers have closed
   the last gap. Clock edges during the pre-charge ring the supply's 1 nH against the 76 pF of VDD
   decoupling alone, because the pre-charge header keeps VDDC's capacitance apart.

When pd rises, ``Mgate_off`` and ``Mmirror_off`` turn both headers off, the REFLO switch opens
and the ladder floats at REFHI. pd also clears the ``near`` latch, which raises ``clock_hold`` at
once, so every release starts again from step 1, however short the power-down was.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - pd
     - input
     - power-down, active high, from VDD logic
   * - vdd
     - supply
     - always-on supply
   * - vddc
     - supply
     - comparator bank supply behind the headers
   * - reflo_pin
     - inout
     - REFLO reference pin
   * - reflo
     - inout
     - bottom of the ladder
   * - vss
     - supply
     - ground
   * - clock_hold
     - output
     - parks the clock generator in power-down and until VDDC has recovered

Bench and results
~~~~~~~~~~~~~~~~~

You run the bench with ``make powerdown-block``. It runs ``benches/powerdown_block.sp`` at tt,
ss_cold and ff_hot, and at ff, 1.98 V and -40 C with low passives, because the pre-charge current
peaks there. Each run has its own folder under ``build/blocks/powerdown_block``, and the target
stops on a failed measure or an operating point that fell back to a transient one.

The bench feeds VDD and VSS through 0.2 Ohm and 1 nH each and REFLO through 10 Ohm, with a
3.2 kOhm ladder to REFHI. The comparator bank is a load that draws 1.8 mA at 1.8 V from 0.4 to
10.6 ns of each 20 ns period and 0.2 mA for the rest, which is 1 mA on average at tt, plus 5 pF.
The run starts from the operating point with pd high and releases pd at 20 ns. A second copy of
the block, held in power-down, reads the VDDC decoupling from a 10 mV/ns ramp near VDD.

.. list-table:: Power-down block, ``make powerdown-block``
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff, 1.98 V, -40 C
     - Limit
   * - VDDC within 10 mV of its final value after release
     - 83.8 ns
     - 97.0 ns
     - 73.4 ns
     - 63.9 ns
     - 100 ns
   * - Peak VDD pin current after release
     - 6.98 mA
     - 4.91 mA
     - 8.66 mA
     - 9.03 mA
     - 10 mA
   * - VDD dip at the pins
     - 8.30 mV
     - 4.13 mV
     - 8.50 mV
     - 9.00 mV
     - 
   * - VDDC below VDD when near rises
     - 110.2 mV
     - 77.4 mV
     - 110.2 mV
     - 97.6 mV
     - about 100 mV
   * - VDD to VDDC, all headers on
     - 1.01 Ohm
     - 1.27 Ohm
     - 0.92 Ohm
     - 0.92 Ohm
     - 3 Ohm at ss_cold
   * - VDDC step from the fall of az to the end of the strobe
     - 3.49 mV
     - 3.54 mV
     - 3.67 mV
     - 3.67 mV
     - 4 mV at ff_hot
   * - VDDC decoupling
     - 204.1 pF
     - 204.1 pF
     - 204.2 pF
     - 206.0 pF
     - 200 pF
   * - REFLO switch
     - 1.80 Ohm
     - 2.05 Ohm
     - 1.91 Ohm
     - 1.02 Ohm
     - 3 Ohm at ss_cold
   * - VDD current in power-down
     - 0.38 nA
     - 0.12 nA
     - 102.5 nA
     - 1.06 nA
     - 1.5 uA at 105 C
   * - REFHI current in power-down
     - below 0.01 nA
     - below 0.01 nA
     - 0.41 nA
     - below 0.01 nA
     - 1 uA at 105 C

The on-resistance of the main header alone and of the REFLO switch over their levels is given in
Switch on-resistance.

Notes
~~~~~

The detector threshold is a current ratio in weak inversion, so it grows with absolute
temperature. Near the end of the charge VDDC rises slowly at ss_cold, and the output branch of
the detector, which works at a few microamperes, needs some time to switch there. ``near`` therefore rises between
77 mV and 110 mV below VDD across the corners above. A fixed 100 mV would need a reference
voltage that this block does not have.

The peak current is set by the pre-charge mirror. Its reference is a resistor fed from VDD, so
the current follows the supply, the resistor corner and the temperature. The peak is highest at
ff, 1.98 V and -40 C with low passives (9.03 mA). ``Mmirror_switch`` had 5 um fingers while
``Mpre_switch`` has 10 um fingers, and with the narrower fingers the peak was 10.08 mA at ff_hot
and 11.68 mA at ff, 1.98 V and -40 C in the same testbench. ``Mref_sink`` carries 5.5 times the
reference. The mirror gate is slowed by ``Cmirror`` so that the turn-on does not ring the 1 nH
bond wires. The table comes from runs with the PDK's own ngspice settings
(``ngbehavior=hsa``) and the sign-off options TRTOL 1 and KLU, as signoff's runs use. Note that the
target reports a gmin stepping that fails before source stepping converges (ss_cold) as a note
only, since the operating point is still found.

The VDDC step is mostly the resonance of the bond wires with the on-chip capacitance, and not
the header drop alone. The header was made 4000 um wide and the VDD decoupling kept at 76 pF
because a larger VDD capacitance moves the ringing peak towards the strobe. The step depends on
the current of the other blocks on VDD, so the whole-converter benches will show a different
figure.

The bank load of the bench is the resistor model of 1 mA at tt at every corner. Note that a real
bank at ss_cold draws less, which helps the recovery, and at ff_hot it may draw more, which adds
about 0.9 mV of step for every further milliampere.

Short power-down pulses
~~~~~~~~~~~~~~~~~~~~~~~

A short pulse leaves VDDC only part of the way down, so the detector can find VDDC within its
window soon after the release and set ``near`` while the headers still have to close the rest of
the gap open-loop. You run these cases with ``make pd-pulse``, which runs ``benches/pd_pulse.sp``
in the whole converter with its logic at tt, ss_cold and ff_hot, and at ff, 1.98 V and -40 C with
low passives (ff_cold). The converter runs for 120 ns, then pd rises for 10 ns, 20 ns and 50 ns
in turn, each pulse at least 190 ns after the last release, with VIN at the centre of code 21.
The inrush is the largest current from the VDD pin in the 100 ns after each release. The
testbench prints the worst of the three as ``inrush_ma``, and its budget is 10 mA.

.. list-table:: Short power-down pulses, ``make pd-pulse``
   :header-rows: 1

   * - Figure
     - Pulse
     - tt
     - ss_cold
     - ff_hot
     - ff, 1.98 V, -40 C
   * - Peak VDD pin current while converting
     -
     - 3.08 mA
     - 1.86 mA
     - 4.88 mA
     - 4.64 mA
   * - VDDC drop during the pulse
     - 10 ns
     - 76 mV
     - 42 mV
     - 139 mV
     - 127 mV
   * -
     - 20 ns
     - 142 mV
     - 52 mV
     - 244 mV
     - 223 mV
   * -
     - 50 ns
     - 284 mV
     - 106 mV
     - 493 mV
     - 423 mV
   * - ``near`` after release
     - 10 ns
     - 7.8 ns
     - 10.0 ns
     - 8.8 ns
     - 7.4 ns
   * -
     - 20 ns
     - 12.8 ns
     - 10.3 ns
     - 19.3 ns
     - 15.8 ns
   * -
     - 50 ns
     - 20.7 ns
     - 14.7 ns
     - 28.3 ns
     - 21.0 ns
   * - Inrush, largest VDD pin current after release
     - 10 ns
     - 5.21 mA
     - 3.20 mA
     - 7.09 mA
     - 7.35 mA
   * -
     - 20 ns
     - 5.21 mA
     - 3.16 mA
     - 7.20 mA
     - 6.83 mA
   * -
     - 50 ns
     - 7.29 mA
     - 4.44 mA
     - 9.92 mA
     - 9.84 mA

The table above was made before the slice was tiled, with the schematic slice, the earlier
comparator, the earlier mirror switch and a clock that ran through the pre-charge, and ``make
pd-pulse`` has not been run again at every corner since. With the present cell the inrush at ff,
1.98 V and -40 C is 8.44, 8.93 and 8.93 mA for the three pulses (``make pd-pulse PULSE_CORNERS=ff_cold``),
and the rows at tt, ss_cold and ff_hot are judged by ``signoff sim signoff/katlix.toml pd_pulse``.

The release from a long power-down is judged by the wake bench. With the present cell, ``signoff
sim signoff/katlix.toml wake --corner CORNER`` gives an inrush of 4.78 mA at ss_cold and 8.65 mA at
ff_hot, with VALID 179.93 and 162.30 ns after the release and no code error. With the clock running
through the pre-charge the earlier cell drew 13.32, 8.55 and 15.85 mA at tt, ss_cold and ff_hot,
because each clock edge rang the pin current by about 6 mA with the 76 pF of VDD decoupling while the
pre-charge header kept VDDC apart.

pd clears ``near``, and the detector's reset holds ``det`` low for the first few nanoseconds, so
``near`` rises 7 to 28 ns after each release and never at the release itself. In the table the largest inrush
comes from the longest pulse at the fast corners, 9.92 mA at ff_hot and 9.84 mA at ff and -40 C,
where the pre-charge current meets the first clock edges after the restart. The margin to 10 mA
is small. With ``Mref_sink`` at 6 times the reference and the main header gate
pulled down through an nfet of L = 1 um, the same 50 ns pulse drew 10.36 mA, and with 5.5 times
the reference alone it drew 11.07 mA just after ``near`` rose. Each corner takes about 190 to
230 s of CPU on one core (tt 218 s, ss_cold 219 s).

Sampler
-------

``katlix_sampler`` is a transmission gate from VIN to the bus, on while trk is high, with a
1.7 pF MIM hold capacitor (29 by 29 um). The lvt pair is 50 um (nfet) and 140 um (pfet), and the
pfet n-well is on VDD. trk and trkb come straight from the drivers of the clock generator.

Two dummies on the bus side cancel part of the channel charge that the switches release. The nfet
dummy (23.5 um, 0.47 of its switch) is driven by trkb and the pfet dummy (80 um, 0.57 of its switch)
by trk. The clock generator matches the fall of trk to the rise of trkb within 21 ps at every
corner (see Clock generator timing), so each dummy turns on as the switches open. A dummy that
turns on while the other switch still conducts takes its charge from VIN rather than from the
held bus. The sizes were chosen from runs of the testbench below for the smallest error over the
three corners. The hold capacitor is three times its first size, because in trial runs at 0.6 pF
the error reached 8 to 17 mV at one corner or another for every pair of dummy sizes tried.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - input
     - analog input
   * - vbus
     - output
     - input bus of the comparators
   * - trk, trkb
     - input
     - track phase and its complement
   * - vdd, vss
     - supply
     - supply and ground

Bench and results
~~~~~~~~~~~~~~~~~

You run the testbench with ``make sampler-block``, which runs ``benches/sampler_block.sp`` at tt,
ss_cold and ff_hot in ``build/blocks/sampler_block/CORNER``. The deck runs the whole converter
without its logic, so the sampler is driven by the clock generator and loaded by the 32
comparators with their kick. The target writes a deck with the model header of
``scripts/corner.py`` and every cell netlist in front of the testbench, so the same testbench runs
at any crossing, for example with ``python3 scripts/corner.py custom --process ss --vdd 1.62
--temp 105 --passives high`` in place of a corner name. VIN comes through 100 Ohm with 1 ns
edges and takes ten levels from 0.3 to 1.3 V in steps of 1/9 V, alternating from the ends (0.3,
1.3, 0.41, 1.19 V and so on). Each level is set 2.5 ns after a sampling instant and sampled in the
next period.

The held-bus error is the bus at the fall of lat (end of the strobe) minus the level of the
source. The testbench prints its largest magnitude as ``held_error_mv``, and the bus error 0.1 ns
before trk starts to fall as ``track_error_mv``. The budget for both is 0.1 LSB (3.125 mV).

.. list-table:: Held-bus error at the fall of lat, ``signoff sim signoff/katlix.toml sampler --corner CORNER``, in mV
   :header-rows: 1

   * - Level
     - tt
     - ss_cold
     - ff_hot
   * - 0.300 V
     - -2.11
     - -1.85
     - -0.52
   * - 0.411 V
     - -1.14
     - -0.80
     - 0.43
   * - 0.522 V
     - -0.21
     - 0.29
     - 1.78
   * - 0.633 V
     - 1.09
     - 1.56
     - 3.43
   * - 0.744 V
     - 2.56
     - 3.52
     - 3.92
   * - 0.856 V
     - 1.07
     - 0.23
     - 0.86
   * - 0.967 V
     - -0.79
     - -2.33
     - -0.73
   * - 1.078 V
     - -3.13
     - -0.82
     - -1.57
   * - 1.189 V
     - -4.21
     - 1.15
     - -2.36
   * - 1.300 V
     - -3.69
     - 2.58
     - -3.54
   * - Worst, ``held_error_mv``
     - 4.21
     - 3.52
     - 3.92
   * - Bus 0.1 ns before trk falls, worst, ``track_error_mv``
     - 17.55
     - 6.93
     - 20.14

The held bus misses the 3.125 mV budget at tt (1.08 V, 1.19 V, 1.30 V), at ss_cold (0.74 V) and at
ff_hot (0.63 V, 0.74 V, 1.30 V). The bus before trk falls misses it at the top of the range at every
corner, by 17.55 mV at tt and 20.14 mV at ff_hot at 1.30 V. When cmp rises, the 32 bottom plates leave
their taps and join the bus, and the bus has not come back from that kick when trk falls, 1.52 ns
later at tt and 1.31 ns later at ff_hot, because the 100 Ohm source and the hold capacitor make
it slow. Near the top of the range the plates join late, since their pfet bus switches wait for
cmpb. The held error there is smaller than the tracking error only because the pfet switch's
channel charge pulls the bus back up. At mid-range (0.63 and 0.74 V) the error is positive at every
corner. The dummies cannot remove it together with the errors at the ends, because each of them
moves every level the same way, the nfet dummy most at the bottom of the range and the pfet dummy
most at the top.
The table comes from the CI run of commit 30bbdcb, with the extracted slice, the PDK's own ngspice
settings, TRTOL 1 and KLU. Each corner took 140 to 168 s of CPU there.
