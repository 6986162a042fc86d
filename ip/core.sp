* Cross-coupled core with injected tail
.subckt core tank_p tank_n tail_gate common vss

* CROSS-COUPLED PAIR
* 32u/0.13u at 1.5 mA a side still starts within 25 ns at slow_hot
XM2 tank_p tank_n common vss sg13_lv_nmos w=32u l=0.13u ng=16
XM3 tank_n tank_p common vss sg13_lv_nmos w=32u l=0.13u ng=16

* TAIL
* 0.26 um length cuts the flicker that reaches 2f0, 3 mA at 10:1 to its replica
* The 3 mA keeps the pair out of deep triode at the trough, where the push-push 2f0 collapses.
XM1 common tail_gate vss vss sg13_lv_nmos w=160u l=0.26u ng=32

* TANK CAPACITANCE
* differential MIM sets f0 near 5.1 GHz with the 2 x 0.5 nH coil and the pair
XC1 tank_p tank_n cap_cmim w=24.8u l=24.8u

* COMMON NODE
* 290 fF carries the pair's own 2f0 current, so the injected 2f0 dominates the tail gate over the feedthrough of M1's Cgd
XC2 common vss cap_cmim w=14u l=14u
.ends core
