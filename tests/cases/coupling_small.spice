* Coupling test netlist. The first cell is a decoy with other values on the same nets; the
* second, amp, is the one the tests read. Worked by hand, in aF, pairs inp:inn and outp:outn:
*   onto inp/inn: clk 40/25 (15), clkb 10/2+30 (22), vdd 100/70 (30), sw 0,
*     outp against outn 50/50 (0), outn against outp 20/5 (15); worst 30 from vdd, switching 22 from clkb
*   onto outp/outn: inp against inn 50/50 (0), inn against inp 5/20 (15); worst 15 from inn
*   without the pair outp:outn, outp onto inp/inn is 50/5 (45), the worst.
.subckt decoy vdd inp inn clk
C0 clk inp 999a
C1 clk inn 1a
C2 clk stray 1a
.ends decoy
.subckt amp vdd vss inp inn outp outn clk clkb sw
X1 outp sw vss vss sg13_lv_nmos w=1u l=1u
X2 inp inn cap_cmim w=10u l=10u
XC3 inp clk cap_cmim w=10u l=10u
C1 clk inp 40a
C2 inn clk 25e-18
C3 clkb inp 0.01f
C4 clkb inn 30a
C5 inn clkb 2a
C6 vdd inp 1e-16
* a value on a continuation line
C7 vdd inn
+ 70a
C8 inp inn 500a
C9 outp inp 50a
C10 outn inn 0.05f
C11 outp inn 5a
C12 outn inp 20a $ an inline comment
C13 outp outn 7a
C14 vdd vss 3p
.ends amp
