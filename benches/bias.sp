* Bias start-up from en, whole macro with the loop open
.include $ROOT/ip/delay.sp
.include $ROOT/ip/oscillator.sp
.include $ROOT/benches/pins.sp
.include $ROOT/benches/startup.sp
.include $ROOT/benches/tail.sp
.include $ROOT/benches/settle.sp

* PIN LEVELS
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Vinj inj_src 0 0
Vtest test_src 0 0
Vq q_src 0 0
Vc0 c0_src 0 {vdd}
Vc1 c1_src 0 0
Vc2 c2_src 0 {vdd}
Vc3 c3_src 0 0

Xosc vdd 0 iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out oscillator

.tran 5p 40n
.save @n.xmtail.nsg13_lv_nmos[ids] @n.xosc.xbuffer.xm1.nsg13_lv_nmos[ids] @n.xosc.xbuffer.xm2.nsg13_lv_nmos[ids]
+ @n.xosc.xbias.xm8.nsg13_lv_pmos[ids] @n.xosc.xbias.xm9.nsg13_lv_pmos[ids] @n.xosc.xbias.xm10.nsg13_lv_pmos[ids]
+ @n.xosc.xbias.xm11.nsg13_lv_pmos[ids] @n.xosc.xbias.xm12.nsg13_lv_pmos[ids]
+ @n.xmsettle.nsg13_lv_nmos[ids] @n.xmsettle.nsg13_lv_nmos[gm] v(xosc.xbias.tail_ref) v(xosc.xbias.tail_filt)
+ v(xosc.tail_gate) v(xosc.bias_in) v(xosc.bias_out) v(xosc.bias_loop) v(xosc.bias_pd) v(vdd) v(iref) i(Vdd) i(Vbench) i(Viref)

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
meas tran vdd_level avg v(vdd) from=35n to=40n
meas tran iref_level avg v(iref) from=35n to=40n
let headroom_mv = 1e3 * (vdd_level - iref_level)
echo "iref_headroom_mv = $&headroom_mv"
meas tran iref_current avg i(Viref) from=35n to=40n
let iref_ua = 1e6 * iref_current
echo "iref_ua = $&iref_ua"
* the bench's own reference current is left out
* The record starts from the operating point with en low, which is the settled off state, so the
* mean before the enable edge reads it. A drift before the edge would show that the point was
* not found and a transient stood in for it.
let macro_current = i(Vdd) + i(Vbench)
meas tran off_current avg macro_current from=0.2n to=0.9n
meas tran off_start find macro_current at=0
meas tran off_end find macro_current at=0.9n
let off_drift_ua = 1e6 * abs(off_end - off_start)
if off_drift_ua > 0.1
  echo "bias: the off state drifted by $&off_drift_ua uA before enable"
end
let off_ua = -1e6 * off_current
echo "off_current_ua = $&off_ua"

* TAIL SETTLING
* the tail line against its replica in tail-current terms, over the same 5 ns as the branches
let settle_offset = v(xosc.xbias.tail_filt) - v(xosc.xbias.tail_ref)
meas tran settle_dv avg settle_offset from=35n to=40n
meas tran settle_gm avg @n.xmsettle.nsg13_lv_nmos[gm] from=35n to=40n
meas tran settle_id avg @n.xmsettle.nsg13_lv_nmos[ids] from=35n to=40n
let settle_pct = 100 * settle_gm * settle_dv / settle_id
echo "tail_settle_pct = $&settle_pct"
if failed = 0
  echo "bias_startup_ns = $&worst"
end

* BRANCH CURRENTS
* mean over the last 5 ns against the design current of each branch, the tail from its
* bench-side copy and the loop driver left out because the loop is open here
let design = vector(8)
let design[0] = 3.0e-3
let design[1] = 1.15e-3
let design[2] = 4.6e-3
let design[3] = 300e-6
let design[4] = 100e-6
let design[5] = 275e-6
let design[6] = 100e-6
let design[7] = 50e-6
let branch = vector(8)
meas tran b0 avg @n.xmtail.nsg13_lv_nmos[ids] from=35n to=40n
meas tran b1 avg @n.xosc.xbuffer.xm1.nsg13_lv_nmos[ids] from=35n to=40n
meas tran b2 avg @n.xosc.xbuffer.xm2.nsg13_lv_nmos[ids] from=35n to=40n
meas tran b3 avg @n.xosc.xbias.xm8.nsg13_lv_pmos[ids] from=35n to=40n
meas tran b4 avg @n.xosc.xbias.xm9.nsg13_lv_pmos[ids] from=35n to=40n
meas tran b5 avg @n.xosc.xbias.xm10.nsg13_lv_pmos[ids] from=35n to=40n
meas tran b6 avg @n.xosc.xbias.xm11.nsg13_lv_pmos[ids] from=35n to=40n
meas tran b7 avg @n.xosc.xbias.xm12.nsg13_lv_pmos[ids] from=35n to=40n
let branch[0] = abs(b0)
let branch[1] = abs(b1)
let branch[2] = abs(b2)
let branch[3] = abs(b3)
let branch[4] = abs(b4)
let branch[5] = abs(b5)
let branch[6] = abs(b6)
let branch[7] = abs(b7)
let error = 100 * (branch / design - 1)
let worst_error = 0
let k = 0
while k < 8
  let size = abs(error[k])
  if size > abs(worst_error)
    let worst_error = error[k]
  end
  let k = k + 1
end
let tail_ma = 1e3 * b0
let input_ma = 1e3 * b1
let output_ma = 1e3 * b2
echo "tail_current_ma = $&tail_ma"
echo "input_stage_ma = $&input_ma"
echo "output_driver_ma = $&output_ma"
echo "branch_error_pct = $&worst_error"
let worst_size = abs(worst_error)
echo "branch_error_abs_pct = $&worst_size"
.endc
.end
