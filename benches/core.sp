* Core transfer from the tail gate to the tap at 2f0, small signal at the operating point

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd_ref iref 50u
Rref vdd_ref iref 1meg
Vref vdd_ref 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xbias iref en tail_gate bias_in bias_out bias_loop bias_pd vdd 0 bias

* TEST SIGNAL
* 2 pF from a 50 ohm source rides on the tail gate's bias
Vtest test_src 0 dc 0 ac 1
Rtest test_src test_cap 50
Ctest test_cap tail_gate 2p

* CORE AND TAP
Xcoil_p ctap tank_p coil l=0.5n f=5.1g rs=0.3
Xcoil_n ctap tank_n coil l=0.5n f=5.1g rs=0.3
Xchoke vdd ctap coil l=1.2n f=10.2g rs=0.2
XR1 vdd ctap 0 rppd w=1u l=1u
Xcore tank_p tank_n tail_gate common 0 core
* the tap's next stages: input stage, detector LO input and wire
Xbuffer ctap out loop bias_in bias_out bias_loop inj_en vdd 0 buffer
Vinj inj_en 0 0
Rload out 0 50
Xdetector ctap tail_gate test_en pd_q bias_pd pd_out vdd 0 detector
Vtest_en test_en 0 0
Vpd_q pd_q 0 0
Cpd pd_out 0 20p
XW1 ctap 0 cparasitic c=15f

.control
let f2 = 10.2e9
ac lin 1 $&f2 $&f2
let h = v(ctap) / v(tail_gate)
* the tail gate to tap path inverts, so the excess phase is the lag beyond 180 degrees
let lag = -180 / pi * cph(h) - 180
let lag = lag - 360 * floor((lag + 180) / 360)
let zt = mag(h)
echo "core_phase_deg = $&lag"
echo "core_gain = $&zt"
.endc
.end
