stage20: whole stage converting held inputs at 20 MS/s
.include ../spice/stage.spice
.include stage_fixture.inc
.include sequencer_rtl.inc
vdd vdd 0 {vdd}
vramp ramp 0 1
.param lowrate=0 release=98.5n

* TOLERANCE
* The run's reltol, against the 1e-4 of the other benches: the tolerance study (make tolerance)
* holds every settling figure within 0.005 %FS of a run at a tenfold tighter reltol.
.param tolerance=1e-3
.csparam tolerance_run={tolerance}

* STIMULUS
* Every conversion from the first after reset is judged: +-250 mV, then both sides of every
* threshold, the two ends of the range with +FS right after -FS and the reverse, then an overrange
* input (role 2, printed only) and a normal input after it.
vdiff vin_diff 0 pwl(0n 0.25 146.25n 0.25 147.25n -0.25 196.25n -0.25 197.25n 0.0425
+ 246.25n 0.0425 247.25n -0.0425 296.25n -0.0425 297.25n 0.0825 346.25n 0.0825 347.25n -0.0825
+ 396.25n -0.0825 397.25n 0.1675 446.25n 0.1675 447.25n -0.1675 496.25n -0.1675 497.25n 0.2075
+ 546.25n 0.2075 547.25n -0.2075 596.25n -0.2075 597.25n 0.2925 646.25n 0.2925 647.25n -0.2925
+ 696.25n -0.2925 697.25n 0.3325 746.25n 0.3325 747.25n -0.3325 796.25n -0.3325 797.25n -0.5
+ 846.25n -0.5 847.25n 0.5 896.25n 0.5 897.25n -0.5 946.25n -0.5 947.25n 0.6 996.25n 0.6
+ 997.25n -0.45)
* Role of each conversion: 0 judged, 1 full-scale step, 2 overrange
vrole role 0 pwl(0n 0 846.25n 0 847.25n 1 946.25n 1 947.25n 2 996.25n 2
+ 997.25n 0)

.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0) v(dacp1) v(dacp2)
+ v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7) v(mode) v(xdut.vgp) v(xdut.vgn) v(xdut.vcmin)
option reltol=$&tolerance_run
tran 200p 1060n

* RESET STATE
* The run starts from the operating point in reset: top plates on vcmin, outputs shorted at vcm.
let op_top_p = v(xdut.vgp)[0]
let op_top_n = v(xdut.vgn)[0]
let op_vcmin = v(xdut.vcmin)[0]
let op_out_p = v(vop)[0]
let op_out_n = v(von)[0]
let op_p1e = v(p1e)[0]
print op_top_p op_top_n op_vcmin op_out_p op_out_n op_p1e
wrdata stage20.txt v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0)
+ v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)
.endc
