Converter linearity with mismatch
=================================

The DNL and missing-code rows of the specification are judged in CI on a ramp without mismatch, so
they show the design's systematic errors alone. Device mismatch moves each comparator's residual
offset and each ladder tap independently, and its effect on the whole converter is checked here on
the same 256-sample ramp with the PDK's mismatch models turned on.

Method
------

You run the check with ``make mismatch-ramp``. It writes a configuration of its own,
``build/mismatch_ramp/katlix_mismatch.toml``, with the typical corner, the ramp bench of
``scripts/ramp_bench.py``, and one sampled row for each figure. The locked rows cannot be given
samples, which is why the configuration is separate. signoff then runs the ramp once for each of
mismatch seeds 1, 2 and 3, with ``MC_MM_SWITCH`` set and ``.option seed`` fixed to the sample number.
The rows hold DNL to 0.5 LSB and missing codes to 0 at every seed. The three seeds run side by
side, each with its eight chunks one after another, so the check takes three cores. The make target
ends by printing the figures of each seed from
``build/mismatch_ramp/sim/spec/ramp/tt_sample_N/command.log``.

The check is not part of CI, because each seed costs about 40 minutes of CPU time.

Results
-------

The ramp was run once, on the cells of commit 9278afd, with ``make mismatch-ramp``. That run used the
schematic slice and the earlier comparator, whose second and third stages were 0.42 um and whose
auto-zero pfet was 0.84 um. Every seed is within both limits, a DNL within 0.5 LSB and no missing code.

The target now gives signoff the slice's layout, so the ramp runs on the extracted slice. A run with
the present comparator was started and stopped after 74 minutes, in its fourth chunk of each seed,
because it shared the machine with the converter's sign-off run; it left no figures. The table below
is therefore not yet a result for the present design, and ``signoff/pending`` lists the rerun.

==== ========== ============= ============= ==============
Seed DNL (LSB)  Missing codes Code distance Backward steps
==== ========== ============= ============= ==============
1    0.125      0             1             0
2    0.125      0             1             0
3    0.125      0             1             0
==== ========== ============= ============= ==============

A DNL of 0.125 LSB is the ramp's resolution, since each step is 1/8 LSB. Mismatch did act: against
seed 1, seed 2 moved 6 of the 256 codes and seed 3 moved 9, and each moved transition shifted by one
ramp step (3.9 mV). The transitions that moved are 16, 17, 19, 20, 24 and 31 for seed 2, and 8, 13, 15,
16, 18, 19, 20, 24 and 25 for seed 3. No transition moved by more than one step.

signoff does not judge the two sampled rows. Because the three seeds gave the same figures, it reports
them as not measured, since nothing in a count shows that mismatch acted, and ``make mismatch-ramp``
exits with an error after printing the figures of each seed. A ramp of finer steps, or a threshold
figure printed beside the counts, would let signoff judge the rows. Until then the table above is read
by hand.

The three seeds took 6,941 s of CPU time together (``/usr/bin/time`` around the make target), about
38.6 minutes a seed, and 38 minutes 49 seconds of wall time on three cores of a shared machine.
