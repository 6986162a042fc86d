* bank, extracted by Magic
.subckt bank top code0 vdd vss
X0 node0 drive0 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X1 vss drive0 node0 vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.4u w=2u l=0.13u
X2 node0 drive0 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u
X3 drive0 code0 vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X4 drive0 code0 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X6 node0 drive0 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u
X5 top node0 cap_cmim l=3.7u w=3.7u
Cw0 node0 vss 2.89957e-15
Rfloat0 net_1 0 1e15
.ends bank
