* C-L-C pi delay with switched banks
.subckt delay in out code0 code1 code2 code3 vdd vss

* NEAR END
Xbank1 in code0 code1 code2 code3 vdd vss bank

* SERIES COIL
Xcoil in far coil l=1.2n f=10.2g rs=0.3

* FAR END
Xbank2 far code0 code1 code2 code3 vdd vss bank
* 300 ohm to vdd damps the line's resonance, so the gain falls less as the banks add capacitance
XR1 vdd far vss rppd w=1u l=1u

* COUPLING
* 200 fF against the tail gate's own capacitance sets the injected 2f0
XC3 far out cap_cmim w=11.5u l=11.5u

* WIRE LOADS
XW1 far vss cparasitic c=10f
.ends delay
