Katlix power at 50 MS/s

.include $ROOT/spice/katlix_core.spice
.include $ROOT/benches/include/pins.spice
.param vdd=1.8 vrefhi=1.3 vreflo=0.3

Vpd pd_pin 0 0
Rpd pd_pin pd 50

* A 4.9 MHz sine at -1 dBFS
Vin vin_pin 0 SIN({(vrefhi+vreflo)/2} {0.8913*(vrefhi-vreflo)/2} 4.9meg 0 0 0)
Rin vin_pin vin 100

Xcore vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss katlix_core
Clogic lclk 0 20f

* Cap the step at 1 ns, which gave the same power as 0.1 ns at tt in two thirds of the CPU time
.tran 0.1n 250n 0 1n

.control
save v(vdd_pin) v(refhi_pin) v(reflo_pin) i(vsupply) i(vrefhi) i(vreflo)
run

* Power from the supply and references over one period of the sine
let delivered = -v(vdd_pin) * i(vsupply) - v(refhi_pin) * i(vrefhi) - v(reflo_pin) * i(vreflo)
meas tran pin_power avg delivered from=45n to=249.08n
* The logic is not in this bench yet, so its budget of 0.3 mW is added
let analog_mw = 1000 * pin_power
let power_mw = analog_mw + 0.3
print analog_mw power_mw
.endc

.end
