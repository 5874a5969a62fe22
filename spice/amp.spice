.subckt amp_core vdd vss vgp vgn vop von vcm vcmin ibias lowrate rst cm1a cm1b cm2a cm2b
Xota vdd vss vgp vgn vop von xp xn vcmin vref1 nsink cm1b cm2b ibias lowrate rst ota
Xcmfb1 vdd vss xp xn vref1 nsink cm1a cmfb1
Xcmfb2 vdd vss vop von vcm nsink cm2a cmfb2

* WIRE LOADS
XWvop vop vss cparasitic c=30f
XWvon von vss cparasitic c=30f
XWvref1 vref1 vss cparasitic c=20f
XWcm1 cm1a vss cparasitic c=10f
XWcm2 cm2a vss cparasitic c=10f
.ends

* The loop-control nets are joined here. The loops testbench uses amp_core and opens them.
.subckt amp vdd vss vgp vgn vop von vcm vcmin ibias lowrate rst
Xcore vdd vss vgp vgn vop von vcm vcmin ibias lowrate rst cm1 cm1 cm2 cm2 amp_core
.ends
