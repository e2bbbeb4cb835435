Katlix sampler held bus

.include $ROOT/spice/katlix_core.spice
.include $ROOT/benches/include/pins.spice
.param lsb={(vrefhi-vreflo)/32}

* Ten levels from 0.3 to 1.3 V, alternating from the ends. Each level is set 2.5 ns after a sampling
* instant and sampled in the next period, so every sample follows a step of at least 0.11 V.
.param first=79n
.func level(k) {vreflo + k*(vrefhi-vreflo)/9}
Vin vin_pin 0 PWL(0 {level(9)} {first} {level(9)}
+ {first+1n} {level(0)} {first+20n} {level(0)} {first+21n} {level(9)} {first+40n} {level(9)}
+ {first+41n} {level(1)} {first+60n} {level(1)} {first+61n} {level(8)} {first+80n} {level(8)}
+ {first+81n} {level(2)} {first+100n} {level(2)} {first+101n} {level(7)} {first+120n} {level(7)}
+ {first+121n} {level(3)} {first+140n} {level(3)} {first+141n} {level(6)} {first+160n} {level(6)}
+ {first+161n} {level(4)} {first+180n} {level(4)} {first+181n} {level(5)})
Rin vin_pin vin 100

* Running converter without its logic
Vpd pd_pin 0 0
Rpd pd_pin pd 50
Xcore vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss katlix_core

.tran 0.1n 282n 0 0.1n

.control
set num_threads=1
save v(vdd_pin) v(refhi_pin) v(reflo_pin) v(vin_pin) v(xcore.vbus) v(xcore.trk) v(xcore.lat)
run

* Levels in the order of the input, between the reference sources
compose order values 0 9 1 8 2 7 3 6 4 5
meas tran supply find v(vdd_pin) at=1n
meas tran top find v(refhi_pin) at=1n
meas tran bottom find v(reflo_pin) at=1n
let half = supply / 2
let edge = 0.9 * supply
let failures = 0
let worst = 0
let worst_track = 0
let period = 0
repeat 10
  * Preset every result, since a measure that fails keeps its old value
  let trkfall = -1
  let latfall = -1
  let level = -1
  let tracked = -1
  let held = -1
  let start = 90n + 20n * period
  meas tran trkfall when v(xcore.trk)=half fall=1 from=$&start
  meas tran latfall when v(xcore.lat)=half fall=1 from=$&trkfall
  meas tran level find v(vin_pin) at=$&trkfall
  let edgefall = -1
  meas tran edgefall when v(xcore.trk)=edge fall=1 from=$&start
  let ahead = edgefall - 0.1n
  meas tran tracked find v(xcore.vbus) at=$&ahead
  meas tran held find v(xcore.vbus) at=$&latfall
  let late = start + 20n
  if trkfall < start | edgefall < start | latfall < trkfall | latfall > late | level < 0 | tracked < 0 | held < 0
    echo "sampler: FAIL a measure found no value in period $&period"
    let failures = failures + 1
  end

  * Compare the bus with the level that the source sets
  let expected = bottom + order[period] * (top - bottom) / 9
  let step = abs(level - expected)
  if step > 1e-6
    echo "sampler: FAIL the source reads $&level V, not $&expected V, in period $&period"
    let failures = failures + 1
  end
  let error_mv = 1000 * (held - expected)
  let track_mv = 1000 * (tracked - expected)
  let millivolts = 1000 * expected
  echo "sampler: level $&millivolts mV, bus error 0.1 ns before trk starts to fall $&track_mv mV, at the fall of lat $&error_mv mV"
  let worst = worst + (abs(error_mv) - worst) * (abs(error_mv) gt worst)
  let worst_track = worst_track + (abs(track_mv) - worst_track) * (abs(track_mv) gt worst_track)
  let period = period + 1
end

* Print the figures only when every measure found its event
echo "sampler: failures $&failures"
if failures = 0
  let held_error_mv = worst
  let track_error_mv = worst_track
  print held_error_mv track_error_mv
end
.endc

.end
