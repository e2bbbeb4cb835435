Katlix comparator noise around the trip point

* Corner header in the run folder, cell netlists from the build tree
.include corner.spice
.include ../build/xschem/katlix_comparator.spice
.include comparator_probe.spice
.include ../build/xschem/katlix_ladder4.spice
.include ../build/xschem/katlix_sampler.spice
.include ../build/xschem/katlix_powerdown.spice

* Supply and phase levels, held static
Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}

* Auto-zero: tap 16 of the ladder with its pins and the REFLO switch, az and ref closed
Vrefhi refhi_pin 0 {vrefhi}
Rrefhi refhi_pin t32 10
Vreflo reflo_pin 0 {vreflo}
Rreflo reflo_pin reflo 10
Xpower 0 vdd vddc reflo t0 0 clock_hold katlix_powerdown
Xladder1 t0 t1 t2 t3 t4 0 katlix_ladder4
Xladder2 t4 t5 t6 t7 t8 0 katlix_ladder4
Xladder3 t8 t9 t10 t11 t12 0 katlix_ladder4
Xladder4 t12 t13 t14 t15 t16 0 katlix_ladder4
Xladder5 t16 t17 t18 t19 t20 0 katlix_ladder4
Xladder6 t20 t21 t22 t23 t24 0 katlix_ladder4
Xladder7 t24 t25 t26 t27 t28 0 katlix_ladder4
Xladder8 t28 t29 t30 t31 t32 0 katlix_ladder4
Vbus_az bus_az 0 {(vrefhi+vreflo)/2} ac 1
Xaz bus_az t16 high 0 high 0 0 high 0 high q_az vdd vdd 0 katlix_comparator

* Compare: the bottom plate on a driven bus with az and ref open. The top plate keeps the trip point
* that auto-zero stored, which a noiseless 1 GOhm from the first stage's output stands for at DC.
Vbus_cmp bus_cmp 0 {(vrefhi+vreflo)/2} ac 1
Vtap_cmp tap_cmp 0 {(vrefhi+vreflo)/2}
Xcmp bus_cmp tap_cmp 0 high 0 high high 0 0 high q_cmp vdd vdd 0 tp_cmp o1_cmp katlix_comparator_probe
Rstored tp_cmp o1_cmp 1e9 noisy=0

* Tracking: the sampler on the bus with its share of the bank, from VIN through 100 Ohm
Vin vin_pin 0 {(vrefhi+vreflo)/2} ac 1
Rin vin_pin vin 100
Xsampler vin bus_trk high 0 vdd 0 katlix_sampler
Cbank bus_trk 0 600f
Vtap_trk tap_trk 0 {(vrefhi+vreflo)/2}
Xtrk bus_trk tap_trk high 0 high 0 0 high 0 high q_trk vdd vdd 0 katlix_comparator

* Ladder alone, between ideal references, with a current probe on its middle tap
Vtop top 0 {vrefhi}
Vbottom l0 0 {vreflo}
Xalone1 l0 l1 l2 l3 l4 0 katlix_ladder4
Xalone2 l4 l5 l6 l7 l8 0 katlix_ladder4
Xalone3 l8 l9 l10 l11 l12 0 katlix_ladder4
Xalone4 l12 l13 l14 l15 l16 0 katlix_ladder4
Xalone5 l16 l17 l18 l19 l20 0 katlix_ladder4
Xalone6 l20 l21 l22 l23 l24 0 katlix_ladder4
Xalone7 l24 l25 l26 l27 l28 0 katlix_ladder4
Xalone8 l28 l29 l30 l31 top 0 katlix_ladder4
Iprobe 0 l16 dc 0 ac 1

* Coupling and hold capacitors alone, for their kT/C
Vcoupling coupling_top 0 0 ac 1
Xcoupling coupling_top 0 katlix_coupling_alone
Vhold hold_top 0 0 ac 1
Xhold hold_top 0 katlix_hold_alone

.option sparse

.control
set num_threads=1
op
print v(t16) v(xaz.tp) v(xaz.o1) v(tp_cmp) v(o1_cmp) v(bus_trk)

* Measure the capacitors at 1 MHz
ac lin 1 1meg 1meg
let coupling = mag(i(vcoupling)) / (2 * pi * 1meg)
let hold = mag(i(vhold)) / (2 * pi * 1meg)
echo "coupling_farad = $&coupling"
echo "hold_farad = $&hold"

* Sample the auto-zero phase: tap, switches and the first stage in its loop
noise v(xaz.tp, xaz.bp) vbus_az dec 20 1meg 100g
echo "az_noise = $&onoise_total"

* Run the compare phase: the first stage's output noise and its gain from the bus
noise v(o1_cmp) vbus_cmp dec 20 1meg 100g
echo "compare_noise = $&onoise_total"
ac dec 20 1meg 100g
meas ac compare_gain find vm(o1_cmp) at=10meg
let corner_level = compare_gain / sqrt(2)
meas ac compare_bandwidth when vm(o1_cmp)=$&corner_level fall=1

* Sample the bus at the end of tracking
noise v(bus_trk) vin dec 20 1k 100g
echo "bus_noise = $&onoise_total"

* Check that the ladder's poly resistors make noise, over 1 MHz to 1.1 MHz
noise v(l16) iprobe lin 11 1meg 1.1meg
echo "ladder_band_noise = $&onoise_total"
ac lin 1 1meg 1meg
let ladder_impedance = real(v(l16))
echo "ladder_ohm = $&ladder_impedance"
.endc

.end
