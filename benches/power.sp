Katlix power at 50 MS/s

.include $ROOT/spice/katlix_core.spice
.include $ROOT/benches/include/pins.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/katlix_control_cells.spice
.param vdd=1.8 vrefhi=1.3 vreflo=0.3

Vpd pd_pin 0 0
Rpd pd_pin pd 50

* A 4.9 MHz sine at -1 dBFS
Vin vin_pin 0 SIN({(vrefhi+vreflo)/2} {0.8913*(vrefhi-vreflo)/2} 4.9meg 0 0 0)
Rin vin_pin vin 100

Xcore vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss katlix_core

* Control logic in kit cells on the core's supply, clocked by lclk
Vrst rst_n 0 {vdd}
Xlogic lclk rst_n pd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24
+ q25 q26 q27 q28 q29 q30 q31 code0 code1 code2 code3 code4 valid vdd vss katlix_control_cells

* Cap the step at 1 ns, which gave the same power as 0.1 ns at tt in two thirds of the CPU time
.tran 0.1n 250n 0 1n

.control
save v(vdd_pin) v(refhi_pin) v(reflo_pin) i(vsupply) i(vrefhi) i(vreflo)
save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
run

* Power from the supply and references over one period of the sine
let delivered = -v(vdd_pin) * i(vsupply) - v(refhi_pin) * i(vrefhi) - v(reflo_pin) * i(vreflo)
meas tran pin_power avg delivered from=45n to=249.08n
let power_mw = 1000 * pin_power
print power_mw

* Check that the logic converts: valid rises, and the code follows the sine a period at a time
meas tran valid_rise when v(valid)=0.9 rise=1
let valid_ns = 1e9 * valid_rise
print valid_ns
foreach sample 55n 75n 95n 115n 135n 155n 175n 195n 215n 235n
  meas tran bit0 find v(code0) at=$sample
  meas tran bit1 find v(code1) at=$sample
  meas tran bit2 find v(code2) at=$sample
  meas tran bit3 find v(code3) at=$sample
  meas tran bit4 find v(code4) at=$sample
  let code = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9) + 8 * (bit3 gt 0.9) + 16 * (bit4 gt 0.9)
  echo logic code at $sample: $&code
end
.endc

.end
