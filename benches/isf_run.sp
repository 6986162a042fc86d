* Whole macro with matched charge kicks for the impulse sensitivity
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/delay.sp
.include @ROOT@/ip/oscillator.sp

.include @ROOT@/benches/pins.sp

* PIN LEVELS
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Vinj inj_src 0 {vdd*@INJ@}
Vtest test_src 0 0
Vq q_src 0 0
Vc0 c0_src 0 {vdd*@B0@}
Vc1 c1_src 0 {vdd*@B1@}
Vc2 c2_src 0 {vdd*@B2@}
Vc3 c3_src 0 {vdd*@B3@}

* START-UP KICK
* a fixed kick rather than seeded noise, so that kicked and null runs differ by their kicks alone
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
