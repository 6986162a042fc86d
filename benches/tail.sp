* Bench-side copy of the core's tail device, driven from the labelled nets tail_gate and common

* TAIL COPY
* Its size must follow XM1 of the core exactly. tests/test_benches.py compares the two lines.
* The controlled sources only sense the two nets, so the copy loads nothing of the macro.
Etail_gate tail_copy_gate 0 xosc.tail_gate 0 1
Etail_drain tail_copy_drain 0 xosc.common 0 1
XMtail tail_copy_drain tail_copy_gate 0 0 sg13_lv_nmos w=160u l=0.26u ng=32
