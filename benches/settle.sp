* Tail line against its replica, as tail current, from a bench-side copy of the core's tail

* SETTLE COPY
* The copy follows XM1 of the core, gated by the replica's level with its drain on the labelled
* net common. Its gm times the filtered line's offset from the replica, over its current, is the
* share of tail current that the filter still owes. One copy, not two, so that mismatch between
* copies never reads as settling. The controlled sources only sense, so nothing of the macro is
* loaded.
Esettle_drain settle_drain 0 xosc.common 0 1
Esettle_gate settle_gate 0 xosc.xbias.tail_ref 0 1
XMsettle settle_drain settle_gate 0 0 sg13_lv_nmos w=160u l=0.26u ng=32
