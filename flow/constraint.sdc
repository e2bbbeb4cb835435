# Katlix control constraints

source /opt/signoff/sdc.tcl

# Logic clock at 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator latches open 2.1 ns (ff_hot) and close 4.7 ns (ss_cold) after az falls, which happens at the
# rise of clk (Clock generator timing, Results), so 1 ns and 8 ns bound therm with margin.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -min 1.0 [get_ports therm*]
set_input_delay {*}$outside -max 8.0 [get_ports therm*]

# A register outside, on the same clock, takes code and valid with half the period for its wiring and setup.
set_output_delay {*}$outside -min 0.0 [get_ports {code* valid}]
set_output_delay {*}$outside -max 10.0 [get_ports {code* valid}]

# rst_n and pd are asynchronous and their release is synchronised inside, so the clear tree is only bounded
# to a quarter period and has no hold or removal check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]
