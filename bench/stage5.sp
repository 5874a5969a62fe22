stage5: whole stage, full-scale steps in both orders at 5 MS/s
.include ../spice/stage.spice
.include stage_fixture.inc
.include sequencer_rtl.inc
vdd vdd 0 {vdd}
vramp ramp 0 1
.param lowrate=1 release=98.5n

* STIMULUS
vdiff vin_diff 0 pwl(0n 0.2 97.25n 0.2 296.25n 0.2 297.25n -0.5 496.25n -0.5 497.25n 0.5
+ 696.25n 0.5 697.25n -0.5)
* Role of each conversion: 0 judged, 1 full-scale step
vrole role 0 pwl(0n 0 296.25n 0 297.25n 1)

.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0) v(dacp1) v(dacp2)
+ v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7) v(mode)
tran 20p 910n
linearize
wrdata stage5.txt v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0)
+ v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)
.endc
