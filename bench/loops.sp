amp loop gains in the hold phase, differential and both common-mode loops
.include ../spice/amp.spice

* Every loop is opened with Middlebrook's double injection: a series voltage probe and a
* shunt current probe at the break, one AC run each, combined as
* T = (Tv*Ti - 1) / (Tv + Ti + 2). This holds when both sides of the break load each other.

.param lowlevel = {lowrate}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 20
XCcm vcm 0 cap_cmim w=182.6u l=182.6u $ 50 pF at the pin
ibsrc 0 ibias 10u
rbias ibias 0 10meg
vlow lowrate 0 {lowlevel*vdd}

* PHASES
* The analyses see the hold state at time zero. The transient then resets the amplifier
* and holds again, to check the operating point that the inductors gave.
vrst rstsrc 0 pwl(0 0 5n 0 5.1n {vdd} 50n {vdd} 50.1n 0)
rrst rstsrc rst 50
vrstb rstbsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 50n 0 50.1n {vdd})
rrstb rstbsrc rstb 50
vtop topsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 49n 0 49.1n {vdd})
rtop topsrc topgate 50

* BOTTOM PLATES
vbp bpsrc 0 0.6
vbn bnsrc 0 0.6
rbp bpsrc bp 75
rbn bnsrc bn 75

* HOLD-PHASE NETWORK
XCsp1 tp bp cap_cmim w=12.91u l=12.91u
XCsp2 tp bp cap_cmim w=12.91u l=12.91u
XCsp3 tp bp cap_cmim w=12.91u l=12.91u
XCsp4 tp bp cap_cmim w=12.91u l=12.91u
XCsn1 tn bn cap_cmim w=12.91u l=12.91u
XCsn2 tn bn cap_cmim w=12.91u l=12.91u
XCsn3 tn bn cap_cmim w=12.91u l=12.91u
XCsn4 tn bn cap_cmim w=12.91u l=12.91u
XCfp tp vop cap_cmim w=12.91u l=12.91u
XCfn tn von cap_cmim w=12.91u l=12.91u
XWtp tp 0 cparasitic c=50f
XWtn tn 0 cparasitic c=50f
XMtp tp topgate vcmin vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMtn tn topgate vcmin vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMon vop rst von 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMop vop rstb von vdd sg13_lv_pmos w=8u l=0.13u ng=1

* DC PATH
* Testbench only. The top plates float in the hold phase, so these inductors give them their
* sampled level for the operating point and are open at every frequency of interest.
ldcp tp vcmin 1e9
ldcn tn vcmin 1e9

* NEXT STAGE
XCnp vop 0 cap_cmim w=18.26u l=18.26u $ 0.5 pF
XCnn von 0 cap_cmim w=18.26u l=18.26u
XWnp vop 0 cparasitic c=50f
XWnn von 0 cparasitic c=50f

* PROBES
vdmp gp tp dc 0 ac 1
vdmn gn tn dc 0 ac 1 180
idmp 0 tp dc 0 ac 0
idmn 0 tn dc 0 ac 0 180
vcm1 cm1b cm1a dc 0 ac 0
icm1 0 cm1a dc 0 ac 0
vcm2 cm2b cm2a dc 0 ac 0
icm2 0 cm2a dc 0 ac 0

Xamp vdd 0 gp gn vop von vcm vcmin ibias lowrate rst cm1a cm1b cm2a cm2b amp_core

.control
save v(gp) v(gn) v(tp) v(tn) v(vop) v(von) v(cm1a) v(cm1b) v(cm2a) v(cm2b) i(vdmp) i(vcm1) i(vcm2) v(xamp.xp) v(xamp.xn) v(xamp.xota.tail) v(vcmin)
op
let optp = v(tp)
let optail = v(xamp.xota.tail)
let opvop = v(vop)
let opvon = v(von)
let opxp = v(xamp.xp)

* differential loop
ac dec 40 1k 10g
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 1
alter @idmn[acmag] = 1
ac dec 40 1k 10g
alter @idmp[acmag] = 0
alter @idmn[acmag] = 0

* first-stage common-mode loop
alter @vcm1[acmag] = 1
ac dec 40 1k 10g
alter @vcm1[acmag] = 0
alter @icm1[acmag] = 1
ac dec 40 1k 10g
alter @icm1[acmag] = 0

* output common-mode loop
alter @vcm2[acmag] = 1
ac dec 40 1k 10g
alter @vcm2[acmag] = 0
alter @icm2[acmag] = 1
ac dec 40 1k 10g

let tv_dm = -ac1.v(tp) / ac1.v(gp)
let ti_dm = (1 + ac2.i(vdmp)) / (-ac2.i(vdmp))
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_c1 = -ac3.v(cm1a) / ac3.v(cm1b)
let ti_c1 = (1 + ac4.i(vcm1)) / (-ac4.i(vcm1))
let t_c1 = (tv_c1 * ti_c1 - 1) / (tv_c1 + ti_c1 + 2)
let tv_c2 = -ac5.v(cm2a) / ac5.v(cm2b)
let ti_c2 = (1 + ac6.i(vcm2)) / (-ac6.i(vcm2))
let t_c2 = (tv_c2 * ti_c2 - 1) / (tv_c2 + ti_c2 + 2)
let gain_dm = (ac1.v(vop) - ac1.v(von)) / (ac1.v(gp) - ac1.v(gn))

let mag_dm = db(t_dm)
let mag_c1 = db(t_c1)
let mag_c2 = db(t_c2)
let ph_dm = 180 * cph(t_dm) / pi
let ph_c1 = 180 * cph(t_c1) / pi
let ph_c2 = 180 * cph(t_c2) / pi
let a0 = db(gain_dm)
meas ac a0_db find a0 at = 1k
meas ac loop_dm_db find mag_dm at = 1k
meas ac loop_cm1_db find mag_c1 at = 1k
meas ac loop_cm2_db find mag_c2 at = 1k
meas ac lf_phase_dm find ph_dm at = 1k
meas ac lf_phase_cm1 find ph_c1 at = 1k
meas ac lf_phase_cm2 find ph_c2 at = 1k
meas ac ugf_ota when a0 = 0 fall = 1

* CROSSOVERS
* A failed measure would keep an old value, so every crossing starts from zero and a margin
* is printed only for a loop that starts above 0 dB and was seen to cross it.
let fc_dm = 0
let fc_cm1 = 0
let fc_cm2 = 0
meas ac fc_dm when mag_dm = 0 fall = 1
meas ac fc_cm1 when mag_c1 = 0 fall = 1
meas ac fc_cm2 when mag_c2 = 0 fall = 1

* The output common mode reaches the pair through Cf and the floating top plates, and the
* tail turns it into a first-stage common-mode current. Around cm1 that local path is
* positive and stronger than one, so the cm1 return ratio starts near 180 degrees and the
* open-loop system has one right-half-plane pole; the loop is stable when T encircles -1
* once. The margin is therefore taken as the angle between T and -1 at the crossing, which
* is the usual phase margin for a loop that starts near 0 degrees.
if fc_dm > 0 and loop_dm_db > 0
  meas ac phase_dm find ph_dm at = fc_dm
  let wrap_dm = phase_dm - 360 * floor((phase_dm + 180) / 360)
  let pm_dm = 180 - abs(wrap_dm)
  print pm_dm
else
  echo "dm_crossover_found = 0"
end
if fc_cm1 > 0 and loop_cm1_db > 0
  meas ac phase_cm1 find ph_c1 at = fc_cm1
  let wrap_cm1 = phase_cm1 - 360 * floor((phase_cm1 + 180) / 360)
  let pm_cm1 = 180 - abs(wrap_cm1)
  print pm_cm1
else
  echo "cm1_crossover_found = 0"
end
if fc_cm2 > 0 and loop_cm2_db > 0
  meas ac phase_cm2 find ph_c2 at = fc_cm2
  let wrap_cm2 = phase_cm2 - 360 * floor((phase_cm2 + 180) / 360)
  let pm_cm2 = 180 - abs(wrap_cm2)
  print pm_cm2
else
  echo "cm2_crossover_found = 0"
end

* hold levels after a reset, against the inductor operating point
tran 50p 150n
meas tran hold_tp find v(tp) at = 149n
meas tran hold_tail find v(xamp.xota.tail) at = 149n
meas tran hold_vop find v(vop) at = 149n
meas tran hold_von find v(von) at = 149n
meas tran hold_xp find v(xamp.xp) at = 149n
let deltas = 1000 * abs(vector(5))
let deltas[0] = 1000 * abs(hold_tp - op1.optp)
let deltas[1] = 1000 * abs(hold_tail - op1.optail)
let deltas[2] = 1000 * abs(hold_vop - op1.opvop)
let deltas[3] = 1000 * abs(hold_von - op1.opvon)
let deltas[4] = 1000 * abs(hold_xp - op1.opxp)
let op_delta_mv = vecmax(deltas)
print op_delta_mv

.endc
.end
