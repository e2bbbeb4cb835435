# Clock generator

.PHONY: clockgen-timing

# Timing at tt, ss_cold and ff_hot, with the sampler on trk and trkb, written to doc/clockgen_timing.rst
clockgen-timing: build/xschem/katlix_clockgen.spice build/xschem/katlix_sampler.spice
	$(PYTHON) scripts/clockgen_timing.py
