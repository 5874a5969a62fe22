psrr: supply rejection at 1 MHz in a static hold after a real sampling phase
.include ../spice/stage.spice
.include stage_fixture.inc
.param lowrate=0 release=98.5n

* SUPPLY TONE
vdd vdd 0 dc {vdd} sin({vdd} 10m 1meg)
vramp ramp 0 1

* INPUT AND PHASES
* One sampling phase of a mid-scale input, then the hold of code 3 (D = 0) for 1.5 us. The
* tone is taken over the last whole microsecond, after the hold has settled.
vdiff vin_diff 0 0
vp1 p1 0 pwl(0 {vdd} 21.835n {vdd} 21.915n 0)
vp1e p1e 0 pwl(0 {vdd} 20.2725n {vdd} 20.3525n 0)
vp2 p2 0 pwl(0 0 24.96n 0 25.04n {vdd})
vp2e p2e 0 pwl(0 0 24.96n 0 25.04n {vdd})
vp2e_b p2e_b 0 pwl(0 {vdd} 24.96n {vdd} 25.04n 0)
vstrobe strobe 0 0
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

.control
set wr_singlescale
set wr_vecnames
save v(vop) v(von) v(vdd)
tran 1n 1.55u
linearize
wrdata psrr.txt v(vop) v(von) v(vdd)
.endc
