* Loop path from the tap to the tail gate at all 16 codes, small signal at 2f0
.include $ROOT/ip/delay.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd_ref iref 50u
Rref vdd_ref iref 1meg
Vref vdd_ref 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vinj inj_src 0 {vdd}
Rinj inj_src inj_en 1k

* TAP
* the tap's own resistance drives the input stage, DC at the tap's level
Vtap tap_src 0 dc {vdd-0.01} ac 1
Rtap tap_src tap 250

* CODE PINS
Vc0 code0_src 0 {vdd*b0}
Rc0 code0_src code0 1k
Vc1 code1_src 0 {vdd*b1}
Rc1 code1_src code1 1k
Vc2 code2_src 0 {vdd*b2}
Rc2 code2_src code2 1k
Vc3 code3_src 0 {vdd*b3}
Rc3 code3_src code3 1k

* PATH
Xbuffer tap out loop bias_in bias_out bias_loop inj_en vdd 0 buffer
Rload out 0 50
Xdelay loop tail_gate code0 code1 code2 code3 vdd 0 delay
Xbias iref en tail_gate bias_in bias_out bias_loop bias_pd vdd 0 bias
* the core loads the tail gate, its tank held at the tap's DC by the coils
Xcoil_p vdd tank_p coil l=0.5n f=5.1g rs=0.3
Xcoil_n vdd tank_n coil l=0.5n f=5.1g rs=0.3
Xcore tank_p tank_n tail_gate common 0 core

.param b0=0 b1=0 b2=0 b3=0

.control
let f2 = 10.2e9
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
  ac lin 1 $&f2 $&f2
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
let step_max = 0
let step_min = 360
let k = 1
while k < 16
  let step = phase[k] - phase[k - 1]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let k = k + 1
end
let span = phase[15] - phase[0]
let tilt = db(gain[0] / gain[15])
echo "delay_span_deg = $&span"
echo "delay_step_max_deg = $&step_max"
echo "delay_step_min_deg = $&step_min"
echo "delay_tilt_db = $&tilt"
.endc
.end
