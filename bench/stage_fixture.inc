* REFERENCES AND BIAS
* The deck supplies vdd and a node ramp, 1 in normal runs, that scales the references for power-up.
brefp_source refp_source 0 v=0.85*v(ramp)
rrefp refp_source vrefp 20
crefp vrefp 0 50p
brefn_source refn_source 0 v=0.35*v(ramp)
rrefn refn_source vrefn 20
crefn vrefn 0 50p
bcm_source cm_source 0 v=0.6*v(ramp)
rcm cm_source vcm 20
ccm vcm 0 50p
* The bias source's 10 Mohm goes to vdd, as a mirror from the supply gives, so the pin gets
* 10 uA or a little more.
ibias_source 0 ibias 10u
ribias ibias vdd 10meg

* CONTROL PINS
* The 320 MHz clock is digital, in sequencer_rtl.inc, the only block that it drives here.
vrst rst_source 0 pwl(0 0 {release-40p} 0 {release+40p} {vdd})
rrst rst_source rst_n 50
vlowrate lowrate_source 0 {lowrate*vdd}
rlowrate lowrate_source lowrate 50

* INPUT
* The deck drives vin_diff; each pin gets half of it around 0.6 V through its own 50 ohm.
binp inp_source 0 v=0.6+v(vin_diff)/2
binn inn_source 0 v=0.6-v(vin_diff)/2
rinp inp_source vinp 50
rinn inn_source vinn 50

* STAGE
xdut vdd 0 vinp vinn vrefp vrefn vcm ibias mode vop von p1 p1e p2 hold strobe
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ c5 c4 c3 c2 c1 c0 stage

.include next_stage.inc
