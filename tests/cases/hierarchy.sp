* case
.subckt pair d1 d2 s vss w=1u
XM1 d1 d2 s vss sg13_lv_nmos w={w}
+ l=0.13u
XM2 d2 d1 s vss sg13_lv_nmos w={w} l=0.13u ; second side
XC1 d1 d2 cap_cmim w=5u l=5u
.ends pair
.subckt top p n vss
Xpair p n tail vss pair w=2u
XMt tail bias vss vss SG13_LV_NMOS w=4u l=0.13u
XMh p bias vss vss sg13_hv_nmos w=4u l=0.45u
.ends top
Xa tp tn 0 top
.control
XMfake a b c d sg13_lv_nmos
.endc
.end
