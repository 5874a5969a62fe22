amp common-mode loops closed: output charge kicks in the reset and in the hold configuration
.include ../spice/mdac.spice
.include ../spice/amp.spice
.include amp_fixture.inc

vdd vdd 0 {vdd}
vdiff vin_diff 0 0

* PHASES
* Reset from the operating point to 198 ns, with the sampling phase on, then one long hold of
* code D = 0. Each configuration gets a common-mode charge kick of about 40 mV on both outputs,
* at 50 ns in the reset and at 250 ns in the hold, and 140 ns to recover.
vp1 p1 0 pwl(0 {vdd} 196n {vdd} 196.08n 0)
vp1e p1e 0 pwl(0 {vdd} 195n {vdd} 195.08n 0)
vp2 p2 0 pwl(0 0 198n 0 198.08n {vdd})
vp2e p2e 0 pwl(0 0 198n 0 198.08n {vdd})
bp2e_b p2e_b 0 v={vdd}-v(p2e)
vbottom_hold hold 0 pwl(0n 0 196n 0 196.08n {vdd} 197.2n {vdd} 197.28n 0)
rdacp0 dacp0 p2 1
rdacp1 dacp1 p2 1
rdacp2 dacp2 p2 1
rdacp3 dacp3 p2 1
rdacp4 dacp4 0 1
rdacp5 dacp5 0 1
rdacp6 dacp6 0 1
rdacp7 dacp7 0 1
rdacn0 dacn0 0 1
rdacn1 dacn1 0 1
rdacn2 dacn2 0 1
rdacn3 dacn3 0 1
rdacn4 dacn4 p2 1
rdacn5 dacn5 p2 1
rdacn6 dacn6 p2 1
rdacn7 dacn7 p2 1

* KICKS
* 50 fF from each output to a step of the supply, as a switch's charge would couple in.
vkick_reset kick_reset 0 pwl(0 0 50n 0 50.08n {vdd})
vkick_hold kick_hold 0 pwl(0 0 250n 0 250.08n {vdd})
XCkick_reset_p vop kick_reset cap_cmim w=5.77u l=5.77u
XCkick_reset_n von kick_reset cap_cmim w=5.77u l=5.77u
XCkick_hold_p vop kick_hold cap_cmim w=5.77u l=5.77u
XCkick_hold_n von kick_hold cap_cmim w=5.77u l=5.77u

Xamp vdd 0 tp tn vop von vcm vcmin ibias lowrate rst amp

.control
save v(vop) v(von) v(xamp.xcore.xp) v(xamp.xcore.xn)
* Steps of up to 200 ps: the ringing figures read within 0.011 points of steps of 50 ps at every
* corner.
tran 200p 400n
let output_cm = (v(vop) + v(von)) / 2
let first_cm = (v(xamp.xcore.xp) + v(xamp.xcore.xn)) / 2

* Each window: the kick's size just after it, the level the loops return to, the swing past
* that level on the far side (ringing, 0 where the return never passes it) and the last time the
* common mode is 1 mV away from it.
let kicks = vector(2)
let kicks[0] = 50n
let kicks[1] = 250n
let index = 0
foreach phase reset hold
  let kick_at = kicks[index]
  let index = index + 1
  let before_at = kick_at - 0.1n
  let after_at = kick_at + 0.3n
  let final_from = kick_at + 130n
  let window_end = kick_at + 140n
  meas tran cm_before find output_cm at = $&before_at
  meas tran cm_after find output_cm at = $&after_at
  meas tran cm_final avg output_cm from = $&final_from to = $&window_end
  meas tran cm_low min output_cm from = $&after_at to = $&window_end
  meas tran cm_high max output_cm from = $&after_at to = $&window_end
  let kick_mv = 1000 * (cm_after - cm_before)
  let ring_pct = 100 * (cm_final - cm_low) / (cm_after - cm_final)
  if ring_pct < 0
    let ring_pct = 0
  end
  let peak_pct = 100 * (cm_high - cm_final) / (cm_after - cm_final)
  let deviation = abs(output_cm - cm_final)
  let settled_at = 0
  meas tran settled_at when deviation = 1m fall = last from = $&after_at to = $&window_end
  let settle_ns = (settled_at - kick_at) * 1e9
  let drift_mv = 1000 * (cm_final - cm_before)
  echo "kick_{$phase}_mv = $&kick_mv"
  echo "peak_{$phase}_pct = $&peak_pct"
  echo "settle_{$phase}_ns = $&settle_ns"
  echo "drift_{$phase}_mv = $&drift_mv"
  echo "ring_{$phase}_pct = $&ring_pct"
end
.endc
.end
