# Whole-converter ramp with mismatch

.PHONY: mismatch-ramp

MISMATCH_RUN := build/mismatch_ramp
MISMATCH_SEEDS := 3

# The locked ramp rows have no samples, so the ramp runs under a configuration of its own with one
# sampled row for each figure. The three seeds run side by side, each with its four chunks two at a
# time, so six ngspice runs share the machine.
define MISMATCH_CONFIG
include = "signoff/katlix.spice.toml"
kind = "models"
kit = "sky130"

[models]
no_liberty = "the converter is an analog macro judged by its benches"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vrefhi = 1.3, vreflo = 0.3}

[library]
cells = ["katlix_comparator", "katlix_ladder4", "katlix_sampler", "katlix_clockgen", "katlix_powerdown", "katlix_slice"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "katlix_slice"
layout = "build/layout/katlix_slice.gds"

[[bench]]
name = "ramp"
command = "python3 scripts/ramp_bench.py --chunks 4 --workers 2"
cell = ["katlix_comparator", "katlix_ladder4", "katlix_sampler", "katlix_clockgen", "katlix_powerdown", "katlix_slice"]
minutes = 100

[[spec]]
name = "dnl_mismatch"
figure = "ramp.dnl_max_lsb"
max = 0.5
unit = "LSB"
about = "Largest DNL magnitude, 256-sample ramp, with mismatch"
samples = $(MISMATCH_SEEDS)

[[spec]]
name = "missing_codes_mismatch"
figure = "ramp.missing_codes"
max = 0
unit = "codes"
about = "Missing codes, 256-sample ramp, with mismatch"
samples = $(MISMATCH_SEEDS)
endef
export MISMATCH_CONFIG

# DNL and missing codes at tt for mismatch seeds 1 to 3, recorded in doc/mismatch_ramp.rst
mismatch-ramp: netlists cosim layout
	@mkdir -p $(MISMATCH_RUN)
	@echo "$$MISMATCH_CONFIG" > $(MISMATCH_RUN)/katlix_mismatch.toml
	signoff validate $(MISMATCH_RUN)/katlix_mismatch.toml
	@status=0; signoff sim $(MISMATCH_RUN)/katlix_mismatch.toml ramp --corner tt -j 3 --out $(MISMATCH_RUN)/sim || status=$$?; \
	  for log in $(MISMATCH_RUN)/sim/spec/ramp/tt_sample_*/command.log; do \
	    echo "$$log: $$(grep -hE '^(dnl_max_lsb|missing_codes|code_distance|backward_steps) =' $$log | xargs)"; done; \
	  exit $$status
