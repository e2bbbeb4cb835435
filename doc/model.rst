Real-number model
=================

The model ``katlix_model`` (``model/katlix_model.sv``) stands in for the macro in your chip
simulations. It has the macro's pins, takes VIN, REFHI, REFLO and VDD as ``real`` inputs, and
contains the control logic ``katlix_control`` (``rtl/katlix_control.sv``) itself, so the code,
the bubble filter, the register latency and VALID are those of the synthesised logic. Every
analog figure comes from a parameter file written by block simulations of the transistors at
one corner.

Ports
-----

======== ========= =================================================================
Port     Type      Function
======== ========= =================================================================
VIN      real      input, sampled about 2.5 ns after each fall of CLK
REFHI    real      top reference (1.3 V)
REFLO    real      bottom reference (0.3 V)
VDD      real      supply, read at the fall of az and at the end of the strobe
CLK      logic     50 MHz clock
PD       logic     power-down, active high
RST_N    logic     reset of the logic, active low
CODE     logic     conversion result [4:0]
VALID    logic     high when CODE is a settled conversion
======== ========= =================================================================

============ ======================= ================================================
Parameter    Default                 Meaning
============ ======================= ================================================
PARAMETERS   model/katlix_tt.params  parameter file of one corner
SEED         1                       seed of the noise term
NOISE        1                       0 leaves out the noise term
============ ======================= ================================================

Compile ``model/katlix_model.sv`` with ``rtl/katlix_control.sv`` (Icarus needs
``-g2012``) and pass the path of the parameter file as ``PARAMETERS``.

Equations
---------

On each fall of CLK the model samples VIN at ``sample_ns`` and compares it at ``strobe_end_ns``
with 31 thresholds. Threshold k is

.. code-block:: text

   T(k) = REFLO + f(k) (REFHI - REFLO)          ladder tap
        + offset(tap)                           comparator's residual offset in the converter
        + held(tap)                             sampler's held-value error, input-referred
        + S (step(tap) + VDD(strobe) - VDD(az)) supply sensitivity times the VDDC change
        + noise                                 Gaussian, sigma noise_rms, an estimate

where ``tap`` is the first line's value and ``offset``, ``held`` and ``step`` are interpolated
linearly between the levels of the file. The thermometer goes to the control logic, whose
clock is the inverse of CLK. PD holds the logic clock low and clears the logic at once, and
the clock restarts on the first fall of CLK after ``clock_hold_ns`` has passed since PD fell,
as the clock generator does once the power-down cell releases it. VALID then rises on the fourth edge of the logic clock, as in
the macro. If PD is low from time zero, the model starts in its running state.

The VDDC change of a conversion is the bank's own step (``step``, from the converter) plus the
change of VDD between the fall of az and the end of the strobe. The model takes VDDC to
follow VDD over those 3 ns.

Parameter file
--------------

========================= ===========================================================
Line                      Meaning
========================= ===========================================================
``tap K F``               tap K as a fraction F of the span between the reference pins
``offset LEVEL V``        residual offset V at a tap of LEVEL volts
``held LEVEL V``          input less the held bus at the end of the strobe
``vddc_step LEVEL V``     VDDC change from the fall of az to the end of the strobe
``sensitivity S``         threshold change per volt of VDDC change
``noise_rms V``           input-referred noise, the estimate of the noise page
``az_fall_ns``            fall of az after the fall of CLK
``sample_ns``             fall of trk after the fall of CLK
``strobe_end_ns``         fall of lat after the fall of CLK
``clock_hold_ns``         release of the clock generator after the fall of PD
========================= ===========================================================

Characterisation
----------------

The bench ``model`` (``scripts/model_bench.py``, with ``scripts/characterise.py``) runs at
each corner through the corner's models and the same netlists as the converter rows, with
the drawn slice extracted:

- A DC run of the whole core with the pins' 10 ohm and the REFLO switch gives the taps.
- One transient of the whole core takes a rising staircase of 81 levels. Seventeen of them,
  closer together above 1 V where the sampler's error bends, give the held bus at the end of
  each strobe and the VDDC change of each conversion. The others form windows of 13 levels
  5 mV apart across the taps of comparators 2, 9, 16, 23 and 30, whose decisions give their
  thresholds to within 2.5 mV. Each threshold less its tap, its held error and its VDDC
  shift is that comparator's residual offset in the converter.
- One comparator of the extracted slice on tap 16, with its bus driven through 100 ohm, is
  searched twice to 0.1 mV. In the second search a current of 6 mA drawn from VDDC stops
  just after az falls, so VDDC rises between the fall of az and the strobe as it does when
  the bank's current falls. The threshold change over the VDDC change is the sensitivity.
  A static supply would show nearly none of it, since the auto-zero cancels it.
- A release from power-down of the whole core with its logic gives the clock hold and the
  transistors' own VALID delay.

The noise term takes the total of the noise page for the corner. It is an estimate from
``.noise`` runs, because ngspice has no periodic noise analysis.

The bench then runs the model in Icarus on two coherent records of 4096 samples at -1 dBFS,
with noise: 4.895 MHz (bin 401, the row ``sndr``) and 24.89 MHz (bin 2039, the stretch row
``sndr_nyquist``). ``scripts/sndr.py`` takes the SNDR from the unwindowed spectrum. The bench
also runs the model's own wake-up and prints both VALID delays.

Offsets read on a lone comparator did not serve: they fell from +8 mV at the bottom of the
range to -14 mV at the top at tt, while the converter's thresholds move the other way,
because the other 30 comparators kick each top plate by an amount that depends on how many
of them lie above the input (design notes, Model offsets from a lone comparator).

Agreement with the transistors
------------------------------

The ramp bench runs the same characterisation without the wake-up, then the model without
noise on the same 256-level ramp, read at the same times. It prints ``threshold_error_lsb``,
the largest difference between the model's exact thresholds and the transistors' midpoints
(row ``model_agreement``, at most 0.25 LSB). It also checks that the model's own ramp shows
its exact thresholds to within 1/16 LSB, so that the two ramps are aligned. The ripple bench
does the same with 20 mV of 37 MHz ripple on the model's VDD and compares the thresholds that
both ramps show (the project's row ``ripple_model_agreement``).

What the model leaves out
-------------------------

The model is static between conversions. It has no tracking bandwidth, aperture delay or
memory, so a sine near Nyquist gives the same codes as a slow one in another order, and the
two SNDR rows differ only by their noise samples. The first code after an overrange, the
settling of the bottom plates after a full-scale step and the inrush after a short PD pulse
are rows of the transistor benches alone. The held error is read on a rising staircase whose
steps are under 80 mV, so it is the error of a slowly moving input.

Results
-------

The figures below are from the CI run of commit 0eb10f8 (``.ci/run`` on a clean clone, with
``signoff run signoff/katlix.toml``).

============================================== ========== ========== ========== =============
Figure                                         tt         ss_cold    ff_hot     Row
============================================== ========== ========== ========== =============
SNDR, 4.895 MHz at -1 dBFS (dB)                30.27      30.25      30.38      at least 28
SNDR, 24.89 MHz at -1 dBFS (dB)                30.27      30.26      30.39      stretch 29.5
Model against the ramp (LSB)                   0.130      0.129      0.164      at most 0.25
Model against the rippled ramp (LSB)           0.250      0.125      0.125      at most 0.375
Supply sensitivity (V/V)                       0.240      0.211      0.193
VDDC step at mid-scale (mV)                    5.04       0.93       8.11
Spread of the five offsets (mV)                16.9       19.0       16.1
Largest held error (mV)                        5.62       3.70       6.07
Clock hold after PD falls (ns)                 89.3       101.4      95.3
VALID after PD falls, transistors (ns)         159.74     179.91     159.70
VALID after PD falls, model (ns)               159.40     179.40     159.40
============================================== ========== ========== ========== =============

An ideal 5-bit quantiser reads 30.72 dB on the same record, so the converter's thresholds,
held errors and noise estimate cost under 0.5 dB. The planted fault ``reflo_switch_narrow``
(``tests/faults/reflo_switch_narrow.patch``) draws the REFLO switch at W=1 in one finger. In
that run it read 11.34 dB at tt, 6.64 dB at ss_cold and 12.11 dB at ff_hot, so spec:sndr caught
it at every corner. At ss_cold comparator 2 did not turn within its 30 mV window, and the bench
found its threshold in the wide second search (design notes, Model bench on a broken ladder).

The model bench took 562, 523 and 451 s of CPU time at tt, ss_cold and ff_hot in that run, and
433, 849 and 450 s with the fault, where the wide search runs at ss_cold
(design notes, CPU time with the model).

Tests
-----

``tests/test_model.py`` runs the model on an ideal parameter file and checks its thresholds,
that a record one sample late is seen, that each term moves the thresholds by its own amount
and sign, that ripple on VDD moves codes, and that a missing file or tap stops the model.
``tests/test_characterise.py`` checks the tap names, the levels, a window threshold, the
parameter file and the noise estimate. ``tests/test_sndr.py`` checks the SNDR script on an
ideal 5-bit quantiser (30.72 dB), a 4-bit one, and records that must fail.
