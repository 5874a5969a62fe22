stage5: whole stage, full-scale steps in both orders at 5 MS/s
.include ../spice/stage.spice
.include stage_fixture.inc
.include sequencer_rtl.inc
vdd vdd 0 {vdd}
vramp ramp 0 1
.param lowrate=1 release=98.5n

* TOLERANCE
* The run's reltol, against the 1e-4 of the other benches: the tolerance study (make tolerance)
* holds every settling figure within 0.005 %FS of a run at a tenfold tighter reltol.
.param tolerance=1e-3
.csparam tolerance_run={tolerance}

* STIMULUS
* Every conversion from the first after reset is judged: +-200 mV, then -FS, +FS and -FS, so
* each full-scale step follows the other polarity.
vdiff vin_diff 0 pwl(0n 0.2 296.25n 0.2 297.25n -0.2 496.25n -0.2 497.25n -0.5 696.25n -0.5
+ 697.25n 0.5 896.25n 0.5 897.25n -0.5)
* Role of each conversion: 0 judged, 1 full-scale step
vrole role 0 pwl(0n 0 496.25n 0 497.25n 1)

.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0) v(dacp1) v(dacp2)
+ v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7) v(mode) v(xdut.vgp) v(xdut.vgn) v(xdut.vcmin)
option reltol=$&tolerance_run
tran 200p 1110n

* RESET STATE
* The run starts from the operating point in reset: top plates on vcmin, outputs shorted at vcm.
let op_top_p = v(xdut.vgp)[0]
let op_top_n = v(xdut.vgn)[0]
let op_vcmin = v(xdut.vcmin)[0]
let op_out_p = v(vop)[0]
let op_out_n = v(von)[0]
let op_p1e = v(p1e)[0]
print op_top_p op_top_n op_vcmin op_out_p op_out_n op_p1e
wrdata stage5.txt v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0)
+ v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)
.endc
