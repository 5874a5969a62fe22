.subckt cmfb1 vdd vss xp xn vref1 nsink cm1

* SENSE PAIRS
XM1 vdd xp s1 vss sg13_lv_nmos w=20u l=1u ng=2 $ long channel for its lower threshold
XM2 cm1 vref1 s1 vss sg13_lv_nmos w=20u l=1u ng=2
XM3 vdd xn s2 vss sg13_lv_nmos w=20u l=1u ng=2
XM4 cm1 vref1 s2 vss sg13_lv_nmos w=20u l=1u ng=2

* TAILS
XM5 s1 nsink vss vss sg13_lv_nmos w=16u l=1u ng=4 $ 40 uA a pair, twice the budget to halve the offset at xp and xn
XM6 s2 nsink vss vss sg13_lv_nmos w=16u l=1u ng=4

* CONTROL DIODE
XM7 cm1 cm1 vdd vdd sg13_lv_pmos w=25.8u l=0.5u ng=4 $ four load fingers
.ends
