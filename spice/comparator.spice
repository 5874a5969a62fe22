* StrongARM comparator with an input pair and a ladder-tap pair

.subckt comparator vdd vss vinp vinn vtp vtn clk q

* CLOCKED TAIL
XMtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2  $ low Ron, the pairs set the integration current

* INPUT AND TAP PAIRS
* The tap pair is crossed onto the drains, so the left side integrates vinp + vtn and the
* right side vinn + vtp. At the trip point vinp = vtp and vinn = vtn, so the threshold
* does not depend on the pairs' nonlinearity as long as the two pairs match.
XMinp left vinp tail vss sg13_lv_nmos w=8u l=0.5u ng=4  $ 4 um2 for 2 mV Vt sigma, short L for speed
XMinn right vinn tail vss sg13_lv_nmos w=8u l=0.5u ng=4  $ as XMinp
XMtn left vtn tail vss sg13_lv_nmos w=8u l=0.5u ng=4  $ equal to the input pair, see above
XMtp right vtp tail vss sg13_lv_nmos w=8u l=0.5u ng=4  $ equal to the input pair, see above

* CROSS-COUPLED LATCH
XMnl outl outr left vss sg13_lv_nmos w=6u l=0.25u ng=2  $ 1.5 um2, its offset reaches the input at 0.7x
XMnr outr outl right vss sg13_lv_nmos w=6u l=0.25u ng=2  $ as XMnl
XMpl outl outr vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ short for regeneration, offset divided by 10
XMpr outr outl vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ as XMpl

* RESET
XMrl outl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ minimum, resets in well under a slot
XMrr outr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ as XMrl
XMrdl left clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ clears the pair drains, no memory
XMrdr right clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ as XMrdl

* OUTPUT BUFFERS
* Both latch outputs carry an inverter so their loads match. q is low during reset.
XMbln qb outr vss vss sg13_lv_nmos w=0.5u l=0.13u  $ dummy load, same as the q buffer
XMblp qb outr vdd vdd sg13_lv_pmos w=1u l=0.13u  $ dummy load, same as the q buffer
XMbrn q outl vss vss sg13_lv_nmos w=0.5u l=0.13u  $ drives one capture flop
XMbrp q outl vdd vdd sg13_lv_pmos w=1u l=0.13u  $ twice the NMOS for a balanced edge
.ends
