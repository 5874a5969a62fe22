* The cell amp of coupling_small.spice with every capacitor's nets swapped and its lines in the
* other order, so it gives the same figures.
.SUBCKT amp vdd vss inp inn outp outn clk clkb sw
C14 vss vdd 3P
C13 outn outp 7A
C12 inp outn 20a
C11 inn outp 5a
C10 inn outn 50e-18
C9 inp outp 50a
C8 inn inp 500a
C7 inn vdd 70a
C6 inp vdd 100a
C5 clkb inn 2a
C4 inn clkb 30a
C3 inp clkb 10a
C2 clk inn 25a
C1 inp clk 0.04f
XC3 inp clk cap_cmim w=10u l=10u
X2 inp inn cap_cmim w=10u l=10u
X1 outp sw vss vss sg13_lv_nmos w=1u l=1u
.ENDS amp
