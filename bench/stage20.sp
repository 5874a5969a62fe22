stage20: whole stage converting held inputs at 20 MS/s
.include ../spice/stage.spice
.include stage_fixture.inc
.include sequencer_rtl.inc
vdd vdd 0 {vdd}
vramp ramp 0 1
.param lowrate=0 release=98.5n

* STIMULUS
* Both sides of every threshold, the two ends of the range with +FS right after -FS and the
* reverse, then an overrange input (role 2, printed only) and a normal input after it.
vdiff vin_diff 0 pwl(0n 0.0425 97.25n 0.0425 146.25n 0.0425 147.25n -0.0425 196.25n -0.0425
+ 197.25n 0.0825 246.25n 0.0825 247.25n -0.0825 296.25n -0.0825 297.25n 0.1675 346.25n 0.1675
+ 347.25n -0.1675 396.25n -0.1675 397.25n 0.2075 446.25n 0.2075 447.25n -0.2075 496.25n -0.2075
+ 497.25n 0.2925 546.25n 0.2925 547.25n -0.2925 596.25n -0.2925 597.25n 0.3325 646.25n 0.3325
+ 647.25n -0.3325 696.25n -0.3325 697.25n -0.5 746.25n -0.5 747.25n 0.5 796.25n 0.5 797.25n -0.5
+ 846.25n -0.5 847.25n 0.6 896.25n 0.6 897.25n -0.45)
* Role of each conversion: 0 judged, 1 full-scale step, 2 overrange
vrole role 0 pwl(0n 0 746.25n 0 747.25n 1 846.25n 1 847.25n 2 896.25n 2 897.25n 0)

.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0) v(dacp1) v(dacp2)
+ v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7) v(mode)
tran 20p 960n
linearize
wrdata stage20.txt v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0)
+ v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)
.endc
