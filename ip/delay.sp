* Two-section C-L-C-L-C delay with switched banks
.subckt delay in out code0 code1 code2 code3 vdd vss

* NEAR END
Xbank1 in code0 code1 code2 code3 vdd vss bank
* 260 ohm beside the driver's 100 ohm brings the source near the line's 70 ohm image impedance
XR1 vdd in vss rppd w=1u l=0.9u
XC1 in vss cap_cmim w=2u l=2u

* FIRST SECTION
Xcoil1 in mid coil l=1.19n f=10.2g rs=0.3

* MIDDLE
* two banks, because the middle node carries the shunt capacitance of both sections
Xbank2 mid code0 code1 code2 code3 vdd vss bank
Xbank3 mid code0 code1 code2 code3 vdd vss bank

* SECOND SECTION
Xcoil2 mid far coil l=1.19n f=10.2g rs=0.3

* FAR END
Xbank4 far code0 code1 code2 code3 vdd vss bank
* 59 ohm terminates the line, so its gain stays within about 2 dB over the codes
XR2 vdd far vss rppd w=5u l=1.03u

* COUPLING
* 340 fF to the tail gate's 570 fF also forms most of the far end's fixed capacitance
XC3 far out cap_cmim w=15u l=15u

* WIRE LOADS
XW1 mid vss cparasitic c=10f
XW2 far vss cparasitic c=10f
.ends delay
