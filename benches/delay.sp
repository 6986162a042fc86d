* Loop path from the tap to the tail gate at all 16 codes, small signal at 2f0
.include $ROOT/ip/delay.sp

.include $ROOT/benches/pins.sp

* PIN LEVELS
Ven en_src 0 {vdd}
Vinj inj_src 0 {vdd}
Vtest test_src 0 0
Vq q_src 0 0
Vc0 c0_src 0 {vdd*b0}
Vc1 c1_src 0 {vdd*b1}
Vc2 c2_src 0 {vdd*b2}
Vc3 c3_src 0 {vdd*b3}

* TAP
* the tap's own resistance drives the input stage, DC at the tap's level
Vtap tap_src 0 dc {vdd-0.01} ac 1
Rtap tap_src tap 250

* PATH
Xbuffer tap out loop bias_in bias_out bias_loop inj_en vdd 0 buffer
Xdelay loop tail_gate code0 code1 code2 code3 vdd 0 delay
Xbias iref en tail_gate bias_in bias_out bias_loop bias_pd vdd 0 bias
* the detector loads the tap and the tail gate as in the macro, test mode off
Xdetector tap tail_gate test_en inj_en pd_q bias_pd pd_out vdd 0 detector
* the core loads the tail gate, its tank held at the tap's DC by the coils
Xcoil_p vdd tank_p coil l=0.5n f=5.1g rs=0.3
Xcoil_n vdd tank_n coil l=0.5n f=5.1g rs=0.3
Xcore tank_p tank_n tail_gate common 0 core
* a differential current finds the tank's f0 at code 0
Itank tank_n tank_p dc 0 ac 0

.param b0=0 b1=0 b2=0 b3=0

.control
* F0 OF THE TANK
* the pair's negative conductance makes the impedance's phase useless, so f0 is where the
* tank's susceptance changes sign
* each reset below restores the tap's source and silences the tank's
alter @vtap[acmag] = 0
alter @itank[acmag] = 1
ac lin 201 4g 6.5g
let susceptance = imag(1 / (v(tank_p) - v(tank_n)))
let f0 = -1
meas ac f0 when susceptance=0 cross=1
if f0 < 0
  echo "ERROR: the tank's susceptance does not change sign from 4 to 6.5 GHz"
  quit 1
end
let f2_ghz = 2e-9 * f0
echo "delay_f2_ghz = $&f2_ghz"
let f2_found = 2 * f0
set f2 = $&f2_found
* vectors of the sweep below live in const, which every later plot sees
setplot const

* CODES AT 2F0
let phase = vector(16)
let gain = vector(16)
let code = 0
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
  let h = v(tail_gate) / v(tap)
  let lag = -180 / pi * cph(h)
  let lag = lag - 360 * floor(lag / 360)
  let phase[code] = lag
  let gain[code] = mag(h)
  echo "delay_phase_$&code = $&lag"
  let g = mag(h)
  echo "delay_gain_$&code = $&g"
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
let tilt = db(gain_max / gain_min)
echo "delay_span_deg = $&span"
echo "delay_step_max_deg = $&step_max"
echo "delay_step_min_deg = $&step_min"
echo "delay_tilt_db = $&tilt"
.endc
.end
