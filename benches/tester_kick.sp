* Normal mode at the chosen code with a current kick into one tank node
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/delay.sp
.include @ROOT@/ip/oscillator.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd_ref iref 50u
Rref vdd_ref iref 1meg
Vref vdd_ref 0 {vdd}

* CONTROL PINS
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_src en 1k
Vinj inj_src 0 {vdd*@INJ@}
Rinj inj_src inj_en 1k
Vtest test_src 0 0
Rtest test_src test_en 1k
Vq q_src 0 0
Rq q_src pd_q 1k
Vc0 c0_src 0 {vdd*@B0@}
Rc0 c0_src code0 1k
Vc1 c1_src 0 {vdd*@B1@}
Rc1 c1_src code1 1k
Vc2 c2_src 0 {vdd*@B2@}
Rc2 c2_src code2 1k
Vc3 c3_src 0 {vdd*@B3@}
Rc3 c3_src code3 1k

* LOADS
Rload out 0 50
Cpd pd_out 0 20p

* KICKS
* kT/C-sized start at enable, then 0.5 pC into tank_p once the loop has settled
Istart xosc.tank_p xosc.tank_n pwl(0 0 1.2n 0 1.21n 1u 1.27n 1u 1.28n 0)
Ikick 0 xosc.tank_p pwl(0 0 @KICK@ 0 @KICK1@ 5m @KICK2@ 5m @KICK3@ 0)

Xosc vdd 0 iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out oscillator

.tran 2p @STOP@
.save v(out) v(xosc.ctap) v(xosc.tail_gate)

.control
set wr_singlescale
set wr_vecnames
run
wrdata kick.txt v(out) v(xosc.ctap) v(xosc.tail_gate)
.endc
.end
