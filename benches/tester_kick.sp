* Normal mode at the chosen code with a current kick into one tank node
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/delay.sp
.include @ROOT@/ip/oscillator.sp
.include @ROOT@/benches/pins.sp
.include @ROOT@/benches/startup.sp
.include @ROOT@/benches/settle.sp
.include @ROOT@/benches/tail.sp

* PIN LEVELS
Ven en_src 0 pwl(0 0 @EN0@ 0 @EN1@ {vdd})
Vinj inj_src 0 {vdd*@INJ@}
Vtest test_src 0 0
Vq q_src 0 0
Vc0 c0_src 0 {vdd*@B0@}
Vc1 c1_src 0 {vdd*@B1@}
Vc2 c2_src 0 {vdd*@B2@}
Vc3 c3_src 0 {vdd*@B3@}

* KICK
* 0.5 pC into tank_p once the loop has settled
Ikick 0 xosc.tank_p pwl(0 0 @KICK@ 0 @KICK1@ 5m @KICK2@ 5m @KICK3@ 0)

Xosc vdd 0 iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out oscillator

.tran 4p @STOP@
.save v(out) v(xosc.ctap) v(xosc.tail_gate) v(xosc.tank_p) v(xosc.tank_n) @n.xmtail.nsg13_lv_nmos[ids] v(xosc.xbias.tail_ref) v(xosc.xbias.tail_filt) @n.xmsettle.nsg13_lv_nmos[gm] @n.xmsettle.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
run
wrdata kick.txt v(out) v(xosc.ctap) v(xosc.tail_gate) v(xosc.tank_p) v(xosc.tank_n) @n.xmtail.nsg13_lv_nmos[ids] v(xosc.xbias.tail_ref) v(xosc.xbias.tail_filt) @n.xmsettle.nsg13_lv_nmos[gm] @n.xmsettle.nsg13_lv_nmos[ids]
.endc
.end
