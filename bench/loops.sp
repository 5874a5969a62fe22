amp loop gains on the stage's own network, in the hold and in the reset configuration
.include ../spice/mdac.spice
.include ../spice/amp.spice
.include amp_fixture.inc

* Every loop is opened with Middlebrook's double injection: a series voltage probe and a
* shunt current probe at the break, one AC run each, combined as
* T = (Tv*Ti - 1) / (Tv + Ti + 2). This holds when both sides of the break load each other.
* 20 points a decade read every margin within 0.07 degrees of 40 points a decade, at every corner.

.param hold = 1

vdd vdd 0 {vdd}
vdiff vin_diff 0 0

* PHASES
* At time zero the phases give the hold (hold = 1) or the reset (hold = 0) for the analyses,
* with the code D = 0 in the hold. The transient of the hold configuration then resets for the
* frame's 28 ns and holds again, to check the operating point that the inductors gave.
vp1 p1 0 pwl(0 {(1-hold)*vdd} 8n {(1-hold)*vdd} 8.08n {vdd} 32n {vdd} 32.08n 0)
vp1e p1e 0 pwl(0 {(1-hold)*vdd} 5n {(1-hold)*vdd} 5.08n {vdd} 30.4n {vdd} 30.48n 0)
vp2 p2 0 pwl(0 {hold*vdd} 5n {hold*vdd} 5.08n 0 33.1n 0 33.18n {vdd})
vp2e p2e 0 pwl(0 {hold*vdd} 4n {hold*vdd} 4.08n 0 33.1n 0 33.18n {vdd})
vp2e_b p2e_b 0 pwl(0 {(1-hold)*vdd} 4n {(1-hold)*vdd} 4.08n {vdd} 33.1n {vdd} 33.18n 0)
vbottom_hold hold 0 pwl(0n 0 5n 0 5.08n {vdd} 6.4375n {vdd} 6.5175n 0 32n 0 32.08n {vdd} 32.5n {vdd}
+ 32.58n 0)
vdac_on dac_on 0 pwl(0 {hold*vdd} 5n {hold*vdd} 5.08n 0 33.1n 0 33.18n {vdd})
vdac_off dac_off 0 0
rdacp0 dacp0 dac_on 1
rdacp1 dacp1 dac_on 1
rdacp2 dacp2 dac_on 1
rdacp3 dacp3 dac_on 1
rdacp4 dacp4 dac_off 1
rdacp5 dacp5 dac_off 1
rdacp6 dacp6 dac_off 1
rdacp7 dacp7 dac_off 1
rdacn0 dacn0 dac_off 1
rdacn1 dacn1 dac_off 1
rdacn2 dacn2 dac_off 1
rdacn3 dacn3 dac_off 1
rdacn4 dacn4 dac_on 1
rdacn5 dacn5 dac_on 1
rdacn6 dacn6 dac_on 1
rdacn7 dacn7 dac_on 1

* DC PATH
* Testbench only. The top plates float in the hold phase, so these inductors give them their
* sampled level for the operating point and are open at every frequency of interest.
ldcp tp vcmin 1e9
ldcn tn vcmin 1e9

* PROBES
* vofs moves one input for the large-signal gain; it is 0 in every other analysis.
vdmp gp tp_ofs dc 0 ac 1
vofs tp_ofs tp dc 0
vdmn gn tn dc 0 ac 1 180
idmp 0 tp dc 0 ac 0
idmn 0 tn dc 0 ac 0 180
vcm1 cm1b cm1a dc 0 ac 0
icm1 0 cm1a dc 0 ac 0
vcm2 cm2b cm2a dc 0 ac 0
icm2 0 cm2a dc 0 ac 0

Xamp vdd 0 gp gn vop von vcm vcmin ibias lowrate rst cm1a cm1b cm2a cm2b amp_core

.control
save v(gp) v(gn) v(tp) v(tn) v(vop) v(von) v(cm1a) v(cm1b) v(cm2a) v(cm2b) i(vdmp) i(vcm1) i(vcm2)
+ v(xamp.xp) v(xamp.xn) v(xamp.xota.tail) v(vcmin) v(xamp.vref1)
op
let optp = v(tp)
let optail = v(xamp.xota.tail)
let opvop = v(vop)
let opvon = v(von)
let opxp = v(xamp.xp)
let op_first_offset_mv = 1000 * (v(xamp.xp) - v(xamp.vref1))
let op_output_cm_v = (v(vop) + v(von)) / 2
print op_first_offset_mv op_output_cm_v

* HOLD LOOPS
ac dec 20 1k 10g
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 1
alter @idmn[acmag] = 1
ac dec 20 1k 10g
alter @idmp[acmag] = 0
alter @idmn[acmag] = 0
alter @vcm1[acmag] = 1
ac dec 20 1k 10g
alter @vcm1[acmag] = 0
alter @icm1[acmag] = 1
ac dec 20 1k 10g
alter @icm1[acmag] = 0
alter @vcm2[acmag] = 1
ac dec 20 1k 10g
alter @vcm2[acmag] = 0
alter @icm2[acmag] = 1
ac dec 20 1k 10g
alter @icm2[acmag] = 0

let tv = -ac1.v(tp) / ac1.v(gp)
let ti = (1 + ac2.i(vdmp)) / (-ac2.i(vdmp))
let t_dm = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac3.v(cm1a) / ac3.v(cm1b)
let ti = (1 + ac4.i(vcm1)) / (-ac4.i(vcm1))
let t_cm1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac5.v(cm2a) / ac5.v(cm2b)
let ti = (1 + ac6.i(vcm2)) / (-ac6.i(vcm2))
let t_cm2 = (tv * ti - 1) / (tv + ti + 2)
let gain_dm = (ac1.v(vop) - ac1.v(von)) / (ac1.v(gp) - ac1.v(gn))
let a0 = db(gain_dm)
meas ac a0_small_db find a0 at = 1k
meas ac ugf_ota when a0 = 0 fall = 1

* RETURN RATIOS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
let dm_db = db(t_dm)
let dm_deg = 180 * cph(t_dm) / pi
let cm1_db = db(t_cm1)
let cm1_deg = 180 * cph(t_cm1) / pi
let cm2_db = db(t_cm2)
let cm2_deg = 180 * cph(t_cm2) / pi
wrdata loops_ac.txt dm_db dm_deg cm1_db cm1_deg cm2_db cm2_deg

* MARGINS
* The output common mode reaches the pair through Cf and the floating top plates, and the
* tail turns it into a first-stage common-mode current. That local path is positive and, with a
* common-mode loop opened, stronger than one, so such a return ratio starts near 180 degrees and
* the opened system has one right-half-plane pole. The loop is then stable only if T encircles
* -1 once counter-clockwise: its phase must rise from 180 degrees towards 270 before the 0 dB
* crossing, and the margin is that rise. A loop that starts near 0 degrees keeps the usual
* margin, 180 degrees plus its phase. Both are taken from the nominal start (the multiple of 180
* degrees nearest the 1 kHz phase), because the bench's own DC path still turns the phase by a
* few degrees at 1 kHz. The turn is taken within one revolution, so a whole-turn step of the
* phase unwrapping reads nothing. A loop that turns the wrong way reads a negative margin, and a
* loop below 0 dB at low frequency, more than 30 degrees off its nominal start, or with no
* crossing, reads none.
foreach loop dm cm1 cm2
  let mag = db(t_$loop)
  let phase = 180 * cph(t_$loop) / pi
  meas ac lf_db find mag at = 1k
  meas ac lf_phase find phase at = 1k
  let start = lf_phase - 360 * floor((lf_phase + 180) / 360)
  let nominal = 180 * floor(lf_phase / 180 + 0.5)
  echo "loop_{$loop}_db = $&lf_db"
  echo "lf_phase_{$loop} = $&start"
  let crossing = 0
  meas ac crossing when mag = 0 fall = 1
  if crossing > 0 and lf_db > 0 and abs(lf_phase - nominal) < 30
    meas ac phase_at_crossing find phase at = crossing
    let turn = phase_at_crossing - nominal
    if abs(start) < 90
      let margin = 180 + turn - 360 * ceil(turn / 360)
    else
      let margin = turn - 360 * floor((turn + 180) / 360)
    end
    let crossing_mhz = crossing / 1e6
    echo "fc_{$loop}_mhz = $&crossing_mhz"
    echo "pm_{$loop} = $&margin"
  else
    echo "{$loop}_crossover_found = 0"
  end
end
let loop_dm = db(t_dm)
meas ac loop_gain_dm_db find loop_dm at = 1k

* LARGE-SIGNAL GAIN
* The inputs sit on the inductors at DC, so the amplifier is open loop there. A0 is the output
* swing of 1 V differential (0.25 V a side) over the input step that produces it. The p input
* faces vop through Cf, so the output falls as vofs rises.
* Steps of 10 uV read A0 up to 0.07 dB below steps of 2 uV (82.85 against 82.92 dB at ss_cold).
dc vofs -2m 2m 10u
let vout_dm = v(vop) - v(von)
let vin_low = 1
let vin_high = 1
meas dc vin_low when vout_dm = -0.5 cross = 1
meas dc vin_high when vout_dm = 0.5 cross = 1
if vin_low < 1 and vin_high < 1 and vin_low > vin_high
  let a0_db = db(1 / (vin_low - vin_high))
  print a0_db
else
  echo "large_signal_gain_found = 0"
end

* HOLD LEVELS
* After a reset and a fresh hold, against the inductor operating point. In a transient the 1e9 H
* of the DC path leave the matrix ill-conditioned, and the run stopped at its first steps with a
* timestep too small (at vrefp, vcm, ibias or lowrate, in five of the ten locked runs). Over these
* 150 ns 10 H is as open: even 0.1 V across it would move a top plate by less than 0.1 mV.
* Steps of up to 1 ns read the levels within 0.002 mV of steps of 50 ps at tt.
alter @ldcp[inductance] = 10
alter @ldcn[inductance] = 10
tran 1n 150n
alter @ldcp[inductance] = 1e9
alter @ldcn[inductance] = 1e9
meas tran hold_tp find v(tp) at = 149n
meas tran hold_tail find v(xamp.xota.tail) at = 149n
meas tran hold_vop find v(vop) at = 149n
meas tran hold_von find v(von) at = 149n
meas tran hold_xp find v(xamp.xp) at = 149n
let deltas = vector(5) * 0 - 1
let deltas[0] = 1000 * abs(hold_tp - op1.optp)
let deltas[1] = 1000 * abs(hold_tail - op1.optail)
let deltas[2] = 1000 * abs(hold_vop - op1.opvop)
let deltas[3] = 1000 * abs(hold_von - op1.opvon)
let deltas[4] = 1000 * abs(hold_xp - op1.opxp)
if vecmin(deltas) >= 0
  let op_delta_mv = vecmax(deltas)
  print op_delta_mv
end

* RESET LOOPS
* Outputs, first-stage outputs and Cc nodes shorted pairwise, top plates on vcmin: only the
* two common-mode loops are closed.
alterparam hold = 0
reset
op
alter @vcm1[acmag] = 1
ac dec 20 1k 10g
alter @vcm1[acmag] = 0
alter @icm1[acmag] = 1
ac dec 20 1k 10g
alter @icm1[acmag] = 0
alter @vcm2[acmag] = 1
ac dec 20 1k 10g
alter @vcm2[acmag] = 0
alter @icm2[acmag] = 1
ac dec 20 1k 10g
let tv = -ac7.v(cm1a) / ac7.v(cm1b)
let ti = (1 + ac8.i(vcm1)) / (-ac8.i(vcm1))
let t_cm1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac9.v(cm2a) / ac9.v(cm2b)
let ti = (1 + ac10.i(vcm2)) / (-ac10.i(vcm2))
let t_cm2 = (tv * ti - 1) / (tv + ti + 2)
foreach loop cm1 cm2
  let mag = db(t_$loop)
  let phase = 180 * cph(t_$loop) / pi
  meas ac lf_db find mag at = 1k
  meas ac lf_phase find phase at = 1k
  let start = lf_phase - 360 * floor((lf_phase + 180) / 360)
  let nominal = 180 * floor(lf_phase / 180 + 0.5)
  echo "loop_{$loop}_reset_db = $&lf_db"
  echo "lf_phase_{$loop}_reset = $&start"
  let crossing = 0
  meas ac crossing when mag = 0 fall = 1
  if crossing > 0 and lf_db > 0 and abs(lf_phase - nominal) < 30
    meas ac phase_at_crossing find phase at = crossing
    let turn = phase_at_crossing - nominal
    if abs(start) < 90
      let margin = 180 + turn - 360 * ceil(turn / 360)
    else
      let margin = turn - 360 * floor((turn + 180) / 360)
    end
    echo "pm_{$loop}_reset = $&margin"
  else
    echo "{$loop}_reset_crossover_found = 0"
  end
end
.endc
.end
