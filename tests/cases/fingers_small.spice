* pair, extracted by Magic
.subckt pair vdd vss a b y
X0 y a vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 y a vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X3 y b vdd vdd sg13_lv_pmos ad=1.2p pd=6.4u as=1.2p ps=6.4u w=6u l=0.5u pre_layout=0
X4 y a vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X5 y vss cap_cmim l=10u w=10u
C0 a y 1.5f
.ends pair
