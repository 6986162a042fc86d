* 2f0 loop broken at the tail gate, 5 to 20 GHz over the 16 codes
.include $ROOT/ip/delay.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Isink iref_diode 0 50u
XMref iref_diode iref_diode vdd vdd sg13_lv_pmos w=4u l=2u
XMsrc iref iref_diode vdd vdd sg13_lv_pmos w=4u l=2u
Ven en_src 0 {vdd}
Ren en_src en 1k
Vinj inj_src 0 {vdd}
Rinj inj_src inj_en 1k
Vtest_en test_en 0 0
Vpd_q pd_q 0 0

* CODE PINS
Vc0 code0_src 0 {vdd*b0}
Rc0 code0_src code0 1k
Vc1 code1_src 0 {vdd*b1}
Rc1 code1_src code1 1k
Vc2 code2_src 0 {vdd*b2}
Rc2 code2_src code2 1k
Vc3 code3_src 0 {vdd*b3}
Rc3 code3_src code3 1k

* MACRO WITH THE LOOP OPEN
* as ip/oscillator.sp wires it, except that the pi ends on the node ret
Xcoil_p ctap tank_p coil l=0.5n f=5.1g rs=0.3
Xcoil_n ctap tank_n coil l=0.5n f=5.1g rs=0.3
Xchoke vdd ctap coil l=1.2n f=10.2g rs=0.2
XR1 vdd ctap 0 rppd w=1u l=1u
XW1 ctap 0 cparasitic c=15f
Xcore tank_p tank_n tail_gate common 0 core
Xbuffer ctap out loop bias_in bias_out bias_loop inj_en vdd 0 buffer
Rload out 0 50
Xdelay loop ret code0 code1 code2 code3 vdd 0 delay
Xbias iref en tail_gate bias_in bias_out bias_loop bias_pd vdd 0 bias
Xdetector ctap tail_gate test_en inj_en pd_q bias_pd pd_out vdd 0 detector
Cpd pd_out 0 20p

* TEST SIGNAL
Vtest test_src 0 dc 0 ac 1
Rtest test_src test_cap 50
Ctest test_cap tail_gate 10p

* LOAD OF THE RETURN
* ret sees what the tail gate sees: a second core with its own tank and tap, a second detector
* input, and the bias block's 1 kohm into its filter capacitor
Xcoil_p2 ctap2 tank_p2 coil l=0.5n f=5.1g rs=0.3
Xcoil_n2 ctap2 tank_n2 coil l=0.5n f=5.1g rs=0.3
Xchoke2 vdd ctap2 coil l=1.2n f=10.2g rs=0.2
XR2 vdd ctap2 0 rppd w=1u l=1u
Xcore2 tank_p2 tank_n2 ret common2 0 core
Xdetector2 ctap2 ret test_en inj_en pd_q bias_pd pd_out2 vdd 0 detector
Cpd2 pd_out2 0 20p
XRret ret ret_filt 0 rppd w=1u l=3.8u
XCret ret_filt 0 cap_cmim w=45u l=45u
XRret_dc tail_gate ret_filt 0 rhigh w=0.5u l=110u

.param b0=0 b1=0 b2=0 b3=0

.control
set wr_singlescale
set wr_vecnames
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
  ac lin 301 5e9 20e9
  let h = v(ret) / v(tail_gate)
  let gain_db = db(h)
  let phase_deg = 180 / pi * cph(h)
  set name = loop_gain_{$&code}.txt
  wrdata $name gain_db phase_deg
  let code = code + 1
end
.endc
.end
