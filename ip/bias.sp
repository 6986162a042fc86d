* Bias mirror with a filtered tail line
.subckt bias iref en tail_bias bias_in bias_out bias_loop bias_pd vdd vss

* ENABLE LOGIC
XM1 en_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 en_bar en vss vss sg13_lv_nmos w=0.5u l=0.13u

* REFERENCE
* one long diode keeps the iref pin near 0.45 V, well below a 1.08 V supply
* With en low the pin is blocked and one eighth of the diode stays on the gate line with a few uA
* from the keeper, at about its own current density, so the line and its MIM hold near their
* level and the mirror starts with en. A held line with no keeper would start from ground after
* a long off time, and 50 uA takes about 20 ns to charge the 2 pF of mirror gates.
XM42 iref en ref_gate vss sg13_lv_nmos w=8u l=0.13u ng=2
XM3 ref_gate ref_gate vss vss sg13_lv_nmos w=4u l=2u
XM4 ref_sink ref_gate vss vss sg13_lv_nmos w=28u l=2u ng=7
XM43 ref_gate en ref_sink vss sg13_lv_nmos w=4u l=0.13u
XC7 ref_gate vss cap_cmim w=10u l=10u

* KEEPER
* 210 kohm gives about 4 uA at typical, near the 6 uA the 1/8 diode carries when on
XM44 keep_feed en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XR10 keep_feed ref_gate vss rhigh w=0.5u l=77u

* NMOS MIRROR
* 4:1 gives 200 uA into the PMOS diode. The cascode holds the mirror's drain at the reference's
* level, because the PMOS diode's level moves 0.3 V with the supply and would move the ratio by 10%.
XM5 mirror_drain ref_gate vss vss sg13_lv_nmos w=128u l=2u ng=32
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
* 275 uA makes up the current that the output driver loses at its low drain voltage under the cascode
XM10 out_ref pgate vdd vdd sg13_lv_pmos w=55u l=0.5u ng=11
XM11 loop_ref pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XM12 bias_pd pgate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* REPLICA DIODES
* each is its driven device scaled down at the same length, the tail at 10:1 and the input
* stage and output driver at 10:1 and 20:1, wide enough that their PMOS branches stay saturated,
* and the loop driver at 15:1, which sets its 1.5 mA from the same 100 uA branch
* 250 ohm drops the tail replica's drain toward the tail's own 0.33 to 0.57 V
XR9 tail_ref tail_rep vss rppd w=2u l=2u
XM13 tail_rep tail_ref vss vss sg13_lv_nmos w=16u l=0.26u ng=4
XM14 in_ref in_ref vss vss sg13_lv_nmos w=2u l=0.13u
XM15 out_ref out_ref vss vss sg13_lv_nmos w=2u l=0.13u
Xloop_rep loop_ref vss loop_replica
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

* TAIL FILTER
* 300 kohm and 3 pF put the corner near 180 kHz, so the mirror's flicker is down 15 dB at 1 MHz
XR1 tail_ref tail_filt vss rhigh w=0.5u l=110u
XC5 tail_filt vss cap_cmim w=45u l=45u
* 1 kohm isolates the injected 2f0 on the tail gate from the filter, and is small enough that its
* own noise, unfiltered at 1 MHz, stays under the filter resistor's
XR2 tail_filt tail_bias vss rppd w=1u l=3.8u

* FILTER FAST PATH
* A wide transmission gate bypasses the 300 kohm from enable, and a narrow one beside it opens
* some 7 ns after it, taking up its channel charge. A comparator below starts the delay to the
* wide gate's release once the filter's tail copy is within about 10% of the replica's, so a
* slow mirror start only shifts both releases. In each gate the NMOS slews the node up from
* ground and the PMOS, its well tied to the replica against the body effect, closes the last
* 100 mV at 1.08 V. Equal halves cancel most of the channel charge at release.
XM32 tail_ref hold tail_filt vss sg13_lv_nmos w=48u l=0.13u ng=12
XM33 tail_ref hold_bar tail_filt tail_ref sg13_lv_pmos w=48u l=0.13u ng=12
* a quarter of the wide gate and of its channel charge
XM34 tail_ref late tail_filt vss sg13_lv_nmos w=12u l=0.13u ng=3
XM35 tail_ref late_bar tail_filt tail_ref sg13_lv_pmos w=12u l=0.13u ng=3

* SETTLING COMPARATOR
* Tail-density copies of 1u/0.26u on the replica and on the filter compare the two lines in tail
* current. The filter copy pulls against 0.9 of the replica copy plus about 2 uA from a small
* PMOS unit, which keeps the output high while both lines still sit near ground. Once tripped,
* the comparator cuts its own pull-up, so it latches and draws nothing until en falls.
XM45 compare_top settled vdd vdd sg13_lv_pmos w=2u l=0.13u
XM46 compare_mirror compare_mirror compare_top vdd sg13_lv_pmos w=2u l=0.5u
XM47 compare_out compare_mirror compare_top vdd sg13_lv_pmos w=1.8u l=0.5u
XM48 compare_out pgate compare_top vdd sg13_lv_pmos w=0.5u l=0.5u
XM49 compare_mirror tail_ref vss vss sg13_lv_nmos w=1u l=0.26u
XM50 compare_out tail_filt vss vss sg13_lv_nmos w=1u l=0.26u
XM51 compare_out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* COMPARATOR OUTPUT
XM24 settled compare_out vdd vdd sg13_lv_pmos w=2u l=0.13u
XM25 settled compare_out vss vss sg13_lv_nmos w=1u l=0.13u

* RELEASE DELAYS
* A 1/10 unit of the PMOS line charges each MIM to the next inverter's threshold, about 12 ns
* from the trip to the wide gate's release and 6 ns more to the narrow gate's. The delays follow
* the mirror's own current, not the resistor corners, since the wide gate has to wait out the
* mirror's last settling, which is slowest at ss with fast passives.
XM56 delay_top compare_out vdd vdd sg13_lv_pmos w=1u l=0.13u
XM57 settled_slow pgate delay_top vdd sg13_lv_pmos w=1u l=0.5u
XC6 settled_slow vss cap_cmim w=8.5u l=8.5u
XM28 settled_slow en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM29 hold settled_slow vdd vdd sg13_lv_pmos w=1u l=0.13u
XM30 hold settled_slow vss vss sg13_lv_nmos w=0.5u l=0.13u
XM31 hold_bar hold vdd vdd sg13_lv_pmos w=4u l=0.13u
XM36 hold_bar hold vss vss sg13_lv_nmos w=2u l=0.13u
XM58 release_top hold vdd vdd sg13_lv_pmos w=1u l=0.13u
XM59 released_slow pgate release_top vdd sg13_lv_pmos w=1u l=0.5u
XC8 released_slow vss cap_cmim w=6u l=6u
XM60 released_slow en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM52 late released_slow vdd vdd sg13_lv_pmos w=1u l=0.13u
XM53 late released_slow vss vss sg13_lv_nmos w=0.5u l=0.13u
XM54 late_bar late vdd vdd sg13_lv_pmos w=2u l=0.13u
XM55 late_bar late vss vss sg13_lv_nmos w=1u l=0.13u

* WIRE LOADS
XW1 pgate vss cparasitic c=10f
XW2 tail_ref vss cparasitic c=5f
XW3 tail_bias vss cparasitic c=5f

* OUTPUTS
XR4 in_ref bias_in vss rppd w=2u l=1u
XR5 out_ref bias_out vss rppd w=2u l=1u
XR6 loop_ref bias_loop vss rppd w=2u l=1u
.ends bias

* Replica diode of the loop driver (loop_driver in the buffer), 15:1, with its decoupling: its own
* subcircuit, so that the pi bench of the drawn banks biases its driver from the same one
.subckt loop_replica ref vss
XM16 ref ref vss vss sg13_lv_nmos w=1.67u l=0.13u
XC4 ref vss cap_cmim w=10u l=10u
.ends loop_replica
