# Katlix flash converter

SHELL := /bin/bash
PYTHON ?= python3
CELLS := katlix_comparator katlix_ladder4 katlix_sampler katlix_clockgen katlix_powerdown katlix_slice
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists schematics test function signoff-runs
all: function

# Draw the schematics again after a change to a cell description
schematics:
	$(PYTHON) cells/draw.py $(CELLS:%=cells/%.cell)

cells/%.sch cells/%.sym &: cells/%.cell cells/draw.py
	$(PYTHON) cells/draw.py $<

# Netlist every leaf schematic
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem; rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1; set undo_type memory' \
	  --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o build/xschem $< > build/xschem/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no netlist for $*; see build/xschem/$*.log"; rm -f $@; exit 1; }

# The converter's netlists: the drawn slice from its extraction, the other cells from their schematics
CORE_NETLISTS := $(filter-out build/xschem/katlix_slice.spice,$(NETLISTS)) build/extracted/katlix_slice.spice

build/extracted/katlix_slice.spice: build/layout/katlix_slice.gds $(NETLISTS)
	signoff extract signoff/katlix_slice.toml katlix_slice
	@grep -q '^\.subckt katlix_slice ' $@ || { echo "signoff extract wrote no netlist for katlix_slice"; exit 1; }

include $(wildcard mk/*.mk)

# Main job: the converter at the typical corner, printing its codes
function: netlists cosim
	signoff sim signoff/katlix.toml function --corner tt
	@sed -n '/^level  vin_mV/,/^code_errors/p' build/signoff/katlix.sim.function/spec/function/tt/run.log

# Everything CI runs; the limits and the ngspice options are parts that the configurations include
CONFIGS := $(filter-out %.limits.toml %.spice.toml,$(wildcard signoff/*.toml))

test: netlists cosim layout logic-cells
	python3 -m pytest -v tests
	$(MAKE) --no-print-directory signoff-runs

# Run every configuration side by side, print each one's report, and fail when there is none. The
# converter takes every core and the two small configurations one each, so that about as many ngspice runs
# as cores share the machine: runs beyond the cores cost more CPU each (design notes, CI past its two hours)
WIDE_CONFIG := katlix
signoff-runs:
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/"; exit 1; }
	@mkdir -p build/ci; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cores=1; [ $$name != $(WIDE_CONFIG) ] || cores=$$(nproc); \
	  echo "signoff run -j $$cores $$config (log build/ci/$$name.log)"; \
	  signoff run -j $$cores $$config > build/ci/$$name.log 2>&1 & pids="$$pids $$!:$$name"; done; \
	failed=0; for entry in $$pids; do \
	  wait $${entry%%:*} || failed=1; echo "== signoff run signoff/$${entry#*:}.toml"; cat build/ci/$${entry#*:}.log; done; \
	exit $$failed
