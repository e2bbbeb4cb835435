# Clock generator

.PHONY: clockgen-timing

# Timing at tt, ss_cold and ff_hot, written to doc/clockgen_timing.rst
clockgen-timing: build/xschem/katlix_clockgen.spice
	$(PYTHON) scripts/clockgen_timing.py
