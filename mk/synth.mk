# Control logic in kit cells

.PHONY: logic-cells

CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_CELLS := build/logic/katlix_control_cells.spice
# The lpflow cells take a second supply and the probe cells are for test points, so neither is mapped
CELL_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

# Map to kit cells with the typical Liberty and tie constants to a conb cell
LOGIC_SYNTH := read_liberty -lib $(CELL_LIBERTY); read_slang rtl/katlix_control.sv; \
  synth -top katlix_control -flatten; dfflibmap $(CELL_DONT_USE) -liberty $(CELL_LIBERTY); \
  abc $(CELL_DONT_USE) -liberty $(CELL_LIBERTY); \
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; opt_clean -purge; \
  check -assert; tee -o build/logic/stat.txt stat -liberty $(CELL_LIBERTY); write_json build/logic/katlix_control.json

# Synthesise the control logic for the power and power-down benches
logic-cells: $(LOGIC_CELLS)

$(LOGIC_CELLS): rtl/katlix_control.sv scripts/logic_spice.py
	@mkdir -p build/logic; rm -f $@ build/logic/katlix_control.json
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -p '$(LOGIC_SYNTH)'
	@grep -E "Chip area|sky130_fd_sc_hd__|cells$$" build/logic/stat.txt
	$(PYTHON) scripts/logic_spice.py build/logic/katlix_control.json $(CELL_SPICE) --top katlix_control \
	  --subckt katlix_control_cells --out $@
	@grep -q '^\.subckt katlix_control_cells ' $@ && grep -q '^X[0-9]* .* sky130_fd_sc_hd__dfrtp_1$$' $@ || \
	  { echo "$@ holds no katlix_control_cells with flip-flops"; rm -f $@; exit 1; }
