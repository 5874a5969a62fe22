cmfb1 systematic offset of the first-stage common-mode loop
.include ../spice/cmfb1.spice

* SUPPLY AND LEVELS
* vref1 is held at its tt level.
vdd vdd 0 {vdd}
vref1 vref1 0 0.58
vx xsrc 0 0.58
rxp xsrc xp 10
rxn xsrc xn 10

* SINK LINE
* A copy of the nsink diode in ota, so each tail carries its 40 uA.
isink vdd nsink 10u
XMK0 nsink nsink 0 0 sg13_lv_nmos w=4u l=1u ng=1

* CONTROL DIODE
* Stands in for XM7d of ota, without its cascode, at the size of the dummy diode.
XM7d cm1 cm1 vdd vdd sg13_lv_pmos w=25.8u l=0.5u ng=4

xdut vdd 0 xp xn vref1 nsink cm1 cmfb1

.control
dc vx 0.48 0.68 0.1m
let unbalance = v(cm1) - v(xdut.dump)
let last = length(unbalance) - 1

* The pairs balance when both halves see the same diode voltage. A sweep that never
* crosses prints no figure, so the row fails.
if unbalance[0] < 0 and unbalance[last] > 0
  meas dc balance_v when unbalance = 0 rise = 1
  let cmfb1_offset_signed_mv = 1000 * (balance_v - 0.58)
  let cmfb1_offset_mv = abs(cmfb1_offset_signed_mv)
  print cmfb1_offset_mv cmfb1_offset_signed_mv
else
  echo "no balance between vx of 0.48 and 0.68 V"
end
.endc
.end
