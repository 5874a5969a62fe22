ota open-loop gain and unity-gain frequency in the hold-phase network, 20 MS/s bias
.include ../spice/ota.spice
.include ../spice/cmfb1.spice
.include ../spice/cmfb2.spice
.include ../spice/amp.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 20
XCcm vcm 0 cap_cmim w=182.6u l=182.6u $ 50 pF at the pin
ibsrc 0 ibias 10u
rbias ibias vdd 10meg
vlow lowrate 0 0
vrst rst 0 0

* HOLD-PHASE NETWORK
* Top-plate and output reset switches are off. The bottom plates sit at the common mode.
vbp bpsrc 0 0.6
vbn bnsrc 0 0.6
rbp bpsrc bp 75
rbn bnsrc bn 75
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
XMtp tp vdd vcmin vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMtn tn vdd vcmin vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMon vop 0 von 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMop vop vdd von vdd sg13_lv_pmos w=8u l=0.13u ng=1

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

* INPUT PROBES
* A series source at each amplifier input, so the gain is taken from the input the
* amplifier sees while the network closes the loop.
vdmp gp tp dc 0 ac 0.5
vdmn gn tn dc 0 ac 0.5 180

Xamp vdd 0 gp gn vop von vcm vcmin ibias lowrate rst amp

.control
op
let ota_tail_v = v(xamp.xcore.xota.tail)
let ota_xp_vref1_mv = 1000 * (v(xamp.xcore.xp) - v(xamp.xcore.vref1))
let ota_xn_vref1_mv = 1000 * (v(xamp.xcore.xn) - v(xamp.xcore.vref1))
let ota_vref1_v = v(xamp.xcore.vref1)
let ota_out_cm_v = (v(vop) + v(von)) / 2
print ota_tail_v ota_xp_vref1_mv ota_xn_vref1_mv ota_vref1_v ota_out_cm_v

* MARGINS
* Vds and Vdsat of every device at the operating point, for tools/margins.tcl. altshow prints
* each device under its whole name, which the tabular form cuts to 21 characters.
set altshow
show n : vds vdss > ota_gain_points.txt

ac dec 40 1k 10g
let gain_db = db((v(vop) - v(von)) / (v(gp) - v(gn)))
meas ac ota_a0_db find gain_db at = 1k
meas ac ugf_hz when gain_db = 0 fall = 1
let ota_ugf_mhz = ugf_hz / 1e6
print ota_ugf_mhz
.endc
.end
