Katlix power-down block bench

* Corner header in the run folder, cell netlist from the build tree
.include corner.spice
.include ../build/xschem/katlix_powerdown.spice

* pd falls at 20 ns after a long power-down, which the operating point stands for
.param release=20n

* Supply through the package
Vsupply supply 0 {vdd}
Vsense supply vdd_wire 0
Rvdd vdd_wire vdd_bond 0.2
Lvdd vdd_bond vdd 1n
Rvss vss vss_bond 0.2
Lvss vss_bond 0 1n

* Power-down from VDD logic
Vpd pd_source 0 PWL(0 {vdd} {release} {vdd} {release+0.2n} 0)
Rpd pd_source pd 50

* References and a 3.2 kOhm ladder in place of the eight slices
Vrefhi refhi_pin 0 {vrefhi}
Rrefhi refhi_pin refhi 10
Vreflo reflo_source 0 {vreflo}
Rreflo reflo_source reflo_pin 10
Rladder refhi reflo 3.2k

Xpower pd vdd vddc reflo_pin reflo vss clock_hold katlix_powerdown

* Comparator bank, drawing 1.8 mA at 1.8 V while the first stages sit at their trip points (0.4
* to 10.6 ns of each period) and 0.2 mA once cmp has risen, so 1 mA on average at tt
Vphase phase 0 PWL(0 1 0.4n 1 10.6n 1 10.8n 0 20.2n 0 20.4n 1) r=0.4n
Bbank vddc vss I = v(vddc, vss) * (1/9k + (1/1k - 1/9k) * v(phase))
Cbank vddc vss 5p

* A second copy, held in power-down, with its vddc ramped by 100 mV to read the decoupling
Vsupply2 vdd2 0 {vdd}
Vramp vddc2_source 0 PWL(0 {vdd-0.15} 100n {vdd-0.15} 110n {vdd-0.05})
Vramp_sense vddc2_source vddc2 0
Xcap vdd2 vdd2 vddc2 0 reflo2 0 clock_hold2 katlix_powerdown

.control
set num_threads=1
save v(supply) v(vdd) v(vss) v(vddc) v(pd) v(refhi) v(reflo) v(reflo_pin) v(phase) v(xpower.near) i(Vsense) i(Vrefhi) i(Vreflo) i(Vramp_sense)
tran 20p 400n
let failures = 0
let supply = v(supply)
let vdd_set = supply[0]
let vdd_half = vdd_set / 2
let vddc_rail = v(vddc) - v(vss)
let vdd_rail = v(vdd) - v(vss)
let current = i(Vsense)
let load = vddc_rail * (1/9k + (1/1k - 1/9k) * v(phase))
let headroom = vdd_rail - vddc_rail
let ladder_voltage = v(reflo) - v(reflo_pin)
let ladder = (v(refhi) - v(reflo)) / 3.2k

* Preset every result, since a measure that fails keeps the old value
let t_release = -1e3
let t_near = -1e3
let gap_near = -1e3
let t_recovered = -1e3
let leak_vdd = -1e3
let leak_refhi = -1e3
let leak_reflo = -1e3
let reflo_off = -1e3
let inrush = -1e3
let vdd_low = -1e3
let vddc_final = -1e3
let drop = -1e3
let load_mean = -1e3
let ladder_drop = -1e3
let ladder_current = -1e3
let ramp_before = -1e3
let ramp_during = -1e3
let vstart1 = -1e3
let vend1 = -1e3
let vstart2 = -1e3
let vend2 = -1e3

* Power-down state
meas tran leak_vdd find current at=10n
meas tran leak_refhi find i(Vrefhi) at=10n
meas tran leak_reflo find i(Vreflo) at=10n
meas tran reflo_off find v(reflo) at=10n

* Release and recovery
meas tran t_release when v(pd)=$&vdd_half fall=1
meas tran t_near when v(xpower.near)=$&vdd_half rise=1
meas tran gap_near find headroom when v(xpower.near)=$&vdd_half rise=1
meas tran inrush max current from=20n to=400n
meas tran vdd_low min vdd_rail from=20n to=400n
meas tran vddc_final avg vddc_rail from=300n to=400n
let band = abs(vddc_rail - vddc_final) - 10m
meas tran t_recovered when band=0 fall=last

* Headers, REFLO switch and the step at the strobe in operation (az falls at 10.2 ns and the
* strobe ends at 13.1 ns)
meas tran drop avg headroom from=300n to=400n
meas tran load_mean avg load from=300n to=400n
meas tran ladder_drop avg ladder_voltage from=300n to=400n
meas tran ladder_current avg ladder from=300n to=400n
let step_start1 = 350.2n
let step_end1 = 353.1n
let step_start2 = 370.2n
let step_end2 = 373.1n
meas tran vstart1 find vddc_rail at=$&step_start1
meas tran vend1 find vddc_rail at=$&step_end1
meas tran vstart2 find vddc_rail at=$&step_start2
meas tran vend2 find vddc_rail at=$&step_end2
let step1 = vend1 - vstart1
let step2 = vend2 - vstart2

* Decoupling from the ramp of the second copy, 10 mV/ns
meas tran ramp_before find i(Vramp_sense) at=99n
meas tran ramp_during find i(Vramp_sense) at=105n

* Every measure must have found its value
let missing = 0
let results = vector(21)
let results[0] = t_release
let results[1] = t_near
let results[2] = t_recovered
let results[3] = leak_vdd
let results[4] = leak_refhi
let results[5] = leak_reflo
let results[6] = reflo_off
let results[7] = inrush
let results[8] = vdd_low
let results[9] = vddc_final
let results[10] = drop
let results[11] = load_mean
let results[12] = ladder_drop
let results[13] = ladder_current
let results[14] = ramp_before
let results[15] = ramp_during
let results[16] = vstart1
let results[17] = vend1
let results[18] = vstart2
let results[19] = vend2
let results[20] = gap_near
let index = 0
while index < 21
  if results[index] < -100
    let missing = missing + 1
  end
  let index = index + 1
end
if missing > 0
  echo "powerdown: FAIL $&missing measures found no value"
  let failures = failures + missing
end

let recovery_ns = floor((t_recovered - t_release) * 1e10 + 0.5) / 10
let near_ns = floor((t_near - t_release) * 1e10 + 0.5) / 10
let near_mv = floor(gap_near * 1e4 + 0.5) / 10
let inrush_ma = floor(inrush * 1e5 + 0.5) / 100
let dip_mv = floor((vdd_set - vdd_low) * 1e5 + 0.5) / 100
let leak_vdd_na = floor(leak_vdd * 1e11 + 0.5) / 100
let leak_ref_na = floor(abs(leak_refhi) * 1e11 + 0.5) / 100
let leak_reflo_na = floor(abs(leak_reflo) * 1e11 + 0.5) / 100
let ladder_off = floor(reflo_off * 1000 + 0.5) / 1000
let vddc_settled = floor(vddc_final * 10000 + 0.5) / 10000
let load_ma = floor(load_mean * 1e5 + 0.5) / 100
let headers_ohm = floor(drop / load_mean * 100 + 0.5) / 100
let reflo_ohm = floor(ladder_drop / ladder_current * 100 + 0.5) / 100
let step_mv = floor(max(step1, step2) * 1e5 + 0.5) / 100
let decap_pf = floor((ramp_during - ramp_before) / 1e7 * 1e13 + 0.5) / 10

echo "powerdown: power-down supply current $&leak_vdd_na nA"
echo "powerdown: power-down REFHI current $&leak_ref_na nA, REFLO pin current $&leak_reflo_na nA, ladder at $&ladder_off V"
echo "powerdown: near $&near_ns ns after release, with vddc $&near_mv mV below vdd"
echo "powerdown: vddc within 10 mV of $&vddc_settled V at $&recovery_ns ns after release"
echo "powerdown: peak supply current $&inrush_ma mA, vdd dip $&dip_mv mV"
echo "powerdown: vdd to vddc $&headers_ohm Ohm at $&load_ma mA"
echo "powerdown: REFLO switch $&reflo_ohm Ohm"
echo "powerdown: vddc step from az fall to strobe end $&step_mv mV"
echo "powerdown: vddc decoupling $&decap_pf pF near vdd"
if recovery_ns > 100
  echo "powerdown: FAIL vddc recovery above 100 ns"
  let failures = failures + 1
end
if leak_vdd_na > 1500 | leak_ref_na > 1000
  echo "powerdown: FAIL power-down leakage above its share"
  let failures = failures + 1
end
if step_mv > 4
  echo "powerdown: FAIL vddc step above 4 mV"
  let failures = failures + 1
end
if inrush_ma > 10
  echo "powerdown: FAIL peak supply current above 10 mA"
  let failures = failures + 1
end
if headers_ohm > 3
  echo "powerdown: FAIL headers above 3 Ohm"
  let failures = failures + 1
end
if reflo_ohm > 3
  echo "powerdown: FAIL REFLO switch above 3 Ohm"
  let failures = failures + 1
end
if decap_pf < 200
  echo "powerdown: FAIL vddc decoupling below 200 pF"
  let failures = failures + 1
end
echo "powerdown: failures $&failures"
.endc

.end
