model: full-scale steps of the whole stage at 20 MS/s, both polarities in both orders
.include ../../spice/stage.spice
.include ../stage_fixture.inc
.include ../sequencer_rtl.inc
vdd vdd 0 {vdd}
vramp ramp 0 1
.param lowrate=0 release=98.5n

* STIMULUS
* Three warm-up conversions (role 3, printed only), then +FS right after -FS and -FS right after
* +FS. At ss_hot the first sampling after the reset state pulls vcmin down by about 0.15 V, and
* the full-scale errors of the third conversion still read 0.03 %FS below those of later ones.
vdiff vin_diff 0 pwl(0n -0.5 146.25n -0.5 147.25n 0.5 196.25n 0.5 197.25n -0.5 246.25n -0.5
+ 247.25n 0.5 296.25n 0.5 297.25n -0.5)
vrole role 0 pwl(0n 3 246.25n 3 247.25n 1)

.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0) v(dacp1) v(dacp2)
+ v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)
tran 200p 355n
wrdata stage_steps.txt v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0)
+ v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)
.endc
.end
