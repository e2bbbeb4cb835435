# Sampler and power-down blocks

.PHONY: sampler-block powerdown-block switch-resistance switch-settling pd-pulse cell-figures

BLOCK_CORNERS := tt ss_cold ff_hot
# Fast transistors at -40 C, for the pre-charge current limit
FF_COLD := custom --process ff --vdd 1.98 --temp -40 --passives low

# Run one block bench in build/blocks/BENCH/CORNER and stop on any failed measure
# A gmin stepping that fails before source stepping converges is no failure, since the operating
# point is still a true one.
# $(1) bench, $(2) run folder name, $(3) corner.py arguments
define block_run
	@mkdir -p build/blocks/$(1)/$(2)
	@echo "$(1): $(2)"
	@$(PYTHON) scripts/corner.py $(3) --init build/blocks/$(1)/$(2) > build/blocks/$(1)/$(2)/corner.spice
	@cd build/blocks/$(1)/$(2) && SPICE_USERINIT_DIR=$$PWD ngspice -b $(CURDIR)/benches/$(1).sp > log.txt 2>&1; \
	  grep -E "^(sampler|powerdown):" log.txt; \
	  if grep -viE "gmin stepping failed" log.txt | grep -qiE "transient op|failed|error|timestep too small" || \
	    grep -q ": FAIL" log.txt; then \
	    echo "$(1): $(2) failed, see build/blocks/$(1)/$(2)/log.txt"; exit 1; fi

endef

# Run a converter deck in build/blocks/BENCH/CORNER with the corner header and the converter's netlists, and
# stop when the deck names no figure or reports a failure. The included bench files are copied with
# the project's path written in, because d_cosim does not expand $ROOT.
# $(1) bench, $(2) run folder name, $(3) corner.py arguments, $(4) figure that the deck must print
define core_run
	@mkdir -p build/blocks/$(1)/$(2)
	@echo "$(1): $(2)"
	@$(PYTHON) scripts/corner.py $(3) --init build/blocks/$(1)/$(2) > build/blocks/$(1)/$(2)/corner.spice
	@mkdir -p build/blocks/$(1)/$(2)/include
	@for file in benches/include/*.spice; do \
	  sed 's#\$$ROOT#$(CURDIR)#g' $$file > build/blocks/$(1)/$(2)/include/$$(basename $$file); done
	@{ sed -n 1p benches/$(1).sp; echo ".include corner.spice"; \
	  $(foreach netlist,$(CORE_NETLISTS),echo ".include $(CURDIR)/$(netlist)";) \
	  sed -e 1d -e 's#\$$ROOT/benches/include/#include/#g' -e 's#\$$ROOT#$(CURDIR)#g' benches/$(1).sp; \
	} > build/blocks/$(1)/$(2)/run.sp
	@cd build/blocks/$(1)/$(2) && SPICE_USERINIT_DIR=$$PWD /usr/bin/time -f "$(1): $(2) took %U s of CPU" ngspice -b run.sp > log.txt 2>&1; \
	  grep -E "^[a-z_]+: |^$(4) " log.txt; \
	  if grep -qiE "transient op|^ *error|timestep too small" log.txt || grep -q ": FAIL" log.txt || ! grep -q "^$(4) " log.txt; then \
	    echo "$(1): $(2) failed, see build/blocks/$(1)/$(2)/log.txt"; exit 1; fi

endef

# Held bus at ten levels with the clock generator and the comparator bank
sampler-block: $(CORE_NETLISTS)
	$(foreach corner,$(BLOCK_CORNERS),$(call core_run,sampler_block,$(corner),$(corner),held_error_mv))

powerdown-block: build/xschem/katlix_powerdown.spice
	$(foreach corner,$(BLOCK_CORNERS),$(call block_run,powerdown_block,$(corner),$(corner)))
	$(call block_run,powerdown_block,ff_cold,$(FF_COLD))

# On-resistance of every switch at ss_cold, written to doc/switch_resistance.rst
SWITCH_NETLISTS := $(foreach cell,katlix_sampler katlix_powerdown katlix_comparator,\
  $(if $(wildcard cells/$(cell).sch),build/xschem/$(cell).spice))
switch-resistance: $(SWITCH_NETLISTS) switch-settling
	$(PYTHON) scripts/switch_resistance.py --check
	$(PYTHON) scripts/switch_resistance.py

# Bottom plates against their taps and the bus at ss_cold, after full-scale alternation
switch-settling: $(CORE_NETLISTS)
	$(call core_run,switch_settling,ss_cold,ss_cold,settling_error_mv)

# Short power-down pulses in the running converter, also at the corner of the largest pre-charge current
PULSE_CORNERS ?= $(BLOCK_CORNERS) ff_cold
pd-pulse: $(CORE_NETLISTS) cosim
	$(foreach corner,$(PULSE_CORNERS),$(call core_run,pd_pulse,$(corner),$(if $(filter ff_cold,$(corner)),$(FF_COLD),$(corner)),inrush_ma))

# Device figures that the cell comments quote, at the three corners
cell-figures:
	@for corner in $(BLOCK_CORNERS); do \
	  mkdir -p build/blocks/cell_figures/$$corner; \
	  $(PYTHON) scripts/corner.py $$corner --init build/blocks/cell_figures/$$corner > build/blocks/cell_figures/$$corner/corner.spice; \
	  (cd build/blocks/cell_figures/$$corner && SPICE_USERINIT_DIR=$$PWD ngspice -b $(CURDIR)/benches/cell_figures.sp > log.txt 2>&1); \
	  echo "cell-figures: $$corner"; grep -E "^[a-z_]+ += " build/blocks/cell_figures/$$corner/log.txt; \
	  if grep -qiE "^ *error|failed|transient op" build/blocks/cell_figures/$$corner/log.txt || \
	    ! grep -q "^trip_supply_sensitivity" build/blocks/cell_figures/$$corner/log.txt; then \
	    echo "cell-figures: $$corner failed, see build/blocks/cell_figures/$$corner/log.txt"; exit 1; fi; \
	done
