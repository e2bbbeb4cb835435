Katlix clock generator timing

* Corner header in the run folder, cell netlist from the build tree
.include corner.spice
.include ../build/xschem/katlix_clockgen.spice
.include ../build/xschem/katlix_sampler.spice

.param half={vdd/2} low={0.1*vdd} high={0.9*vdd}
* Time the period from the clk rise at 60 ns, and raise pd while trk is high and drop it while clk is low
.param start=60n pd_on=105n pd_off=175n restart=180n

* Supply and inputs
Vsupply supply 0 {vdd}
Vsense supply vdd 0
Vclk clk_source 0 PULSE(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
Rclk clk_source clk 50
Vpd pd_source 0 PWL(0 0 {pd_on} 0 {pd_on+0.2n} {vdd} {pd_off} {vdd} {pd_off+0.2n} 0)
Rpd pd_source pd 50

Xclockgen clk pd az azb ref refb cmp cmpb trk trkb lat latb lclk vdd 0 katlix_clockgen

* Wire loads, and the gates of the comparators on every line but trk and trkb
Caz az 0 246f
Cazb azb 0 246f
Cref ref 0 310f
Crefb refb 0 310f
Ccmp cmp 0 310f
Ccmpb cmpb 0 310f
Ctrk trk 0 50f
Ctrkb trkb 0 50f
Clat lat 0 246f
Clatb latb 0 246f
Clclk lclk 0 50f

* Sampler on trk and trkb, tracking the top of the range through 100 Ohm, with the bus's other 0.5 pF
Vin vin_source 0 {vrefhi}
Rin vin_source vin 100
Xsampler vin vbus trk trkb vdd 0 katlix_sampler
Cbus vbus 0 0.5p

* Conduction of the tap and bus switches together, each counted on from either gate
Boverlap overlap 0 V=min(max(v(ref),{vdd}-v(refb)),max(v(cmp),{vdd}-v(cmpb)))

.control
set num_threads=1
.endc

.save v(clk) v(pd) v(az) v(azb) v(ref) v(refb) v(cmp) v(cmpb) v(trk) v(trkb) v(lat) v(latb) v(lclk) v(overlap) i(vsense)
.tran 10p 220n

* Time the clk edges
.meas tran clk_rise when v(clk)={half} rise=1 from={start-1n}
.meas tran clk_fall when v(clk)={half} fall=1 from={start+5n}
.meas tran clk_rise_next when v(clk)={half} rise=1 from={start+15n}

* Time the edges after the clk fall
.meas tran az_fall when v(az)={half} fall=1 from={start+5n}
.meas tran azb_rise when v(azb)={half} rise=1 from={start+5n}
.meas tran ref_fall when v(ref)={half} fall=1 from={start+5n}
.meas tran refb_rise when v(refb)={half} rise=1 from={start+5n}
.meas tran cmp_rise when v(cmp)={half} rise=1 from={start+5n}
.meas tran cmpb_fall when v(cmpb)={half} fall=1 from={start+5n}
.meas tran trk_fall when v(trk)={half} fall=1 from={start+5n}
.meas tran trkb_rise when v(trkb)={half} rise=1 from={start+5n}
.meas tran lat_rise when v(lat)={half} rise=1 from={start+5n}
.meas tran latb_fall when v(latb)={half} fall=1 from={start+5n}
.meas tran lat_fall when v(lat)={half} fall=1 from={start+5n}
.meas tran latb_rise when v(latb)={half} rise=1 from={start+5n}
.meas tran lclk_rise when v(lclk)={half} rise=1 from={start+5n}

* Time the edges after the next clk rise
.meas tran cmp_fall when v(cmp)={half} fall=1 from={start+15n}
.meas tran cmpb_rise when v(cmpb)={half} rise=1 from={start+15n}
.meas tran az_rise when v(az)={half} rise=1 from={start+15n}
.meas tran azb_fall when v(azb)={half} fall=1 from={start+15n}
.meas tran ref_rise when v(ref)={half} rise=1 from={start+15n}
.meas tran refb_fall when v(refb)={half} fall=1 from={start+15n}
.meas tran trk_rise when v(trk)={half} rise=1 from={start+15n}
.meas tran trkb_fall when v(trkb)={half} fall=1 from={start+15n}
.meas tran lclk_fall when v(lclk)={half} fall=1 from={start+15n}

* Take each gap from the last gate of one switch to the first gate of the next
.meas tran gap_az_ref param='min(ref_fall,refb_rise)-max(az_fall,azb_rise)'
.meas tran gap_ref_cmp param='min(cmp_rise,cmpb_fall)-max(ref_fall,refb_rise)'
.meas tran gap_cmp_az param='min(az_rise,azb_fall)-max(cmp_fall,cmpb_rise)'
.meas tran gap_cmp_ref param='min(ref_rise,refb_fall)-max(cmp_fall,cmpb_rise)'
.meas tran gap_cmp_trk param='min(trk_rise,trkb_fall)-max(cmp_fall,cmpb_rise)'
.meas tran gap_trk_lat param='min(lat_rise,latb_fall)-max(trk_fall,trkb_rise)'

* Take the intervals on the true lines
.meas tran hold_cmp_trk param='trk_fall-cmp_rise'
.meas tran strobe_width param='lat_fall-lat_rise'
.meas tran sample_to_strobe_end param='lat_fall-trk_fall'
.meas tran az_to_strobe_end param='lat_fall-az_fall'

* Compare each complement with its true line
.meas tran skew_az param='max(abs(azb_rise-az_fall),abs(azb_fall-az_rise))'
.meas tran skew_ref param='max(abs(refb_rise-ref_fall),abs(refb_fall-ref_rise))'
.meas tran skew_cmp param='max(abs(cmpb_fall-cmp_rise),abs(cmpb_rise-cmp_fall))'
.meas tran skew_trk param='max(abs(trkb_rise-trk_fall),abs(trkb_fall-trk_rise))'
.meas tran skew_lat param='max(abs(latb_fall-lat_rise),abs(latb_rise-lat_fall))'

* Time the transitions from 10 to 90 percent
.meas tran az_fall_time trig v(az) val={high} fall=1 from={start+5n} targ v(az) val={low} fall=1 from={start+5n}
.meas tran az_rise_time trig v(az) val={low} rise=1 from={start+15n} targ v(az) val={high} rise=1 from={start+15n}
.meas tran azb_rise_time trig v(azb) val={low} rise=1 from={start+5n} targ v(azb) val={high} rise=1 from={start+5n}
.meas tran azb_fall_time trig v(azb) val={high} fall=1 from={start+15n} targ v(azb) val={low} fall=1 from={start+15n}
.meas tran ref_fall_time trig v(ref) val={high} fall=1 from={start+5n} targ v(ref) val={low} fall=1 from={start+5n}
.meas tran ref_rise_time trig v(ref) val={low} rise=1 from={start+15n} targ v(ref) val={high} rise=1 from={start+15n}
.meas tran refb_rise_time trig v(refb) val={low} rise=1 from={start+5n} targ v(refb) val={high} rise=1 from={start+5n}
.meas tran refb_fall_time trig v(refb) val={high} fall=1 from={start+15n} targ v(refb) val={low} fall=1 from={start+15n}
.meas tran cmp_rise_time trig v(cmp) val={low} rise=1 from={start+5n} targ v(cmp) val={high} rise=1 from={start+5n}
.meas tran cmp_fall_time trig v(cmp) val={high} fall=1 from={start+15n} targ v(cmp) val={low} fall=1 from={start+15n}
.meas tran cmpb_fall_time trig v(cmpb) val={high} fall=1 from={start+5n} targ v(cmpb) val={low} fall=1 from={start+5n}
.meas tran cmpb_rise_time trig v(cmpb) val={low} rise=1 from={start+15n} targ v(cmpb) val={high} rise=1 from={start+15n}
.meas tran trk_fall_time trig v(trk) val={high} fall=1 from={start+5n} targ v(trk) val={low} fall=1 from={start+5n}
.meas tran trk_rise_time trig v(trk) val={low} rise=1 from={start+15n} targ v(trk) val={high} rise=1 from={start+15n}
.meas tran trkb_rise_time trig v(trkb) val={low} rise=1 from={start+5n} targ v(trkb) val={high} rise=1 from={start+5n}
.meas tran trkb_fall_time trig v(trkb) val={high} fall=1 from={start+15n} targ v(trkb) val={low} fall=1 from={start+15n}
.meas tran lat_rise_time trig v(lat) val={low} rise=1 from={start+5n} targ v(lat) val={high} rise=1 from={start+5n}
.meas tran lat_fall_time trig v(lat) val={high} fall=1 from={start+5n} targ v(lat) val={low} fall=1 from={start+5n}
.meas tran latb_fall_time trig v(latb) val={high} fall=1 from={start+5n} targ v(latb) val={low} fall=1 from={start+5n}
.meas tran latb_rise_time trig v(latb) val={low} rise=1 from={start+5n} targ v(latb) val={high} rise=1 from={start+5n}
.meas tran lclk_rise_time trig v(lclk) val={low} rise=1 from={start+5n} targ v(lclk) val={high} rise=1 from={start+5n}
.meas tran lclk_fall_time trig v(lclk) val={high} fall=1 from={start+15n} targ v(lclk) val={low} fall=1 from={start+15n}

* Check that the tap and bus switches are never on together
.meas tran ref_cmp_overlap max v(overlap) from=0 to=220n

* Average the supply over three running periods, then parked with clk running
.meas tran supply_current avg i(vsense) from={start-20n} to={start+40n}
.meas tran supply_power param='supply_current*vdd'
.meas tran pd_current avg i(vsense) from={pd_on+15n} to={pd_on+55n}

* Read the parked levels
.meas tran park_az find v(az) at={pd_off-5n}
.meas tran park_azb find v(azb) at={pd_off-5n}
.meas tran park_ref find v(ref) at={pd_off-5n}
.meas tran park_refb find v(refb) at={pd_off-5n}
.meas tran park_cmp find v(cmp) at={pd_off-5n}
.meas tran park_cmpb find v(cmpb) at={pd_off-5n}
.meas tran park_trk find v(trk) at={pd_off-5n}
.meas tran park_trkb find v(trkb) at={pd_off-5n}
.meas tran park_lat find v(lat) at={pd_off-5n}
.meas tran park_latb find v(latb) at={pd_off-5n}
.meas tran park_lclk find v(lclk) at={pd_off-5n}

* Check for pulses from the park until the first clk fall after pd falls
.meas tran pd_release when v(pd)={half} fall=1 from={pd_off-1n}
.meas tran restart_clk_fall when v(clk)={half} fall=1 from={restart}
.meas tran quiet_cmp max v(cmp) from={pd_on} to={restart+10n}
.meas tran quiet_lat max v(lat) from={pd_on} to={restart+10n}
.meas tran quiet_lclk max v(lclk) from={pd_on} to={restart+10n}

* Time the first pulses after the restart
.meas tran restart_cmp_rise when v(cmp)={half} rise=1 from={pd_off}
.meas tran restart_cmp_fall when v(cmp)={half} fall=1 from={pd_off}
.meas tran restart_cmp_width param='restart_cmp_fall-restart_cmp_rise'
.meas tran restart_lat_rise when v(lat)={half} rise=1 from={pd_off}
.meas tran restart_lat_fall when v(lat)={half} fall=1 from={pd_off}
.meas tran restart_lat_width param='restart_lat_fall-restart_lat_rise'
.meas tran restart_lclk_rise when v(lclk)={half} rise=1 from={pd_off}
.meas tran restart_lclk_fall when v(lclk)={half} fall=1 from={pd_off}
.meas tran restart_lclk_width param='restart_lclk_fall-restart_lclk_rise'

.end
