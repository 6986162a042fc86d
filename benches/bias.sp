* Bias start-up from en, whole macro with the loop open
.include $ROOT/ip/delay.sp
.include $ROOT/ip/oscillator.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd_ref iref 50u
Rref vdd_ref iref 1meg
Vref vdd_ref 0 {vdd}

* CONTROL PINS
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_src en 1k
Vinj inj_src 0 0
Rinj inj_src inj_en 1k
Vtest test_src 0 0
Rtest test_src test_en 1k
Vq q_src 0 0
Rq q_src pd_q 1k
Vc0 c0_src 0 {vdd}
Rc0 c0_src code0 1k
Vc1 c1_src 0 0
Rc1 c1_src code1 1k
Vc2 c2_src 0 {vdd}
Rc2 c2_src code2 1k
Vc3 c3_src 0 0
Rc3 c3_src code3 1k

* LOADS
Rload out 0 50
Cpd pd_out 0 20p

Xosc vdd 0 iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out oscillator

.tran 5p 40n
.save v(xosc.tail_gate) v(xosc.bias_in) v(xosc.bias_out) v(xosc.bias_loop) v(xosc.bias_pd) i(Vdd)

.control
run
let worst = 0
let failed = 0
foreach node xosc.tail_gate xosc.bias_in xosc.bias_out xosc.bias_loop xosc.bias_pd
  meas tran final avg v($node) from=35n to=40n
  let level = 0.99 * final
  let t99 = -1
  meas tran t99 when v($node)=$&level rise=1
  if t99 < 1.1e-9
    echo "bias: $node never reached 99% of its final level"
    let failed = 1
  end
  let rise_ns = (t99 - 1.05e-9) * 1e9
  echo "bias_startup_$node = $&rise_ns"
  if rise_ns > worst
    let worst = rise_ns
  end
end
meas tran off_current avg i(Vdd) from=0 to=0.9n
let off_ua = -1e6 * off_current
echo "off_current_ua = $&off_ua"
if failed = 0
  echo "bias_startup_ns = $&worst"
end
.endc
.end
