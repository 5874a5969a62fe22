* REFERENCES AND BIAS
* The deck supplies vdd, the phases p1, p1e, p2, p2e and p2e_b, and the DAC drives dacp0..7 and
* dacn0..7.
* The pins' 50 pF are the bench's own decoupling, as in the stage fixture. Drawn as 50 pF of
* cap_cmim they stopped the loops transient at its first step with "timestep too small" at vrefp.
vrefp_source refp_source 0 0.85
rrefp refp_source vrefp 20
crefp vrefp 0 50p
vrefn_source refn_source 0 0.35
rrefn refn_source vrefn 20
crefn vrefn 0 50p
vcm_source cm_source 0 0.6
rcm cm_source vcm 20
ccm vcm 0 50p
* The bias source's 10 Mohm goes to vdd, as a mirror from the supply gives, so the pin gets
* 10 uA or a little more.
ibias_source 0 ibias 10u
ribias ibias vdd 10meg
* The bias line's own capacitance. Without it the hold-level transient of loops stopped at the
* first p2e edge with a timestep too small at ibias (ss at 100 C with fast passives).
cibias ibias 0 1p
vlowrate_source lowrate_source 0 {lowrate*vdd}
rlowrate lowrate_source lowrate 50

* INPUT
* The bench's differential input vin_diff is split around 0.6 V, each side through 50 ohm.
binp inp_source 0 v=0.6+v(vin_diff)/2
binn inn_source 0 v=0.6-v(vin_diff)/2
rinp inp_source vinp 50
rinn inn_source vinn 50

* SAMPLING NETWORK
* The stage's own capacitors, switches, drivers and reset. The top plates are tp and tn, the
* amplifier inputs gp and gn; a deck joins them directly or through its loop probes.
xmdac vdd 0 vinp vinn vrefp vrefn vcmin tp tn vop von p1 p1e p2 hold
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ rst tpoff mdac

.include next_stage.inc

* WIRE LOADS
* The stage's own buses on the outputs and inputs.
XWop vop 0 cparasitic c=20f
XWon von 0 cparasitic c=20f
XWinp vinp 0 cparasitic c=30f
XWinn vinn 0 cparasitic c=30f
