Katlix comparator offset after auto-zero

.include $ROOT/benches/include/pins.spice
.param dvin=0 prior=1

* Power-down and input
Vpd pd_pin 0 0
Rpd pd_pin pd 50
Vin vin_pin 0 {(vrefhi+vreflo)/2+dvin}
Rin vin_pin vin 100

* Phases, sampler, headers and REFLO switch as in the core. The clock generator takes pd itself in
* place of the power-down cell's clock hold, since the run starts with VDDC up.
Xclock clk pd az azb ref refb cmp cmpb trk trkb lat latb lclk vdd vss katlix_clockgen
Xsampler vin vbus trk trkb vdd vss katlix_sampler
Xpower pd vdd vddc reflo t0 vss clock_hold katlix_powerdown

* Full ladder, with the comparator on the middle tap
Xladder1 t0 t1 t2 t3 t4 vss katlix_ladder4
Xladder2 t4 t5 t6 t7 t8 vss katlix_ladder4
Xladder3 t8 t9 t10 t11 t12 vss katlix_ladder4
Xladder4 t12 t13 t14 t15 t16 vss katlix_ladder4
Xladder5 t16 t17 t18 t19 t20 vss katlix_ladder4
Xladder6 t20 t21 t22 t23 t24 vss katlix_ladder4
Xladder7 t24 t25 t26 t27 t28 vss katlix_ladder4
Xladder8 t28 t29 t30 t31 refhi vss katlix_ladder4
Xcomp vbus t16 az azb ref refb cmp cmpb lat latb q vddc vdd vss katlix_comparator

* Other 31 comparators and the wires, as estimated loads
Cbus vbus vss 600f
Caz az vss 250f
Cazb azb vss 250f
Cref ref vss 300f
Crefb refb vss 300f
Ccmp cmp vss 300f
Ccmpb cmpb vss 300f
Clat lat vss 250f
Clatb latb vss 250f
Ctrk trk vss 50f
Ctrkb trkb vss 50f
Clclk lclk vss 50f
Cq q vss 30f

* Last decision before the first strobe: q tied low or high for the first nanosecond, since the
* comparator remembers its last decision (design notes, Comparator decision memory at ff_hot)
Vprior prior_rail 0 {prior*vdd}
Vprior_gate prior_gate 0 PWL(0 1 1n 1 1.1n 0)
Sprior q prior_rail prior_gate 0 prior_switch
.model prior_switch sw vt=0.5 vh=0 ron=100 roff=1e12
Ct15 t15 vss 4f
Ct17 t17 vss 4f

.control
save v(q) v(vin_pin) v(t16) v(lat) v(trk) v(vdd_pin)

* Search plan
* The strobe of a period ends about 5 ns after the clk fall at ss_cold and sooner elsewhere, and the
* next one starts 22 ns after the clk fall, so the decision is read 12 ns after it. The second strobe
* is read: with TRTOL 1 the threshold agreed within 0.5 uV at the second, third and fifth strobes, and
* the first was 0.16 mV off at tt (design notes, Truncation error in the switched-capacitor nodes).
* The threshold is searched twice, after a high and after a low last decision. The first search
* starts at the middle tap and goes 1 mV towards the threshold, the second starts at the first one's
* threshold and goes 0.2 mV towards its own. The step then doubles until the decision turns, and the
* bracket is halved to 0.1 mV. The offset is the middle of the two thresholds, and the hysteresis
* their distance.
let strobe = 2
let period_start = 5n + 20n * (strobe - 1)
let clock_fall = period_start + 10n
let period_end = period_start + 20n
let read = clock_fall + 12n
let stop = read + 1n
let latest = clock_fall + 10n
let resolution = 0.1m
let runs = 0
let failed = 0
let searches = 0
let origin = 0
let first_step = 1m
let after_high = 0
let after_low = 0

repeat 2
  let prior_state = 1 - searches
  alterparam prior = $&prior_state
  let step = first_step
  let lowest = -1
  let highest = 1
  let point = origin
  let tries = 0
  let done = 0
  while (done eq 0) & (failed eq 0) & (tries lt 16)
    alterparam dvin = $&point
    reset
    tran 0.1n $&stop 0 0.1n
    let runs = runs + 1
    let tries = tries + 1
    let tried = point

    * Find the strobe
    let supply = -1e3
    let latfall = -1e3
    let trkfall = -1e3
    meas tran supply find v(vdd_pin) at=1n
    let half = supply / 2
    meas tran trkfall when v(trk)=$&half fall=1 from=$&clock_fall
    meas tran latfall when v(lat)=$&half fall=1 from=$&trkfall
    if (supply lt 1) | (trkfall lt clock_fall) | (latfall lt trkfall) | (latfall gt latest)
      echo "offset: strobe $&strobe was not found within 10 ns of the clk fall"
      let failed = 1
    end

    * Read the decision, and the latch's state before the first strobe
    let decision = -1e3
    let latched = -1e3
    let preset = -1e3
    meas tran decision find v(q) at=$&read
    meas tran latched find v(lat) at=$&read
    meas tran preset find v(q) at=2n
    if (decision lt -1) | (latched lt -1) | (latched gt half) | (preset lt -1)
      echo "offset: the decision of run $&runs was not read"
      let failed = 1
    end
    if (preset gt half) ne prior_state
      echo "offset: the latch did not start at $&prior_state in run $&runs"
      let failed = 1
    end
    let above = decision gt half
    let microvolts = tried * 1e6
    echo "offset: run $&runs after $&prior_state at $&microvolts uV, above $&above"

    * Narrow the bracket
    if above
      if tried lt highest
        let highest = tried
      end
    else
      if tried gt lowest
        let lowest = tried
      end
    end
    let known = (lowest gt -1) & (highest lt 1)
    if known
      if highest - lowest lt resolution * 1.001
        let done = 1
      end
      let point = (lowest + highest) / 2
    else
      if above
        let point = tried - step
      else
        let point = tried + step
      end
      if tries gt 1
        let step = step * 2
      end
    end
  end

  * Threshold against the tap, both averaged over the period
  if done & (failed eq 0)
    let tap = -1e3
    let input = -1e3
    meas tran tap avg v(t16) from=$&period_start to=$&period_end
    meas tran input avg v(vin_pin) from=$&period_start to=$&period_end
    let middle = (lowest + highest) / 2
    let threshold = input - tried + middle - tap
    if prior_state
      let after_high = threshold
    else
      let after_low = threshold
    end
    let origin = middle
    let first_step = 0.2m
  else
    echo "offset: no threshold within $&tries runs after $&prior_state"
    let failed = 1
  end
  let searches = searches + 1
end

if failed eq 0
  let offset_mv = 1000 * (after_high + after_low) / 2
  let hysteresis_mv = 1000 * (after_low - after_high)
  let transients = runs
  print transients
  print offset_mv
  print hysteresis_mv
end
.endc

.end
