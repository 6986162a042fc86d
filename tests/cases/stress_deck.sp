* stress case
.subckt inner a b vss
XM1 a b mid vss sg13_lv_nmos w=1u l=0.13u
XM2 mid b vss vss sg13_lv_nmos w=1u
+ l=0.13u
.ends inner
.subckt macro vdd vss out
Xinner out vdd vss inner
XMp out vss vdd vdd sg13_lv_pmos w=2u l=0.13u
XR1 vdd out vss rppd w=1u l=1u
.ends macro
XMbench bench vdd 0 0 sg13_lv_nmos w=1u l=1u
Xosc vdd 0 out macro
.control
XMnot a b c d sg13_lv_nmos
.endc
.end
