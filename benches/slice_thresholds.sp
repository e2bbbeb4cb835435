Katlix slice thresholds on the full ladder

.include $ROOT/build/xschem/katlix_slice.spice
.include $ROOT/build/xschem/katlix_sampler.spice
.include $ROOT/build/xschem/katlix_clockgen.spice
.include $ROOT/build/xschem/katlix_powerdown.spice
.param vdd=1.8 vrefhi=1.3 vreflo=0.3
.param lsb={(vrefhi-vreflo)/32}

.include $ROOT/benches/include/pins.spice

* Power-down released from the start
Vpd pd_pin 0 0
Rpd pd_pin pd 50

* Two settling conversions one LSB below the slice, then one trial level for each of its comparators,
* so that every trial follows a level about one LSB below it
.param trial1=0 trial2=0 trial3=0 trial4=0
Vin vin_pin 0 PWL(0 {vreflo+12*lsb} 39n {vreflo+12*lsb} 40n {vreflo+13*lsb+trial1} 59n {vreflo+13*lsb+trial1}
+ 60n {vreflo+14*lsb+trial2} 79n {vreflo+14*lsb+trial2} 80n {vreflo+15*lsb+trial3} 99n {vreflo+15*lsb+trial3}
+ 100n {vreflo+16*lsb+trial4})
Rin vin_pin vin 100

* Sampler, phases and bank supply of the core, the clock generator on pd itself since VDDC starts up
Xsampler vin vbus trk trkb vdd vss katlix_sampler
Xclock clk pd az azb ref refb cmp cmpb trk trkb lat latb lclk vdd vss katlix_clockgen
Xpower pd vdd vddc reflo t0 vss clock_hold katlix_powerdown

* The drawn slice in the fourth place, taps 13 to 16
Xslice vbus t12 t16 az azb ref refb cmp cmpb lat latb q13 q14 q15 q16 vddc vdd vss katlix_slice

* The other seven ladder segments and 28 comparators of the bank
Xladder1 t0 t1 t2 t3 t4 vss katlix_ladder4
Xladder2 t4 t5 t6 t7 t8 vss katlix_ladder4
Xladder3 t8 t9 t10 t11 t12 vss katlix_ladder4
Xladder5 t16 t17 t18 t19 t20 vss katlix_ladder4
Xladder6 t20 t21 t22 t23 t24 vss katlix_ladder4
Xladder7 t24 t25 t26 t27 t28 vss katlix_ladder4
Xladder8 t28 t29 t30 t31 refhi vss katlix_ladder4
Xcomp1 vbus t1 az azb ref refb cmp cmpb lat latb q1 vddc vdd vss katlix_comparator
Xcomp2 vbus t2 az azb ref refb cmp cmpb lat latb q2 vddc vdd vss katlix_comparator
Xcomp3 vbus t3 az azb ref refb cmp cmpb lat latb q3 vddc vdd vss katlix_comparator
Xcomp4 vbus t4 az azb ref refb cmp cmpb lat latb q4 vddc vdd vss katlix_comparator
Xcomp5 vbus t5 az azb ref refb cmp cmpb lat latb q5 vddc vdd vss katlix_comparator
Xcomp6 vbus t6 az azb ref refb cmp cmpb lat latb q6 vddc vdd vss katlix_comparator
Xcomp7 vbus t7 az azb ref refb cmp cmpb lat latb q7 vddc vdd vss katlix_comparator
Xcomp8 vbus t8 az azb ref refb cmp cmpb lat latb q8 vddc vdd vss katlix_comparator
Xcomp9 vbus t9 az azb ref refb cmp cmpb lat latb q9 vddc vdd vss katlix_comparator
Xcomp10 vbus t10 az azb ref refb cmp cmpb lat latb q10 vddc vdd vss katlix_comparator
Xcomp11 vbus t11 az azb ref refb cmp cmpb lat latb q11 vddc vdd vss katlix_comparator
Xcomp12 vbus t12 az azb ref refb cmp cmpb lat latb q12 vddc vdd vss katlix_comparator
Xcomp17 vbus t17 az azb ref refb cmp cmpb lat latb q17 vddc vdd vss katlix_comparator
Xcomp18 vbus t18 az azb ref refb cmp cmpb lat latb q18 vddc vdd vss katlix_comparator
Xcomp19 vbus t19 az azb ref refb cmp cmpb lat latb q19 vddc vdd vss katlix_comparator
Xcomp20 vbus t20 az azb ref refb cmp cmpb lat latb q20 vddc vdd vss katlix_comparator
Xcomp21 vbus t21 az azb ref refb cmp cmpb lat latb q21 vddc vdd vss katlix_comparator
Xcomp22 vbus t22 az azb ref refb cmp cmpb lat latb q22 vddc vdd vss katlix_comparator
Xcomp23 vbus t23 az azb ref refb cmp cmpb lat latb q23 vddc vdd vss katlix_comparator
Xcomp24 vbus t24 az azb ref refb cmp cmpb lat latb q24 vddc vdd vss katlix_comparator
Xcomp25 vbus t25 az azb ref refb cmp cmpb lat latb q25 vddc vdd vss katlix_comparator
Xcomp26 vbus t26 az azb ref refb cmp cmpb lat latb q26 vddc vdd vss katlix_comparator
Xcomp27 vbus t27 az azb ref refb cmp cmpb lat latb q27 vddc vdd vss katlix_comparator
Xcomp28 vbus t28 az azb ref refb cmp cmpb lat latb q28 vddc vdd vss katlix_comparator
Xcomp29 vbus t29 az azb ref refb cmp cmpb lat latb q29 vddc vdd vss katlix_comparator
Xcomp30 vbus t30 az azb ref refb cmp cmpb lat latb q30 vddc vdd vss katlix_comparator
Xcomp31 vbus t31 az azb ref refb cmp cmpb lat latb q31 vddc vdd vss katlix_comparator
Xcomp32 vbus refhi az azb ref refb cmp cmpb lat latb q32 vddc vdd vss katlix_comparator

* Wiring of the seven schematic slices and of the lines outside the bank, estimated
Cbus vbus vss 150f
Cvddc vddc vss 100f
Caz az vss 150f
Cazb azb vss 150f
Cref ref vss 150f
Crefb refb vss 150f
Ccmp cmp vss 150f
Ccmpb cmpb vss 150f
Clat lat vss 150f
Clatb latb vss 150f
Ctrk trk vss 50f
Ctrkb trkb vss 50f
Clclk lclk vss 50f
Cq13 q13 vss 30f
Cq14 q14 vss 30f
Cq15 q15 vss 30f
Cq16 q16 vss 30f

.control
save v(vdd_pin) v(q13) v(q14) v(q15) v(q16) v(xslice.t1) v(xslice.t2) v(xslice.t3) v(t16)

* Bisect the four thresholds together, each within half an LSB of its ideal transition
let window = 0.016
let low = vector(4) * 0 - window
let high = vector(4) * 0 + window
let taps = vector(4) * 0
let broken = 0
let undecided = 0
repeat 9
  let middle = (low + high) / 2
  let trial = middle[0]
  alterparam trial1 = $&trial
  let trial = middle[1]
  alterparam trial2 = $&trial
  let trial = middle[2]
  alterparam trial3 = $&trial
  let trial = middle[3]
  alterparam trial4 = $&trial
  reset
  * Cap the step at 0.5 ns, which moved one threshold at tt by a bisection step (0.06 mV) against
  * 0.2 ns and none at ss_cold. A 1 ns cap moved three at tt.
  tran 0.1n 135n 0 0.5n

  * Each decision just before the next strobe, each tap at its sampling instant
  let supply = -1
  let first = -1
  let second = -1
  let third = -1
  let fourth = -1
  let tap1 = -1
  let tap2 = -1
  let tap3 = -1
  let tap4 = -1
  meas tran supply find v(vdd_pin) at=64n
  meas tran first find v(q13) at=74n
  meas tran second find v(q14) at=94n
  meas tran third find v(q15) at=114n
  meas tran fourth find v(q16) at=134n
  meas tran tap1 find v(xslice.t1) at=57.1n
  meas tran tap2 find v(xslice.t2) at=77.1n
  meas tran tap3 find v(xslice.t3) at=97.1n
  meas tran tap4 find v(t16) at=117.1n
  let taps[0] = tap1
  let taps[1] = tap2
  let taps[2] = tap3
  let taps[3] = tap4
  let decisions = vector(4) * 0
  let decisions[0] = first
  let decisions[1] = second
  let decisions[2] = third
  let decisions[3] = fourth

  * A missing measure voids the search. A latch still between the rails is taken by its side of
  * mid-supply and counted, since a wrong side there moves the result by no more than that trial's
  * distance from the threshold.
  let broken = broken + (supply lt -0.5) + 4 * mean(decisions lt -0.5) + 4 * mean(taps lt -0.5)
  let undecided = undecided + 4 * mean((decisions gt 0.2 * supply) and (decisions lt 0.8 * supply))
  let above = decisions gt supply / 2
  let high = above * middle + (1 - above) * high
  let low = above * low + (1 - above) * middle
  destroy all
end

* Thresholds against the ideal transitions 13 to 16 and against the drawn taps. Every corner sets
* REFLO to 0.3 V and REFHI to 1.3 V.
let lsb_v = 0.03125
let ideal = 0.3 + lsb_v * (vector(4) + 13)
let threshold = ideal + (low + high) / 2
let offsets = 1000 * (threshold - taps)
echo "comparator  threshold_mV  tap_mV  offset_mV"
let k = 0
repeat 4
  let number = 13 + k
  let threshold_mv = 1000 * threshold[k]
  let tap_mv = 1000 * taps[k]
  let offset_mv = offsets[k]
  echo "$&number  $&threshold_mv  $&tap_mv  $&offset_mv"
  let k = k + 1
end

* Step error between neighbours, printed only when every search stayed inside its window
let steps = vector(3) * 0
let steps[0] = abs((threshold[1] - threshold[0]) / lsb_v - 1)
let steps[1] = abs((threshold[2] - threshold[1]) / lsb_v - 1)
let steps[2] = abs((threshold[3] - threshold[2]) / lsb_v - 1)
let edges = 4 * mean((low le -window + 1e-6) or (high ge window - 1e-6))
if broken + edges eq 0
  let step_error_lsb = vecmax(steps)
  let offset13_mv = offsets[0]
  let offset14_mv = offsets[1]
  let offset15_mv = offsets[2]
  let offset16_mv = offsets[3]
  print step_error_lsb
  print offset13_mv offset14_mv offset15_mv offset16_mv
  print undecided
else
  echo "slice thresholds: $&broken missing measures, $&edges searches at their window edge"
end
.endc

.end
