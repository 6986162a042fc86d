* Bias mirror with a filtered tail line
.subckt bias iref en tail_bias bias_in bias_out bias_loop bias_pd vdd vss

* ENABLE LOGIC
XM1 en_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 en_bar en vss vss sg13_lv_nmos w=0.5u l=0.13u

* REFERENCE
* one long diode keeps the iref pin near 0.45 V, well below a 1.08 V supply
* The pin stays at its diode level while en is low and the cascode gate holds the mirror off, so
* the mirror starts as soon as en rises. Pulled low instead, the pin took 18 ns at slow_hot to
* bring the mirror within 5% of its current.
XM3 iref iref vss vss sg13_lv_nmos w=32u l=2u ng=8

* NMOS MIRROR
* 4:1 gives 200 uA into the PMOS diode. The cascode holds the mirror's drain at the reference's
* level, because the PMOS diode's level moves 0.3 V with the supply and would move the ratio by 10%.
XM5 mirror_drain iref vss vss sg13_lv_nmos w=128u l=2u ng=32
XM38 pgate cas_gate mirror_drain vss sg13_lv_nmos w=32u l=0.26u ng=8

* CASCODE BIAS
* A stack of two diodes at the densities of the reference and the cascode puts the mirror's
* drain at the reference's own level. It is fed through a resistor with no loop back from the
* mirror, so it needs no start-up aid.
XM39 cas_feed en_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
XR8 cas_feed cas_gate vss rhigh w=0.5u l=8u
XM40 cas_gate cas_gate cas_mid vss sg13_lv_nmos w=4u l=0.26u
XM41 cas_mid cas_mid vss vss sg13_lv_nmos w=16u l=2u ng=4

* PMOS DISTRIBUTION
* 10u/0.5u units of 50 uA each keep VSG near 0.65 V, so the outputs stay saturated at 1.08 V
XM6 pgate pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XM7 pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM8 tail_ref pgate vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12
XM9 in_ref pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XM10 out_ref pgate vdd vdd sg13_lv_pmos w=45u l=0.5u ng=9
XM11 loop_ref pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XM12 bias_pd pgate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* REPLICA DIODES
* each is its driven device scaled down at the same length, the tail at 10:1 and the input
* stage and output driver at 10:1 and 20:1, wide enough that their PMOS branches stay saturated,
* and the loop driver at 12:1, which sets its 1.2 mA from the same 100 uA branch
* 250 ohm drops the tail replica's drain toward the tail's own 0.33 to 0.57 V
XR9 tail_ref tail_rep vss rppd w=2u l=2u
XM13 tail_rep tail_ref vss vss sg13_lv_nmos w=16u l=0.26u ng=4
XM14 in_ref in_ref vss vss sg13_lv_nmos w=2u l=0.13u
XM15 out_ref out_ref vss vss sg13_lv_nmos w=2u l=0.13u
XM16 loop_ref loop_ref vss vss sg13_lv_nmos w=1.67u l=0.13u
XM17 bias_pd bias_pd vss vss sg13_lv_nmos w=2u l=0.5u

* OFF STATE
XM18 tail_ref en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM19 in_ref en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM20 out_ref en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM21 loop_ref en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM22 bias_pd en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM23 tail_filt en_bar vss vss sg13_lv_nmos w=1u l=0.13u

* DECOUPLING
XC1 tail_ref vss cap_cmim w=10u l=10u
XC2 in_ref vss cap_cmim w=10u l=10u
XC3 out_ref vss cap_cmim w=10u l=10u
XC4 loop_ref vss cap_cmim w=10u l=10u

* TAIL FILTER
* 300 kohm and 3 pF put the corner near 180 kHz, so the mirror's flicker is down 15 dB at 1 MHz
XR1 tail_ref tail_filt vss rhigh w=0.5u l=110u
XC5 tail_filt vss cap_cmim w=45u l=45u
* 1 kohm isolates the injected 2f0 on the tail gate from the filter, and is small enough that its
* own noise, unfiltered at 1 MHz, stays under the filter resistor's
XR2 tail_filt tail_bias vss rppd w=1u l=3.8u

* FILTER FAST PATH
* A transmission gate bypasses the 300 kohm for about 20 ns after enable, so the tail settles
* inside the start-up budget. The NMOS slews the filter up from ground and the PMOS, its well
* tied to the replica against the body effect, closes the last 100 mV at 1.08 V. Equal halves
* cancel most of the channel charge at release.
XR3 en en_slow vss rhigh w=0.5u l=37u
XC6 en_slow vss cap_cmim w=12u l=12u
XM24 slow_bar en_slow vdd vdd sg13_lv_pmos w=1u l=0.13u
XM25 slow_bar en_slow vss vss sg13_lv_nmos w=0.5u l=0.13u
XM26 window_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u
XM27 window_bar slow_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
XM28 window_bar en stack vss sg13_lv_nmos w=1u l=0.13u
XM29 stack slow_bar vss vss sg13_lv_nmos w=1u l=0.13u
XM30 window window_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
XM31 window window_bar vss vss sg13_lv_nmos w=1u l=0.13u
XM32 tail_ref window tail_filt vss sg13_lv_nmos w=48u l=0.13u ng=12
XM33 tail_ref window_bar tail_filt tail_ref sg13_lv_pmos w=48u l=0.13u ng=12

* WIRE LOADS
XW1 pgate vss cparasitic c=10f
XW2 tail_ref vss cparasitic c=5f
XW3 tail_bias vss cparasitic c=5f

* OUTPUTS
XR4 in_ref bias_in vss rppd w=2u l=1u
XR5 out_ref bias_out vss rppd w=2u l=1u
XR6 loop_ref bias_loop vss rppd w=2u l=1u
.ends bias
