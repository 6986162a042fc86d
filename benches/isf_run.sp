* Whole macro with matched charge kicks for the impulse sensitivity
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

* START-UP KICK
Istart xosc.tank_p xosc.tank_n pwl(0 0 1.2n 0 1.21n 1u 1.27n 1u 1.28n 0)

* KICKS AND PUSHING STEP
* Every source carries every breakpoint, also at zero amplitude, so that one null run serves all.
@SOURCES@

Xosc vdd 0 iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out oscillator

.tran 1p @STOP@ 0 1p
.save @SAVE@

.control
set wr_singlescale
set wr_vecnames
run
wrdata isf.txt @SAVE@
.endc
.end
