.subckt cmfb1 vdd vss xp xn vref1 nsink cm1

* SENSE PAIRS
XM1 dump xp s1 vss sg13_lv_nmos w=20u l=0.5u ng=2 $ 0.5 um for less gate load on xp and xn
XM2 cm1 vref1 s1 vss sg13_lv_nmos w=20u l=0.5u ng=2
XM3 dump xn s2 vss sg13_lv_nmos w=20u l=0.5u ng=2
XM4 cm1 vref1 s2 vss sg13_lv_nmos w=20u l=0.5u ng=2

* TAILS
XM5 s1 nsink vss vss sg13_lv_nmos w=16u l=1u ng=4 $ 40 uA a pair, twice the budget to halve the offset at xp and xn
XM6 s2 nsink vss vss sg13_lv_nmos w=16u l=1u ng=4

* DUMMY DIODE
* The sense devices on xp and xn drain into a copy of the cm1 control diode in ota, so both
* halves of each pair see the same Vds at balance. With their drains on vdd, DIBL put 15 to
* 30 mV of offset between the first-stage outputs and vref1.
XM8 dump dump vdd vdd sg13_lv_pmos w=25.8u l=0.5u ng=4
.ends
