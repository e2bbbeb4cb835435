Katlix bottom-plate settling

.include $ROOT/spice/katlix_core.spice
.include $ROOT/benches/include/pins.spice

* Full-scale alternation, 0.3 V and 1.3 V in turn, each set 2.5 ns after a sampling instant
Vin vin_pin 0 PULSE({vreflo} {vrefhi} 19n 1n 1n 19n 40n)
Rin vin_pin vin 100

* Running converter without its logic
Vpd pd_pin 0 0
Rpd pd_pin pd 50
Xcore vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss katlix_core

* Cap the step at 1 ns, which moved its four figures by at most 0.04 mV from 0.1 ns at tt and ss_cold
.tran 0.1n 242n 0 1n

.control
set num_threads=1
save v(vdd_pin) v(xcore.az) v(xcore.ref) v(xcore.lat) v(xcore.vbus)
+ v(xcore.xslice4.xcomp1_bp) v(xcore.xslice4.xcomp2_bp) v(xcore.xslice4.xcomp3_bp) v(xcore.xslice4.xcomp4_bp)
+ v(xcore.xslice5.xcomp1_bp) v(xcore.xslice5.xcomp2_bp) v(xcore.xslice5.xcomp3_bp) v(xcore.xslice5.xcomp4_bp)
+ v(xcore.xslice4.t1) v(xcore.xslice4.t2) v(xcore.xslice4.t3) v(xcore.t16)
+ v(xcore.xslice5.t1) v(xcore.xslice5.t2) v(xcore.xslice5.t3) v(xcore.t20)
run
meas tran supply find v(vdd_pin) at=1n
let edge = 0.9 * supply
let half = supply / 2

* Taps 13 to 20 (0.71 to 0.93 V), where the tap and bus gates are weakest at ss_cold
let tap13 = v(xcore.xslice4.xcomp1_bp) - v(xcore.xslice4.t1)
let tap14 = v(xcore.xslice4.xcomp2_bp) - v(xcore.xslice4.t2)
let tap15 = v(xcore.xslice4.xcomp3_bp) - v(xcore.xslice4.t3)
let tap16 = v(xcore.xslice4.xcomp4_bp) - v(xcore.t16)
let tap17 = v(xcore.xslice5.xcomp1_bp) - v(xcore.xslice5.t1)
let tap18 = v(xcore.xslice5.xcomp2_bp) - v(xcore.xslice5.t2)
let tap19 = v(xcore.xslice5.xcomp3_bp) - v(xcore.xslice5.t3)
let tap20 = v(xcore.xslice5.xcomp4_bp) - v(xcore.t20)
let bus13 = v(xcore.xslice4.xcomp1_bp) - v(xcore.vbus)
let bus14 = v(xcore.xslice4.xcomp2_bp) - v(xcore.vbus)
let bus15 = v(xcore.xslice4.xcomp3_bp) - v(xcore.vbus)
let bus16 = v(xcore.xslice4.xcomp4_bp) - v(xcore.vbus)
let bus17 = v(xcore.xslice5.xcomp1_bp) - v(xcore.vbus)
let bus18 = v(xcore.xslice5.xcomp2_bp) - v(xcore.vbus)
let bus19 = v(xcore.xslice5.xcomp3_bp) - v(xcore.vbus)
let bus20 = v(xcore.xslice5.xcomp4_bp) - v(xcore.vbus)

* Bottom plate against its tap 0.1 ns before az starts to fall, and against the bus at the end of the
* strobe, in the last eight periods. The charge on the coupling capacitor is fixed when az falls, and
* the edge of az itself kicks the plate through the coupling capacitor. That kick belongs to the
* offset of the auto-zero switch, so the plate is read before it, and again as ref starts to fall,
* where the kick is still there, for the record. The bus is read when the latches close, because
* just after trk falls the held bus still moves and every plate lags it alike.
let failures = 0
let worst_tap = 0
let worst_bus = 0
let worst_ref = 0
let period = 4
repeat 8
  let start = 10n + 20n * period
  let azfall = -1
  let reffall = -1
  let latfall = -1
  meas tran azfall when v(xcore.az)=edge fall=1 from=$&start
  meas tran reffall when v(xcore.ref)=edge fall=1 from=$&start
  meas tran latfall when v(xcore.lat)=half fall=1 from=$&start
  let settled = azfall - 0.1n
  let late = start + 12n
  if azfall < start | reffall < azfall | latfall < reffall | latfall > late
    echo "settling: FAIL no fall of az or ref, or no strobe, in period $&period"
    let failures = failures + 1
  end
  let period_tap = 0
  let period_ref = 0
  let period_bus = 0
  foreach name tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
    let deviation = -1e3
    let kicked = -1e3
    meas tran deviation find $name at=$&settled
    meas tran kicked find $name at=$&reffall
    if abs(deviation) > 1 | abs(kicked) > 1
      echo "settling: FAIL $name found no value in period $&period"
      let failures = failures + 1
    end
    let period_tap = period_tap + (abs(deviation) - period_tap) * (abs(deviation) gt period_tap)
    let period_ref = period_ref + (abs(kicked) - period_ref) * (abs(kicked) gt period_ref)
  end
  foreach name bus13 bus14 bus15 bus16 bus17 bus18 bus19 bus20
    let deviation = -1e3
    meas tran deviation find $name at=$&latfall
    if abs(deviation) > 1
      echo "settling: FAIL $name found no value in period $&period"
      let failures = failures + 1
    end
    let period_bus = period_bus + (abs(deviation) - period_bus) * (abs(deviation) gt period_bus)
  end
  let tap_mv = 1000 * period_tap
  let ref_mv = 1000 * period_ref
  let bus_mv = 1000 * period_bus
  echo "settling: period $&period, worst plate off its tap $&tap_mv mV before az falls and $&ref_mv mV as ref falls, off the bus $&bus_mv mV as the strobe ends"
  let worst_tap = worst_tap + (period_tap - worst_tap) * (period_tap gt worst_tap)
  let worst_bus = worst_bus + (period_bus - worst_bus) * (period_bus gt worst_bus)
  let worst_ref = worst_ref + (period_ref - worst_ref) * (period_ref gt worst_ref)
  let period = period + 1
end

* Print the figures only when every measure found its event
echo "settling: failures $&failures"
if failures = 0
  let tap_settling_mv = 1000 * worst_tap
  let bus_settling_mv = 1000 * worst_bus
  let tap_at_ref_fall_mv = 1000 * worst_ref
  let settling_error_mv = 1000 * (worst_tap + (worst_bus - worst_tap) * (worst_bus gt worst_tap))
  print tap_settling_mv bus_settling_mv settling_error_mv tap_at_ref_fall_mv
end
.endc

.end
