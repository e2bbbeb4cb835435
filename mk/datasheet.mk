# Datasheet from a finished sign-off run

.PHONY: datasheet

DATASHEET_RUN := build/signoff/katlix

# Write doc/datasheet.rst and its pictures; RUN_LABEL names the run, e.g. "CI run of commit abc1234"
datasheet:
	@test -n "$(RUN_LABEL)" || { echo "give the run's name: make datasheet RUN_LABEL='CI run of commit abc1234'"; exit 1; }
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUN) --run-label "$(RUN_LABEL)" --out doc/datasheet.rst
