power: supply, reference, bias and pin power in both modes, the logic as kit-cell transistors in a run of its own
.include ../spice/stage.spice
.param lowrate=1 release=6n part=0  $ reset ends early, because each nanosecond of logic costs seconds
vdd vdd 0 {vdd}

* TWO CIRCUITS
* part 0 is the stage with the sequencer in cosimulation on a digital clock, part 1 the mapped
* sequencer alone, with its clock pin driven at the same rate and the same reset, lowrate and
* decisions; the clock's pin power is counted there. The output buffers of sequencer_rtl.inc draw
* from vdd in part 0, so the charge on the stage's pins is counted there as well as by the pin
* loads of part 1. Apart, neither run carries the other's devices,
* and the logic as transistors has some 2,600 of them.
* Three runs share this deck: the stage in both modes, then the logic at 20 MS/s, in this ngspice,
* and the logic at 5 MS/s, the longest of the three, in a second ngspice beside it
* (bench/beside.sh). At tt the stage takes about 3 minutes, the 5 MS/s logic about 6 and the
* 20 MS/s logic about 2 (each on one thread).
.if (part == 0)
vramp ramp 0 1
.include stage_fixture.inc
.include sequencer_rtl.inc
vdiff vin_diff 0 0.1
.else
.include sequencer_gates.inc
.endif

.control
* LOGIC AT 5 MS/s
* The second ngspice runs this deck with the variable logic5 set, and does only this part. Its
* first frame after reset is at 5 MS/s (lowrate high), and it hands its two figures back in
* logic5.raw. signoff writes the deck as run.sp in the run's folder, the working folder here.
if $?logic5
  alterparam part=1
  reset
  option reltol=1e-3
  save v(vdd) i(vdd) v(clk_source) i(vclk) v(rst_source) i(vrst) v(lowrate_source) i(vlowrate)
  + v(mode)
  tran 20p 212.5n 0 200p
  let delivered = -v(vdd)*i(vdd) - v(clk_source)*i(vclk) - v(rst_source)*i(vrst)
  + - v(lowrate_source)*i(vlowrate)
  meas tran logic5_w avg delivered from=12.5n to=212.5n
  meas tran logic_mode5 avg v(mode) from=12.5n to=212.5n
  set logicplot = $curplot
  setplot new
  let logic5_w = {$logicplot}.logic5_w
  let logic_mode5 = {$logicplot}.logic_mode5
  write logic5.raw logic5_w logic_mode5
  quit
end
shell sh $ROOT/bench/beside.sh start run.sp logic5

* STAGE
* One run covers both modes, because the cosimulated sequencer does not start again after a
* reset. It starts at 5 MS/s, and lowrate falls at 100 ns, so the first frame (12.55 to
* 212.55 ns) is at 5 MS/s and the stage runs at 20 MS/s from its end. The 20 MS/s frame is
* read four frames later, where the bias has settled to within 0.2 % of its final power.
* ngspice reports the pause at 100 ns as too many iterations without convergence, as it does
* for the first pause of any run. The run resumes from the same point, and the 5 MS/s frame
* reads the same power as a run without the pause.
save v(vdd) i(vdd) v(refp_source) i(brefp_source) v(refn_source) i(brefn_source) v(cm_source)
+ i(bcm_source) v(ibias) v(rst_source) i(vrst) v(lowrate_source) i(vlowrate) v(mode)
stop when time = 100n
tran 20p 462.5n 0 200p
alter vlowrate dc = 0
resume
let delivered = -v(vdd)*i(vdd) - v(refp_source)*i(brefp_source) - v(refn_source)*i(brefn_source)
+ - v(cm_source)*i(bcm_source) + v(ibias)*10u - v(rst_source)*i(vrst)
+ - v(lowrate_source)*i(vlowrate)
meas tran analog5_w avg delivered from=12.5n to=212.5n
meas tran mode5 avg v(mode) from=12.5n to=212.5n
meas tran analog20_w avg delivered from=412.5n to=462.5n
meas tran mode20 avg v(mode) from=412.5n to=462.5n
let analog20_mw = analog20_w*1e3
let analog5_mw = analog5_w*1e3
set analog20 = $&analog20_mw
set analog5 = $&analog5_mw

* LOGIC AT 20 MS/s
* The logic needs no frames to settle, so each mode is read in the first frame after reset. The
* logic runs at reltol 1e-3, which reads its power 2.5 to 3 % low against 3e-4 (0.397 against
* 0.407 mW at 20 MS/s, tt) and takes a quarter less time.
alterparam part=1
alterparam lowrate=0
reset
option reltol=1e-3
save v(vdd) i(vdd) v(clk_source) i(vclk) v(rst_source) i(vrst) v(lowrate_source) i(vlowrate) v(mode)
tran 20p 62.5n 0 200p
let delivered = -v(vdd)*i(vdd) - v(clk_source)*i(vclk) - v(rst_source)*i(vrst) - v(lowrate_source)*i(vlowrate)
meas tran logic20_w avg delivered from=12.5n to=62.5n
meas tran logic_mode20 avg v(mode) from=12.5n to=62.5n
let logic20_mw = logic20_w*1e3
set logic20 = $&logic20_mw
shell sh $ROOT/bench/beside.sh wait logic5
load logic5.raw

* FIGURES
* The figures of the other runs come over as variables, and logic5.raw is the current plot.
let analog20_mw = $analog20
let analog5_mw = $analog5
let logic20_mw = $logic20
let logic5_mw = logic5_w*1e3
let p20_mw = analog20_mw + logic20_mw
let p5_mw = analog5_mw + logic5_mw
print logic_mode5 analog20_mw logic20_mw p20_mw analog5_mw logic5_mw p5_mw
.endc
