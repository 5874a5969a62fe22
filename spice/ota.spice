.subckt ota vdd vss vgp vgn vop von xp xn vcmin vref1 nsink cm1 cm2 ibias lowrate rst

* INPUT PAIR AND TAIL
XM1 dn vgp tail vss sg13_lv_nmos w=46.5u l=0.2u ng=31 $ 310 uA near weak inversion, 9.3 um2 for flicker
XM2 dp vgn tail vss sg13_lv_nmos w=46.5u l=0.2u ng=31
XM0 tail ntail vss vss sg13_lv_nmos w=620u l=1u ng=62 $ 620 uA, long for a low gds against the common-mode path

* CASCODES
XM3 xn vcn dn vss sg13_lv_nmos w=155u l=1u ng=31 $ 5 um fingers, 1 um for gain
XM4 xp vcn dp vss sg13_lv_nmos w=155u l=1u ng=31
XM5 xn vcp sn vdd sg13_lv_pmos w=155u l=0.5u ng=31 $ 5 um fingers, 0.5 um for gain
XM6 xp vcp sp vdd sg13_lv_pmos w=155u l=0.5u ng=31

* FIRST-STAGE LOADS
* About two thirds of each load sit on a fixed replica bias and the rest on cm1. Only that
* part closes the loop, so the cm1 gate pole stays well above the loop crossover.
XM7 sn vpl1 vdd vdd sg13_lv_pmos w=129u l=0.5u ng=20 $ 200 uA fixed, 100 um2 a side for flicker
XM8 sp vpl1 vdd vdd sg13_lv_pmos w=129u l=0.5u ng=20
XM7c sn cm1 vdd vdd sg13_lv_pmos w=77.4u l=0.5u ng=12 $ 120 uA at balance, three times the cm1 diode
XM8c sp cm1 vdd vdd sg13_lv_pmos w=77.4u l=0.5u ng=12

* CM1 CONTROL DIODE
* The diode for the cmfb1 pair currents is cascoded like the loads, so its load fingers see
* their Vsd and the controlled current at balance is what the first stage needs.
XM7d cm1d cm1 vdd vdd sg13_lv_pmos w=25.8u l=0.5u ng=4 $ four load fingers
XM7dc cm1 vcp cm1d vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ four cascode fingers

* FIRST-STAGE RESET
* Wide, so the first stage has almost no gain from the top plates while it is reset. A
* weaker short left a stale top-plate difference amplified into the next hold.
XMrn xp rst xn vss sg13_lv_nmos w=16u l=1u ng=4 $ long channel for its lower threshold
XMrp xp rstb xn vdd sg13_lv_pmos w=32u l=1u ng=4
* The Cc nodes are shorted too. Through the nulling device alone their difference outlived the
* 28 ns reset at ss_cold and came back as the next conversion's error.
XMcn mp rst mn vss sg13_lv_nmos w=16u l=1u ng=4
XMcp mp rstb mn vdd sg13_lv_pmos w=32u l=1u ng=4
XMi1n rstb rst vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ drives two long PMOS shorts, about 0.9 pF
XMi1p rstb rst vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* SECOND STAGES
* Cascoded so that the gain no longer rests on the short device's output resistance. The
* short channel gives the highest gm for the vref1 level that the first stage can carry.
XM9 vop9 xp vss vss sg13_lv_nmos w=20u l=0.13u ng=20 $ 200 uA at 10 uA/um
XM10 von9 xn vss vss sg13_lv_nmos w=20u l=0.13u ng=20
XM9c vop vcn2 vop9 vss sg13_lv_nmos w=100u l=0.5u ng=20 $ 5 um fingers
XM10c von vcn2 von9 vss sg13_lv_nmos w=100u l=0.5u ng=20
XM11 vop vpl2 vdd vdd sg13_lv_pmos w=100u l=1u ng=10 $ 100 uA fixed, 1 um for output resistance
XM12 von vpl2 vdd vdd sg13_lv_pmos w=100u l=1u ng=10
XM11c vop cm2 vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 $ 100 uA controlled
XM12c von cm2 vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10

* MILLER COMPENSATION
* PMOS nulling devices, each in its own well on its first-stage side, so the replica finger
* sets their Vsg with no body effect. An NMOS gate would need vref1 plus a Vgs, which is
* above vdd at ss_cold.
XMzp xp vzp mp xp sg13_lv_pmos w=28u l=0.3u ng=7 $ triode, seven replica fingers, so Rz is 1/7 of the replica finger; own well on xp
XMzn xn vzp mn xn sg13_lv_pmos w=28u l=0.3u ng=7
XCcp mp vop cap_cmim w=25.8u l=25.8u $ 1.0 pF
XCcn mn von cap_cmim w=25.8u l=25.8u

* REFERENCE MIRRORS
XMB0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 $ ibias diode
XMB1 pcon ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA for the level shifts
XMPc pcon pcon vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMB2 psig ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA in both modes
XMB3 psig nhigh vss vss sg13_lv_nmos w=6u l=1u ng=3 $ 30 uA more at 20 MS/s
XMPs psig psig vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* RATE SELECT
* The gate of the extra mirror is switched, not its drain, so the mirror ratio carries no
* switch drop.
XMg1 ibias lowrateb nhigh vss sg13_lv_nmos w=1u l=0.13u ng=1
XMg2 ibias lowrate nhigh vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMg3 nhigh lowrate vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMi2n lowrateb lowrate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi2p lowrateb lowrate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* TAIL REPLICA
* A pair finger on top of the tail finger gives the replica the tail's own Vds.
XMPt ntail psig vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ 10 uA, 2.5 uA at 5 MS/s
XM1t ntail vcmin ts vss sg13_lv_nmos w=1.5u l=0.2u ng=1 $ one pair finger
XMT0 ts ntail vss vss sg13_lv_nmos w=10u l=1u ng=1 $ one tail finger

* SINK LINE
XMPk nsink psig vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMK0 nsink nsink vss vss sg13_lv_nmos w=4u l=1u ng=1 $ long channel so the sinks ignore their Vds, wide for 0.14 V Vdsat

* VIRTUAL GROUND REPLICA
XMP1 vcmin psig vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XM1r vcmin vcmin vshift vss sg13_lv_nmos w=1.5u l=0.2u ng=1 $ input pair density
XMS1 vshift pcon vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 20 uA in both modes
XR1 vshift vss vss rppd w=0.5u l=10.9u $ 0.17 V tail Vds
XCvcm vcmin vss cap_cmim w=45u l=45u $ 3 pF against the top-plate switch charge

* NMOS CASCODE REPLICA
XMP3 vcn psig vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XM3r vcn vcn vcsh vss sg13_lv_nmos w=5u l=1u ng=1
XMS3 vcsh pcon vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XR3 vcsh vss vss rppd w=0.5u l=22.2u $ 0.36 V on the pair drains
XCvcn vcn vss cap_cmim w=15u l=15u

* PMOS CASCODE REPLICA
XMN5 vcp nsink vss vss sg13_lv_nmos w=4u l=1u ng=1
XM5r vcp vcp vpsh vdd sg13_lv_pmos w=5u l=0.5u ng=1
XMS5 vpsh ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA in both modes
XR5 vdd vpsh vss rppd w=0.5u l=14u $ 0.22 V across the loads
XCvcp vcp vdd cap_cmim w=15u l=15u

* SECOND-STAGE CASCODE REPLICA
XMP8 vcn2 psig vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XM9cr vcn2 vcn2 vcsh2 vss sg13_lv_nmos w=5u l=0.5u ng=1
XMS8 vcsh2 pcon vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XR8 vcsh2 vss vss rppd w=0.5u l=13u $ 0.21 V on the common-source drains, the rest for XM9c at the low end of the swing
XCvcn2 vcn2 vss cap_cmim w=15u l=15u

* SECOND-STAGE REPLICA
* The replica finger sits under its own cascode finger, so it carries its current at the
* Vds of the second stage and not at its own Vgs.
XMP6 vref1 psig vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XM9cx vref1 vcn2 r9 vss sg13_lv_nmos w=5u l=0.5u ng=1
XM9r r9 vref1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ second-stage finger

* NULLING BIAS
* A second copy of vref1 carries a nulling-device finger as a diode on top of a sink, so
* vzp sits one PMOS Vsg below the first-stage output level at the second-stage current.
XMP7 vrefz psig vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 20 uA, half of it into the diode
XM9zc vrefz vcn2 r9z vss sg13_lv_nmos w=5u l=0.5u ng=1
XM9z r9z vrefz vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ second-stage finger
XMzr vrefz vzp vzp vrefz sg13_lv_pmos w=4u l=0.3u ng=1 $ nulling finger
XMNz vzp nsink vss vss sg13_lv_nmos w=4u l=1u ng=1
XCvz vzp vss cap_cmim w=15u l=15u

* LOAD REPLICAS
* Both sinks sit under cascode fingers on vcn, so their Vds is that of the nsink diode. At
* 0.7 V the sink ran 52 % high at 5 MS/s in weak inversion, and the fixed loads with it.
XMN7c vpl1 vcn k7 vss sg13_lv_nmos w=5u l=1u ng=1 $ NMOS cascode finger
XMN7 k7 nsink vss vss sg13_lv_nmos w=4u l=1u ng=1
XM7r p7 vpl1 vdd vdd sg13_lv_pmos w=6.45u l=0.5u ng=1 $ first-stage load density
XM7rc vpl1 vcp p7 vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ cascode finger, so the replica sees the loads' Vsd
XCpl1 vpl1 vdd cap_cmim w=15u l=15u
XMN11c vpl2 vcn k11 vss sg13_lv_nmos w=5u l=1u ng=1
XMN11 k11 nsink vss vss sg13_lv_nmos w=4u l=1u ng=1
XM11r vpl2 vpl2 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ second-stage load finger
XCpl2 vpl2 vdd cap_cmim w=15u l=15u

.ends
