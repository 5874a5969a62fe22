amp full-scale residue steps on the stage's own network, 20 MS/s frame
.include ../spice/mdac.spice
.include ../spice/amp.spice
.include amp_fixture.inc

.param lowrate = 0

vdd vdd 0 {vdd}

* STIMULUS
* Four conversions from 50 ns on, a frame of 50 ns each: -FS, +FS, -FS, +FS, so each full-scale
* step follows the other polarity. The first two are printed only (role 3), and the model takes
* its steps from the last two. The phases are the sequencer's 20 MS/s frame with the 28 ns reset
* between holds and the bottom plates held in the first half of each gap, and the decision is
* the one the sub-ADC would take (D = -3 or +3).
vdiff vin_diff 0 pwl(0n -0.5 97n -0.5 98n 0.5 147n 0.5 148n -0.5 197n -0.5 198n 0.5)
vrole role 0 pwl(0n 3 146n 3 147n 1)
vp1 p1 0 pwl(0n 0 50n 0 50.08n {vdd} 71.875n {vdd} 71.955n 0 100n 0 100.08n {vdd}
+ 121.875n {vdd} 121.955n 0 150n 0 150.08n {vdd} 171.875n {vdd} 171.955n 0 200n 0 200.08n {vdd}
+ 221.875n {vdd} 221.955n 0)
vp1e p1e 0 pwl(0n {vdd} 70.3125n {vdd} 70.3925n 0 96.875n 0 96.955n {vdd} 120.3125n {vdd}
+ 120.3925n 0 146.875n 0 146.955n {vdd} 170.3125n {vdd} 170.3925n 0 196.875n 0 196.955n {vdd}
+ 220.3125n {vdd} 220.3925n 0 246.875n 0 246.955n {vdd})
vp2 p2 0 pwl(0n 0 75n 0 75.08n {vdd} 96.875n {vdd} 96.955n 0 125n 0 125.08n {vdd} 146.875n {vdd}
+ 146.955n 0 175n 0 175.08n {vdd} 196.875n {vdd} 196.955n 0 225n 0 225.08n {vdd} 246.875n {vdd}
+ 246.955n 0)
vp2e p2e 0 pwl(0n 0 75n 0 75.08n {vdd} 95.3125n {vdd} 95.3925n 0 125n 0 125.08n {vdd}
+ 145.3125n {vdd} 145.3925n 0 175n 0 175.08n {vdd} 195.3125n {vdd} 195.3925n 0 225n 0 225.08n {vdd}
+ 245.3125n {vdd} 245.3925n 0)
bp2e_b p2e_b 0 v={vdd}-v(p2e)
vbottom_hold hold 0 pwl(0n {vdd} 48.4375n {vdd} 48.5175n 0 71.875n 0 71.955n {vdd} 73.4375n {vdd}
+ 73.5175n 0 96.875n 0 96.955n {vdd} 98.4375n {vdd} 98.5175n 0 121.875n 0 121.955n {vdd} 123.438n
+ {vdd} 123.517n 0 146.875n 0 146.955n {vdd} 148.438n {vdd} 148.518n 0 171.875n 0 171.955n {vdd}
+ 173.438n {vdd} 173.518n 0 196.875n 0 196.955n {vdd} 198.438n {vdd} 198.518n 0 221.875n 0 221.955n
+ {vdd} 223.438n {vdd} 223.518n 0 246.875n 0 246.955n {vdd} 248.438n {vdd} 248.518n 0)

* DAC DRIVE
* Half 0 of the p side is on vrefp and half 7 on vrefn in every hold; halves 1 to 6 follow D.
vdac_hold dac_hold 0 pwl(0n 0 75n 0 75.08n {vdd} 96.875n {vdd} 96.955n 0 125n 0 125.08n {vdd}
+ 146.875n {vdd} 146.955n 0 175n 0 175.08n {vdd} 196.875n {vdd} 196.955n 0 225n 0 225.08n {vdd}
+ 246.875n {vdd} 246.955n 0)
vdac_positive dac_positive 0 pwl(0n 0 125n 0 125.08n {vdd} 146.875n {vdd} 146.955n 0 225n 0
+ 225.08n {vdd} 246.875n {vdd} 246.955n 0)
vdac_negative dac_negative 0 pwl(0n 0 75n 0 75.08n {vdd} 96.875n {vdd} 96.955n 0 175n 0 175.08n {vdd}
+ 196.875n {vdd} 196.955n 0)
vdac_off dac_off 0 0
rdacp0 dacp0 dac_hold 1
rdacp1 dacp1 dac_positive 1
rdacp2 dacp2 dac_positive 1
rdacp3 dacp3 dac_positive 1
rdacp4 dacp4 dac_positive 1
rdacp5 dacp5 dac_positive 1
rdacp6 dacp6 dac_positive 1
rdacp7 dacp7 dac_off 1
rdacn0 dacn0 dac_off 1
rdacn1 dacn1 dac_negative 1
rdacn2 dacn2 dac_negative 1
rdacn3 dacn3 dac_negative 1
rdacn4 dacn4 dac_negative 1
rdacn5 dacn5 dac_negative 1
rdacn6 dacn6 dac_negative 1
rdacn7 dacn7 dac_hold 1

Xamp vdd 0 tp tn vop von vcm vcmin ibias lowrate rst amp

.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0) v(dacp1) v(dacp2)
+ v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7) v(tp) v(tn) v(vcmin)
* Steps of up to 200 ps: against 50 ps the model's slew rate at tt read 0.1 % lower and its
* full-scale error 0.0001 %FS higher.
tran 200p 250n
let op_top_p = v(tp)[0]
let op_top_n = v(tn)[0]
let op_vcmin = v(vcmin)[0]
let op_out_p = v(vop)[0]
let op_out_n = v(von)[0]
print op_top_p op_top_n op_vcmin op_out_p op_out_n
wrdata amp_step.txt v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0)
+ v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)
.endc
.end
