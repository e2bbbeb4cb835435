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
The rows hold DNL to 0.5 LSB and missing codes to 0 at every seed. The configuration sets TRTOL 1
and the KLU solver, as the sign-off configurations do. The three seeds run side by side, each with
its four chunks two at a time, so the check takes six cores. The make target
ends by printing the figures of each seed from
``build/mismatch_ramp/sim/spec/ramp/tt_sample_N/command.log``.

The check is not part of CI, because each seed costs about 43 minutes of CPU time.

Results
-------

The ramp was run with ``make mismatch-ramp`` on the tree of commit 0fae5cd with this page's
configuration change, so on the extracted slice and the present comparator, at tt. Every seed is within
both limits, and signoff judged both sampled rows met.

==== ========== ============= ============= ============== =====================
Seed DNL (LSB)  Missing codes Code distance Backward steps Transitions moved
==== ========== ============= ============= ============== =====================
1    0.125      0             1             0              6
2    0.125      0             1             0              12
3    0.250      0             1             0              12
==== ========== ============= ============= ============== =====================

A DNL of 0.125 LSB is the ramp's resolution, since each step is 1/8 LSB. The last column counts the
code transitions that moved against the ramp without mismatch at tt (the CI run of commit 71bd820,
whose record a run with KLU gave again code for code). Each moved transition shifted by one ramp step
(3.9 mV), up or down, and none by more: seed 1 moved transitions 1, 7, 12, 13, 22 and 24, seed 2
moved 2, 3, 5, 6, 7, 13, 16, 20, 23, 25, 29 and 31, and seed 3 moved 2, 6, 11, 13, 16, 17, 18, 19, 22,
24, 26 and 28. In seed 3 transition 16 moved up and transition 17 down, so code 16 holds six samples
in place of eight, which is its DNL of -0.25 LSB.

The three seeds took 7,732 s of CPU time together (``/usr/bin/time`` around the make target), about
43 minutes a seed, and 22 minutes of wall time on six cores.

An earlier run, on the schematic slice with the earlier comparator (commit 9278afd), gave a DNL of
0.125 LSB and no missing code at all three seeds. signoff reported its sampled rows as not measured,
because the three seeds gave the same figures, and the make target exited with an error; this run's
seeds differ, and the target ended without one.
