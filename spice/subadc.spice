* 2.5-bit sub-ADC: reference ladder, six comparators, strobe gate

.subckt subadc vdd vss vinp vinn vrefp vrefn strobe tpoff c5 c4 c3 c2 c1 c0

* LADDER
Xladder vrefp vrefn vss tp5 tp3 tp1 tn1 tn3 tn5 ladder

* STROBE GATE
* The comparators are clocked by strobe AND tpoff, so they never fire before the top
* plates are open, whichever of the two edges comes last.
XMna1 clkb strobe na vss sg13_lv_nmos w=1u l=0.13u  $ stacked pair, 2x a unit inverter
XMna2 na tpoff vss vss sg13_lv_nmos w=1u l=0.13u  $ as XMna1
XMpa1 clkb strobe vdd vdd sg13_lv_pmos w=1u l=0.13u  $ drives only the clock inverter
XMpa2 clkb tpoff vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as XMpa1
XMni clk clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=2  $ six tails and 24 reset gates, about 0.1 pF
XMpi clk clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4  $ 2x the NMOS for equal edges

* COMPARATORS
* A negative threshold swaps the taps of its positive twin.
Xcmp5 vdd vss vinp vinn tp5 tn5 clk c5 comparator
Xcmp4 vdd vss vinp vinn tp3 tn3 clk c4 comparator
Xcmp3 vdd vss vinp vinn tp1 tn1 clk c3 comparator
Xcmp2 vdd vss vinp vinn tn1 tp1 clk c2 comparator
Xcmp1 vdd vss vinp vinn tn3 tp3 clk c1 comparator
Xcmp0 vdd vss vinp vinn tn5 tp5 clk c0 comparator

* WIRE LOADS
XCwclk clk vss cparasitic c=20f  $ clock spine along six comparators
XCwinp vinp vss cparasitic c=15f  $ input bus
XCwinn vinn vss cparasitic c=15f  $ input bus
XCwtp5 tp5 vss cparasitic c=5f  $ tap route to two comparators
XCwtp3 tp3 vss cparasitic c=5f
XCwtp1 tp1 vss cparasitic c=5f
XCwtn1 tn1 vss cparasitic c=5f
XCwtn3 tn3 vss cparasitic c=5f
XCwtn5 tn5 vss cparasitic c=5f
.ends
