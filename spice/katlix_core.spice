* katlix_core
.subckt katlix_core vin refhi reflo clk pd lclk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss
Xsampler vin vbus trk trkb vdd vss katlix_sampler
Xclock clk clock_hold az azb ref refb cmp cmpb trk trkb lat latb lclk vdd vss katlix_clockgen
Xpower pd vdd vddc reflo t0 vss clock_hold katlix_powerdown

* slices from REFLO up; tap 32 is REFHI and its comparator is the dummy
Xslice1 vbus t0 t4 az azb ref refb cmp cmpb lat latb q1 q2 q3 q4 vddc vdd vss katlix_slice
Xslice2 vbus t4 t8 az azb ref refb cmp cmpb lat latb q5 q6 q7 q8 vddc vdd vss katlix_slice
Xslice3 vbus t8 t12 az azb ref refb cmp cmpb lat latb q9 q10 q11 q12 vddc vdd vss katlix_slice
Xslice4 vbus t12 t16 az azb ref refb cmp cmpb lat latb q13 q14 q15 q16 vddc vdd vss katlix_slice
Xslice5 vbus t16 t20 az azb ref refb cmp cmpb lat latb q17 q18 q19 q20 vddc vdd vss katlix_slice
Xslice6 vbus t20 t24 az azb ref refb cmp cmpb lat latb q21 q22 q23 q24 vddc vdd vss katlix_slice
Xslice7 vbus t24 t28 az azb ref refb cmp cmpb lat latb q25 q26 q27 q28 vddc vdd vss katlix_slice
Xslice8 vbus t28 refhi az azb ref refb cmp cmpb lat latb q29 q30 q31 q32 vddc vdd vss katlix_slice

* estimated wiring outside the slices, from the clock generator and sampler to the bank;
* each slice brings its own wiring in its extraction
Cbus vbus vss 30f
Cvddc vddc vss 100f
Caz az vss 30f
Cazb azb vss 30f
Cref ref vss 30f
Crefb refb vss 30f
Ccmp cmp vss 30f
Ccmpb cmpb vss 30f
Clat lat vss 30f
Clatb latb vss 30f
Ctrk trk vss 50f
Ctrkb trkb vss 50f
Clclk lclk vss 50f
Cq1 q1 vss 30f
Cq2 q2 vss 30f
Cq3 q3 vss 30f
Cq4 q4 vss 30f
Cq5 q5 vss 30f
Cq6 q6 vss 30f
Cq7 q7 vss 30f
Cq8 q8 vss 30f
Cq9 q9 vss 30f
Cq10 q10 vss 30f
Cq11 q11 vss 30f
Cq12 q12 vss 30f
Cq13 q13 vss 30f
Cq14 q14 vss 30f
Cq15 q15 vss 30f
Cq16 q16 vss 30f
Cq17 q17 vss 30f
Cq18 q18 vss 30f
Cq19 q19 vss 30f
Cq20 q20 vss 30f
Cq21 q21 vss 30f
Cq22 q22 vss 30f
Cq23 q23 vss 30f
Cq24 q24 vss 30f
Cq25 q25 vss 30f
Cq26 q26 vss 30f
Cq27 q27 vss 30f
Cq28 q28 vss 30f
Cq29 q29 vss 30f
Cq30 q30 vss 30f
Cq31 q31 vss 30f
Cq32 q32 vss 30f
.ends katlix_core
