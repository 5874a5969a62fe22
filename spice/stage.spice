.include mdac.spice
.include amp.spice
.include subadc.spice

.subckt stage vdd vss vinp vinn vrefp vrefn vcm ibias lowrate vop von p1 p1e p2 hold strobe
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ c5 c4 c3 c2 c1 c0

* SAMPLING NETWORK
xmdac vdd vss vinp vinn vrefp vrefn vcmin vgp vgn vop von p1 p1e p2 hold
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ rst tpoff mdac

* AMPLIFIER
xamp vdd vss vgp vgn vop von vcm vcmin ibias lowrate rst amp

* SUB-ADC
* Its clock is strobe gated by the driven top-plate switch gate, so no decision can kick the input
* while the sampling capacitors still track it.
xsubadc vdd vss vinp vinn vrefp vrefn strobe tpoff c5 c4 c3 c2 c1 c0 subadc

* WIRE LOADS
* Input and output buses run from the pads across the sampling array and the sub-ADC.
xwinp vinp vss cparasitic c=30f
xwinn vinn vss cparasitic c=30f
xwop vop vss cparasitic c=20f
xwon von vss cparasitic c=20f
xwrefp vrefp vss cparasitic c=40f
xwrefn vrefn vss cparasitic c=40f
.ends stage
