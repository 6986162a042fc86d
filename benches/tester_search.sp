* Loop-phase search in test mode at tester conditions
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/delay.sp
.include @ROOT@/ip/oscillator.sp
.include @ROOT@/benches/pins.sp
.include @ROOT@/benches/startup.sp
.include @ROOT@/benches/settle.sp

* TESTER PINS
* sequence from the tester schedule, 100 ps edges
Ven en_src 0 @EN@
Vinj inj_src 0 @INJ_EN@
Vtest test_src 0 @TEST_EN@
Vq q_src 0 @PD_Q@
Vc0 c0_src 0 @CODE0@
Vc1 c1_src 0 @CODE1@
Vc2 c2_src 0 @CODE2@
Vc3 c3_src 0 @CODE3@

Xosc vdd 0 iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out oscillator

.tran 4p @STOP@
.save v(pd_out) v(xosc.ctap) v(xosc.tail_gate) v(xosc.xbias.tail_ref) v(xosc.xbias.tail_filt) @n.xmsettle.nsg13_lv_nmos[gm] @n.xmsettle.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
run
wrdata search.txt v(pd_out) v(xosc.ctap) v(xosc.tail_gate) v(xosc.xbias.tail_ref) v(xosc.xbias.tail_filt) @n.xmsettle.nsg13_lv_nmos[gm] @n.xmsettle.nsg13_lv_nmos[ids]
.endc
.end
