Katlix device figures for the cell comments

* Corner header in the run folder
.include corner.spice

* Resistors, 1 V across each
Vres_ref res_ref 0 1
XRref res_ref 0 0 sky130_fd_pr__res_high_po_0p35 L=16 mult=1
Vres_strobe res_strobe 0 1
XRstrobe res_strobe 0 0 sky130_fd_pr__res_high_po_0p35 L=11.5 mult=1
Vres_ladder res_ladder 0 1
XRladder res_ladder 0 0 sky130_fd_pr__res_high_po_5p73 L=2.25 mult=1

* MIM capacitors, read by AC at 1 MHz
Vcap_c cap_c 0 0 ac 1
XCc cap_c 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
Vcap_strobe cap_strobe 0 0 ac 1
XCstrobe cap_strobe 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
Vcap_mirror cap_mirror 0 0 ac 1
XCmirror cap_mirror 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
Vcap_hold cap_hold 0 0 ac 1
XChold cap_hold 0 sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1

* Gate capacitors at their working bias
Vdecap_vddc decap_vddc 0 {vdd} ac 1
XMdecap_vddc 0 decap_vddc 0 0 sky130_fd_pr__nfet_01v8 W=900 L=5.7 nf=90
+ ad='int((90+1)/2) * 900/90 * 0.29' as='int((90+2)/2) * 900/90 * 0.29'
+ pd='2*int((90+1)/2) * (900/90 + 0.29)' ps='2*int((90+2)/2) * (900/90 + 0.29)'
Vdecap_vdd decap_vdd 0 {vdd} ac 1
XMdecap_vdd 0 decap_vdd 0 0 sky130_fd_pr__nfet_01v8 W=800 L=6 nf=80
+ ad='int((80+1)/2) * 800/80 * 0.29' as='int((80+2)/2) * 800/80 * 0.29'
+ pd='2*int((80+1)/2) * (800/80 + 0.29)' ps='2*int((80+2)/2) * (800/80 + 0.29)'
Vreflo_side reflo_side 0 0.3
Vreflo_gate reflo_gate 0 {vdd} ac 1
XMreflo reflo_side reflo_gate reflo_side 0 sky130_fd_pr__nfet_01v8 W=600 L=0.15 nf=60
+ ad='int((60+1)/2) * 600/60 * 0.29' as='int((60+2)/2) * 600/60 * 0.29'
+ pd='2*int((60+1)/2) * (600/60 + 0.29)' ps='2*int((60+2)/2) * (600/60 + 0.29)'
Vhold_low hold_low 0 0 ac 1
XMhold_low vdd_rail hold_low vdd_rail vdd_rail sky130_fd_pr__pfet_01v8 W=3 L=0.9 nf=1
+ ad='int((1+1)/2) * 3/1 * 0.29' as='int((1+2)/2) * 3/1 * 0.29'
+ pd='2*int((1+1)/2) * (3/1 + 0.29)' ps='2*int((1+2)/2) * (3/1 + 0.29)'
Vhold_high hold_high 0 {vdd/2} ac 1
XMhold_high vdd_rail hold_high vdd_rail vdd_rail sky130_fd_pr__pfet_01v8 W=3 L=0.9 nf=1
+ ad='int((1+1)/2) * 3/1 * 0.29' as='int((1+2)/2) * 3/1 * 0.29'
+ pd='2*int((1+1)/2) * (3/1 + 0.29)' ps='2*int((1+2)/2) * (3/1 + 0.29)'
Vrail vdd_rail 0 {vdd}

* First comparator stage with its input swept, and a copy on a supply 10 mV higher
Vstage stage_in 0 0.8
Vstage_supply stage_vdd 0 {vdd}
XMp1 stage_out stage_in stage_vdd stage_vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
+ ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'
XMn1 stage_out stage_in 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1
+ ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'
Vstage_raised stage_raised 0 {vdd+0.01}
XMp1_raised raised_out stage_in stage_raised stage_raised sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
+ ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'
XMn1_raised raised_out stage_in 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1
+ ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'

* Top-plate load of the comparator: first stage with its output held, and the open auto-zero switch
Vtop top 0 0.8 ac 1
Vheld held 0 0.8
XMp1_top held top vdd_rail vdd_rail sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
+ ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'
XMn1_top held top 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1
+ ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'
XMazn_top top 0 held 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)'
XMazp_top top vdd_rail held vdd_rail sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1
+ ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'

* Temperature of the run
Btemperature temperature 0 V=temper
Rtemperature temperature 0 1k

.control
set num_threads=1
op
let kelvin = v(temperature) + 273.15
let r_ref_kohm = 1 / abs(i(Vres_ref)) / 1000
let r_strobe_kohm = 1 / abs(i(Vres_strobe)) / 1000
let r_ladder_unit_ohm = 1 / abs(i(Vres_ladder))
print r_ref_kohm r_strobe_kohm r_ladder_unit_ohm

ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let c_coupling_ff = abs(imag(i(Vcap_c))) * scale
let c_strobe_ff = abs(imag(i(Vcap_strobe))) * scale
let c_mirror_ff = abs(imag(i(Vcap_mirror))) * scale
let c_hold_ff = abs(imag(i(Vcap_hold))) * scale
let c_decap_vddc_pf = abs(imag(i(Vdecap_vddc))) * scale / 1000
let c_decap_vdd_pf = abs(imag(i(Vdecap_vdd))) * scale / 1000
let c_reflo_gate_pf = abs(imag(i(Vreflo_gate))) * scale / 1000
let c_holdcap_low_ff = abs(imag(i(Vhold_low))) * scale
let c_holdcap_half_ff = abs(imag(i(Vhold_high))) * scale
let c_top_ff = abs(imag(i(Vtop))) * scale
let alpha = c_coupling_ff / (c_coupling_ff + c_top_ff)
print c_top_ff alpha
print c_coupling_ff c_strobe_ff c_mirror_ff c_hold_ff c_decap_vddc_pf c_decap_vdd_pf c_reflo_gate_pf
print c_holdcap_low_ff c_holdcap_half_ff

* kT/C of the coupling capacitor at this corner's temperature
let ktc_mv = 1000 * sqrt(1.380649e-23 * kelvin / (c_coupling_ff * 1e-15))
print ktc_mv

* Trip point, gain and current of the first stage
dc Vstage 0.3 1.3 1m
let gap = v(stage_out) - v(stage_in)
meas dc trip when gap=0
meas dc current find i(Vstage_supply) when gap=0
let slope = deriv(v(stage_out))
meas dc gain find slope when gap=0
let trip_v = trip
let stage_gain = abs(gain)
let stage_current_ua = 1e6 * abs(current)
print trip_v stage_gain stage_current_ua

* Trip sensitivity to the supply, from the copy 10 mV higher
let raised_gap = v(raised_out) - v(stage_in)
meas dc trip_high when raised_gap=0
let trip_supply_sensitivity = (trip_high - trip) / 0.01
print trip_supply_sensitivity
.endc

.end
