* Test-mode I/Q phase detector
.subckt detector lo rf test_en pd_q bias_pd pd_out vdd vss

* LOGIC
* minimum inverter, it only drives switch gates
XM1 en_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 en_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* q and q_b drive the 8u selector gates; 2u/4u keeps their edges within a few tens of ps
* of each other, so the charge of the four selector devices largely cancels at a pd_q step
XM3 q_b pd_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM4 q_b pd_q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM5 q q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM6 q q_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* LO COUPLING AND RC-CR
* 45 fF in series with the network loads the centre tap by under 20 fF at 10.2 GHz
XC1 lo a cap_cmim w=5.42u l=5.42u
* 1k and 15.6 fF put the +-45 degree point at 10.2 GHz
XR2 a ni vss rppd w=0.5u l=1.70u b=0
XC2 ni vss cap_cmim w=3.17u l=3.17u
XC3 a nq cap_cmim w=3.17u l=3.17u
XR3 nq vss vss rppd w=0.5u l=1.70u b=0
* equal 5k shunts on both outputs keep the 90 degree split exact and give the I side
* a fast DC path, so the mixer outputs recover quickly after a phase step
XR7 ni vss vss rppd w=0.5u l=9.49u b=0
XR8 nq vss vss rppd w=0.5u l=9.49u b=0

* RF COUPLING
* CR high-pass from the same resistor and capacitor types as the RC-CR at twice its time
* constant: its phase tracks the RC-CR over process and 9 to 11 GHz, and it passes 80%
XC4 rf g cap_cmim w=4.51u l=4.51u
XR4 g gb vss rppd w=0.5u l=1.70u b=0
* the 1k returns to a local 0.5 pF ground, which the 10k ties to bias_pd without DC current;
* 5 ns against that ground lets the mixer gates follow bias_pd within the start-up wait
XC7 gb vss cap_cmim w=18.2u l=18.2u
XR9 gb bias_pd vss rppd w=0.5u l=19.1u b=0

* MIXERS
* Gates sit at bias_pd and sources at 0 V in both modes, so the inputs see the same load
* whether test_en is high or low. 0.3u keeps the RF feedthrough into the RC-CR small.
XM10 ni g fi vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM11 nq g fq vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 8 fF with the 25k channel gives 0.3 ns and about 1 mV of 2f0 ripple
XC5 fi vss cap_cmim w=2.26u l=2.26u
XC6 fq vss cap_cmim w=2.26u l=2.26u

* BIAS
* ngate follows bias_pd in test mode and is grounded otherwise
XM24 bias_pd test_en ngate vss sg13_lv_nmos w=2u l=0.13u ng=1
XM25 ngate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 2u/0.5u copies the 50 uA of the bias device into the PMOS reference diode
XM22 pbias ngate vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XM20 pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XM23 pbias test_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* local 200 uA diode for the output sink: its low impedance absorbs the pd_out steps that
* the sink couples back through its gate-drain capacitance, which bias_pd alone would not
XM56 nsink pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XM57 nsink nsink vss vss sg13_lv_nmos w=8u l=0.5u ng=4
XM58 nsink en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* LEVEL SHIFT
* PMOS followers lift the mixer outputs from 0 V to about 0.78 V for the NMOS pair.
* Bulk tied to source (own n-well) for a gain of 0.92; 200 uA drives the pair and selector.
XM50 li pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XM51 vss fi li li sg13_lv_pmos w=4u l=0.13u ng=4
XM52 lq pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XM53 vss fq lq lq sg13_lv_pmos w=4u l=0.13u ng=4
* reference follower at 0 V input, same current density at a quarter of the size
XM54 lr pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XM55 vss vss lr lr sg13_lv_pmos w=1u l=0.13u ng=1

* SELECTOR
* equal NMOS and PMOS widths so that their switching charges cancel; 8u gives about 1k
* at 0.78 V against the 0.3 pF pair input
XM12 li q_b sel vss sg13_lv_nmos w=8u l=0.13u ng=2
XM13 li q sel vdd sg13_lv_pmos w=8u l=0.13u ng=2
XM14 lq q sel vss sg13_lv_nmos w=8u l=0.13u ng=2
XM15 lq q_b sel vdd sg13_lv_pmos w=8u l=0.13u ng=2

* AMPLIFIER
* 450 uA tail, nine times the bias device
XM30 tail ngate vss vss sg13_lv_nmos w=18u l=0.5u ng=9
* 150u at 225 uA is near weak inversion for the highest gm per current; a symmetric pair
* keeps the transfer odd, so it adds no even-order term to the I and Q levels
XM31 dc sel tail vss sg13_lv_nmos w=150u l=0.13u ng=30
XM32 vdd lr tail vss sg13_lv_nmos w=150u l=0.13u ng=30
* cascode at vdd removes the Miller load from the selector node
XM35 da vdd dc vss sg13_lv_nmos w=150u l=0.13u ng=30
* 1.6k load (with the switch) for a pair gain near 4; a larger drop would push pd_out under
* 0.2 V at the slow cold corner
XM33 ltop en_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XR5 ltop da vss rppd w=1u l=5.95u b=0
XM34 da en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* FOLLOWER
* 200u at 2 mA gives about 30 mS at the 20 pF pin
XM40 vdd da pd_out vss sg13_lv_nmos w=200u l=0.13u ng=40
* 2 mA sink, ten times the local diode
XM42 pd_out nsink vss vss sg13_lv_nmos w=80u l=0.5u ng=16
XM43 pd_out en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS
XW1 lo vss cparasitic c=2f
XW2 rf vss cparasitic c=2f
XW3 a vss cparasitic c=3f
XW4 ni vss cparasitic c=2f
XW5 nq vss cparasitic c=2f
XW6 g vss cparasitic c=2f
XW7 fi vss cparasitic c=1f
XW8 fq vss cparasitic c=1f
XW9 sel vss cparasitic c=5f
XW10 da vss cparasitic c=5f
.ends detector
