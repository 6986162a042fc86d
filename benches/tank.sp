* Drawn core alone with its tank coils, tap network and a bench tail bias, 2f0 from a settled transient

* SUPPLY
Vdd vdd 0 {vdd}

* TAIL BIAS
* 550 uA into a replica a tenth of the tail, decoupled, fed to the tail gate through 1 kohm as in the bias block
Ibias vdd tail_ref 550u
XMR tail_ref tail_ref 0 0 sg13_lv_nmos w=16u l=0.26u ng=4
XCR tail_ref 0 cap_cmim w=10u l=10u
XRT tail_ref tail_gate 0 rppd w=1u l=3.8u

* TANK AND TAP
Xcoil_p ctap tank_p coil l=0.5n f=5.1g rs=0.3
Xcoil_n ctap tank_n coil l=0.5n f=5.1g rs=0.3
Xchoke vdd ctap coil l=1.2n f=10.2g rs=0.2
XRtap vdd ctap 0 rppd w=1u l=1u
XWtap ctap 0 cparasitic c=15f
Xcore tank_p tank_n tail_gate common 0 core

* START-UP KICK
* 64 aC across the tank, the kT/C charge of its 1 pF
Ikick tank_p tank_n pwl(0 0 0.2n 0 0.21n 1u 0.27n 1u 0.28n 0)

.tran 1p 30n
.save v(tank_p) v(tank_n) v(ctap)

.control
run

* settled window, whole periods counted between rising crossings
let diff = v(tank_p) - v(tank_n)
meas tran swing pp diff from=25n to=30n
meas tran early pp diff from=20n to=25n
meas tran t1 when diff=0 rise=1 td=25n
meas tran t2 when diff=0 rise=21 td=25n
if swing < 0.2
  echo "error: the tank swings only $&swing V, so it has not started"
  quit 1
end
let settle = abs(swing - early) / swing
if settle > 0.02
  echo "error: the swing still moves by $&settle between the last two windows"
  quit 1
end
let f2 = 2 * 20 / (t2 - t1) / 1e9

* the tap must carry a clear 2f0, above its f0, over the 20 periods of the window. Its 4f0 is
* printed only, because the bare tap lacks the buffer's and detector's loads that the macro has.
let w = 2 * pi * f2 * 1e9
let tap_c2 = v(ctap) * cos(w * time)
let tap_s2 = v(ctap) * sin(w * time)
let tap_c1 = v(ctap) * cos(w * time / 2)
let tap_s1 = v(ctap) * sin(w * time / 2)
let tap_c4 = v(ctap) * cos(2 * w * time)
let tap_s4 = v(ctap) * sin(2 * w * time)
meas tran c2 integ tap_c2 from=$&t1 to=$&t2
meas tran s2 integ tap_s2 from=$&t1 to=$&t2
meas tran c1 integ tap_c1 from=$&t1 to=$&t2
meas tran s1 integ tap_s1 from=$&t1 to=$&t2
meas tran c4 integ tap_c4 from=$&t1 to=$&t2
meas tran s4 integ tap_s4 from=$&t1 to=$&t2
let tap_2f0 = sqrt(c2 * c2 + s2 * s2) * 2 / (t2 - t1)
let tap_f0 = sqrt(c1 * c1 + s1 * s1) * 2 / (t2 - t1)
let tap_4f0 = sqrt(c4 * c4 + s4 * s4) * 2 / (t2 - t1)
if tap_2f0 < tap_f0
  echo "error: the tap carries more f0 than 2f0"
  quit 1
end
if tap_2f0 < 5e-3
  echo "error: the tap carries only $&tap_2f0 V of 2f0"
  quit 1
end
let tap_2f0_mv = tap_2f0 * 1e3
let tap_4f0_mv = tap_4f0 * 1e3
echo "f2_ghz = $&f2"
echo "tap_2f0_mv = $&tap_2f0_mv"
echo "tap_4f0_mv = $&tap_4f0_mv"
echo "tank_swing_v = $&swing"
.endc
.end
