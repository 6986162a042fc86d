* Drawn core alone with its tank coils, tap network and a bench tail bias, 2f0 from a settled transient

* SUPPLY
Vdd vdd 0 {vdd}

* TAIL BIAS
* 550 uA into a replica a tenth of the tail, decoupled, fed to the tail gate through 2.6 kohm as in the bias block
Ibias vdd tail_ref 550u
XMR tail_ref tail_ref 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XCR tail_ref 0 cap_cmim w=10u l=10u
XRT tail_ref tail_gate 0 rppd w=1u l=10u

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
meas tran tap_mean avg v(ctap) from=25n to=30n
let tap = v(ctap) - tap_mean
meas tran s1 when tap=0 rise=1 td=25n
meas tran s2 when tap=0 rise=41 td=25n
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
let f2_tap = 40 / (s2 - s1) / 1e9
let mismatch = abs(f2 - f2_tap) / f2
if mismatch > 0.002
  echo "error: the tank's 2f0 $&f2 GHz and the tap's $&f2_tap GHz differ"
  quit 1
end
echo "f2_ghz = $&f2"
echo "tap_f2_ghz = $&f2_tap"
echo "tank_swing_v = $&swing"
.endc
.end
