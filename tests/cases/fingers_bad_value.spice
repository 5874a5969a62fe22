.subckt pair vdd vss a y
X0 y a vss vss sg13_lv_nmos ad=0.95q pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
.ends pair
