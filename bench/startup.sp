startup: power-up with reset held, in the mode that lowrate selects
.include ../spice/stage.spice
.include stage_fixture.inc
.include sequencer_rtl.inc

* SUPPLY RAMP
* The references and vcm come up with the supply; reset stays asserted for the whole run.
vdd vdd 0 pwl(0 0 1u {vdd})
vramp ramp 0 pwl(0 0 1u 1)
.param release=1
vdiff vin_diff 0 0

.control
set wr_singlescale
set wr_vecnames
save v(mode) v(xdut.vcmin) v(xdut.xamp.xcore.vref1) v(xdut.xamp.xcore.xota.ntail) v(xdut.xamp.xcore.xota.vcn)
+ v(xdut.xamp.xcore.xota.vcp) v(xdut.xamp.xcore.xota.vcn2) v(xdut.xamp.xcore.xota.tail) v(xdut.xamp.xcore.xp) v(xdut.xamp.xcore.xn)
+ v(vop) v(von)
tran 2n 6.5u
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
