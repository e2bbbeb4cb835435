Conversion control logic
========================

The control logic ``katlix_control`` (``rtl/katlix_control.sv``) turns the 31 latched
comparator decisions into a 5-bit code, registers it, and holds ``valid`` low after reset
and power-down until the comparators have auto-zeroed. It is plain synthesisable
SystemVerilog with one clock and one asynchronous clear, and it contains eleven flip-flops.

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

Checks
------

Run the checks of this page from the project root::

    make rtl-lint
    python3 -m pytest -v tests/test_ramp.py tests/test_cosim.py

``make rtl-lint`` runs Verilator's lint with every warning, compiles the logic in Icarus
and synthesises it in Yosys. The ramp tests read synthetic records in ``tests/cases/``,
which ``python3 tests/cases/make_cases.py`` writes, and one test checks that the committed
records equal the generator's output.
