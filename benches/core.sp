* Core transfer from the tail gate to the tap at the corner's own 2f0, small signal at the operating point
.include $ROOT/benches/pins.sp

* PIN LEVELS
Ven en_src 0 {vdd}
Vinj inj_src 0 0
Vtest test_src 0 0
Vq q_src 0 0
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0

* BIAS
Xbias iref en tail_gate bias_in bias_out bias_loop bias_pd vdd 0 bias

* TEST SIGNALS
* 2 pF from a 50 ohm source rides on the tail gate's bias, and a differential current finds f0
Vtest_gate test_gate_src 0 dc 0 ac 0
Rtest_gate test_gate_src test_cap 50
Ctest_gate test_cap tail_gate 2p
Itank tank_n tank_p dc 0 ac 0

* CORE AND TAP
Xcoil_p ctap tank_p coil l=0.5n f=5.1g rs=0.3
Xcoil_n ctap tank_n coil l=0.5n f=5.1g rs=0.3
Xchoke vdd ctap coil l=1.2n f=10.2g rs=0.2
XR1 vdd ctap 0 rppd w=1u l=1u
Xcore tank_p tank_n tail_gate common 0 core
* the tap's next stages: input stage, detector LO input and wire
Xbuffer ctap out loop bias_in bias_out bias_loop inj_en vdd 0 buffer
Xdetector ctap tail_gate test_en inj_en pd_q bias_pd pd_out vdd 0 detector
XW1 ctap 0 cparasitic c=15f

.control
* F0 OF THE TANK
* the pair's negative conductance makes the impedance's phase useless, so f0 is where the
* tank's susceptance changes sign
alter @itank[acmag] = 1
ac lin 201 4g 6.5g
let susceptance = imag(1 / (v(tank_p) - v(tank_n)))
let f0 = -1
meas ac f0 when susceptance=0 cross=1
if f0 < 0
  echo "ERROR: the tank's susceptance does not change sign from 4 to 6.5 GHz"
  quit 1
end
let f2 = 2 * f0
let f2_ghz = f2 / 1e9
echo "core_f2_ghz = $&f2_ghz"

* TAIL GATE TO TAP AT 2F0
alter @itank[acmag] = 0
alter @vtest_gate[acmag] = 1
ac lin 1 $&f2 $&f2
let h = v(ctap) / v(tail_gate)
* the path inverts, so the excess phase is the lag beyond 180 degrees
let lag = -180 / pi * cph(h) - 180
let lag = lag - 360 * floor((lag + 180) / 360)
let zt = mag(h)
echo "core_phase_deg = $&lag"
echo "core_gain = $&zt"
.endc
.end
