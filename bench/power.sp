power: supply, reference, bias and pin power in both modes, the logic as kit-cell transistors in a run of its own
.include ../spice/stage.spice
.param lowrate=1 release=6n part=0  $ reset ends early, because each nanosecond of logic costs seconds
vdd vdd 0 {vdd}

* TWO CIRCUITS
* part 0 is the stage with the sequencer in cosimulation, part 1 the mapped sequencer alone with
* the same clock, reset, lowrate and decisions. Apart, neither run carries the other's devices,
* and the logic as transistors has some 2,600 of them.
.if (part == 0)
vramp ramp 0 1
.include stage_fixture.inc
.include sequencer_rtl.inc
vdiff vin_diff 0 0.1
.else
.include sequencer_gates.inc
.endif

.control
* STAGE
* One run covers both modes, because the cosimulated sequencer does not start again after a
* reset. It starts at 5 MS/s, and lowrate falls at 100 ns, so the first frame (12.55 to
* 212.55 ns) is at 5 MS/s and the stage runs at 20 MS/s from its end. The 20 MS/s frame is
* read four frames later, where the bias has settled to within 0.2 % of its final power.
* ngspice reports the pause at 100 ns as too many iterations without convergence, as it does
* for the first pause of any run. The run resumes from the same point, and the 5 MS/s frame
* reads the same power as a run without the pause.
save v(vdd) i(vdd) v(refp_source) i(brefp_source) v(refn_source) i(brefn_source) v(cm_source)
+ i(bcm_source) v(ibias) v(clk_source) i(vclk) v(rst_source) i(vrst) v(lowrate_source) i(vlowrate)
+ v(mode)
stop when time = 100n
tran 20p 462.5n 0 200p
alter vlowrate dc = 0
resume
let delivered = -v(vdd)*i(vdd) - v(refp_source)*i(brefp_source) - v(refn_source)*i(brefn_source)
+ - v(cm_source)*i(bcm_source) + v(ibias)*(10u - v(ibias)/10meg) - v(clk_source)*i(vclk)
+ - v(rst_source)*i(vrst) - v(lowrate_source)*i(vlowrate)
meas tran analog5_w avg delivered from=12.5n to=212.5n
meas tran mode5 avg v(mode) from=12.5n to=212.5n
meas tran analog20_w avg delivered from=412.5n to=462.5n
meas tran mode20 avg v(mode) from=412.5n to=462.5n
let analog20_mw = analog20_w*1e3
let analog5_mw = analog5_w*1e3
set analog20 = $&analog20_mw
set analog5 = $&analog5_mw

* LOGIC
* The logic needs no frames to settle, so it is read in the first frame of each mode. It runs at
* reltol 1e-3, which reads its power 2.5 to 3 % low against 3e-4 (0.397 against 0.407 mW at
* 20 MS/s, tt) and shortens the bench from 15 to 11 minutes, the last run of the sign-off.
alterparam part=1
reset
option reltol=1e-3
save v(vdd) i(vdd) v(clk_source) i(vclk) v(rst_source) i(vrst) v(lowrate_source) i(vlowrate) v(mode)
tran 20p 262.5n 0 200p
let delivered = -v(vdd)*i(vdd) - v(clk_source)*i(vclk) - v(rst_source)*i(vrst) - v(lowrate_source)*i(vlowrate)
meas tran logic5_w avg delivered from=12.5n to=212.5n
meas tran logic_mode5 avg v(mode) from=12.5n to=212.5n
meas tran logic20_w avg delivered from=212.5n to=262.5n
meas tran logic_mode20 avg v(mode) from=212.5n to=262.5n

* FIGURES
* The stage's vectors stay with its own run, so its figures come over as variables.
let analog20_mw = $analog20
let analog5_mw = $analog5
let logic20_mw = logic20_w*1e3
let logic5_mw = logic5_w*1e3
let p20_mw = analog20_mw + logic20_mw
let p5_mw = analog5_mw + logic5_mw
print analog20_mw logic20_mw p20_mw analog5_mw logic5_mw p5_mw
.endc
