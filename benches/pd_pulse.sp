Katlix short power-down pulses

.include $ROOT/spice/katlix_core.spice
.include $ROOT/benches/include/pins.spice
.include $ROOT/benches/include/control.spice
.param lsb={(vrefhi-vreflo)/32}

* Pulses of 10, 20 and 50 ns, each after the converter has run for at least 190 ns
Vpd pd_pin 0 PWL(0 0 120n 0 120.2n {vdd} 130n {vdd} 130.2n 0
+ 320n 0 320.2n {vdd} 340n {vdd} 340.2n 0
+ 520n 0 520.2n {vdd} 570n {vdd} 570.2n 0)
Rpd pd_pin pd 50
Vrst rst_n 0 PWL(0 0 2n 0 2.2n {vdd})

* Input at the centre of code 21
Vin vin_pin 0 {vreflo+21.5*lsb}
Rin vin_pin vin 100

Xcore vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss katlix_core
Xlogic lclk rst_n pd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 code0 code1 code2 code3 code4 valid katlix_logic

.tran 0.1n 730n 0 0.1n

.control
set num_threads=1
save v(vdd_pin) v(vdd) v(pd_pin) v(valid) v(xcore.vddc) v(xcore.xpower.near) i(vsupply)
run
meas tran supply find v(vdd_pin) at=1n
let half = supply / 2
let failures = 0

* Peak supply current while converting, before the first pulse
meas tran running min i(vsupply) from=60n to=118n
let running_ma = -1000 * running
echo "pulse: converting, peak supply current $&running_ma mA"

* Inrush, rail dip and VDDC at each release
compose widths values 10 20 50
let worst = 0
let dip = 0
let pulse = 0
repeat 3
  let number = pulse + 1
  let rise = -1
  let release = -1
  let validrise = -1
  meas tran rise when v(pd_pin)=half rise=$&number
  meas tran release when v(pd_pin)=half fall=$&number
  meas tran validrise when v(valid)=half rise=1 from=$&release
  if rise < 0 | release < rise | validrise < release
    echo "pulse: FAIL pulse $&number found no release or no valid after it"
    let failures = failures + 1
  end
  let stop = release + 100n
  let ahead = rise - 2n
  meas tran peak min i(vsupply) from=$&release to=$&stop
  meas tran before find v(vdd) at=$&ahead
  meas tran lowest min v(vdd) from=$&release to=$&stop
  meas tran vddc_low min v(xcore.vddc) from=$&rise to=$&stop
  let nearrise = -1
  meas tran nearrise when v(xcore.xpower.near)=half rise=1 from=$&release
  if nearrise < release
    echo "pulse: FAIL near did not rise after pulse $&number"
    let failures = failures + 1
  end
  meas tran near_gap find v(xcore.vddc) at=$&nearrise
  let near_ns = 1e9 * (nearrise - release)
  let near_mv = 1000 * (supply - near_gap)
  let draw_ma = -1000 * peak
  let drop_mv = 1000 * (before - lowest)
  let gap_mv = 1000 * (supply - vddc_low)
  let valid_ns = 1e9 * (validrise - release)
  let width = widths[pulse]
  echo "pulse: $&width ns pulse, VDDC down $&gap_mv mV, near after $&near_ns ns with VDDC $&near_mv mV below VDD, inrush $&draw_ma mA, VDD dip $&drop_mv mV, valid after $&valid_ns ns"
  let worst = worst + (draw_ma - worst) * (draw_ma gt worst)
  let dip = dip + (drop_mv - dip) * (drop_mv gt dip)
  let pulse = pulse + 1
end

* Print the figures only when every pulse found its events
echo "pulse: failures $&failures"
if failures = 0
  let inrush_ma = worst
  let vdd_dip_mv = dip
  print inrush_ma vdd_dip_mv
end
.endc

.end
