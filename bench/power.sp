power: supply, reference and bias power in both modes, logic as kit-cell transistors
.include ../spice/stage.spice
.include stage_fixture.inc
.include sequencer_gates.inc
vdd vdd 0 {vdd}
vramp ramp 0 1
.param lowrate=0 release=18.5n

* STIMULUS
* A mid-scale input that moves by a code each conversion, so the DAC switches every time. Reset
* ends early and the first two conversions are measured, because the logic as transistors makes
* this the slowest bench.
vdiff vin_diff 0 pwl(0n 0.1 66.25n 0.1 67.25n -0.1 216.25n -0.1 217.25n 0.25)

.control
save v(vdd) i(vdd) v(vrefp) v(refp_source) i(brefp_source) v(refn_source) i(brefn_source) v(cm_source)
+ i(bcm_source) v(ibias) v(clk_source) i(vclk) v(rst_source) i(vrst) v(lowrate_source) i(vlowrate)
+ v(mode) v(p2)
tran 20p 130n
let delivered = -v(vdd)*i(vdd) - v(refp_source)*i(brefp_source) - v(refn_source)*i(brefn_source)
+ - v(cm_source)*i(bcm_source) + v(ibias)*(10u - v(ibias)/10meg) - v(clk_source)*i(vclk)
+ - v(rst_source)*i(vrst) - v(lowrate_source)*i(vlowrate)
meas tran p20_w avg delivered from=26.25n to=126.25n
meas tran mode20 avg v(mode) from=26.25n to=126.25n
let p20_mw = p20_w*1e3
print p20_mw

alterparam lowrate=1
reset
tran 20p 430n
let delivered = -v(vdd)*i(vdd) - v(refp_source)*i(brefp_source) - v(refn_source)*i(brefn_source)
+ - v(cm_source)*i(bcm_source) + v(ibias)*(10u - v(ibias)/10meg) - v(clk_source)*i(vclk)
+ - v(rst_source)*i(vrst) - v(lowrate_source)*i(vlowrate)
meas tran p5_w avg delivered from=26.25n to=426.25n
meas tran mode5 avg v(mode) from=26.25n to=426.25n
let p5_mw = p5_w*1e3
print p5_mw
.endc
