amp hold-phase output noise
.include ../spice/amp.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 20
XCcm vcm 0 cap_cmim w=182.6u l=182.6u $ 50 pF at the pin
ibsrc 0 ibias 10u
rbias ibias 0 10meg
vlow lowrate 0 0

* HOLD STATE
vrst rst 0 0
vrstb rstb 0 {vdd}
vtop topgate 0 {vdd}

* BOTTOM PLATES
vbp bpsrc 0 0.6 ac 1
vbn bnsrc 0 0.6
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
XMtp tp topgate vcmin vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMtn tn topgate vcmin vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMon vop rst von 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMop vop rstb von vdd sg13_lv_pmos w=8u l=0.13u ng=1

* DC PATH
* Testbench only. The top plates float in the hold phase, so these inductors give them their
* sampled level for the operating point and are open at every frequency of interest.
ldcp tp vcmin 1e9
ldcn tn vcmin 1e9

* NEXT STAGE
XCnp vop 0 cap_cmim w=18.26u l=18.26u $ 0.5 pF
XCnn von 0 cap_cmim w=18.26u l=18.26u
XWnp vop 0 cparasitic c=50f
XWnn von 0 cparasitic c=50f

Xamp vdd 0 tp tn vop von vcm vcmin ibias lowrate rst amp

.control
op
print v(tp) v(vop) v(von) v(xamp.xcore.xota.tail)
noise v(vop, von) vbp dec 20 1k 1g 1
setplot noise2
let out_uv = 1e6 * onoise_total
print out_uv
.endc
.end
