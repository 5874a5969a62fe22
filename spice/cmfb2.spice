.subckt cmfb2 vdd vss vop von vcm nsink cm2

* AVERAGING
XR1 vop vsense vss rhigh w=0.5u l=220u $ about 600 kohm, far above the output resistance
XR2 von vsense vss rhigh w=0.5u l=220u
XC1 vop vsense cap_cmim w=8u l=8u $ 96 fF feedforward
XC2 von vsense cap_cmim w=8u l=8u

* SENSE PAIR
* Short, so the gate takes a small share of the feedforward divider. The common-mode loops
* lose margin when their gain above a few MHz falls, and at L = 1 um the divider cost 5 dB.
XM1 dump vsense s vss sg13_lv_nmos w=16u l=0.5u ng=2
XM2 cm2 vcm s vss sg13_lv_nmos w=16u l=0.5u ng=2
XM3 s nsink vss vss sg13_lv_nmos w=32u l=1u ng=8 $ 80 uA, above the 50 uA budget for its offset

* CONTROL DIODE
XM4 cm2 cm2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ four load fingers

* DUMMY DIODE
* The sense device drains into a copy of the control diode, so its Vds matches that of the
* reference device and DIBL gives no offset.
XM5 dump dump vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
.ends
