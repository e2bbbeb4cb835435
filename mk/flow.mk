# Control logic: reset test and flow

.PHONY: reset-test flow flow-png
FLOW_GDS := build/flow/results/sky130hd/katlix_control/base/6_final.gds

# Outputs known after reset and power-down, in Icarus
reset-test:
	$(PYTHON) scripts/reset_test.py

# Place and route the logic, then time it at the slow and fast corners
flow:
	$(PYTHON) scripts/flow.py

$(FLOW_GDS): rtl/katlix_control.sv $(wildcard flow/*)
	$(PYTHON) scripts/flow.py

# Picture of the routed block for the user guide
flow-png: $(FLOW_GDS)
	$(or $(PYTHON_EXE),python3) scripts/flow_png.py $< doc/katlix_control_layout.png
