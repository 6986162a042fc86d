* High-pass lead and two-section C-L-C-L-C delay with switched banks
.subckt delay in out code0 code1 code2 code3 vdd vss

* SOURCE
* 260 ohm beside the driver's 100 ohm brings the source near the line's 70 ohm image impedance
XR1 vdd in vss rppd w=1u l=0.9u

* LEAD
* A C-L-C high-pass T at the same 72 ohm image impedance leads by about 100 degrees at 2f0,
* so code 0 sits near 0 degrees of loop phase instead of 97. Its coil returns to vdd, the
* line's DC level.
XL1 in lead cap_cmim w=11.3u l=11.3u
Xlead lead vdd coil l=1.0n f=10.2g rs=0.3
XL2 lead near cap_cmim w=11.3u l=11.3u

* NEAR END
Xbank1 near code0 code1 code2 code3 vdd vss bank
XC1 near vss cap_cmim w=2u l=2u

* FIRST SECTION
Xcoil1 near mid coil l=1.19n f=10.2g rs=0.3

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
XW0 near vss cparasitic c=10f
XW1 mid vss cparasitic c=10f
XW2 far vss cparasitic c=10f
.ends delay
