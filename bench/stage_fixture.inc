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
ibias_source 0 ibias 10u
ribias ibias 0 10meg

* CLOCK AND CONTROL PINS
vclk clk_source 0 pulse(0 {vdd} 0 80p 80p 1.4825n 3.125n)
rclk clk_source clk 50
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
* In reset the operating point has a second solution with the outputs near 0.15 V at the slow
* and hot corners, which a supply ramp never reaches (startup bench). The nodeset steers ngspice
* to the solution that power-up gives.
.nodeset v(vop)=0.6 v(von)=0.6
xdut vdd 0 vinp vinn vrefp vrefn vcm ibias mode vop von p1 p1e p2 strobe
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ c5 c4 c3 c2 c1 c0 stage

* NEXT STAGE
* 0.5 pF per side tracks the residue while p2e is high and is reset to 0.6 V while it is low, so
* every hold phase starts by sharing charge with it. Six comparator inputs add about 30 fF.
xnext_p_n vop p2e next_p 0 sg13_lv_nmos w=4u l=0.13u
xnext_p_p vop p2e_b next_p vdd sg13_lv_pmos w=8u l=0.13u
xnext_n_n von p2e next_n 0 sg13_lv_nmos w=4u l=0.13u
xnext_n_p von p2e_b next_n vdd sg13_lv_pmos w=8u l=0.13u
xnext_p_cap next_p 0 cap_cmim w=18.26u l=18.26u
xnext_n_cap next_n 0 cap_cmim w=18.26u l=18.26u
xnext_p_reset next_p p2e_b next_cm 0 sg13_lv_nmos w=2u l=0.13u
xnext_n_reset next_n p2e_b next_cm 0 sg13_lv_nmos w=2u l=0.13u
vnext_cm next_cm 0 0.6
xnext_p_comparators vop 0 cap_cmim w=4.47u l=4.47u
xnext_n_comparators von 0 cap_cmim w=4.47u l=4.47u
