amp full-scale residue step in the hold-phase feedback network
.include ../spice/amp.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 20
XCcm vcm 0 cap_cmim w=182.6u l=182.6u $ 50 pF at the pin
ibsrc 0 ibias 10u
rbias ibias 0 10meg
vlow lowrate 0 0

* PHASES
* Reset for 100 ns to settle the bias, hold from 100 ns, reset again from 150 ns, second
* hold from 200 ns. The top-plate switch opens 1 ns before each hold.
vrst rstsrc 0 pwl(0 {vdd} 99.95n {vdd} 100.05n 0 149.95n 0 150.05n {vdd} 199.95n {vdd} 200.05n 0)
rrst rstsrc rst 50
vtop topsrc 0 pwl(0 0 98.95n 0 99.05n {vdd} 149.95n {vdd} 150.05n 0 198.95n 0 199.05n {vdd})
rtop topsrc topgate 50
vtopb topbsrc 0 pwl(0 {vdd} 98.95n {vdd} 99.05n 0 149.95n 0 150.05n {vdd} 198.95n {vdd} 199.05n 0)
rtopb topbsrc topgateb 50

* BOTTOM PLATES
* A differential step of 125 mV on Cs gives a residue of 0.5 V, positive in the first hold
* and negative in the second.
vbp bpsrc 0 pwl(0 0.6 100n 0.6 100.1n 0.5375 150n 0.5375 150.1n 0.6 200n 0.6 200.1n 0.6625)
vbn bnsrc 0 pwl(0 0.6 100n 0.6 100.1n 0.6625 150n 0.6625 150.1n 0.6 200n 0.6 200.1n 0.5375)
rbp bpsrc bp 75
rbn bnsrc bn 75

* HOLD-PHASE NETWORK
XCsp1 tp bp cap_cmim w=12.91u l=12.91u
XCsp2 tp bp cap_cmim w=12.91u l=12.91u
XCsp3 tp bp cap_cmim w=12.91u l=12.91u
XCsp4 tp bp cap_cmim w=12.91u l=12.91u
XCsn1 tn bn cap_cmim w=12.91u l=12.91u
XCsn2 tn bn cap_cmim w=12.91u l=12.91u
XCsn3 tn bn cap_cmim w=12.91u l=12.91u
XCsn4 tn bn cap_cmim w=12.91u l=12.91u
XCfp tp vop cap_cmim w=12.91u l=12.91u
XCfn tn von cap_cmim w=12.91u l=12.91u
XWtp tp 0 cparasitic c=50f
XWtn tn 0 cparasitic c=50f

* TOP-PLATE SWITCHES
XMtp tp topgate vcmin vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMtn tn topgate vcmin vdd sg13_lv_pmos w=4u l=0.13u ng=1

* OUTPUT SHORT
XMon vop rst von 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMop vop rstb von vdd sg13_lv_pmos w=8u l=0.13u ng=1
vrstb rstbsrc 0 pwl(0 0 99.95n 0 100.05n {vdd} 149.95n {vdd} 150.05n 0 199.95n 0 200.05n {vdd})
rrstb rstbsrc rstb 50

* NEXT STAGE
XCnp vop 0 cap_cmim w=18.26u l=18.26u $ 0.5 pF
XCnn von 0 cap_cmim w=18.26u l=18.26u
XWnp vop 0 cparasitic c=50f
XWnn von 0 cparasitic c=50f

Xamp vdd 0 tp tn vop von vcm vcmin ibias lowrate rst amp

.control
save v(vop) v(von) v(tp) v(tn) v(bp) v(bn) v(vcmin) v(xamp.xcore.xp) v(xamp.xcore.xn) v(xamp.xcore.vref1) v(xamp.xcore.xota.tail) i(vdd)
tran 20p 250n
let vod = v(vop) - v(von)
let vbd = v(bp) - v(bn)
meas tran vod1 find vod at=115n
meas tran vbd1 find vbd at=115n
meas tran vod2 find vod at=215n
meas tran vbd2 find vbd at=215n
meas tran vodend1 find vod at=149n
meas tran vodend2 find vod at=249n
let error_positive = 100 * abs(vod1 + 4 * vbd1)
let error_negative = 100 * abs(vod2 + 4 * vbd2)
let final_positive = 100 * abs(vodend1 + 4 * vbd1)
let final_negative = 100 * abs(vodend2 + 4 * vbd2)
meas tran ocm find v(vop) at=149n
meas tran ocmn find v(von) at=149n
meas tran tailv find v(xamp.xcore.xota.tail) at=149n
meas tran xpv find v(xamp.xcore.xp) at=149n
meas tran xnv find v(xamp.xcore.xn) at=149n
meas tran vref1v find v(xamp.xcore.vref1) at=149n
meas tran vcminv find v(vcmin) at=149n
meas tran tpv find v(tp) at=149n
meas tran idd avg i(vdd) from=60n to=95n
print error_positive error_negative final_positive final_negative
let settle_pct = max(error_positive, error_negative)
let static_pct = max(final_positive, final_negative)
print settle_pct static_pct
.endc
.end
