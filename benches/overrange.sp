Katlix overrange and recovery

.include $ROOT/spice/katlix_core.spice
.param lsb={(vrefhi-vreflo)/32}

.include $ROOT/benches/include/pins.spice
.include $ROOT/benches/include/control.spice

* Power-down and reset
Vpd pd_pin 0 0
Rpd pd_pin pd 50
Vrst rst_n 0 PWL(0 0 2n 0 2.2n {vdd})

* Input: a code centre, then three conversions at 0 V or at VDD before each return to a code centre
Vin vin_pin 0 PWL(
+ 0 {vreflo+16.5*lsb} 179n {vreflo+16.5*lsb} 180n 0
+ 239n 0 240n {vreflo+30.5*lsb} 279n {vreflo+30.5*lsb} 280n {vdd}
+ 339n {vdd} 340n {vreflo+1.5*lsb} 379n {vreflo+1.5*lsb} 380n 0
+ 439n 0 440n {vreflo+16.5*lsb} 479n {vreflo+16.5*lsb} 480n {vdd}
+ 539n {vdd} 540n {vreflo+15.5*lsb})
Rin vin_pin vin 100

Xcore vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss katlix_core

Xlogic lclk rst_n pd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 code0 code1 code2 code3 code4 valid katlix_logic

.tran 0.1n 610n 0 1n

.control
save v(vdd_pin) v(code0) v(code1) v(code2) v(code3) v(code4) v(valid) v(vin)
run

* Read each code 28 ns after its sampling instant
* Conversion k samples the input of the 20 ns window that ends at 179 + 20 k ns. The first
* conversion after each return is checked, and so is every conversion at 0 V or at VDD.
meas tran supply find v(vdd_pin) at=1n
let half = supply / 2
let code = 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
compose expected values 16 0 0 0 30 30 31 31 31 1 1 0 0 0 16 16 31 31 31 15 15
compose checked values 0 1 1 1 1 0 1 1 1 1 0 1 1 1 1 0 1 1 1 1 0
let errors = 0
let overrange_errors = 0
let conversion = 0
echo "conversion  vin_mV  expected  code  valid  checked"
repeat 21
  let when = 205n + 20n * conversion
  let got = -1e3
  let flag = -1e3
  let input = -1e3
  meas tran got find code at=$&when
  meas tran flag find v(valid) at=$&when
  let sampled = when - 27n
  meas tran input find v(vin) at=$&sampled
  if (got lt -1) | (flag lt -1) | (input lt -1)
    echo "overrange: conversion $&conversion was not read"
    let got = -100
  end
  let wanted = expected[conversion]
  let miss = ((got ne wanted) + (flag lt half)) gt 0
  let counted = checked[conversion]
  let overrange = (wanted eq 0) | (wanted eq 31)
  let errors = errors + miss * counted * (1 - overrange)
  let overrange_errors = overrange_errors + miss * counted * overrange
  let millivolts = 1000 * input
  echo "$&conversion  $&millivolts  $&wanted  $&got  $&flag  $&counted"
  let conversion = conversion + 1
end
let code_errors = errors
print code_errors
print overrange_errors
.endc

.end
