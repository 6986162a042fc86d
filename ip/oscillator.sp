* Self-injected push-push oscillator macro
.subckt oscillator vdd vss iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out

* TANK COILS
* 2 x 0.5 nH centre-tapped, Q = 12 at f0
Xcoil_p ctap tank_p coil l=0.5n f=5.1g rs=0.3
Xcoil_n ctap tank_n coil l=0.5n f=5.1g rs=0.3

* TAP LOAD
* the choke resonates with the tap's capacitance near 2f0, 300 ohm keeps the tap resistive across corners
Xchoke vdd ctap coil l=1.2n f=10.2g rs=0.2
XR1 vdd ctap vss rppd w=1u l=1u

* BLOCKS
Xcore tank_p tank_n tail_gate common vss core
Xbuffer ctap out loop bias_in bias_out bias_loop inj_en vdd vss buffer
Xdelay loop tail_gate code0 code1 code2 code3 vdd vss delay
Xbias iref en tail_gate bias_in bias_out bias_loop bias_pd vdd vss bias
Xdetector ctap tail_gate test_en inj_en pd_q bias_pd pd_out vdd vss detector

* WIRE LOADS
XW1 ctap vss cparasitic c=15f
.ends oscillator
