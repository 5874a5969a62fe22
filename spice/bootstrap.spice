* Gate-bootstrapped NMOS input switch driver, one per side

.subckt bootstrap vdd vss vin gate p1

* CLOCK PHASES
* p1b starts the gate discharge, p1d steers the boost, p1bd moves the plate last
XM1 p1b p1 vss vss sg13_lv_nmos w=1u l=0.13u
XM2 p1b p1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XM3 p1d p1b vss vss sg13_lv_nmos w=1u l=0.13u
XM4 p1d p1b vdd vdd sg13_lv_pmos w=2u l=0.13u
* The plate release waits about 0.2 ns for the gate to turn XM11 on, hence the long stages.
XM5 pd1 p1d vss vss sg13_lv_nmos w=0.5u l=1u
XM6 pd1 p1d vdd vdd sg13_lv_pmos w=1u l=1u
XM18 pd2 pd1 vss vss sg13_lv_nmos w=0.5u l=1u
XM19 pd2 pd1 vdd vdd sg13_lv_pmos w=1u l=1u
XM20 p1bd pd2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM21 p1bd pd2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* BOOST CAPACITOR
XC1 top bot cap_cmim w=20u l=20u                     ; 600 fF against about 110 fF of gate net, boost near 0.86 vdd

* PRECHARGE
XM7 top gate vdd top sg13_lv_pmos w=1u l=0.13u       ; well on top, the highest node in both phases
* The plate is released late, once the gate has started to rise, because a floating plate
* is pulled below ground by the charge the gate takes from the capacitor. It is grounded
* late too, after the gate has come down.
XM8 bot p1bd vss vss sg13_lv_nmos w=2u l=0.13u

* GATE BOOST
XM10 gate pg top top sg13_lv_pmos w=4u l=0.13u       ; charges about 100 fF of gates in well under 0.5 ns
XM11 bot gate vin vss sg13_lv_nmos w=2u l=0.13u      ; plate follows the input, Vgs = boost
XM12 pg gate bot vss sg13_lv_nmos w=0.5u l=0.13u     ; holds the PMOS gate on the plate, Vsg = boost
XM13 pg p1d bot vss sg13_lv_nmos w=0.5u l=0.13u      ; starts the boost while the plate is still low
XM14 pg p1d vdd vdd sg13_lv_pmos w=1u l=0.13u

* GATE DISCHARGE
* The cascode keeps XM16 within vdd, and XM17 holds its source at vdd while the
* gate is boosted, so XM15 never sees more than the input across drain and source.
XM15 gate vdd mid vss sg13_lv_nmos w=2u l=0.13u
XM16 mid p1b vss vss sg13_lv_nmos w=1u l=0.13u        ; weaker than XM15, so mid trails the gate down
XM17 mid p1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

.ends bootstrap
