* Loop-phase delay with the drawn banks over the 16 codes, small signal at the corner's own 2f0
.include $ROOT/ip/delay.sp
.include $ROOT/ip/buffer.sp
.include $ROOT/ip/bias.sp

* SUPPLY
Vdd vdd 0 {vdd}

* TAIL BIAS
* the same bench bias as the tank testbench
Ibias vdd tail_ref 550u
XMR tail_ref tail_ref 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XCR tail_ref 0 cap_cmim w=10u l=10u
XRT tail_ref tail_gate 0 rppd w=1u l=10u

* CORE AND TAP
* the drawn core with its tank loads the tail gate, as in the macro
Xcoil_p ctap tank_p coil l=0.5n f=5.1g rs=0.3
Xcoil_n ctap tank_n coil l=0.5n f=5.1g rs=0.3
Xchoke vdd ctap coil l=1.2n f=10.2g rs=0.2
XRtap vdd ctap 0 rppd w=1u l=1u
XWtap ctap 0 cparasitic c=15f
Xcore tank_p tank_n tail_gate common 0 core
Itank tank_p tank_n dc 0 ac {tank_ac}

* LOOP DRIVER
* the buffer's own loop driver on the bias block's own replica, fed the bias block's 100 uA
Iloop vdd loop_ref 100u
Xloop_rep loop_ref 0 loop_replica
Vdrive drive_src 0 dc 0 ac {drive_ac}
Rdrive drive_src drive 50
Xloop drive gate_loop loop loop_ref vdd 0 loop_driver

* CODE PINS
Vc0 code0_src 0 {vdd*b0}
Rc0 code0_src code0 1k
Vc1 code1_src 0 {vdd*b1}
Rc1 code1_src code1 1k
Vc2 code2_src 0 {vdd*b2}
Rc2 code2_src code2 1k
Vc3 code3_src 0 {vdd*b3}
Rc3 code3_src code3 1k

* PI
Xdelay loop tail_gate code0 code1 code2 code3 vdd 0 delay

.param b0=0 b1=0 b2=0 b3=0 tank_ac=1 drive_ac=0

.control
* vectors made before the first analysis stay reachable from every later plot
let phase = vector(16)
let gain = vector(16)
let code = 0

* the corner's own f0, where the tank's susceptance crosses zero
ac lin 1001 3g 8g
let susceptance = imag(1 / v(tank_p, tank_n))
meas ac f0 when susceptance=0 cross=1
let f2 = 2 * f0
let f2_ghz = f2 / 1e9
echo "pi_f2_ghz = $&f2_ghz"
set f2 = "$&f2"

alterparam tank_ac = 0
alterparam drive_ac = 1
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  ac lin 1 $f2 $f2
  let lag = -180 / pi * cph(v(tail_gate) / v(gate_loop))
  let lag = lag - 360 * floor(lag / 360)
  let phase[code] = lag
  let gain[code] = mag(v(tail_gate) / v(gate_loop))
  let code = code + 1
end

* SUMMARY
* The lag passes through 360 degrees within the codes, so each step is wrapped to -180..180 and the span is their sum.
let step_max = -360
let step_min = 360
let span = 0
let gain_max = gain[0]
let gain_min = gain[0]
let k = 1
while k < 16
  let step = phase[k] - phase[k - 1]
  let step = step - 360 * floor((step + 180) / 360)
  let span = span + step
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  if gain[k] > gain_max
    let gain_max = gain[k]
  end
  if gain[k] < gain_min
    let gain_min = gain[k]
  end
  let k = k + 1
end
let first = phase[0]
let tilt = db(gain_max / gain_min)
let gain_low = db(gain_min)
echo "pi_phase_code0_deg = $&first"
echo "span_deg = $&span"
echo "step_max_deg = $&step_max"
echo "step_min_deg = $&step_min"
echo "tilt_db = $&tilt"
echo "gain_min_db = $&gain_low"
.endc
.end
