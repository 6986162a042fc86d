* 4-bit switched MIM bank
.subckt bank top code0 code1 code2 code3 vdd vss

* UNITS
* unit of 4.2u x 4.2u is about 27 fF, near 9 degrees of loop phase for both ends of the pi
XC0 top node0 cap_cmim w=4.2u l=4.2u
XC1a top node1 cap_cmim w=4.2u l=4.2u
XC1b top node1 cap_cmim w=4.2u l=4.2u
XC2a top node2 cap_cmim w=4.2u l=4.2u
XC2b top node2 cap_cmim w=4.2u l=4.2u
XC2c top node2 cap_cmim w=4.2u l=4.2u
XC2d top node2 cap_cmim w=4.2u l=4.2u
XC3a top node3 cap_cmim w=8.4u l=4.2u
XC3b top node3 cap_cmim w=8.4u l=4.2u
XC3c top node3 cap_cmim w=8.4u l=4.2u
XC3d top node3 cap_cmim w=8.4u l=4.2u

* SWITCHES
* on-resistance near 1/(10 omega C) of each bit, so every bit keeps a Q near 10 at 2f0
XS0 node0 drive0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XS1 node1 drive1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XS2 node2 drive2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XS3 node3 drive3 vss vss sg13_lv_nmos w=24u l=0.13u ng=12

* SWITCH DRIVERS
* two inverters a bit, so a high code bit turns its switch on
XI0a bar0 code0 vdd vss bank_inverter
XI0b drive0 bar0 vdd vss bank_inverter
XI1a bar1 code1 vdd vss bank_inverter
XI1b drive1 bar1 vdd vss bank_inverter
XI2a bar2 code2 vdd vss bank_inverter
XI2b drive2 bar2 vdd vss bank_inverter
XI3a bar3 code3 vdd vss bank_inverter
XI3b drive3 bar3 vdd vss bank_inverter
.ends bank

.subckt bank_inverter out in vdd vss
XP out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XN out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bank_inverter
