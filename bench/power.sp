power: supply, reference and bias power in both modes, logic as kit-cell transistors
.include ../spice/stage.spice
.include stage_fixture.inc
.include sequencer_gates.inc
vdd vdd 0 {vdd}
vramp ramp 0 1
.param lowrate=0 release=98.5n

* STIMULUS
* A mid-scale input that moves by a code each conversion, so the DAC switches every time.
vdiff vin_diff 0 pwl(0n 0.1 147.25n 0.1 148.25n -0.1 346.25n -0.1 347.25n 0.25 546.25n 0.25 547.25n -0.25)

.control
save v(vdd) i(vdd) v(vrefp) v(refp_source) i(brefp_source) v(refn_source) i(brefn_source) v(cm_source)
+ i(bcm_source) v(ibias) v(clk_source) i(vclk) v(rst_source) i(vrst) v(lowrate_source) i(vlowrate)
+ v(mode) v(p2)
tran 20p 260n
let delivered = -v(vdd)*i(vdd) - v(refp_source)*i(brefp_source) - v(refn_source)*i(brefn_source)
+ - v(cm_source)*i(bcm_source) + v(ibias)*(10u - v(ibias)/10meg) - v(clk_source)*i(vclk)
+ - v(rst_source)*i(vrst) - v(lowrate_source)*i(vlowrate)
meas tran p20_w avg delivered from=156.25n to=256.25n
meas tran mode20 avg v(mode) from=156.25n to=256.25n
let p20_mw = p20_w*1e3
print p20_mw

alterparam lowrate=1
reset
tran 20p 710n
let delivered = -v(vdd)*i(vdd) - v(refp_source)*i(brefp_source) - v(refn_source)*i(brefn_source)
+ - v(cm_source)*i(bcm_source) + v(ibias)*(10u - v(ibias)/10meg) - v(clk_source)*i(vclk)
+ - v(rst_source)*i(vrst) - v(lowrate_source)*i(vlowrate)
meas tran p5_w avg delivered from=306.25n to=706.25n
meas tran mode5 avg v(mode) from=306.25n to=706.25n
let p5_mw = p5_w*1e3
print p5_mw
.endc
