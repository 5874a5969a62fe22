cmfb2 systematic offset of the output common-mode loop
.include ../spice/cmfb2.spice

* SUPPLY AND LEVELS
vdd vdd 0 {vdd}
vcm vcm 0 0.6
vx xsrc 0 0.6
rxp xsrc vop 10
rxn xsrc von 10

* SINK LINE
* A copy of the nsink diode in ota, so the tail carries its 80 uA.
isink vdd nsink 10u
XMK0 nsink nsink 0 0 sg13_lv_nmos w=4u l=1u ng=1

xdut vdd 0 vop von vcm nsink cm2 cmfb2

.control
dc vx 0.5 0.7 0.1m
let unbalance = v(cm2) - v(xdut.dump)
let last = length(unbalance) - 1

* The pair balances when both halves see the same diode voltage. A sweep that never
* crosses prints no figure, so the row fails.
if unbalance[0] < 0 and unbalance[last] > 0
  meas dc balance_v when unbalance = 0 rise = 1
  let cmfb2_offset_signed_mv = 1000 * (balance_v - 0.6)
  let cmfb2_offset_mv = abs(cmfb2_offset_signed_mv)
  print cmfb2_offset_mv cmfb2_offset_signed_mv
else
  echo "no balance between vx of 0.5 and 0.7 V"
end
.endc
.end
