* 4-bit switched MIM bank with a matched loss in each off bit
.subckt bank top code0 code1 code2 code3 vdd vss

* UNITS
* unit of 3.7u x 3.7u is about 24 fF, near 2 degrees of loop phase for each of the four banks
* bit 0 is a little larger, because its switch's fixed parasitics weigh more than in the wider bits
XC0 top node0 cap_cmim w=3.85u l=3.85u
XC1a top node1 cap_cmim w=3.7u l=3.7u
XC1b top node1 cap_cmim w=3.7u l=3.7u
XC2a top node2 cap_cmim w=3.7u l=3.7u
XC2b top node2 cap_cmim w=3.7u l=3.7u
XC2c top node2 cap_cmim w=3.7u l=3.7u
XC2d top node2 cap_cmim w=3.7u l=3.7u
XC3a top node3 cap_cmim w=3.7u l=3.7u
XC3b top node3 cap_cmim w=3.7u l=3.7u
XC3c top node3 cap_cmim w=3.7u l=3.7u
XC3d top node3 cap_cmim w=3.7u l=3.7u
XC3e top node3 cap_cmim w=3.7u l=3.7u
XC3f top node3 cap_cmim w=3.7u l=3.7u
XC3g top node3 cap_cmim w=3.7u l=3.7u
XC3h top node3 cap_cmim w=3.7u l=3.7u

* SWITCHES
* 10u a unit keeps the off capacitance near a quarter of the unit, for a 3 to 1 range of each node
XS0 node0 drive0 vss vss sg13_lv_nmos w=10u l=0.13u ng=5
XS1 node1 drive1 vss vss sg13_lv_nmos w=20u l=0.13u ng=10
XS2 node2 drive2 vss vss sg13_lv_nmos w=40u l=0.13u ng=20
XS3 node3 drive3 vss vss sg13_lv_nmos w=80u l=0.13u ng=40

* LOSS OF THE OFF BITS
* An off bit loads its unit with about 3 kohm a unit, so the bank's loss stays near that of the on
* switches at every code. Without it the gain falls 3 to 5 dB from code 0 to code 15.
XL0 node0 loss0 vss rppd w=0.5u l=5.7u
XL1 node1 loss1 vss rppd w=1u l=5.7u
XL2 node2 loss2 vss rppd w=2u l=5.7u
XL3 node3 loss3 vss rppd w=4u l=5.7u
* 2u a unit puts the switch at a tenth of its resistor
XA0 loss0 bar0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XA1 loss1 bar1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XA2 loss2 bar2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XA3 loss3 bar3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* SWITCH DRIVERS
* two inverters a bit, so a high code bit turns its switch on and its loss off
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
