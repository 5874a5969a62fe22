startup: power-up with the phases at their reset levels, in the mode that lowrate selects
.include ../spice/stage.spice
.param lowrate=0

* SUPPLY RAMP
* The references, vcm, the inputs and every logic level come up with the supply. With the inputs
* already at 0.6 V on an unpowered stage the operating point had no solution at ss_cold, and
* ngspice fell back to a transient one.
vdd vdd 0 pwl(0 0 1u {vdd})
vramp ramp 0 pwl(0 0 1u 1)
vlogic_high logic_high 0 pwl(0 0 1u {vdd})
vmode mode 0 pwl(0 0 1u {lowrate*vdd})
vlow low 0 0

* REFERENCES AND BIAS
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
ribias ibias vdd 10meg

* INPUT
binp inp_source 0 v=0.6*v(ramp)
binn inn_source 0 v=0.6*v(ramp)
rinp inp_source vinp 50
rinn inn_source vinn 50

* PHASES
* The sequencer holds these levels for as long as reset is asserted, so sources stand in for it
* and no clock runs. p1e, hold and p2e_b are high, every other phase and DAC drive is low.
rp1 p1 low 1
rp1e p1e logic_high 1
rp2 p2 low 1
rhold hold logic_high 1
rp2e p2e low 1
rp2e_b p2e_b logic_high 1
rstrobe strobe low 1
rdacp7 dacp7 low 1
rdacp6 dacp6 low 1
rdacp5 dacp5 low 1
rdacp4 dacp4 low 1
rdacp3 dacp3 low 1
rdacp2 dacp2 low 1
rdacp1 dacp1 low 1
rdacp0 dacp0 low 1
rdacn7 dacn7 low 1
rdacn6 dacn6 low 1
rdacn5 dacn5 low 1
rdacn4 dacn4 low 1
rdacn3 dacn3 low 1
rdacn2 dacn2 low 1
rdacn1 dacn1 low 1
rdacn0 dacn0 low 1

* STAGE
xdut vdd 0 vinp vinn vrefp vrefn vcm ibias mode vop von p1 p1e p2 hold strobe
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ c5 c4 c3 c2 c1 c0 stage

* NEXT STAGE
* The same load as in the conversion benches. With p2e low its switches are open and its
* capacitors follow the common-mode source.
xnext_p_n vop p2e next_p 0 sg13_lv_nmos w=4u l=0.13u
xnext_p_p vop p2e_b next_p vdd sg13_lv_pmos w=8u l=0.13u
xnext_n_n von p2e next_n 0 sg13_lv_nmos w=4u l=0.13u
xnext_n_p von p2e_b next_n vdd sg13_lv_pmos w=8u l=0.13u
xnext_p_cap next_p 0 cap_cmim w=18.26u l=18.26u
xnext_n_cap next_n 0 cap_cmim w=18.26u l=18.26u
xnext_p_reset next_p p2e_b next_cm 0 sg13_lv_nmos w=2u l=0.13u
xnext_n_reset next_n p2e_b next_cm 0 sg13_lv_nmos w=2u l=0.13u
bnext_cm next_cm 0 v=0.6*v(ramp)
xnext_p_comparators vop 0 cap_cmim w=4.47u l=4.47u
xnext_n_comparators von 0 cap_cmim w=4.47u l=4.47u

.control
set wr_singlescale
set wr_vecnames
save v(mode) v(xdut.vcmin) v(xdut.xamp.xcore.vref1) v(xdut.xamp.xcore.xota.ntail) v(xdut.xamp.xcore.xota.vcn)
+ v(xdut.xamp.xcore.xota.vcp) v(xdut.xamp.xcore.xota.vcn2) v(xdut.xamp.xcore.xota.tail) v(xdut.xamp.xcore.xp) v(xdut.xamp.xcore.xn)
+ v(vop) v(von)
* Steps of up to 10 ns, written out every 2 ns: the ready time reads within 0.004 us of steps of
* 2 ns at every corner.
tran 2n 6.5u 0 10n
linearize
let vcmin = v(xdut.vcmin)
let vref1 = v(xdut.xamp.xcore.vref1)
let ntail = v(xdut.xamp.xcore.xota.ntail)
let cascode_n = v(xdut.xamp.xcore.xota.vcn)
let cascode_p = v(xdut.xamp.xcore.xota.vcp)
let cascode_2 = v(xdut.xamp.xcore.xota.vcn2)
let tail = v(xdut.xamp.xcore.xota.tail)
let first_cm = (v(xdut.xamp.xcore.xp) + v(xdut.xamp.xcore.xn)) / 2
let output_cm = (v(vop) + v(von)) / 2
let mode = v(mode)
wrdata startup.txt mode vcmin vref1 ntail cascode_n cascode_p cascode_2 tail first_cm output_cm
.endc
