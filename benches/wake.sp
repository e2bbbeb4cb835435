Katlix wake-up from power-down

.include $ROOT/spice/katlix_core.spice
.include $ROOT/benches/include/pins.spice
.include $ROOT/benches/include/control.spice
.param vdd=1.8 vrefhi=1.3 vreflo=0.3
.param lsb={(vrefhi-vreflo)/32}
.param release=55.6n

* Power-down from the start, so the operating point is the powered-down state
Vpd pd_pin 0 PWL(0 {vdd} {release} {vdd} {release+0.2n} 0)
Rpd pd_pin pd 50
Vrst rst_n 0 {vdd}

* Input at the centre of code 21, then of code 6 from 300 ns
Vin vin_pin 0 PWL(0 {vreflo+21.5*lsb} 299n {vreflo+21.5*lsb} 300n {vreflo+6.5*lsb})
Rin vin_pin vin 100

Xcore vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss katlix_core
Xlogic lclk rst_n pd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 code0 code1 code2 code3 code4 valid katlix_logic

.tran 0.1n 420n

.control
save v(vdd_pin) v(vdd) v(pd_pin) v(refhi_pin) v(reflo_pin) v(vin_pin) v(code0) v(code1) v(code2) v(code3) v(code4) v(valid) i(vsupply)
let delay = 0
let error = 0
let dip = 0
let inrush = 0
let failures = 0

* Release just after the fall of CLK that restarts the clocks, and early enough to catch it
compose releases values 55.6e-9 53.0e-9
let run = 0
repeat 2
  let when = releases[run]
  alterparam release = $&when
  reset
  run
  meas tran supply find v(vdd_pin) at=1n
  meas tran top find v(refhi_pin) at=1n
  meas tran bottom find v(reflo_pin) at=1n
  let half = supply / 2
  let lsb = (top - bottom) / 32
  let code = 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
  let pdfall = -1
  let validrise = -1
  meas tran pdfall when v(pd_pin)=half fall=1
  meas tran validrise when v(valid)=half rise=1
  if pdfall < 0 | validrise < pdfall
    echo "wake: FAIL no release or no valid in the run released at $&when"
    let failures = failures + 1
  end
  let wait = validrise - pdfall
  let delay = delay + (wait - delay) * (wait gt delay)

  * Read every code from valid to the end at the rise of CLK, against the code of the input that
  * was sampled 27.5 ns before
  let read = 5n + 20n * ceil((validrise - 4n) / 20n)
  let reads = 0
  while read < 416n
    let got = -1
    let input = -1
    let sampled = read - 27.5n
    meas tran got find code at=$&read
    meas tran input find v(vin_pin) at=$&sampled
    let wanted = floor((input - bottom) / lsb)
    if got < 0 | input < 0
      echo "wake: FAIL no code at $&read s"
      let failures = failures + 1
    end
    let miss = abs(got - wanted)
    let error = error + (miss - error) * (miss gt error)
    if miss > 0
      echo "wake: release $&when, code $&got at $&read s, input code $&wanted"
    end
    let reads = reads + 1
    let read = read + 20n
  end
  if reads < 8
    echo "wake: FAIL only $&reads codes after valid in the run released at $&when"
    let failures = failures + 1
  end

  * Dip of the shared rail and the inrush current
  let ahead = pdfall - 2n
  meas tran before find v(vdd) at=$&ahead
  let stop = pdfall + 200n
  meas tran lowest min v(vdd) from=$&pdfall to=$&stop
  meas tran peak min i(vsupply) from=$&pdfall to=$&stop
  let drop = before - lowest
  let dip = dip + (drop - dip) * (drop gt dip)
  let draw = -peak
  let inrush = inrush + (draw - inrush) * (draw gt inrush)
  let nanoseconds = 1e9 * wait
  echo "wake: release $&when, valid after $&nanoseconds ns, $&reads codes read"
  let run = run + 1
end

* Print the figures only when every run found its events
echo "wake: failures $&failures"
if failures = 0
  let valid_delay_ns = 1e9 * delay
  let code_error_lsb = error
  let vdd_dip_mv = 1000 * dip
  let inrush_ma = 1000 * inrush
  print valid_delay_ns code_error_lsb vdd_dip_mv inrush_ma
end
.endc

.end
