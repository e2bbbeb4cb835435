Katlix power-down current

.include $ROOT/spice/katlix_core.spice
.include $ROOT/benches/include/pins.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/katlix_control_cells.spice
.param vdd=1.8 vrefhi=1.3 vreflo=0.3
.param lsb={(vrefhi-vreflo)/32}

* Powered down throughout, with the clock running
Vpd pd_pin 0 {vdd}
Rpd pd_pin pd 50
Vin vin_pin 0 {vreflo+21.5*lsb}
Rin vin_pin vin 100

Xcore vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss katlix_core

* Control logic in kit cells on the core's supply, clocked by lclk
Vrst rst_n 0 {vdd}
Xlogic lclk rst_n pd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24
+ q25 q26 q27 q28 q29 q30 q31 code0 code1 code2 code3 code4 valid vdd vss katlix_control_cells

* Cap the step at 1 ns, which moved the current by under 0.001 uA from 0.1 ns at tt and ff_hot
.tran 0.1n 300n 0 1n

.control
save i(vsupply) i(vrefhi) i(vreflo)
run

* Currents from the supply and both reference pins, over ten clock periods
meas tran supply_current avg i(vsupply) from=100n to=300n
meas tran refhi_current avg i(vrefhi) from=100n to=300n
meas tran reflo_current avg i(vreflo) from=100n to=300n
let current_ua = 1e6 * (abs(supply_current) + abs(refhi_current) + abs(reflo_current))
print current_ua
.endc

.end
