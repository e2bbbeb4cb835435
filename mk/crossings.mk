# Crossings of the operating range and the noise estimate

.PHONY: crossings noise

CROSSING_NETLISTS := $(foreach cell,katlix_comparator katlix_ladder4 katlix_sampler katlix_clockgen katlix_powerdown,\
  build/xschem/$(cell).spice)

# Each block's shortest bench at every crossing, written to doc/crossings.rst
crossings: $(CROSSING_NETLISTS)
	$(PYTHON) scripts/crossings.py

# Comparator input noise at tt, ss_cold and ff_hot, written to doc/noise.rst
noise: $(CROSSING_NETLISTS)
	$(PYTHON) scripts/noise.py
