* Test-mode I/Q phase detector
.subckt detector lo rf test_en inj_en pd_q bias_pd pd_out vdd vss

* LOGIC
XM1 en_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 en_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* q and q_b drive the selector gates; 2u/4u keeps their edges within a few tens of ps
* of each other, so the charge of the selector devices largely cancels at a pd_q step
XM3 q_b pd_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM4 q_b pd_q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM5 q q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM6 q q_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* zero = test_en and not inj_en: the offset steps of the search, with the loop open
XM90 zero_a en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM91 zero inj_en zero_a vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM92 zero en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM93 zero inj_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM96 zero_b zero vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM97 zero_b zero vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* LO COUPLING AND RC-CR
* 60 fF wins back part of the LO that the zero switches below take; the detector loads the
* centre tap by about 58 fF at 2f0 (detector bench, typical)
XC1 lo b cap_cmim w=6.26u l=6.26u
* LO SWITCH FOR THE ZERO
* With the loop open the tail gate still carries the pair's 2f0 through the tail's gate-drain
* capacitance, a quarter to a half of the loop's own, so a reading with the loop open is not
* the detector's zero. In the zero state the LO is taken off both arms ahead of the split,
* which leaves the mixers, followers and amplifier as they are, so the offset steps read the
* zero itself. A series switch, on in every other state, and a shunt behind it: a shunt alone
* of 20u left 17% of the LO at the mixers. Both 10u/0.13u, about 120 ohm at full gate drive;
* the series one's loss and phase fall on both arms alike and keep their 90 degrees.
XM95 b zero_b a vss sg13_lv_nmos w=10u l=0.13u ng=2
XM94 a zero vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* 22k holds b at 0 V while the series switch is off
XR10 b vss vss rppd w=0.5u l=38u b=0
* 1k and 15.6 fF put the +-45 degree point at 10.2 GHz
XR2 a ni vss rppd w=0.5u l=1.70u b=0
XC2 ni vss cap_cmim w=3.17u l=3.17u
XC3 a nq cap_cmim w=3.17u l=3.17u
XR3 nq vss vss rppd w=0.5u l=1.70u b=0
* equal 5k shunts keep the mixer drains at 0 V and the 90 degree split exact
XR7 ni vss vss rppd w=0.5u l=9.49u b=0
XR8 nq vss vss rppd w=0.5u l=9.49u b=0

* RF COUPLING
* CR high-pass from the same resistor and capacitor types as the RC-CR, passing about 95%
XC4 rf g cap_cmim w=6.4u l=6.4u
XR4 g gb vss rppd w=0.5u l=1.70u b=0
* the dummy mixers' gate sees the same network with its input grounded
XC9 gd vss cap_cmim w=6.4u l=6.4u
XR6 gd gb vss rppd w=0.5u l=1.70u b=0
* 0.5 pF local ground, tied to the bias diode by 10k
XC7 gb vss cap_cmim w=18.2u l=18.2u
XR9 gb gbd vss rppd w=0.5u l=19.1u b=0

* MIXER GATE BIAS
* 12 uA in an 8u/0.13u diode holds the mixer gates at the edge of weak inversion, where the
* channel conductance changes fastest with the RF, and tracks their threshold over the corners.
* It runs in both modes, so the inputs see the same load whichever the mode, and the mixer
* outputs sit at 0 V when test mode starts rather than floating.
* 50 uA in the pm diode: pm also drives the four followers' 16u/2u sources, about 1 pF, and
* at 12 uA it took 60 ns after enable to come down, past the start of the search
XM67 pm bias_pd vss vss sg13_lv_nmos w=8u l=2u ng=1
XM68 pm pm vdd vdd sg13_lv_pmos w=8u l=1u ng=1
XM63 gbd pm vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XM64 gbd gbd vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* MIXERS
* 2u keeps the channel near 20k at the bias, so fi settles within a few ns of a code step.
* The dummies see the same LO without the RF, so the LO's own mixing and the follower
* levels cancel in the difference that the amplifier reads.
XM10 ni g fi vss sg13_lv_nmos w=2u l=0.13u ng=1
XM11 nq g fq vss sg13_lv_nmos w=2u l=0.13u ng=1
XM16 ni gd fid vss sg13_lv_nmos w=2u l=0.13u ng=1
XM17 nq gd fqd vss sg13_lv_nmos w=2u l=0.13u ng=1
* 8 fF with the channel filters the 2f0 ripple
XC5 fi vss cap_cmim w=2.26u l=2.26u
XC6 fq vss cap_cmim w=2.26u l=2.26u
XC12 fid vss cap_cmim w=2.26u l=2.26u
XC13 fqd vss cap_cmim w=2.26u l=2.26u

* BIAS
* ngate follows bias_pd in test mode and is grounded otherwise
XM24 bias_pd test_en ngate vss sg13_lv_nmos w=2u l=0.13u ng=1
XM25 ngate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 2u/0.5u copies the 50 uA of the bias device into the PMOS reference diode
XM22 pbias ngate vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XM20 pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XM23 pbias test_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* local 200 uA diode for the output sink: its low impedance absorbs the pd_out steps that
* the sink couples back through its gate-drain capacitance
XM56 nsink pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XM57 nsink nsink vss vss sg13_lv_nmos w=8u l=0.5u ng=4
XM58 nsink en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* LEVEL SHIFT
* PMOS followers lift the mixer outputs from 0 V to about 0.7 V for the NMOS stages, bulk
* tied to source. They run in both modes at 50 uA from the gate bias's mirror, because a
* follower that starts with test mode kicks its gate, the 20 kohm mixer output, by 0.2 V.
* Long sources and 16u/0.5u followers keep their mismatch, which the whole chain amplifies, low.
XM50 li pm vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XM51 vss fi li li sg13_lv_pmos w=16u l=0.5u ng=4
XM52 lq pm vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XM53 vss fq lq lq sg13_lv_pmos w=16u l=0.5u ng=4
XM54 lid pm vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XM55 vss fid lid lid sg13_lv_pmos w=16u l=0.5u ng=4
XM59 lqd pm vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XM66 vss fqd lqd lqd sg13_lv_pmos w=16u l=0.5u ng=4

* SELECTOR
* after the followers, so that a pd_q step never shares charge with the high-impedance fi nodes
XM70 li q_b sp vss sg13_lv_nmos w=4u l=0.13u ng=1
XM71 li q sp vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM72 lq q sp vss sg13_lv_nmos w=4u l=0.13u ng=1
XM73 lq q_b sp vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM74 lid q_b sn vss sg13_lv_nmos w=4u l=0.13u ng=1
XM75 lid q sn vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM76 lqd q sn vss sg13_lv_nmos w=4u l=0.13u ng=1
XM77 lqd q_b sn vdd sg13_lv_pmos w=4u l=0.13u ng=1

* FIRST STAGE
* Three resistor-loaded stages give about 12 from fi to pd_out. More gain would carry the
* followers' mismatch past the third stage's linear range and the pin's 0.2 V floor at
* slow_cold (8 fixed-seed samples there put pd_out at 0.27 to 0.41 V with the loop open).
* 200 uA, 3k loads, gain about 4
XM80 t1 ngate vss vss sg13_lv_nmos w=8u l=0.5u ng=4
XM81 o1n sp t1 vss sg13_lv_nmos w=40u l=0.26u ng=4
XM82 o1p sn t1 vss sg13_lv_nmos w=40u l=0.26u ng=4
XM83 l1 en_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XR15 l1 o1n vss rppd w=1u l=11.4u b=0
XR16 l1 o1p vss rppd w=1u l=11.4u b=0

* SECOND STAGE
* 1.5k loads, gain about 2
XM84 t2 ngate vss vss sg13_lv_nmos w=8u l=0.5u ng=4
XM85 o2n o1p t2 vss sg13_lv_nmos w=20u l=0.13u ng=4
XM86 o2p o1n t2 vss sg13_lv_nmos w=20u l=0.13u ng=4
XR17 l1 o2n vss rppd w=1u l=5.7u b=0
XR18 l1 o2p vss rppd w=1u l=5.7u b=0

* THIRD STAGE
* 450 uA into 0.9k keeps pd_out near 0.5 V at typical and above 0.3 V at slow_cold,
* leaving room for the offset under mismatch
XM30 tail ngate vss vss sg13_lv_nmos w=18u l=0.5u ng=9
XM31 dc o2n tail vss sg13_lv_nmos w=40u l=0.13u ng=8
XM32 vdd o2p tail vss sg13_lv_nmos w=40u l=0.13u ng=8
* cascode at vdd removes the Miller load from o2n
XM35 da vdd dc vss sg13_lv_nmos w=40u l=0.13u ng=8
XM33 ltop en_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XR5 ltop da vss rppd w=1u l=3.4u b=0
XM34 da en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* FOLLOWER
* 3 mA gives about 40 mS at the 20 pF pin
XM40 vdd da pd_out vss sg13_lv_nmos w=300u l=0.13u ng=40
* 3 mA sink, fifteen times the local diode
XM42 pd_out nsink vss vss sg13_lv_nmos w=120u l=0.5u ng=24
XM43 pd_out en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends detector
