# Katlix control flow settings

KATLIX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = katlix_control
export DESIGN_NICKNAME = katlix_control
export PLATFORM = sky130hd
export VERILOG_FILES = $(KATLIX_ROOT)/rtl/katlix_control.sv
export SYNTH_HDL_FRONTEND = slang

# The popcount is left to ABC, because a tree of fa_1 cells misses setup at the slow corner.
export ADDER_MAP_FILE :=

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path is passed again under a name of its own.
export SDC_FILE = $(KATLIX_ROOT)/flow/constraint.sdc
export KATLIX_SDC = $(SDC_FILE)

# Timing corners nearest ss_cold and ff_hot
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Timing repair after the clock tree, with the port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KATLIX_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export PRE_DETAIL_PLACE_TCL = $(KATLIX_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(KATLIX_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(KATLIX_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(KATLIX_ROOT)/flow/padding.tcl

# Fixed seed for the detailed router
export OR_SEED = 1
