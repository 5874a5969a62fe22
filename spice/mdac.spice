* MDAC network: sampling and DAC capacitors, switches and their phase drivers

.subckt mdac_inv in out vdd vss wn=1u wp=2u l=0.13u
XMN out in vss vss sg13_lv_nmos w={wn} l={l}
XMP out in vdd vdd sg13_lv_pmos w={wp} l={l}
.ends mdac_inv

* One 125 fF half on the reference side: onp closes the PMOS to vrefp, onn the NMOS to vrefn.
.subckt mdac_refsw vdd vss bot vrefp vrefn onp onn
XI1 onp onpb vdd vss mdac_inv
XI2 onn onnb vdd vss mdac_inv
XI3 onnb onnd vdd vss mdac_inv
XMP bot onpb vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=2   ; about 480 ohm at ss_hot, Vsg 0.85 V
XMN bot onnd vrefn vss sg13_lv_nmos w=8u l=0.13u ng=2    ; about 480 ohm at ss_hot, Vgs 0.73 V
.ends mdac_refsw

.subckt mdac vdd vss vinp vinn vrefp vrefn vcmin vgp vgn vop von p1 p1e p2 hold
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 rst tpoff

* SAMPLING CAPACITORS
XCP0 vgp bp0 cap_cmim w=9.13u l=9.13u                   ; 125 fF half, top plate on the summing node
XCP1 vgp bp1 cap_cmim w=9.13u l=9.13u
XCP2 vgp bp2 cap_cmim w=9.13u l=9.13u
XCP3 vgp bp3 cap_cmim w=9.13u l=9.13u
XCP4 vgp bp4 cap_cmim w=9.13u l=9.13u
XCP5 vgp bp5 cap_cmim w=9.13u l=9.13u
XCP6 vgp bp6 cap_cmim w=9.13u l=9.13u
XCP7 vgp bp7 cap_cmim w=9.13u l=9.13u
XCN0 vgn bn0 cap_cmim w=9.13u l=9.13u
XCN1 vgn bn1 cap_cmim w=9.13u l=9.13u
XCN2 vgn bn2 cap_cmim w=9.13u l=9.13u
XCN3 vgn bn3 cap_cmim w=9.13u l=9.13u
XCN4 vgn bn4 cap_cmim w=9.13u l=9.13u
XCN5 vgn bn5 cap_cmim w=9.13u l=9.13u
XCN6 vgn bn6 cap_cmim w=9.13u l=9.13u
XCN7 vgn bn7 cap_cmim w=9.13u l=9.13u

* FEEDBACK CAPACITORS
XCFP0 vgp vop cap_cmim w=9.13u l=9.13u
XCFP1 vgp vop cap_cmim w=9.13u l=9.13u
XCFN0 vgn von cap_cmim w=9.13u l=9.13u
XCFN1 vgn von cap_cmim w=9.13u l=9.13u

* INPUT SWITCHES
XBOOTP vdd vss vinp bootp p1 bootstrap
XBOOTN vdd vss vinn bootn p1 bootstrap
XMSP0 bp0 bootp vinp vss sg13_lv_nmos w=4u l=0.13u      ; about 410 ohm at ss_cold, vin 0.85 V, tau 50 ps
XMSP1 bp1 bootp vinp vss sg13_lv_nmos w=4u l=0.13u
XMSP2 bp2 bootp vinp vss sg13_lv_nmos w=4u l=0.13u
XMSP3 bp3 bootp vinp vss sg13_lv_nmos w=4u l=0.13u
XMSP4 bp4 bootp vinp vss sg13_lv_nmos w=4u l=0.13u
XMSP5 bp5 bootp vinp vss sg13_lv_nmos w=4u l=0.13u
XMSP6 bp6 bootp vinp vss sg13_lv_nmos w=4u l=0.13u
XMSP7 bp7 bootp vinp vss sg13_lv_nmos w=4u l=0.13u
XMSN0 bn0 bootn vinn vss sg13_lv_nmos w=4u l=0.13u
XMSN1 bn1 bootn vinn vss sg13_lv_nmos w=4u l=0.13u
XMSN2 bn2 bootn vinn vss sg13_lv_nmos w=4u l=0.13u
XMSN3 bn3 bootn vinn vss sg13_lv_nmos w=4u l=0.13u
XMSN4 bn4 bootn vinn vss sg13_lv_nmos w=4u l=0.13u
XMSN5 bn5 bootn vinn vss sg13_lv_nmos w=4u l=0.13u
XMSN6 bn6 bootn vinn vss sg13_lv_nmos w=4u l=0.13u
XMSN7 bn7 bootn vinn vss sg13_lv_nmos w=4u l=0.13u

* REFERENCE SWITCHES
* The n side is the mirror image: dacpK sends its half K to vrefn.
XRP0 vdd vss bp0 vrefp vrefn dacp0 dacn0 mdac_refsw
XRP1 vdd vss bp1 vrefp vrefn dacp1 dacn1 mdac_refsw
XRP2 vdd vss bp2 vrefp vrefn dacp2 dacn2 mdac_refsw
XRP3 vdd vss bp3 vrefp vrefn dacp3 dacn3 mdac_refsw
XRP4 vdd vss bp4 vrefp vrefn dacp4 dacn4 mdac_refsw
XRP5 vdd vss bp5 vrefp vrefn dacp5 dacn5 mdac_refsw
XRP6 vdd vss bp6 vrefp vrefn dacp6 dacn6 mdac_refsw
XRP7 vdd vss bp7 vrefp vrefn dacp7 dacn7 mdac_refsw
XRN0 vdd vss bn0 vrefp vrefn dacn0 dacp0 mdac_refsw
XRN1 vdd vss bn1 vrefp vrefn dacn1 dacp1 mdac_refsw
XRN2 vdd vss bn2 vrefp vrefn dacn2 dacp2 mdac_refsw
XRN3 vdd vss bn3 vrefp vrefn dacn3 dacp3 mdac_refsw
XRN4 vdd vss bn4 vrefp vrefn dacn4 dacp4 mdac_refsw
XRN5 vdd vss bn5 vrefp vrefn dacn5 dacp5 mdac_refsw
XRN6 vdd vss bn6 vrefp vrefn dacn6 dacp6 mdac_refsw
XRN7 vdd vss bn7 vrefp vrefn dacn7 dacp7 mdac_refsw

* BOTTOM-PLATE HOLD
* Between the phases and in reset the bottom plates sit on the zero level, even halves on vrefp
* and odd halves on vrefn, so the input switches' charge cannot pull the floating top plates'
* common mode. hold rises on the same clock edge at which p1 or p2 falls, so the switches close
* through a slow pair of stages and a NAND, 0.23 to 0.37 ns after the bootstrapped switches have
* opened, and open at once when hold falls, half a slot before p1 or p2 rises. By then every
* bottom plate is within 25 mV of its level at the slow corners.
XHP0 bp0 holdp vrefp vdd sg13_lv_pmos w=6u l=0.13u        ; about 0.8 kohm at ss_hot
XHP1 bp1 holdn vrefn vss sg13_lv_nmos w=6u l=0.13u        ; about 0.7 kohm at ss_hot
XHP2 bp2 holdp vrefp vdd sg13_lv_pmos w=6u l=0.13u
XHP3 bp3 holdn vrefn vss sg13_lv_nmos w=6u l=0.13u
XHP4 bp4 holdp vrefp vdd sg13_lv_pmos w=6u l=0.13u
XHP5 bp5 holdn vrefn vss sg13_lv_nmos w=6u l=0.13u
XHP6 bp6 holdp vrefp vdd sg13_lv_pmos w=6u l=0.13u
XHP7 bp7 holdn vrefn vss sg13_lv_nmos w=6u l=0.13u
XHN0 bn0 holdp vrefp vdd sg13_lv_pmos w=6u l=0.13u
XHN1 bn1 holdn vrefn vss sg13_lv_nmos w=6u l=0.13u
XHN2 bn2 holdp vrefp vdd sg13_lv_pmos w=6u l=0.13u
XHN3 bn3 holdn vrefn vss sg13_lv_nmos w=6u l=0.13u
XHN4 bn4 holdp vrefp vdd sg13_lv_pmos w=6u l=0.13u
XHN5 bn5 holdn vrefn vss sg13_lv_nmos w=6u l=0.13u
XHN6 bn6 holdp vrefp vdd sg13_lv_pmos w=6u l=0.13u
XHN7 bn7 holdn vrefn vss sg13_lv_nmos w=6u l=0.13u
XI10 hold hold1 vdd vss mdac_inv wn=0.5u wp=1u l=0.5u
XI11 hold1 hold2 vdd vss mdac_inv wn=0.5u wp=1u l=0.5u
XHA1 holdp hold holda vss sg13_lv_nmos w=4u l=0.13u        ; NAND of hold and its delayed copy
XHA2 holda hold2 vss vss sg13_lv_nmos w=4u l=0.13u
XHA3 holdp hold vdd vdd sg13_lv_pmos w=4u l=0.13u
XHA4 holdp hold2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XI13 holdp holdn vdd vss mdac_inv wn=4u wp=8u

* TOP-PLATE SWITCHES
* The n-wells sit on vcmin, not vdd: without body effect the switch still conducts
* with only vcmin of Vsg.
XMTP vgp tpg vcmin vcmin sg13_lv_pmos w=24u l=0.13u ng=8   ; about 0.9 kohm at ss_cold with vcmin 0.6 V
XMTN vgn tpg vcmin vcmin sg13_lv_pmos w=24u l=0.13u ng=8

XI1 p1e tp1 vdd vss mdac_inv
XI2 tp1 tp2 vdd vss mdac_inv wn=2u wp=4u
XI3 tp2 tpg vdd vss mdac_inv wn=4u wp=8u                  ; drives 2 x 12 um of gate
* tpoff is taken after the gate wire, so the comparators see the switches already open.
XI4 tpg tpo1 vdd vss mdac_inv wn=0.5u wp=1u
XI5 tpo1 tpoff vdd vss mdac_inv wn=2u wp=4u

* OUTPUT RESET
* Three stages from p2 against one or two in the reference drivers, so the short
* opens only after the reference switches have closed.
XI6 p2 p2b vdd vss mdac_inv
XI7 p2b p2d vdd vss mdac_inv wn=2u wp=4u
XI8 p2d rst vdd vss mdac_inv wn=8u wp=16u                 ; also drives the first-stage and Cc resets in the amplifier
XI9 rst rstb vdd vss mdac_inv wn=8u wp=16u                ; 64 um of long PMOS gate
* Long channel for the lower threshold: the pair is about 550 ohm at ss_cold, 0.6 V common mode,
* so the outputs lose a 0.5 V residue to well under 0.1 mV within the 28 ns reset.
XMRN vop rst von vss sg13_lv_nmos w=32u l=1u ng=8         ; about 0.9 kohm at ss_cold
XMRP vop rstb von vdd sg13_lv_pmos w=64u l=1u ng=8        ; about 1.5 kohm at ss_cold

* WIRE LOADS
XWGP vgp vss cparasitic c=20f
XWGN vgn vss cparasitic c=20f
XWOP vop vss cparasitic c=20f
XWON von vss cparasitic c=20f
XWIP vinp vss cparasitic c=20f
XWIN vinn vss cparasitic c=20f
XWRP vrefp vss cparasitic c=40f
XWRN vrefn vss cparasitic c=40f
XWBP bootp vss cparasitic c=10f
XWBN bootn vss cparasitic c=10f
XWTP tpg vss cparasitic c=15f
XWRS rst vss cparasitic c=20f
XWHP holdp vss cparasitic c=20f
XWHN holdn vss cparasitic c=20f

.ends mdac
