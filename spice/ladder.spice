* Reference ladder, 16 equal rppd segments

.subckt ladder vrefp vrefn vss tp5 tp3 tp1 tn1 tn3 tn5

* SEGMENTS FROM VREFP DOWN
XR1 vrefp n1 vss rppd w=1u l=3.6u  $ about 1 kohm, 31 uA through the string
XR2 n1 n2 vss rppd w=1u l=3.6u  $ equal to XR1
XR3 n2 tp5 vss rppd w=1u l=3.6u  $ equal to XR1
XR4 tp5 n4 vss rppd w=1u l=3.6u  $ equal to XR1
XR5 n4 tp3 vss rppd w=1u l=3.6u  $ equal to XR1
XR6 tp3 n6 vss rppd w=1u l=3.6u  $ equal to XR1
XR7 n6 tp1 vss rppd w=1u l=3.6u  $ equal to XR1
XR8 tp1 mid vss rppd w=1u l=3.6u  $ equal to XR1
XR9 mid tn1 vss rppd w=1u l=3.6u  $ equal to XR1
XR10 tn1 n10 vss rppd w=1u l=3.6u  $ equal to XR1
XR11 n10 tn3 vss rppd w=1u l=3.6u  $ equal to XR1
XR12 tn3 n12 vss rppd w=1u l=3.6u  $ equal to XR1
XR13 n12 tn5 vss rppd w=1u l=3.6u  $ equal to XR1
XR14 tn5 n14 vss rppd w=1u l=3.6u  $ equal to XR1
XR15 n14 n15 vss rppd w=1u l=3.6u  $ equal to XR1
XR16 n15 vrefn vss rppd w=1u l=3.6u  $ equal to XR1

* TAP DECOUPLING
* Each tap carries 0.575 pF so its share of the comparators' gate-charge kick matches the
* kick on the inputs, which see 50 ohm and the sampling capacitors behind the bootstrapped
* switches with their top plates open. Without it the taps follow the tails and the outer
* thresholds fall towards zero by more than 50 mV.
XC5p tp5 vss cap_cmim w=19.58u l=19.58u  $ 0.575 pF, balances tap and input kick
XC3p tp3 vss cap_cmim w=19.58u l=19.58u  $ as XC5p
XC1p tp1 vss cap_cmim w=19.58u l=19.58u  $ as XC5p
XC1n tn1 vss cap_cmim w=19.58u l=19.58u  $ as XC5p
XC3n tn3 vss cap_cmim w=19.58u l=19.58u  $ as XC5p
XC5n tn5 vss cap_cmim w=19.58u l=19.58u  $ as XC5p
.ends
