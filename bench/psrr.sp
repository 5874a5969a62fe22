psrr: supply rejection at 1 MHz in a static hold after a real sampling phase
.include ../spice/mdac.spice
.include ../spice/amp.spice
.param lowrate=0

* SUPPLY TONE
vdd vdd 0 dc {vdd} sin({vdd} 10m 1meg)

* REFERENCES AND BIAS
vrefp_source refp_source 0 0.85
rrefp refp_source vrefp 20
crefp vrefp 0 50p
vrefn_source refn_source 0 0.35
rrefn refn_source vrefn 20
crefn vrefn 0 50p
vcm_source cm_source 0 0.6
rcm cm_source vcm 20
ccm vcm 0 50p
ibias_source 0 ibias 10u
ribias ibias vdd 10meg

* INPUT
vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source vinp 50
rinn inn_source vinn 50

* INPUT AND PHASES
* One sampling phase of a mid-scale input, then the hold of code 3 (D = 0) for 1.5 us. The
* tone is taken over the last whole microsecond, after the hold has settled.
vp1 p1 0 pwl(0 {vdd} 21.835n {vdd} 21.915n 0)
vp1e p1e 0 pwl(0 {vdd} 20.2725n {vdd} 20.3525n 0)
vp2 p2 0 pwl(0 0 24.96n 0 25.04n {vdd})
vp2e p2e 0 pwl(0 0 24.96n 0 25.04n {vdd})
vp2e_b p2e_b 0 pwl(0 {vdd} 24.96n {vdd} 25.04n 0)
vbottom_hold hold 0 pwl(0n 0 21.835n 0 21.915n {vdd} 23.3975n {vdd} 23.4775n 0)
vmode mode 0 {lowrate*vdd}
vdacp_high dacp_high 0 pwl(0 0 24.96n 0 25.04n {vdd})
vlow low 0 0
rdacp7 dacp7 low 1
rdacp6 dacp6 low 1
rdacp5 dacp5 low 1
rdacp4 dacp4 low 1
rdacp3 dacp3 dacp_high 1
rdacp2 dacp2 dacp_high 1
rdacp1 dacp1 dacp_high 1
rdacp0 dacp0 dacp_high 1
rdacn7 dacn7 dacp_high 1
rdacn6 dacn6 dacp_high 1
rdacn5 dacn5 dacp_high 1
rdacn4 dacn4 dacp_high 1
rdacn3 dacn3 low 1
rdacn2 dacn2 low 1
rdacn1 dacn1 low 1
rdacn0 dacn0 low 1

* SAMPLING NETWORK AND AMPLIFIER
* The stage less its sub-ADC and ladder. In the hold these touch only the input pins and the
* references, which the bench's sources hold.
xmdac vdd 0 vinp vinn vrefp vrefn vcmin vgp vgn vop von p1 p1e p2 hold
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ rst tpoff mdac
xamp vdd 0 vgp vgn vop von vcm vcmin ibias mode rst amp

* STAGE WIRE LOADS
xwinp vinp 0 cparasitic c=30f
xwinn vinn 0 cparasitic c=30f
xwop vop 0 cparasitic c=20f
xwon von 0 cparasitic c=20f
xwrefp vrefp 0 cparasitic c=40f
xwrefn vrefn 0 cparasitic c=40f

* NEXT STAGE
* 0.5 pF per side tracks the residue while p2e is high. Six comparator inputs add about 30 fF.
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

.control
set wr_singlescale
set wr_vecnames
save v(vop) v(von) v(vdd)
* Steps of up to 10 ns, written out every 2 ns: psrr reads within 0.04 dB of steps of 2 ns in
* every sample at every corner, from 55 to 89 dB.
tran 2n 1.55u 0 10n
linearize
wrdata psrr.txt v(vop) v(von) v(vdd)
.endc
