* Whole macro at the nominal code, closed loop, then open loop
.include $ROOT/ip/delay.sp
.include $ROOT/ip/oscillator.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
* iref from a 50 uA source with 1 Mohm of output resistance
Iref vdd_ref iref 50u
Rref vdd_ref iref 1meg
Vref vdd_ref 0 {vdd}

* CONTROL PINS
* 100 ps edges through 1 kohm, nominal code 5
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_src en 1k
Vinj inj_src 0 {vdd*inj}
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

* START-UP KICK
* 64 aC into the tank, the kT/C charge of its 1 pF, stands in for the noise that starts a real part
Istart xosc.tank_p xosc.tank_n pwl(0 0 1.2n 0 1.21n 1u 1.27n 1u 1.28n 0)

Xosc vdd 0 iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out oscillator

.param inj=1
.tran 2p 100n
.save v(out) v(en) v(xosc.ctap) v(xosc.tail_gate) v(xosc.tank_p) v(xosc.tank_n) v(xosc.common)
+ v(xosc.xbuffer.drain_in) v(xosc.xbuffer.drain_out) v(xosc.loop) i(Vdd) i(Vref)
+ @n.xosc.xcore.xm1.nsg13_lv_nmos[ids] @n.xosc.xcore.xm1.nsg13_lv_nmos[vdss]

.control
set wr_singlescale
set wr_vecnames
run
wrdata closed.txt v(out) v(en) v(xosc.ctap) v(xosc.tail_gate) v(xosc.tank_p) v(xosc.tank_n) v(xosc.common) v(xosc.xbuffer.drain_in) v(xosc.xbuffer.drain_out) v(xosc.loop) i(Vdd) i(Vref) @n.xosc.xcore.xm1.nsg13_lv_nmos[ids] @n.xosc.xcore.xm1.nsg13_lv_nmos[vdss]

* open loop for the tail's mean current
alterparam inj=0
reset
tran 2p 80n
wrdata open.txt v(out) v(xosc.ctap) v(xosc.tail_gate) v(xosc.tank_p) v(xosc.tank_n) @n.xosc.xcore.xm1.nsg13_lv_nmos[ids]
.endc
.end
