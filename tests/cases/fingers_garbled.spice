* bank, extracted by Magic
.subckt bank top code0 vdd vss
X0 node0 drive0 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X1 vss drive0 node0 vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.4u w=2x l=0.13u
.ends bank
