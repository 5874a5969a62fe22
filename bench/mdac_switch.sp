mdac switch testbench
.include ../spice/mdac.spice

vdd vdd 0 {vdd}
vss vss 0 0

* INPUT
* Four conversions of 50 ns, frame k starting at 5 + 50k ns: -FS, +FS, -FS, then +0.1 V.
* Each step lands on the p1 rise, so the bottom plates swing from the references.
vsp sp 0 pwl(0 0.35 54.96n 0.35 55.04n 0.85 104.96n 0.85 105.04n 0.35 154.96n 0.35 155.04n 0.65)
vsn sn 0 pwl(0 0.85 54.96n 0.85 55.04n 0.35 104.96n 0.35 105.04n 0.85 154.96n 0.85 155.04n 0.55)
rsp sp vinp 50
rsn sn vinn 50

* REFERENCES
vrp rp 0 0.85
vrn rn 0 0.35
rrp rp refp 20
rrn rn refn 20
crp refp 0 50p
crn refn 0 50p
vmrp refp vrefp 0                                ; ammeters at the pins
vmrn refn vrefn 0

vcmin vcmin 0 0.6

* PHASES
* 3.125 ns slots, 80 ps edges, 50 % points on the slot boundaries
vp1 p1 0 pulse(0 {vdd} 4.96n 80p 80p 21.795n 50n)
vp1e p1e 0 pulse(0 {vdd} 1.835n 80p 80p 23.3575n 50n)
vp2 p2 0 pulse(0 {vdd} 29.96n 80p 80p 21.795n 50n)
vbottom_hold hold 0 pwl(0n {vdd} 3.3975n {vdd} 3.4775n 0 26.835n 0 26.915n {vdd} 28.3975n {vdd}
+ 28.4775n 0 51.835n 0 51.915n {vdd} 53.3975n {vdd} 53.4775n 0 76.835n 0 76.915n {vdd} 78.3975n
+ {vdd} 78.4775n 0 101.835n 0 101.915n {vdd} 103.398n {vdd} 103.478n 0 126.835n 0 126.915n {vdd}
+ 128.398n {vdd} 128.478n 0 151.835n 0 151.915n {vdd} 153.398n {vdd} 153.478n 0 176.835n 0 176.915n
+ {vdd} 178.398n {vdd} 178.478n 0 201.835n 0 201.915n {vdd} 203.398n {vdd} 203.478n 0)

* DAC DRIVE
* One select per half, 1 for vrefp on the p side, changed while p2 is low.
* Codes by frame: -3, +3, -3, 0, with the zero level as one half of a unit on each reference.
vs0 s0 0 pwl(0 1)
vs1 s1 0 pwl(0 0 55n 0 55.1n 1 105n 1 105.1n 0)
vs2 s2 0 pwl(0 0 55n 0 55.1n 1 105n 1 105.1n 0 155n 0 155.1n 1)
vs3 s3 0 pwl(0 0 55n 0 55.1n 1 105n 1 105.1n 0)
vs4 s4 0 pwl(0 0 55n 0 55.1n 1 105n 1 105.1n 0 155n 0 155.1n 1)
vs5 s5 0 pwl(0 0 55n 0 55.1n 1 105n 1 105.1n 0)
vs6 s6 0 pwl(0 0 55n 0 55.1n 1 105n 1 105.1n 0 155n 0 155.1n 1)
vs7 s7 0 pwl(0 0)
bp0 dacp0 0 v = v(p2)*v(s0)
bp1 dacp1 0 v = v(p2)*v(s1)
bp2 dacp2 0 v = v(p2)*v(s2)
bp3 dacp3 0 v = v(p2)*v(s3)
bp4 dacp4 0 v = v(p2)*v(s4)
bp5 dacp5 0 v = v(p2)*v(s5)
bp6 dacp6 0 v = v(p2)*v(s6)
bp7 dacp7 0 v = v(p2)*v(s7)
bn0 dacn0 0 v = v(p2)*(1-v(s0))
bn1 dacn1 0 v = v(p2)*(1-v(s1))
bn2 dacn2 0 v = v(p2)*(1-v(s2))
bn3 dacn3 0 v = v(p2)*(1-v(s3))
bn4 dacn4 0 v = v(p2)*(1-v(s4))
bn5 dacn5 0 v = v(p2)*(1-v(s5))
bn6 dacn6 0 v = v(p2)*(1-v(s6))
bn7 dacn7 0 v = v(p2)*(1-v(s7))

* OUTPUTS AND HOLD-PHASE VIRTUAL GROUND
* The outputs sit 10 mV apart, so the reset switch carries a current while p2 is low.
* In hold an ideal switch ties each top plate to a source at the vcmin level, so the
* charge each side delivers can be read. The p-side source steps 10 mV late in the
* last hold to read Cf and the top-plate parasitic.
vop vop 0 0.605
von von 0 0.595
vhp hp 0 pwl(0 0.6 189.96n 0.6 190.04n 0.61)
vhn hn 0 0.6
shp vgp hp p2 0 holdswitch
shn vgn hn p2 0 holdswitch
.model holdswitch sw vt={vdd/2} vh=0.05 ron=1 roff=1e12

* DEVICE UNDER TEST
xdut vdd vss vinp vinn vrefp vrefn vcmin vgp vgn vop von p1 p1e p2 hold
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 rst tpoff mdac

* LONE REFERENCE HALVES
* The same half as in the array, its plate forced 10 mV off each reference.
vbr1 bpr 0 0.84
vbr2 bnr 0 0.36
xrefp vdd vss bpr refp2 refn2 vdd vss mdac_refsw
xrefn vdd vss bnr refp2 refn2 vss vdd mdac_refsw
vrp2 refp2 0 0.85
vrn2 refn2 0 0.35

.control
set wr_singlescale
save v(vdd) v(vinp) v(vinn) v(vgp) v(vgn) v(p1) v(p1e) v(p2) v(tpoff) v(rst) v(vrefp) v(vrefn)
+ i(vop) i(vhp) i(vhn) i(vmrp) i(vmrn) i(vbr1) i(vbr2)
+ v(xdut.bp0) v(xdut.bp1) v(xdut.bp2) v(xdut.bp3) v(xdut.bp4) v(xdut.bp5) v(xdut.bp6) v(xdut.bp7)
+ v(xdut.bn0) v(xdut.bn1) v(xdut.bn2) v(xdut.bn3) v(xdut.bn4) v(xdut.bn5) v(xdut.bn6) v(xdut.bn7)
+ v(xdut.bootp) v(xdut.bootn)
+ v(xdut.xbootp.top) v(xdut.xbootp.bot) v(xdut.xbootp.pg) v(xdut.xbootp.mid)
+ v(xdut.xbootp.p1b) v(xdut.xbootp.p1d) v(xdut.xbootp.p1bd)
+ v(xdut.xbootn.top) v(xdut.xbootn.bot) v(xdut.xbootn.pg) v(xdut.xbootn.mid)
+ v(xdut.xbootn.p1b) v(xdut.xbootn.p1d) v(xdut.xbootn.p1bd)
* A 5 ps step stopped with "timestep too small" on the p1e fall edge at tt.
tran 20p 205n

* TRACKING
* Error of the sampled voltage across each half at the p1e fall, and of the bottom
* plates alone at the p1 fall, against the input at the pins, frames 1 to 3.
let track_worst = 0
let vind = v(vinp) - v(vinn)
foreach k 0 1 2 3 4 5 6 7
  let sampled = (v(xdut.bp$k) - v(vgp)) - (v(xdut.bn$k) - v(vgn)) - vind
  let bottom = v(xdut.bp$k) - v(xdut.bn$k) - vind
  foreach tsample 75.3125n 125.3125n 175.3125n
    meas tran esample find sampled at=$tsample
    if abs(esample) > track_worst
      let track_worst = abs(esample)
    end
  end
  foreach tsample 76.875n 126.875n 176.875n
    meas tran esample find bottom at=$tsample
    if abs(esample) > track_worst
      let track_worst = abs(esample)
    end
  end
end
let track_pct = 100*track_worst

* REFERENCE SWITCHES
meas tran iref_p avg i(vbr1) from=1n to=200n
meas tran iref_n avg i(vbr2) from=1n to=200n
let ron_p = 0.01/abs(iref_p)
let ron_n = 0.01/abs(iref_n)
let ron_ref_ohm = ron_p
if ron_n > ron_p
  let ron_ref_ohm = ron_n
end

* RESET SWITCH
* Late in p1 of frame 3 nothing else moves the output sources.
meas tran irst avg i(vop) from=170n to=175n
let ron_rst_ohm = 0.01/abs(irst)

* TOP-PLATE PARASITIC
* Charge of the 10 mV step less what leaves through the sampling halves and Cf.
meas tran qhp integ i(vhp) from=189.5n to=193n
meas tran qrp integ i(vmrp) from=189.5n to=193n
meas tran qrn integ i(vmrn) from=189.5n to=193n
meas tran qop integ i(vop) from=189.5n to=193n
let cf_meas = qop/0.01
let cs_meas = -(qrp + qrn)/0.01
let cp_top_ff = 1e15*(-qhp - qop + qrp + qrn)/0.01

* TOP-PLATE SWITCH TIMING
let vhalf = v(vdd)[0]/2
meas tran tpoff_delay trig v(p1e) val=$&vhalf fall=2 targ v(tpoff) val=$&vhalf rise=2
let tpoff_ns = 1e9*tpoff_delay

* CHARGE CHECK
* Hold-phase charge difference over Cf against 4 vin - D vr, frames 1 to 3.
let resid_worst = 0
let frame = 1
foreach code 3 -3 0
  let t0 = 50n*frame + 29.9n
  let t1 = 50n*frame + 39n
  let ts = 50n*frame + 20.3125n
  meas tran qp integ i(vhp) from=$&t0 to=$&t1
  meas tran qn integ i(vhn) from=$&t0 to=$&t1
  meas tran vin_s find vind at=$&ts
  meas tran vrp_h find v(vrefp) at=$&t1
  meas tran vrn_h find v(vrefn) at=$&t1
  let residue = (-qp + qn)/cf_meas
  let dcode = $code
  let ideal = 4*vin_s - dcode*(vrp_h - vrn_h)
  let resid_err = residue - ideal
  echo "frame $&frame residue $&residue ideal $&ideal"
  if abs(resid_err) > resid_worst
    let resid_worst = abs(resid_err)
  end
  let frame = frame + 1
end
let resid_err_mv = 1000*resid_worst

* BOOTSTRAP DEVICE VOLTAGES
* Running maximum over time of every gate, drain and source pair of the devices with
* a boosted terminal, unit switches included. Gate to bulk is printed apart: with the
* channel formed the oxide sees only Vgs, while the junctions to the substrate see vin + vdd.
let worst = 0*v(vdd)
let worst_gb = 0*v(vdd)
let vd = v(vdd)
let vi = v(vinp)
let g = v(xdut.bootp)
let top = v(xdut.xbootp.top)
let bot = v(xdut.xbootp.bot)
let pg = v(xdut.xbootp.pg)
let mid = v(xdut.xbootp.mid)
let p1d = v(xdut.xbootp.p1d)
let p1b = v(xdut.xbootp.p1b)
let p1bd = v(xdut.xbootp.p1bd)
let pair = abs(top - bot)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(top - g)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(top - vd)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(g - vd)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(top - pg)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(pg - g)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(g - bot)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(g - vi)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(bot - vi)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(pg - bot)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(p1d - pg)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(p1d - bot)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(vd - pg)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(g - mid)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(vd - mid)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(mid - p1b)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(mid - 0)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(bot - p1bd)
let worst = 0.5*(worst + pair + abs(worst - pair))
foreach k 0 1 2 3 4 5 6 7
  let pair = abs(g - v(xdut.bp$k))
  let worst = 0.5*(worst + pair + abs(worst - pair))
  let pair = abs(vi - v(xdut.bp$k))
  let worst = 0.5*(worst + pair + abs(worst - pair))
end
let pair = top
let worst_gb = 0.5*(worst_gb + pair + abs(worst_gb - pair))
let vd = v(vdd)
let vi = v(vinn)
let g = v(xdut.bootn)
let top = v(xdut.xbootn.top)
let bot = v(xdut.xbootn.bot)
let pg = v(xdut.xbootn.pg)
let mid = v(xdut.xbootn.mid)
let p1d = v(xdut.xbootn.p1d)
let p1b = v(xdut.xbootn.p1b)
let p1bd = v(xdut.xbootn.p1bd)
let pair = abs(top - bot)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(top - g)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(top - vd)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(g - vd)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(top - pg)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(pg - g)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(g - bot)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(g - vi)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(bot - vi)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(pg - bot)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(p1d - pg)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(p1d - bot)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(vd - pg)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(g - mid)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(vd - mid)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(mid - p1b)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(mid - 0)
let worst = 0.5*(worst + pair + abs(worst - pair))
let pair = abs(bot - p1bd)
let worst = 0.5*(worst + pair + abs(worst - pair))
foreach k 0 1 2 3 4 5 6 7
  let pair = abs(g - v(xdut.bn$k))
  let worst = 0.5*(worst + pair + abs(worst - pair))
  let pair = abs(vi - v(xdut.bn$k))
  let worst = 0.5*(worst + pair + abs(worst - pair))
end
let pair = top
let worst_gb = 0.5*(worst_gb + pair + abs(worst_gb - pair))
let boot_vmax = vecmax(worst)
let boot_vgb = vecmax(worst_gb)

let cs_meas_ff = 1e15*cs_meas
let cf_meas_ff = 1e15*cf_meas
echo "cs_meas_ff = $&cs_meas_ff"
echo "cf_meas_ff = $&cf_meas_ff"
echo "boot_vgb_v = $&boot_vgb"
echo "resid_err_mv = $&resid_err_mv"
echo "track_pct = $&track_pct"
echo "ron_ref_ohm = $&ron_ref_ohm"
echo "ron_rst_ohm = $&ron_rst_ohm"
echo "cp_top_ff = $&cp_top_ff"
echo "tpoff_ns = $&tpoff_ns"
echo "boot_vmax = $&boot_vmax"
.endc
.end
