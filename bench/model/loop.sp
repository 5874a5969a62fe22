model: differential loop gain, feedback factor and large-signal gain of the amplifier in its hold
.include ../../spice/mdac.spice
.include ../../spice/amp.spice
.include ../amp_fixture.inc

.param lowrate = 0

vdd vdd 0 {vdd}
vdiff vin_diff 0 0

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

* PROBES
* Middlebrook's double injection at the amplifier inputs, as in the loops bench. vofs moves one
* input for the large-signal gain and is 0 in the AC runs.
vdmp gp tp_ofs dc 0 ac 1
vofs tp_ofs tp dc 0
vdmn gn tn dc 0 ac 1 180
idmp 0 tp dc 0 ac 0
idmn 0 tn dc 0 ac 0 180

* SAMPLING CAPACITANCE
* One 125 fF half of the MDAC at the corner's MIM, so Cs per side is eight of it.
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=9.13u l=9.13u

Xamp vdd 0 gp gn vop von vcm vcmin ibias lowrate rst amp

.control
set wr_singlescale
set wr_vecnames
op

* LOOP GAIN
ac dec 40 1k 10g
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 1
alter @idmn[acmag] = 1
ac dec 40 1k 10g
let tv = -ac1.v(tp) / ac1.v(gp)
let ti = (1 + ac2.i(vdmp)) / (-ac2.i(vdmp))
let t_dm = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(t_dm)
let loop_deg = 180 * cph(t_dm) / pi
let forward_db = db((ac1.v(vop) - ac1.v(von)) / (ac1.v(gp) - ac1.v(gn)))
let unit_ff = 1e15 * abs(ac1.i(vunit)) / (2 * pi * frequency)
wrdata loop.txt loop_db loop_deg forward_db unit_ff

* LARGE-SIGNAL GAIN
* The inputs sit on the inductors at DC, so the amplifier is open loop here.
dc vofs -2m 2m 4u
let vout_dm = v(vop) - v(von)
wrdata transfer.txt vout_dm
.endc
.end
