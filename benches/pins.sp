* Supply, reference current, pin resistors and loads of the oscillator macro

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE CURRENT
* Wide-swing PMOS cascode on the macro's vdd, 50 uA into iref, 3 to 6 Mohm at mid-rail and within
* 2% of 50 uA down to 0.25 V below vdd. The two ideal 50 uA sinks only set its gate levels, and
* Vbench carries the bench's own reference current so that it can be left out of supply power.
Vbench vdd ref_top 0
Iset_main ref_gate 0 50u
XMref_main ref_mid ref_gate ref_top ref_top sg13_lv_pmos w=80u l=0.5u ng=8
XMref_main_cas ref_gate ref_cas ref_mid ref_top sg13_lv_pmos w=80u l=0.5u ng=8
Iset_cas ref_cas 0 50u
XMref_cas ref_cas ref_cas ref_top ref_top sg13_lv_pmos w=5u l=0.5u
XMiref_src iref_mid ref_gate vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
XMiref_cas iref_out ref_cas iref_mid vdd sg13_lv_pmos w=80u l=0.5u ng=8
Viref iref_out iref 0

* CONTROL PINS
* each deck drives the *_src nodes with 100 ps edges
Ren en_src en 1k
Rinj inj_src inj_en 1k
Rtest test_src test_en 1k
Rq q_src pd_q 1k
Rc0 c0_src code0 1k
Rc1 c1_src code1 1k
Rc2 c2_src code2 1k
Rc3 c3_src code3 1k

* LOADS
Rload out 0 50
Cpd pd_out 0 20p
