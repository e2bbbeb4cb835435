Conversion control logic
========================

The control logic ``katlix_control`` (``rtl/katlix_control.sv``) turns the 31 latched
comparator decisions into a 5-bit code, registers it, and holds ``valid`` low after reset
and power-down until the comparators have auto-zeroed. It is plain synthesisable
SystemVerilog with one clock and one asynchronous clear, and it contains ten flip-flops.

Ports
-----

======== ========= ======================================================================
Port     Direction Function
======== ========= ======================================================================
clk      input     logic clock from the clock generator, rising on every fall of CLK and
                   stopped low in power-down
rst_n    input     reset, active low, asynchronous
pd       input     power-down, active high, asynchronous
therm    input     comparator decisions [30:0], therm[0] on the lowest threshold, 1 when
                   the input is above the threshold
code     output    conversion result [4:0]
valid    output    high when code is a settled conversion
======== ========= ======================================================================

Encoder
-------

Each thermometer bit is replaced by the majority of itself and its two neighbours. The bit
below therm[0] reads as 1 and the bit above therm[30] reads as 0. The code is the number of
ones in the corrected thermometer, so a single bubble moves the code by one step at most.
The table lists the patterns that the check deck applies.

=================================================== ============
Thermometer                                         Code
=================================================== ============
therm[20:0] high                                    21
therm[0] alone high                                 1
therm[19:0] high except therm[10]                   20
therm[11:0] high and therm[25] high                 12
therm[11:0] high except therm[11]                   11
all high except therm[29]                           30
=================================================== ============

Output register and sequencer
-----------------------------

The code is registered on the rising edge of ``clk``, which is the fall of CLK.

The internal clear is asserted while ``rst_n`` is low or ``pd`` is high. It acts
asynchronously on every flip-flop, so ``valid`` falls and the code returns to 0 within a
gate delay of ``pd``. Every pulse of ``pd``, however short, restarts the full count.

When the clear is released, two flip-flops synchronise the release to ``clk``. A counter
then counts ``WAKE_CYCLES`` periods (parameter, default 2) and raises ``valid``. The
``valid`` output therefore rises on the rising edge number ``WAKE_CYCLES + 2`` after the
release, which is the fourth edge by default. In the macro ``clk`` is the logic clock of the
clock generator, which stays parked until the power-down cell sees VDDC within about 100 mV
of VDD, so the count starts after most of the VDDC recovery. It covers the rest of that
recovery, the first compare phase and the latency of the register.

============== ====== =============================================================
Register       Bits   Contents
============== ====== =============================================================
code           5      registered code
release_sync   2      synchroniser of the clear release
wake_count     2      periods counted since the release
valid          1      output flag
============== ====== =============================================================

Note that the code register and the counter leave the clear asynchronously. A recovery
violation on the code register is harmless because ``valid`` is still low, and the counter
is not enabled until the synchroniser has passed the release.

The flip-flops are cleared on a falling edge of the internal clear or on a clock edge while
it is asserted. A testbench that starts with ``rst_n`` already low and no clock running must
therefore give ``rst_n`` or ``pd`` an edge after time zero, or Icarus will keep every output
unknown.

Co-simulation in ngspice
------------------------

The transistor benches run the logic through the ``d_cosim`` code model with a Verilator
build. Build the library from the project root with::

    make cosim

This writes ``build/cosim/katlix_control_cosim.so``. The top module ``katlix_control_cosim``
(``rtl/katlix_control_cosim.v``) is a Verilog file, because ``ngspice vlnggen`` names the
library after the first argument that ends in ``.v``.

The wrapper has two input vectors and one output vector. The ngspice shim sets an input bit
with a shift of a plain ``int``, so a single 34-bit input would be written to the wrong bits.
Verilator lists an 8-bit port ahead of a 32-bit port, which places ``din_control`` ahead of
``din_therm``, and ``make cosim`` stops if the generated port list shows another order. In a
``d_cosim`` instance the first node of each vector goes to its most significant bit, so the
nodes are listed in the order below.

========= ================== ============
Position  Wrapper bit        Signal
========= ================== ============
1         din_control[2]     clk
2         din_control[1]     rst_n
3         din_control[0]     pd
4 to 34   din_therm[30:0]    therm[30] to therm[0]
========= ================== ============

========= ================== ============
Position  Wrapper bit        Signal
========= ================== ============
1         dout[5]            valid
2 to 6    dout[4:0]          code[4] to code[0]
========= ================== ============

A bench instance looks like this (comparator k drives therm[k-1], and comparator 32 is left
out)::

    .model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
    .model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=5f
    + t_rise=50p t_fall=50p
    .model katlix_logic d_cosim simulation="$ROOT/build/cosim/katlix_control_cosim.so" delay=10p
    alogic_in [lclk rst_n pd q31 q30 ... q1] [d_clk d_rst_n d_pd d_t30 d_t29 ... d_t0] logic_in
    alogic [d_clk d_rst_n d_pd d_t30 d_t29 ... d_t0] [d_valid d_code4 d_code3 d_code2 d_code1
    + d_code0] katlix_logic
    alogic_out [d_valid d_code4 d_code3 d_code2 d_code1 d_code0] [valid code4 code3 code2
    + code1 code0] logic_out

Set every bridge and ``d_cosim`` delay, because each defaults to 1 ns.

The check deck ``benches/cosim_check.sp`` drives the logic from plain sources. It runs from
the project root after ``make cosim``::

    ngspice -b benches/cosim_check.sp

It prints the code of each clock period from 210 ns as ``code_N`` and the times of the reset,
``pd`` and ``valid`` edges. ``tests/test_cosim.py`` builds the library, runs the deck and
checks the codes, the rise of ``valid`` after the count and its fall with ``pd``.

Ramp script
-----------

``scripts/ramp.py`` reads a ramp record and prints the code-transition thresholds, the DNL
and the missing codes::

    python3 scripts/ramp.py RECORD --lsb 0.03125 --samples 256 --thresholds thresholds.txt

A record holds one sample a line, the input in volts and the code (an integer from 0 to 31).
Lines that begin with ``#`` are comments. The record may be a rising or a falling ramp.

The samples are put in order of input. Transition k lies midway between the two samples
that bound the samples of codes below k, which for a monotonic record is the midpoint of the
two samples around the transition. The DNL of code k (1 to 30) is the distance between
transitions k and k+1 in LSB, minus 1. A code that never occurs is missing, and its DNL is
-1. A transition outside the ramp is printed as ``nan``, and so is ``dnl_max_lsb`` when the
width of a present code is unknown for that reason.

The script prints its progress and a table of every code with its number of samples, its
lower threshold and its DNL. It ends with two figures.

=============== ==================================================
Figure          Meaning
=============== ==================================================
dnl_max_lsb     largest DNL magnitude of codes 1 to 30
missing_codes   number of codes from 0 to 31 that never occur
=============== ==================================================

The script exits with a message and a non-zero status when the record is missing, when a
line is not two numbers or has a code outside 0 to 31, and when the record holds fewer
samples than ``--samples``. The ``--thresholds`` file holds one line per transition, its
number and its threshold in volts. The functions ``read_record()``, ``thresholds()``,
``dnl()`` and ``missing_codes()`` can be imported for the model comparison.

Reset test
----------

The reset test simulates ``rtl/katlix_control.sv`` in Icarus and checks that no output is
unknown (X or Z) once the clear has acted. The testbench ``benches/logic/reset_tb.sv`` holds
two instances. The first is cleared by ``rst_n``, and the second by ``pd`` alone with its
``rst_n`` tied high. Both start with every flip-flop unknown and the clock stopped, and the
first clear arrives at 5 ns, because the flip-flops are cleared only on an edge of the
internal clear.

The phases below run in order. While the clock runs, its period is 20 ns and the
thermometer takes a new level on every falling edge.

================================================================ ============================
Phase                                                            Clock
================================================================ ============================
clear asserted at 5 ns, held for 40 ns and released              stopped
12 periods after the release                                     running
``rst_n`` low for about four periods, away from the clock edges  running
``pd`` pulses of 2 ns and 30 ns                                   running
``pd`` high for 100 ns, released, then the clock restarts        stops as ``pd`` rises
``rst_n`` low for 40 ns, released, then the clock restarts       stopped
================================================================ ============================

The outputs are checked 1 ns after each assertion of the clear (0.5 ns after the end of the
2 ns pulse), on every falling edge of a running clock, and four times over each stopped span.
Each check counts the unknown bits of ``code`` and ``valid`` of both instances. The figure
``unknown_outputs`` is the sum over all checks, and it must be 0.

Run the test from the project root::

    make reset-test
    signoff sim signoff/katlix.toml reset --corner tt --out RUN_FOLDER

``scripts/reset_test.py`` compiles the testbench and the RTL with ``iverilog -g2012``, runs
``vvp`` and passes the simulation log on. The testbench prints its number of checks and
then ``unknown_outputs = N``. The script exits with a message and a non-zero status when
``iverilog`` or ``vvp`` is missing, when a source file is missing, when the compilation or
the simulation fails, and when the log does not hold exactly one count or reports no checks.
Under signoff it works in ``$SIGNOFF_DIR``, otherwise in ``build/reset``.

``signoff sim signoff/katlix.toml reset --corner tt`` at commit 01d2102 gave
``unknown_outputs = 0`` over 170 checks (85 of each instance) in 1.0 s of CPU and 0.8 s of
wall time.

Place and route
---------------

``scripts/flow.py`` runs the OpenROAD flow scripts (``make -f $FLOW_HOME/Makefile``) on
``katlix_control`` for the sky130hd platform, with the design settings in
``flow/config.mk`` and the constraints in ``flow/constraint.sdc``. It then times the routed
block itself and prints three figures. Run it from the project root::

    make flow
    signoff sim signoff/katlix.toml flow --corner tt --out RUN_FOLDER

The flow works in ``build/flow``, or in ``$SIGNOFF_DIR`` under signoff, and clears the
results of an earlier run first. It uses as many cores as ``nproc`` gives, but at most two.
The flow's own ``make lvs`` fails as installed and is not run.

Settings
~~~~~~~~

============================== ================================ ==========================================
Setting                        Value                            Reason
============================== ================================ ==========================================
SYNTH_HDL_FRONTEND             slang                            reads the SystemVerilog as written
ADDER_MAP_FILE                 empty                            ABC maps the popcount, because a tree of
                                                                the platform's full adders misses setup
                                                                at the slow corner
CORNERS                        slow fast
SLOW_LIB_FILES                 sky130_fd_sc_hd__ss_n40C_1v60    nearest view to ss_cold (ss, 1.62 V,
                                                                -40 C)
FAST_LIB_FILES                 sky130_fd_sc_hd__ff_100C_1v95    nearest view to ff_hot (ff, 1.98 V,
                                                                105 C)
CORE_UTILIZATION               35 %
PLACE_DENSITY                  0.60
SKIP_CTS_REPAIR_TIMING         1                                timing is repaired in POST_CTS_TCL
POST_CTS_TCL                   ``flow/post_cts.tcl``            reads the SDC again against the built tree,
                                                                then repairs and legalises
SETUP_SLACK_MARGIN             0.1 ns
HOLD_SLACK_MARGIN              0.1 ns
PRE_DETAIL_PLACE_TCL and the   ``flow/padding.tcl``             one free site each side of conb_1, which
CTS, global route and                                           breaks npc.2 beside some cells
post-place repair hooks
OR_SEED                        1                                fixed seed of the detailed router
============================== ================================ ==========================================

The Liberty views lie in ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. The slow view is
at 1.60 V, below the 1.62 V of ss_cold. The fast view is at 1.95 V and 100 C, slightly slower
than ff_hot, and the kit has no ff view above 1.95 V. The hold slack with the
sky130_fd_sc_hd__ff_n40C_1v95 view in its place is given under Figures.

Constraints
~~~~~~~~~~~

The clock ``clk`` has a period of 20 ns (50 MHz). A derate of 0.95 early and 1.05 late applies
to every cell and net. Inputs are driven by sky130_fd_sc_hd__buf_2, and each output drives
10 fF. Port budgets count from the mean clock arrival at the registers (``at_mean_arrival``
of ``/opt/signoff/sdc.tcl``), so the SDC is read again once the clock tree is built.

============ ============ ============ ===================================================
Port         Minimum      Maximum      Reason
============ ============ ============ ===================================================
therm        1.0 ns       8.0 ns       input delay: the comparator latches open 2.1 ns
                                       (ff_hot) and close 4.7 ns (ss_cold) after az falls, at
                                       the rise of clk (Clock generator timing, Results)
code, valid  0.0 ns       10.0 ns      output delay: a register outside on the same clock
                                       keeps half the period for wiring and setup
rst_n, pd                 5.0 ns       maximum delay to the clear pins, no hold or removal
                                       check: both are asynchronous, and the release is
                                       synchronised inside
============ ============ ============ ===================================================

Figures
~~~~~~~

After the flow, ``flow/final_sta.tcl`` loads the routed block (``6_final.odb``), the
parasitics that OpenRCX extracted (``6_final.spef``), both Liberty corners and the SDC, with
the clock propagated. It reports the worst path and the worst setup and hold slack of each
corner. The script takes the smaller slack of the two corners for each figure. The route
violations are those left by the last pass of the detailed router (DRT-0199 in the route log).

================== ======================================================
Figure             Meaning
================== ======================================================
route_violations   violations after detailed routing
setup_slack_ns     worst setup slack of both corners, derated
hold_slack_ns      worst hold slack of both corners, derated
================== ======================================================

The script exits with a message and a non-zero status when a tool is missing, the flow fails,
a result or log is missing, and when a slack is missing, repeated, unreadable or unbounded.

``signoff sim signoff/katlix.toml flow --corner tt`` at commit 01d2102 gave these figures.
It took 94 s of CPU and 74 s of wall time on two cores.

================== ============== ============== ============
Figure             slow           fast           Reported
================== ============== ============== ============
setup slack        2.3986 ns      4.7991 ns      2.3986 ns
hold slack         0.6855 ns      0.2166 ns      0.2166 ns
route violations                                 0
================== ============== ============== ============

The worst setup path runs from therm[5] to code[3] at the slow corner. The worst
hold path is the synchroniser (release_sync[0] to release_sync[1]) at the fast corner. At the
fast corner the bound on the clear tree is the tightest setup check. The router left no
antenna violation. The block is 80.07 um square with 10 flip-flops, and its cells cover 46%
of the core.

The same routed block, timed by hand with ``flow/final_sta.tcl`` and
sky130_fd_sc_hd__ff_n40C_1v95 as the fast view, gave a hold slack of 0.2025 ns, and with
sky130_fd_sc_hd__ff_n40C_1v76 0.2401 ns. The supply step from 1.95 V to the 1.98 V of ff_hot
is therefore worth a few picoseconds of hold slack.

The picture below shows the routed block (diffusion, poly, local interconnect, metals and
vias). ``make flow-png`` renders it with KLayout from the final GDS of ``make flow`` in
``build/flow``, here from the run of commit a8f3c08, whose figures equal those above.

.. image:: katlix_control_layout.png

Checks
------

Run the checks of this page from the project root::

    make rtl-lint
    python3 -m pytest -v tests/test_ramp.py tests/test_cosim.py tests/test_reset.py tests/test_flow.py

``make rtl-lint`` runs Verilator's lint with every warning, compiles the logic in Icarus
and synthesises it in Yosys. The ramp tests read synthetic records in ``tests/cases/``,
which ``python3 tests/cases/make_cases.py`` writes, and one test checks that the committed
records equal the generator's output. The reset tests apply two faults to a copy of the
RTL (``valid`` left out of the clear, and a code register that is cleared only on a clock
edge) and expect a count above 0, and they expect a failure for a missing file, a missing
simulator, a compile error and a garbled log. The flow tests parse known reports, pick the
worst corner in either order, and expect a failure for a garbled report and for a run folder
without results.

Testbench around the model
--------------------------

The logic testbench ``benches/logic_bench.sv`` runs the real-number model ``katlix_model``,
which contains ``katlix_control``, in Icarus without noise. CLK runs at 50 MHz and falls at
15 ns and every 20 ns after. REFLO is 0.3 V, REFHI is 1.3 V and VDD is 1.8 V. The bench
changes VIN on the rise of CLK, so each fall of CLK samples a steady level. At the end of
each strobe the bench compares VIN with the model's thresholds (``dut.threshold``), applies
the majority rule of the encoder to the result, and expects that code on the next fall of
CLK, where the code register takes it. It compares CODE with the expected code whenever
VALID is high, and every check that fails adds one to the count.

After each release of PD or RST_N, VALID must stay low and then rise exactly on the edge
that the bench computes. The model holds the logic clock for ``clock_hold_ns`` after PD
falls and releases it on the next fall of CLK, which is the first edge of the logic clock. Only edges after the release of the clear count, and VALID must
rise on the fourth (``WAKE_CYCLES + 2``).

================================= ====================================================
Check                             Stimulus and rule
================================= ===========================================================
ramps                             Rising and falling, from 2 LSB below REFLO to 2 LSB above
                                  REFHI in steps of 1/16 LSB (576 samples each). Every code
                                  from 0 to 31 must occur.
sines                             0.52 V about 0.8 V (53 cycles in 512 samples, clipped at
                                  both ends) and 3 LSB (7 cycles in 128 samples).
single bubbles                    Each of the 31 bits flipped in turn at the centre of each
                                  code (992 conversions), by forcing ``dut.therm`` from the
                                  end of the strobe to the register edge. A bubble on one of
                                  the two bits on either side of the transition moves the
                                  code by one step. Every other bubble must be removed.
power-down pulses                 3 ns and 7 ns, in the high and in the low half of CLK.
                                  VALID must fall and CODE must read 0 within 0.1 ns of PD.
power-down during the count       A second 3 ns pulse after two or three of the four edges
                                  of the count must restart it.
release order                     PD released before RST_N (with RST_N released before and
                                  after the end of the clock hold), and RST_N released before
                                  PD.
reset pulses                      3 ns pulses of RST_N with the clock running, in both
                                  halves of CLK.
unknown outputs                   CODE and VALID must be 0 or 1 at each of their changes and
                                  at each fall of CLK after the first clear.
================================= ===========================================================

Run the bench from the project root with::

    python3 scripts/logic_bench.py --parameters model/katlix_tt.params

The parameter file defaults to ``model/katlix_tt.params``. The script compiles the bench,
the model and the logic with ``iverilog -g2012`` in ``build/logic_bench`` (or in
``$SIGNOFF_DIR``), runs ``vvp -n``, and passes on each progress line and each failed check
as it comes. The last line of the bench is the figure ``failures = N``. The script exits
with a non-zero status when iverilog or vvp is missing, when a source or the parameter file
is missing, when the compile fails, when the simulation stops early, and when the figure is
missing. Note that Icarus passes a typed string parameter on to the model only as a
literal, so the file name reaches the bench as the define ``LOGIC_BENCH_PARAMETERS``.

Sign-off runs the script as the bench ``logic``, which the row ``logic_bench`` holds to 0::

    signoff sim signoff/katlix.toml logic --corner tt

With ``model/katlix_tt.params`` this command gave ``failures = 0`` with 3973 codes compared
at the commit that generated that file, in 3.1 s of CPU time (user and system, from
``/usr/bin/time`` around the script). The tests run the bench with an ideal parameter file
(offset 1 mV, held error -2 mV, VDDC step 4 mV, clock hold 130 ns), in which the wake-up
times below are counted by hand and checked.

======================================================= ============================
Case                                                    VALID after the last release
======================================================= ============================
start-up, PD released first, RST_N after the clock hold 69 ns
3 ns power-down pulse while CLK is high                 206 ns
3 ns power-down pulse while CLK is low                  196 ns
7 ns power-down pulse while CLK is high                 202 ns
7 ns power-down pulse while CLK is low                  192 ns
power-down pulse during the wake-up count               206 ns
PD released first, RST_N released during the clock hold 129 ns
PD released first, RST_N released after the clock hold  69 ns
RST_N released first, then PD                           209 ns
reset pulse while CLK is high                           66 ns
reset pulse while CLK is low                            76 ns
======================================================= ============================

The planted fault ``majority_neighbour`` (``tests/faults/majority_neighbour.patch``) makes
the third term of the filter read the centre bit in place of the upper neighbour, so a
lone zero is no longer filled. On a copy of commit 5b19e27 with that ideal parameter file,
the command above gave ``failures = 990``, all of them in the single bubbles (495 codes
against the majority rule, 435 zero bubbles away from the transition that were not filled
and 60 bubbles next to it whose code was one step off the rule). The ramps and sines
passed.

The tests run the script on copies of the sources with an ideal parameter file. They check
that the clean logic gives 0, that the wake-up times equal the table, that the fault patch
gives a non-zero count, and that a missing simulator, source or parameter file, a compile
error, a stop on ``$fatal`` and a missing figure each make the script fail::

    python3 -m pytest -v tests/test_logic_bench.py
