* Common-source 2f0 buffer and splitter
.subckt buffer in out loop bias_in bias_out bias_loop inj_en vdd vss

* INPUT STAGE
* 400 fF couples the tap, whose DC sits near vdd, onto a gate biased from the mirror
XC1 in gate_in cap_cmim w=16.3u l=16.3u
XR1 bias_in gate_in vss rppd w=0.5u l=6u
* 20u/0.13u at 1 mA, 20:1 to its replica in the bias block
XM1 drain_in gate_in vss vss sg13_lv_nmos w=20u l=0.13u ng=10
* coil resonates with the driver gates above 2f0, so the stage leads and offsets the pi's own lag
Xcoil vdd drain_in coil l=1.5n f=10.2g rs=0.5
XR2 vdd drain_in vss rppd w=1u l=1.4u

* OUTPUT DRIVER
XC2 drain_in gate_out cap_cmim w=16.3u l=16.3u
XR3 bias_out gate_out vss rppd w=0.5u l=6u
* 40u/0.13u, 20:1 to its replica. Under the cascode its drain sits near 0.4 V, so it draws less
* than the ratio gives.
XM2 cascode_source gate_out vss vss sg13_lv_nmos w=40u l=0.13u ng=20
* The cascode's gate on vdd holds the drain's swing above vdd off both devices. 80u keeps the
* driver's drain above 0.3 V at 1.08 V.
XM9 drain_out vdd cascode_source vss sg13_lv_nmos w=80u l=0.13u ng=40
* 6 fF from the drain makes up part of the gate's Miller load that the cascode took away. The input
* stage is tuned against that load, and the loop's phase follows its tuning.
XC5 drain_out gate_out cap_cmim w=2u l=2u
* series 150 fF and the shunt choke match the 50 ohm load up to about 260 ohm at the drain
Xchoke vdd drain_out coil l=1.2n f=10.2g rs=0.3
XC3 drain_out out cap_cmim w=10u l=10u

* LOOP DRIVER
* its own subcircuit below, so that the pi bench of the drawn banks drives the same one
Xloop drain_in gate_loop loop bias_switched vdd vss loop_driver

* LOOP ENABLE
* inj_en low opens the bias path and grounds the driver gate, so the line and the tail gate sit at their bias.
* A transmission gate passes the bias, because an NMOS alone has under 0.45 V of drive at 1.08 V.
XM4 bias_loop inj_en bias_switched vss sg13_lv_nmos w=1u l=0.13u
XM8 bias_loop inj_off bias_switched vdd sg13_lv_pmos w=2u l=0.13u
XM5 gate_loop inj_off vss vss sg13_lv_nmos w=1u l=0.13u
XM6 inj_off inj_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XM7 inj_off inj_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* WIRE LOADS
XW1 drain_in vss cparasitic c=10f
XW2 drain_out vss cparasitic c=10f
.ends buffer

* Loop driver of the 2f0 loop: the buffer's input stage drives it, its drain feeds the pi.
* Its replica diode is loop_replica in the bias block.
.subckt loop_driver in gate loop bias vdd vss
XC4 in gate cap_cmim w=16.3u l=16.3u
XR5 bias gate vss rppd w=0.5u l=6u
* 25u/0.13u at about 1.5 mA, 15:1 to its replica: 20u left the detector's vector under its 5 mV
* floor at fast_cold, and 25u keeps the 2f0 loop gain under -6 dB
XM3 loop gate vss vss sg13_lv_nmos w=25u l=0.13u ng=10
* 100 ohm source termination of the pi to vdd
XR6 vdd loop vss rppd w=4u l=1.4u
* wire load of the line to the pi
XW3 loop vss cparasitic c=10f
.ends loop_driver
