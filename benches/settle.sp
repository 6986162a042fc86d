* Tail line against its replica, as tail current, from two bench-side copies of the core's tail

* SETTLE COPIES
* Both copies follow XM1 of the core and share a drain that follows the labelled net common, one
* gated by the replica's level and one by the filtered tail line. The ratio of their currents is
* the tail current that the filter still owes. The controlled sources only sense, so nothing of
* the macro is loaded.
Esettle_drain settle_drain 0 xosc.common 0 1
Esettle_ref settle_ref_gate 0 xosc.xbias.tail_ref 0 1
Esettle_line settle_line_gate 0 xosc.xbias.tail_filt 0 1
Vsettle_ref settle_drain settle_ref_drain 0
Vsettle_line settle_drain settle_line_drain 0
XMsettle_ref settle_ref_drain settle_ref_gate 0 0 sg13_lv_nmos w=160u l=0.26u ng=32
XMsettle_line settle_line_drain settle_line_gate 0 0 sg13_lv_nmos w=160u l=0.26u ng=32
