* Loop-phase search in test mode at tester conditions
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/delay.sp
.include @ROOT@/ip/oscillator.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd_ref iref 50u
Rref vdd_ref iref 1meg
Vref vdd_ref 0 {vdd}

* TESTER PINS
* sequence from the tester schedule, 100 ps edges through 1 kohm
Ven en_src 0 @EN@
Ren en_src en 1k
Vinj inj_src 0 @INJ_EN@
Rinj inj_src inj_en 1k
Vtest test_src 0 @TEST_EN@
Rtest test_src test_en 1k
Vq q_src 0 @PD_Q@
Rq q_src pd_q 1k
Vc0 c0_src 0 @CODE0@
Rc0 c0_src code0 1k
Vc1 c1_src 0 @CODE1@
Rc1 c1_src code1 1k
Vc2 c2_src 0 @CODE2@
Rc2 c2_src code2 1k
Vc3 c3_src 0 @CODE3@
Rc3 c3_src code3 1k

* LOADS
Rload out 0 50
Cpd pd_out 0 20p

* START-UP KICK
Istart xosc.tank_p xosc.tank_n pwl(0 0 1.2n 0 1.21n 1u 1.27n 1u 1.28n 0)

Xosc vdd 0 iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out oscillator

.tran 4p @STOP@
.save v(pd_out) v(xosc.ctap)

.control
set wr_singlescale
set wr_vecnames
run
wrdata search.txt v(pd_out) v(xosc.ctap)
.endc
.end
