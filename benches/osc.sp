* Whole macro at the nominal code, closed loop
.include $ROOT/ip/delay.sp
.include $ROOT/ip/oscillator.sp
.include $ROOT/benches/pins.sp
.include $ROOT/benches/startup.sp
.include $ROOT/benches/tail.sp
.include $ROOT/benches/settle.sp

* PIN LEVELS
* nominal code 5
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Vinj inj_src 0 {vdd}
Vtest test_src 0 0
Vq q_src 0 0
Vc0 c0_src 0 {vdd}
Vc1 c1_src 0 0
Vc2 c2_src 0 {vdd}
Vc3 c3_src 0 0

Xosc vdd 0 iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out oscillator

.tran 4p 70n

.control
set wr_singlescale
set wr_vecnames

* SAVED VECTORS
* the records below, and for the device stress every terminal net of the macro's thin-oxide
* devices, listed from this run's own netlist so that an extracted cell's nets are included
save v(out) v(en) v(xosc.ctap) v(xosc.tail_gate) v(xosc.tank_p) v(xosc.tank_n) v(xosc.common) i(Vdd) i(Vbench)
save @n.xmtail.nsg13_lv_nmos[ids] @n.xmtail.nsg13_lv_nmos[vdss] @n.xmsettle.nsg13_lv_nmos[gm] @n.xmsettle.nsg13_lv_nmos[ids]
save v(xosc.xbias.tail_ref) v(xosc.xbias.tail_filt)
save `python3 $ROOT/benches/stress_nets.py`
* Nominal runs and mismatch samples alike: the fast path of the bias filter lets go by 52 ns on
* every sample, so the settled window from 60 ns is clear of it (benches/osc_post.py holds the
* stop time and refuses a window that the tail line leaves).
run
wrdata closed.txt v(out) v(en) v(xosc.ctap) v(xosc.tail_gate) v(xosc.tank_p) v(xosc.tank_n) v(xosc.common) i(Vdd) i(Vbench) @n.xmtail.nsg13_lv_nmos[ids] @n.xmtail.nsg13_lv_nmos[vdss] v(xosc.xbias.tail_ref) v(xosc.xbias.tail_filt) @n.xmsettle.nsg13_lv_nmos[gm] @n.xmsettle.nsg13_lv_nmos[ids]
set filetype=binary
write stress.raw all
.endc
.end
