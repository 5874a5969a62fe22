amp hold-phase output noise on the stage's own network
.include ../spice/mdac.spice
.include ../spice/amp.spice
.include amp_fixture.inc

* 20 MS/s unless the run sets lowrate
.param lowrate = 0

vdd vdd 0 {vdd}
vdiff vin_diff 0 0 ac 1

* HOLD STATE
* Code D = 0: halves 0 to 3 of the p side on vrefp, the rest on vrefn, and the mirror image.
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 {vdd}
vp2e p2e 0 {vdd}
vp2e_b p2e_b 0 0
vbottom_hold hold 0 0
vdac_on dac_on 0 {vdd}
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

Xamp vdd 0 tp tn vop von vcm vcmin ibias lowrate rst amp

.control
op
let op_output_cm_v = (v(vop) + v(von)) / 2
let op_output_dm_mv = 1000 * (v(vop) - v(von))
let op_tail_v = v(xamp.xcore.xota.tail)
print op_output_cm_v op_output_dm_mv op_tail_v
noise v(vop, von) vdiff dec 20 1k 1g 1

* SPECTRUM FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let out_uv = 1e6 * onoise_total
print out_uv
.endc
.end
