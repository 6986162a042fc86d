* Cascode bias mirror
.subckt bias iref en tail_bias bias_in bias_out bias_loop bias_pd vdd vss

* ENABLE LOGIC
XM1 en_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 en_bar en vss vss sg13_lv_nmos w=0.5u l=0.13u

* REFERENCE
* stacked diodes, the upper one biases the cascodes below
XM4 iref iref ref_mid vss sg13_lv_nmos w=2u l=0.5u
XM5 ref_mid ref_mid vss vss sg13_lv_nmos w=2u l=0.5u
XM6 iref en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM7 ref_mid en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u

* NMOS CASCODE OUTPUT
* 8:1 gives 400 uA into the PMOS diode
XM8 cas_mid ref_mid vss vss sg13_lv_nmos w=16u l=0.5u ng=4
XM9 pgate iref cas_mid vss sg13_lv_nmos w=16u l=0.5u ng=4

* PMOS DISTRIBUTION
XM10 pgate pgate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XM11 pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* branch currents 100, 50, 100, 100 and 50 uA
XM12 tail_ref pgate vdd vdd sg13_lv_pmos w=4u l=0.5u
XM13 in_ref pgate vdd vdd sg13_lv_pmos w=2u l=0.5u
XM14 out_ref pgate vdd vdd sg13_lv_pmos w=4u l=0.5u
XM15 loop_ref pgate vdd vdd sg13_lv_pmos w=4u l=0.5u
XM16 bias_pd pgate vdd vdd sg13_lv_pmos w=2u l=0.5u

* REPLICA DIODES
* each is its driven device scaled down, same length
XM17 tail_ref tail_ref vss vss sg13_lv_nmos w=0.73u l=0.13u
XM18 in_ref in_ref vss vss sg13_lv_nmos w=1u l=0.13u
XM19 out_ref out_ref vss vss sg13_lv_nmos w=1u l=0.13u
XM20 loop_ref loop_ref vss vss sg13_lv_nmos w=1.67u l=0.13u
XM21 bias_pd bias_pd vss vss sg13_lv_nmos w=2u l=0.5u

* OFF STATE
XM22 tail_ref en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM23 in_ref en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM24 out_ref en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM25 loop_ref en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
XM26 bias_pd en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u

* DECOUPLING
XC1 tail_ref vss cap_cmim w=10u l=10u
XC2 in_ref vss cap_cmim w=10u l=10u
XC3 out_ref vss cap_cmim w=10u l=10u
XC4 loop_ref vss cap_cmim w=10u l=10u

* WIRE LOADS
XW1 pgate vss cparasitic c=10f
XW2 tail_ref vss cparasitic c=5f
XW3 tail_bias vss cparasitic c=5f

* TAIL FEED
* 2.6 kohm isolates the injected 2f0 on the tail gate from the decoupled replica
XR1 tail_ref tail_bias vss rppd w=1u l=10u

* OUTPUTS
XR2 in_ref bias_in vss rppd w=2u l=1u
XR3 out_ref bias_out vss rppd w=2u l=1u
XR4 loop_ref bias_loop vss rppd w=2u l=1u
.ends bias
