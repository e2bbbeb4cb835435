Katlix function at code centres

.include $ROOT/spice/katlix_core.spice
.param vdd=1.8 vrefhi=1.3 vreflo=0.3
.param lsb={(vrefhi-vreflo)/32}

.include $ROOT/benches/include/pins.spice
.include $ROOT/benches/include/control.spice

* Power-down and reset
Vpd pd_pin 0 0
Rpd pd_pin pd 50
Vrst rst_n 0 PWL(0 0 2n 0 2.2n {vdd})

* Input: beyond both ends, then code centres alternating from the ends
Vin vin_pin 0 PWL(
+ 0 {vreflo-1.5*lsb} 179n {vreflo-1.5*lsb} 180n {vrefhi+1.5*lsb} 199n {vrefhi+1.5*lsb} 200n {vreflo+0.5*lsb}
+ 219n {vreflo+0.5*lsb} 220n {vreflo+31.5*lsb} 239n {vreflo+31.5*lsb} 240n {vreflo+1.5*lsb} 259n {vreflo+1.5*lsb} 260n {vreflo+30.5*lsb}
+ 279n {vreflo+30.5*lsb} 280n {vreflo+2.5*lsb} 299n {vreflo+2.5*lsb} 300n {vreflo+29.5*lsb} 319n {vreflo+29.5*lsb} 320n {vreflo+3.5*lsb}
+ 339n {vreflo+3.5*lsb} 340n {vreflo+28.5*lsb} 359n {vreflo+28.5*lsb} 360n {vreflo+4.5*lsb} 379n {vreflo+4.5*lsb} 380n {vreflo+27.5*lsb}
+ 399n {vreflo+27.5*lsb} 400n {vreflo+5.5*lsb} 419n {vreflo+5.5*lsb} 420n {vreflo+26.5*lsb} 439n {vreflo+26.5*lsb} 440n {vreflo+6.5*lsb}
+ 459n {vreflo+6.5*lsb} 460n {vreflo+25.5*lsb} 479n {vreflo+25.5*lsb} 480n {vreflo+7.5*lsb} 499n {vreflo+7.5*lsb} 500n {vreflo+24.5*lsb}
+ 519n {vreflo+24.5*lsb} 520n {vreflo+8.5*lsb} 539n {vreflo+8.5*lsb} 540n {vreflo+23.5*lsb} 559n {vreflo+23.5*lsb} 560n {vreflo+9.5*lsb}
+ 579n {vreflo+9.5*lsb} 580n {vreflo+22.5*lsb} 599n {vreflo+22.5*lsb} 600n {vreflo+10.5*lsb} 619n {vreflo+10.5*lsb} 620n {vreflo+21.5*lsb}
+ 639n {vreflo+21.5*lsb} 640n {vreflo+11.5*lsb} 659n {vreflo+11.5*lsb} 660n {vreflo+20.5*lsb} 679n {vreflo+20.5*lsb} 680n {vreflo+12.5*lsb}
+ 699n {vreflo+12.5*lsb} 700n {vreflo+19.5*lsb} 719n {vreflo+19.5*lsb} 720n {vreflo+13.5*lsb} 739n {vreflo+13.5*lsb} 740n {vreflo+18.5*lsb}
+ 759n {vreflo+18.5*lsb} 760n {vreflo+14.5*lsb} 779n {vreflo+14.5*lsb} 780n {vreflo+17.5*lsb} 799n {vreflo+17.5*lsb} 800n {vreflo+15.5*lsb}
+ 819n {vreflo+15.5*lsb} 820n {vreflo+16.5*lsb})
Rin vin_pin vin 100

Xcore vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss katlix_core

Xlogic lclk rst_n pd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 code0 code1 code2 code3 code4 valid katlix_logic

.tran 0.1n 870n 0 1n

.control
save v(vdd_pin) v(code0) v(code1) v(code2) v(code3) v(code4) v(valid) v(vin) v(xcore.vddc) v(xcore.az) v(xcore.lat)
run

* Read each code 28 ns after its sampling instant
meas tran supply find v(vdd_pin) at=1n
let half = supply / 2
let code = 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
compose expected values 0 31 0 31 1 30 2 29 3 28 4 27 5 26 6 25 7 24 8 23 9 22 10 21 11 20 12 19 13 18 14 17 15 16
let errors = 0
let level = 0
echo "level  vin_mV  expected  code  valid"
repeat 34
  let when = 205n + 20n * level
  meas tran got find code at=$&when
  meas tran flag find v(valid) at=$&when
  let sampled = when - 27n
  meas tran input find v(vin) at=$&sampled
  let wanted = expected[level]
  let miss = (got ne wanted) + (flag lt half)
  let errors = errors + (miss gt 0)
  let millivolts = 1000 * input
  echo "$&level  $&millivolts  $&wanted  $&got  $&flag"
  let level = level + 1
end
let code_errors = errors
print code_errors

* Step of VDDC from the fall of az to the end of the strobe
let step = 0
let period = 0
repeat 34
  let start = 172n + 20n * period
  meas tran azfall when v(xcore.az)=half fall=1 from=$&start
  meas tran latfall when v(xcore.lat)=half fall=1 from=$&azfall
  meas tran vddc_az find v(xcore.vddc) at=$&azfall
  meas tran vddc_lat find v(xcore.vddc) at=$&latfall
  let rise = abs(vddc_lat - vddc_az)
  let step = step + (rise - step) * (rise gt step)
  let period = period + 1
end
let vddc_step_mv = 1000 * step
print vddc_step_mv
.endc

.end
