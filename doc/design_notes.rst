Design notes
============

Each entry is a failure met while the first cut was brought up at the typical corner, with its
cause and the fix that went in. Figures come from schematic runs of ngspice at typical unless
another corner is named.

Reference starved by its enable switch
--------------------------------------
The first bias block passed ``iref`` to the stacked reference diodes through an NMOS switch
driven by ``en``. The diodes sit near 0.75 V, so the switch had only 0.45 V of gate drive and
the pin rose to 6.5 V while the mirror got 45 uA. The series switch was removed. With ``en`` low,
the reference and every replica node are pulled to ground instead, and the off current is
0.01 uA, not counting the pin's own 50 uA. The pull-down on the reference was removed later
(see "Start-up inside the 25 ns budget").

Input stage too slow for 2f0
----------------------------
A 10u/0.13u input stage at 1 mA with a 164 ohm resistive load gave a gain of 0.7 and 41 degrees of
lag at 10.2 GHz. The device ran at 0.3 V of overdrive (gm/Id near 6). It was widened to 20u and
given a 1.5 nH coil with 400 ohm across it, resonant above 2f0, so the stage now has gain and a
lead that offsets part of the pi's own lag.

Output power under the floor
----------------------------
The output driver first had a resistively damped choke and a 1.35 pF DC block, and delivered
-25.7 dBm. The DC block is now a 150 fF series element that, with a 1.2 nH shunt choke, matches
the 50 ohm load up to about 260 ohm at the drain. Together with the larger tap 2f0 described
below, the output is -4.7 dBm at typical. The output driver's mirror ratio sets 4 mA, above the
3 mA of the plan, and the supply power stays at 14.0 mW at typical.

Parasitic oscillation of the 2f0 loop
-------------------------------------
With the loop driver at 2 mA, a closed-loop run showed the 2f0 loop breaking into its own
oscillation at 12.4 GHz after 70 ns. Small-signal loop gain, broken at the tail gate at the
operating point, was +9.4 dB at 10.2 GHz and still +3.6 dB where its phase crossed 360 degrees
(code 6). The loop driver was cut to 10u at about 0.6 mA. With the common-node capacitor below,
the same analysis gives -6.7 dB at 10.2 GHz and -11.8 dB at the crossing at code 0, the code of
highest gain. The loop driver now draws less than the 2 mA that the plan budgets.

Tail-gate 2f0 swamped by feedthrough
------------------------------------
With a small common node, the tail gate carried 5.5 mV of 2f0 in open loop, coupled from the
common node through M1's gate-drain capacitance, while the injected signal was only 3 to 6 mV.
The measured loop phase went 340, 352, 3, 13, 275 and 231 degrees at codes 0, 3, 6, 9, 12 and 15,
and the injection nearly cancelled the feedthrough at code 12 (0.18 mV). A stable loop cannot
raise the injected amplitude much above the pair's own 2f0 current over gm1, and that current
was small. A 290 fF MIM on the common node raises the pair's 2f0 current and lowers the common
node's swing. The tail gate then carries 12 to 29 mV injected against 1 to 2 mV of feedthrough,
and the loop phase runs monotonically from 14 to 104 degrees over the codes.

This moves two plan budgets, and both stay open:

- The tail-gate 2f0 is 12 to 29 mV, below the 50 to 100 mV of the plan.
- The phase from the tail gate to the tap is now 67 degrees (large signal) at typical, so the
  effective feedback phase at the chosen code is near 110 degrees.

Slow bias start-up
------------------
The bias nodes first took 19 to 24 ns to come within 1% of their final level. The mirror gates
were large and the buffer's 10 kohm gate feeds charged 400 fF coupling capacitors. The mirror
devices were halved, the tail replica's decoupling cut to 150 fF, and the gate feeds cut to
3 kohm. In the final run the worst node takes 22 ns at typical and 27 ns at slow_hot, still over
the 25 ns budget there. SR3 read 23.9 to 30.1 ns. SR4, the clean-clone CI check of the release
with merged fingers, reads 15.8 to 23.6 ns (slow_cold), inside the budget at every corner; which
change between the two runs brought it inside was not isolated.

Start-up read from a record that had not settled
------------------------------------------------
A start-up time taken at 90% of the last amplitude of a short run can pass while the true final
amplitude is still far off. The whole-macro bench runs 100 ns, and its start-up measurement
refuses a record whose 2f0 envelope moves by more than 1% over the last 20 ns. A test on a
synthetic record that ends at 78% of its final value covers this.

Detector too slow to start for the search
-----------------------------------------
The first tester run read offsets of 0.44 V and 0.14 V, far from the detector's own 0.41 V. The
mixer gates were biased through 100 kohm onto a 0.5 pF ground, a 50 ns time constant, and the
search also turned the detector on only when it began. The feed is now 10 kohm (5 ns), and test
mode is entered with enable, so the detector settles during the wait for the 2f0 envelope.

Loop bias switch weak at low supply
-----------------------------------
The loop driver's bias passed through an NMOS switch driven by ``inj_en``, which has under
0.45 V of drive at 1.08 V. A PMOS was added beside it. This raised the tail-gate 2f0 at slow_hot
only from 3.6 to 5.6 mV, so it is not the main cause of the weak injection at the slow corners,
which stays open.

Weak injection at the slow corners
----------------------------------
At slow_hot the core runs at 3.0 mA instead of 4.6 mA, and the loop path from the tap to the
tail gate falls from a gain of about 0.25 to 0.11. The injected 2f0 (5.5 mV) is then comparable
with the feedthrough, so the normal-mode loop phase at the code chosen at tester conditions
reads 22.6 degrees and misses the specification's 25 degrees. Slow_cold keeps 13.3 mV and
reads 29.9 degrees. This is not fixed in the first cut. The loop driver and the replica bias
need more headroom at 1.08 V.

Tester estimate biased against the loop phase
---------------------------------------------
At typical the detector's atan2 phase runs from 17 to 145 degrees over the codes, while the
loop phase measured directly runs from 14 to 104 degrees. The detector was calibrated on its own
testbench at 60 mV LO and 75 mV RF, and in the macro it sees about 85 mV at the tap and 20 to
30 mV at the tail gate. The estimate reads about 10 degrees high near 45 degrees, so the search
picks code 2, whose loop phase is 28.9 degrees, inside the row but with little margin. The fit
residual is 11.8 degrees. A calibration at the macro's own levels is still to be done.

Detector signal too small at fast_cold
--------------------------------------
At fast_cold the I/Q vector after the offsets are removed is under the 5 mV that the procedure
needs for a phase at every code (2.4 mV at code 15), so the tester bench stops and prints no loop phase or kick
figure there. This is open.

Stability sweep shows no unstable region
----------------------------------------
The sweep (``make stability``, schematic, tree c722dda) was run at typical, slow_hot and
fast_cold, all 24 points at each corner. The 16 codes span 349 to 142 degrees at typical,
332 to 119 at slow_hot and 10 to 159 at fast_cold, about 150 degrees at each corner. The eight
extension sections at code 15 carry the loop phase on through a further 286 to 328 degrees, so
the sweep closes the circle at every corner. Every point settles after the 0.5 pC kick, within
2.1 ns at typical, 0.65 ns at slow_hot and 3.3 ns at fast_cold. No extension point is unstable,
so the sweep gives no margin in degrees beyond code 15. Its widest gap between measured phases is
75 degrees (slow_hot, 119 to 194 degrees), and an unstable band narrower than that could lie
between two points.

The loop stays stable because only 1.9 to 7.6 mV of 2f0 reaches the tail gate. A stronger
injection must be swept again. Note that the envelope ripple before the kick is 0.67 to 0.95% at
fast_cold, close to the 1% spread that the settling check allows over its last 20 ns.

Stability table without its generator
-------------------------------------
The stability sweep wrote its table with no first line naming its command, and its plot was
titled "schematic" whatever netlist had been simulated. The table now opens with the command,
the netlist view read from the bench's netlist, and the commit. ``make stability`` runs on the
schematics with ``--samples 0``, its own output folder and ``JOBS`` ngspice runs at once.

Tester bench bring-up
---------------------
Two faults of the tester bench itself were met before it gave a figure. Its netlist first held
only the core, so ngspice stopped at the first coil, and the bench now lists every leaf block as
its cells. Its envelope check then asked for blocks up to the search time, but centred blocks end
half a block earlier, so the check now ends at the last whole block and refuses a record that
stops more than two 2f0 periods short of the search.

Bench reference squeezed by the first cut's mirror
--------------------------------------------------
With the bench's ideal 50 uA source replaced by a PMOS cascode on vdd, the first cut's stacked
reference diodes hold the ``iref`` pin at 1.12 V at typical, 78 mV below vdd
(``iref_headroom_mv`` of the ``bias`` bench). The cascode then sits in triode and delivers
39 uA (``iref_ua``). The tail falls from 4.63 to 4.06 mA, the output from -4.7 to -6.3 dBm and
the supply power from 14.0 to 12.1 mW in the ``osc`` bench. The fix is the mirror's own
headroom (Design Review, Review of the first cut, FC1). The bench source is not eased to hide it.

Pin loads on nodes that a block bench lacks
-------------------------------------------
signoff refuses a load on a node that nothing else touches, so the shared pin loads first failed
the ``delay`` bench (no ``pd_out``) and the ``detector`` bench (no ``out``). Each bench now
carries the block that loads its node in the macro: the ``delay`` bench has the detector on the
tap and the tail gate, and the ``detector`` bench has the buffer on its LO input, with the bias
block feeding both as in the macro. The detector's supply current is read through its own
zero-volt source.

Control-language state in the delay bench
-----------------------------------------
The first run of the ``delay`` bench with its own f0 search divided by zero. ``reset`` reloads
the netlist, so the AC magnitudes set by ``alter`` before the search were lost, and vectors made
after an analysis live in that analysis's plot, so the code loop could not see them. The tap
source now keeps its AC magnitude in the netlist, the search silences it with ``alter``, 2f0 is
kept in a control variable, and the sweep's vectors are made in the ``const`` plot.

Cost of the start-up noise
--------------------------
Noise held for 20 ps steps added about 30% more time points to the whole-macro run, because
every step is a discontinuity that the integrator must resolve. Steps of 50 ps add about 12%.
Their spectrum falls by sinc(pi f ts), 0.90 at f0, so sigma is raised to 0.81 uA to keep
7.3 pA/rtHz at f0. The steps are now 48 ps and sigma 0.82 uA (see "Start-up noise held at one
value").

Partial stability sweep over the record
---------------------------------------
A one-point check of the stability sweep wrote its single row over
``runs/stability_typical.csv``. The recorded file was restored, and a sweep run with
``--points`` now writes its table and plot into its run folder.

Stress record size
------------------
Saving every node of the closed-loop run gives a binary raw file of about 320 MB, most of it
model-internal nodes of the transistors, which ngspice cannot leave out of a ``.save all``. It is
written only for the closed-loop run and read once by the post script.

Output driver over the thin-oxide rating
----------------------------------------
The per-device stress check finds its worst case in the output driver, not in the pair. Its drain
is fed through a choke and swings well above vdd, so its V_DS reaches 1.56 V at typical and
1.83 V at fast_cold against the 1.65 V rating, and 1.61 to 1.97 V over the eight mismatch
samples at fast_cold. The start-up peak is no higher than the settled one. The row
``device_stress_v`` stands in ``signoff/pending`` until the driver's swing or its device
changes.

Tester search without a phase at typical
----------------------------------------
With the bench's reference from the PMOS cascode, the ``tester`` bench at typical runs its
search deck without error, but the detector's I/Q vector is under the procedure's 5 mV from code
6 upward (3.96 mV at code 15), so it stops before the kicks. The first cut's mirror draws only
39 uA from the cascode (see above), which weakens the tail-gate 2f0 that drives the detector.
The procedure's floor is kept, and ``loop_phase_deg`` and ``kick_settle_ns`` stand in
``signoff/pending`` until the mirror is rebuilt.

Drawing the core and the bank
-----------------------------
The core and the bank are drawn by ``layout/draw.py`` from the kit's PCells and checked with
``signoff run signoff/core.toml``. The failures below were met on the way to a clean DRC and a
matching LVS. All figures in this section are from the extracted netlists.

- LVS refused both schematics while they still held the estimated wire loads (``cparasitic``),
  because an ideal element cannot be drawn. The wire loads were removed from ``ip/core.sp`` and
  ``ip/bank.sp``, and the extraction now supplies the wiring capacitance.
- The side pieces of the substrate ring were placed 0.3 um from the top and bottom pieces. Each
  PCell's pSD reaches 0.03 um past its active area, which left pSD gaps of 0.24 um against the
  0.31 um of pSD.b. The side pieces now keep 0.4 um.
- The inverter's input pad (0.26 x 0.26 um) and the single via stacks on the common bus and the
  bank's drain lanes broke the minimum area of Metal1 to Metal4. The pad was made 0.36 um tall,
  and those stacks now have four vias.
- The bank's unit MIMs were first placed 1.0 um apart so that their lower plates merged. The
  upper plates, 0.21 um inside each MIM, were then 1.42 um apart against the 1.64 um of TM1.b.
  The units are now 1.3 um apart, and a Metal5 sheet joins the lower plates of each bit.
- The pair's drain lanes sit at thirds of the 2 um finger, which is off the 5 nm drawing grid.
  Every coordinate the script draws is now snapped to the grid.
- The dummies' gate bars covered only their contacts, so the shorted strips did not reach them
  (M1.b, M1.d). A dummy's bar now spans all its strips.

The drawn core's 2f0 (``tank.f2_ghz``) is 10.08 GHz at typical, 9.65 at slow_hot, 9.64 at
slow_cold and 10.59 at fast_cold, inside 9 to 11 GHz. The pi's span with the drawn banks
(``pi.span_deg``) is 83.9 degrees at typical, 70.2 at slow_hot, 76.6 at slow_cold and 88.9 at
fast_cold, and misses 120 degrees as the schematic did. It reads lower than the schematic's 78 to
91 degrees at the slow corners mostly because the pi testbench works at each corner's own 2f0,
near 9.66 GHz there, where the delay testbench uses 10.2 GHz. The largest step is 5.4 to 7.0
degrees.

Magic's extraction gives 60.2 fF of wiring in the core and 53.4 fF in the bank. In the core, the
tank nodes carry 8.3 fF (tank_p) and 11.7 fF (tank_n) to ground and 10.4 fF between them, the
common node 13.0 fF to ground and 12.5 fF to the other nets, and the tail gate 3.9 fF to ground.
The schematic's estimate was 45 fF in all. The tank nodes differ by 3.4 fF because tank_n's feed
to the lower plate of the tank MIM runs on Metal5 and tank_p's on TopMetal1. In the bank, the top
plate carries 8.7 fF to ground against the 8 fF estimate, and each bit's lower plates couple to
the top plate by 0.5 to 3.0 fF beside their MIMs.

With the layout keys of core and bank in the models configuration, the whole-macro testbench
stops on the extracted core, because it probes the tail's drain current and saturation voltage
as device parameters (``@n.xosc.xcore.xm1...``), which extraction renumbers. To see what the
drawn cells change, the testbench was run once at typical without mismatch samples on a scratch
copy whose two probes were replaced by other vectors, so the tail current, headroom and
rectification of that run mean nothing. Against the schematic with its wire loads, 2f0 moves from
10.150 to 10.085 GHz, start-up from 19.2 to 17.3 ns, the output from -4.70 to -4.84 dBm, the
loop phase from 46.5 to 44.3 degrees and the core phase from 70.0 to 67.5 degrees. The fundamental
at the output falls to 57.6 dB below 2f0 from 127 dB, since the drawn tank is no longer exactly
symmetric. The core testbench (small signal) reads 66.7 degrees against 68.3.

Bias mirror rebuilt for 1.08 V
------------------------------
The first cut's stacked reference diodes put the iref pin above a 1.08 V supply, so only an
ideal bench source kept the mirror alive. The reference is now one long NMOS diode (32u/2u),
which holds the pin 0.35 to 0.40 V above ground, so the headroom to vdd is 677 mV at slow_cold
and 853 mV at typical (bias bench, schematic). A 4:1 NMOS mirror feeds a PMOS diode whose
10u/0.5u units of 50 uA keep VSG near 0.65 V, and each PMOS branch feeds a replica of its
driven device. The tail and its replica are 160u/0.26u and 16u/0.26u (10:1), against 40u/0.13u
at 55:1 in the first cut.

The branch currents were brought toward their design values in three recorded attempts. The
worst branch error, loop open, over the four corners (bias bench, schematic):

- A plain 4:1 NMOS mirror of 1 um length: the PMOS diode's level moves 0.3 V with the supply,
  so the mirror's ratio ran from 3.5 to 4.4, and the tail from -19% (slow_cold) to +8%.
- The NMOS mirror cascoded, with its gate from a stack of two diodes at the reference's and the
  cascode's densities, and 250 ohm in the tail replica's drain so that it sits near the tail's
  own VDS: the mirror's ratio now holds within 3%, and the worst branch was -15% (the output
  driver's 100 uA branch, whose replica sat at 0.86 V and left its PMOS 0.22 V at slow_cold).
  A variant with 1 um PMOS devices slowed the PMOS gate line so much that the tail's filter
  window closed first (4.0 mA at fast_cold after 40 ns), and a 1 kohm drop in the PMOS diode's
  drain only shifted every branch by 2.5%.
- The input-stage and output-driver replicas widened to 2u (10:1 and 20:1) so that their PMOS
  branches stay saturated: the PMOS branches now hold within 8%, but the tail (-10%, +12%) and
  the output driver (-11%, +11%) still follow the supply through their own drain voltages,
  which no cascode can fix at 1.08 V.

The row stays open with the last figure.

Tail line filter and its start-up path
--------------------------------------
The tail bias passes a 300 kohm rhigh and 3 pF filter (corner near 180 kHz), so the mirror's
flicker reaches the tail 15 dB down at 1 MHz. A 1 us time constant would miss the start-up
budget, so for about 20 ns after enable the filter is bypassed.

- A PMOS switch with its well on vdd barely conducted at the tail's 0.55 to 0.7 V bias, because
  of the body effect. With its well tied to the replica it charged the filter at only 40 mV/ns.
- A second replica and mirror branch switched at the rails held the filter node quickly, but
  released it 40 mV off, first low (the sink's switch opened after the source's) and then high
  (the source's own charge drained into the filter after its switch opened).
- A transmission gate works: the NMOS slews the node up from ground and the PMOS, well on the
  replica, closes the last 100 mV. Equal halves cancel most of the channel charge, and the
  filter ends within 0.7 to 2.3 mV of the replica after release.

The tail current noise at 1 MHz (tail_noise bench, typical, schematic) is 435 pA/sqrt(Hz). The
filter resistor gives 390, the 1 kohm isolation resistor 148 (it was 2.6 kohm, which gave 236),
the tail itself 89, the reference 39, the replica 33 and its PMOS branch 23 pA/sqrt(Hz). Both
poly resistors are noisy in ngspice's .noise.

Widening the loop-phase trim to 120 degrees
-------------------------------------------
With the 160u/0.26u tail, the single C-L-C pi spanned 73.1 degrees at typical, 59.6 at slow_hot,
66.0 at slow_cold and 78.1 at fast_cold (``pi.span_deg``, drawn banks extracted, each corner's own
2f0), with steps of 2.9 to 6.2 degrees. On the schematic its gain from the loop driver's gate to
the tail gate fell by 7.9 to 9.5 dB from code 0 to code 15. A small-signal check of the bank alone
showed why: at code 15 its switches leave it a Q of only 2.7 at typical and 1.8 at slow_hot, so the
bank's loss grows with the code. The switches' on-resistance times their off capacitance
(about 650 ohm um and 0.55 fF/um) limits any switched bank to a capacitance range of about 40
over its Q at 10 GHz.

Three changes were tried. Each was sized on a lumped model of the ladder that was fitted to the
old pi within 1 degree and 1 dB, and then simulated with ngspice on the schematic bank at the four
corners with the pi testbench's loads. The attempt we kept was drawn and checked with
``signoff run signoff/core.toml``.

- Two C-L-C sections with fixed terminations. Each section works near 90 degrees, where its phase
  follows the capacitance most evenly and its image impedance moves least, so each node only needs
  a 3:1 capacitance range. The near end gets 91 ohm beside the driver's 100 ohm, the far end 58 ohm,
  the coils are 1.24 nH, the coupling MIM 300 fF, and the middle node carries two banks. Each bank
  has 3.3 um units and 8 um of switch a unit.
- The same ladder with a loss in every off bit. Each bit's lower plate goes to ground through an
  rppd resistor of about 3 kohm a unit and a small NMOS switch driven by the bit's inverted code,
  so an off bit loses about as much as an on switch and the loss no longer grows with the code.
  This frees the ladder to use a wider capacitance range. Units are 3.75 um (the MSB as four double
  units), with 10 um of switch a unit and coils of 1.19 nH.
- The kept design, the second attempt with the MSB as eight single units, 3.7 um units, a 3.85 um
  unit for bit 0, and a 340 fF coupling MIM. The double units and the fixed parasitics of the
  smallest switch had made the bits depart from binary weights by about a tenth of a step.

Figures are given at typical, slow_hot, slow_cold and fast_cold, in that order.

Impulse sensitivity of the first cut
------------------------------------
The first cut's loop was measured directly with ``make isf`` at typical and code 5, on a worktree
of commit 30aaf52 with the bench copied in (schematic, recorded in
``runs/isf_typical_code5_firstcut.csv``, per kick in ``runs/isf/``). The bench settles the whole
macro for 45 ns, then puts 12 kicks of 5 fC (a 20 ps triangle from ground) into one node, spaced
40 f0 periods plus T0/12, so they land on successive twelfths of the cycle. Each kicked run is
compared with a null run whose sources carry the same breakpoints at zero amplitude. The
permanent shift of each kick is the phase of the tank's f0 against the null over the 10 periods
before the next kick, less the same before this kick. The output's 2f0, halved, agrees with the
tank within 1% for every node.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Netlist
     - Span (deg)
     - Largest step (deg)
     - Smallest step (deg)
     - Tilt (dB)
   * - Single pi
     - extracted
     - 73.1 / 59.6 / 66.0 / 78.1
     - 5.9 / 5.0 / 5.5 / 6.2
     - 4.1 / 2.9 / 3.3 / 4.3
     - 8.6 / 9.5 / 9.3 / 7.9 (schematic)
   * - 1, fixed terminations
     - schematic
     - 112.7 / 112.6 / 113.9 / 111.4
     - 8.5 / 8.1 / 8.3 / 8.9
     - 6.8 / 7.2 / 7.2 / 6.3
     - 1.2 / 2.0 / 1.7 / 1.2
   * - 2, loss in off bits
     - schematic
     - 133.2 / 134.8 / 136.8 / 128.5
     - 9.9 / 10.0 / 10.1 / 10.0
     - 8.2 / 8.3 / 8.5 / 7.5
     - 1.3 / 2.2 / 1.8 / 1.6
   * - 3, kept
     - schematic
     - 130.4 / 132.3 / 134.1 / 125.9
     - 9.5 / 9.5 / 9.6 / 9.3
     - 7.8 / 8.0 / 8.1 / 7.2
     - 1.1 / 2.0 / 1.7 / 1.7
   * - 3, kept
     - extracted
     - 124.0 / 124.2 / 126.6 / 120.7
     - 9.0 / 8.9 / 8.9 / 9.2
     - 7.6 / 7.6 / 7.8 / 7.2
     - 2.0 / 3.1 / 2.6 / 1.5

The first attempt falls short because a wider capacitance range makes the switches' loss at the
high codes pull the gain down by more than 3 dB, first at slow_hot. The second reaches the span with
room, but its largest step is 10.07 degrees at slow_cold. The kept design meets the span, the step
and monotonicity at every corner on the extracted banks, and its tilt meets 3 dB except at slow_hot
(3.08 dB), where the switches lose about 1.5 times more than at typical while the loss resistors do
not follow. Its span at fast_cold has only 0.7 degrees of margin, and extraction takes 4 to 8
degrees off the schematic's span, mostly through the wiring on the bit nodes.

The delay now has four banks and two coils of 1.19 nH. Its gain from the loop driver's gate to
the tail gate is -30.5 to -32.7 dB at its lowest over the codes (extracted), against -22.7 to
-31.3 dB before, so the broken loop has more margin. The worst gain where the loop phase crosses
0 modulo 360 degrees (``loop_gain``, schematic, 5 to 20 GHz over the codes) is -20.1 dB at typical
and -16.5 dB at fast_cold, against -15.2 and -12.4 dB before. The lower gain also lowers the
tail-gate 2f0, whose own row was already open.

The whole-macro testbench was run once on the kept design, schematic, at typical, without mismatch
samples. At code 5 it reads a loop phase of 153.0 degrees, against 46.5 before, and a tail-gate
2f0 of 2.8 mV closed loop against 1.9 mV open loop, so the reading is set largely by the
feedthrough. The two sections lag the old pi by about 70 degrees at code 0 on the pi testbench,
which moves the whole trim range above the 25 to 65 degree window. The kept delay therefore meets
the bank's span and step rows but cannot yet place the nominal code. It still needs a fixed lead
of about 70 degrees in the delay, or a smaller lag at code 0, and more gain to the tail gate.
Other figures of that run are 10.17 GHz, 26.7 ns to start, -6.3 dBm at the output and 16.3 mW.

   * - Kicked node
     - Closed loop, rms (deg/fC)
     - Open loop, rms (deg/fC)
     - Closed against open
     - Design Review, FC11
   * - tank_p
     - 0.02626
     - 0.02728
     - -0.33 dB
     - -0.32 dB
   * - tail gate
     - 0.05612
     - 0.04106
     - +2.71 dB
     - +2.5 dB
   * - common node
     - 0.004654
     - 0.004457
     - +0.38 dB
     - +0.4 dB
   * - input stage drain
     - 0.002510
     - 0.001058
     - +7.50 dB
     -
   * - loop driver output
     - 0.003549
     - 0.003483
     - +0.16 dB
     -

A DC step of 20 uA drawn from the common node, which adds to the tail current, moves 2f0 by
-3.69 MHz/mA in closed loop and -2.30 MHz/mA in open loop, so closing the loop raises the pushing
by 4.11 dB (FC11 gave +4.0 dB). Every closed-against-open figure of FC11 is reproduced within
0.3 dB. The tail gate's sensitivity is almost all DC (mean -0.0557 deg/fC closed, -0.0405 open),
as its pushing would suggest, while the tank's mean is under 1e-4 deg/fC.

Two runs check the measurement. At 2.5 fC the rms sensitivity at tank_p is 1.0000 times that at
5 fC in both loop states. A second null run with every breakpoint moved by 7 ps differs from the
first by 0.20 mdeg rms, that is 4e-5 deg/fC against the 5 fC kick, 56 dB under the tank's
sensitivity.

The white-noise change at 1 MHz is estimated from the same runs. Each node's rms sensitivity is
weighted by 4kT gamma gm with gamma = 1 of the transistors whose drain is on it, with gm the mean
over 20 settled f0 periods before the first kick: both pair devices on tank_p (tank_n is taken
equal by symmetry, 18.2 mS), the tail on the common node (22.6 mS), the input stage on its drain
(8.3 mS) and the loop driver on its output (4.1 mS, off in open loop). The pair's source end, the
resistors, the coil losses and the bias devices are left out, so the tail gate enters with no
weight. The estimate puts the closed loop 0.31 dB quieter than the open loop, with the tank nodes
carrying 95% of the sum. It is an estimate of the change only and holds nothing of the 1/f^3
region, where the pushing rises by 4.1 dB.

The bench costs 66 to 78 CPU-minutes at typical, in 20 runs of at most 296 CPU-s, and took 23
to 27 minutes wall with three runs side by side on a loaded machine.

The first cut's circuit was also run at code 2, the tester's choice then (28.2 degrees), recorded
in ``runs/isf_typical_code2_firstcut.csv``: tank_p -0.35 dB and pushing +5.5 dB closed against
open. A run at code 5 on the same circuit with only the common node brought out as a core port
gave the figures of the first cut exactly and is not kept.

Placing the trim window and raising the injection
-------------------------------------------------
The two-section delay lags the tap by 97.3 degrees at code 0 on the delay testbench (typical,
schematic, small signal), so its 16 codes ran from 97 to 231 degrees. Taken apart at code 0, the
input stage leads its own inversion by 35.7 degrees and gains 5.2 dB, the loop driver lags its
inversion by 1.5 degrees and loses 13.8 dB, the ladder lags 137.6 degrees and loses 9.1 dB, and the
coupling MIM into the tail gate leads 6.1 degrees and loses 7.5 dB.

A fixed lead of about 100 degrees was placed in the delay. It is a C-L-C high-pass T between the
driver's termination and the first bank, whose 72 ohm image impedance keeps the ladder's source
as it was. Its coil returns to vdd, where the line sits. The T was sized with ideal capacitors on
a copy of the delay testbench at typical, then built with MIMs.

.. list-table::
   :header-rows: 1

   * - Closed against open
     - Code 5
     - Code 2
   * - tank_p
     - -0.33 dB
     - -0.35 dB
   * - tail gate
     - +2.71 dB
     - +4.37 dB
   * - common node
     - +0.38 dB
     - -0.28 dB
   * - input stage drain
     - +7.50 dB
     - +10.77 dB
   * - loop driver output
     - +0.16 dB
     - -0.48 dB
   * - pushing by the tail current
     - +4.11 dB (-3.69 against -2.30 MHz/mA)
     - +5.52 dB (-4.34 against -2.30 MHz/mA)
   * - white noise at 1 MHz, estimate
     - -0.31 dB
     - -0.32 dB
   * - linearity (2.5 against 5 fC), worst floor
     - 1.0001, 4.2e-5 deg/fC
     - 1.0001, 6.8e-5 deg/fC

Code 5 gives the first cut's figures to every digit, as it should for the same circuit. At
code 2 the tank's sensitivity moves by the same third of a dB as at code 5, while the tail gate
and the pushing rise further. Neither code comes near the 3 dB that the technique needs, so the
attempt fails, and the tank-node figures show that the loop changes the pair's own sensitivity
very little at either code.

Three attempts at the technique
-------------------------------
Each attempt was measured with the impulse-sensitivity bench at typical (schematic): 5 fC kicks
at 12 points of the f0 cycle into tank_p, each against a matched null run, and the pushing by
a 20 uA step into the common source node, in both loop states. Every closed loop is compared
with the best open-loop circuit found, the first cut's resonant centre tap (0.02728 deg/fC at
tank_p, -2.30 MHz/mA), and not only with its own open loop. The white-noise figure is the
bench's estimate from 4kT gm of the devices on the kicked nodes.

   * - Coil (nH)
     - Series capacitors (fF)
     - Code 0 (deg)
     - Code 5 (deg)
     - Code 6 (deg)
     - Span (deg)
     - Largest step (deg)
     - Tilt (dB)
   * - 1.13
     - 192
     - 1.1
     - 43.4
     - 51.3
     - 132.4
     - 9.74
     - 1.29
   * - 1.13
     - 150
     - 344.4
     - 25.3
     - 32.9
     - 131.1
     - 9.99
     - 1.24
   * - 1.13
     - 220
     - 8.8
     - 51.5
     - 59.4
     - 132.7
     - 9.66
     - 1.31
   * - 1.3
     - 160
     - 357.0
     - 41.2
     - 49.2
     - 133.7
     - 9.81
     - 1.23
   * - 1.0
     - 240
     - 8.0
     - 48.9
     - 56.7
     - 131.7
     - 9.70
     - 1.38
   * - 1.0
     - 192
     - 354.9
     - 34.9
     - 42.6
     - 130.8
     - 9.87
     - 1.32

Without the T the same testbench gave 133.3 degrees of span, a largest step of 9.76 degrees and a
tilt of 1.18 dB, so the T costs about 2.5 degrees of span, 0.1 dB of tilt and 1.2 dB of gain. We
kept 1.0 nH with two 11.3 um MIMs (about 192 fF), which puts 45 degrees between codes 5 and 6 at
typical. The corners move the whole window with 2f0, about 30 degrees later at fast_cold and
8 degrees earlier at slow_hot, because every part of the path lags more at a higher frequency.
Placing code 0 near 0 degrees at typical leaves fast_cold two codes below 45 degrees.

Note that the delay testbench's span and tilt were taken from code 15 against code 0. Its span is
now the sum of the steps wrapped to -180 to 180 degrees, and its tilt is the largest over the
smallest gain of the 16 codes, as on the pi testbench.

The loop driver was then doubled to 20u/0.13u at about 1.2 mA, 12:1 to its replica on the same
100 uA branch of the bias block. Its gain and the T's loss together raise the loop gain at 2f0 by
about 5 dB. With the lead, the broken loop now crosses 0 modulo 360 degrees near 2f0 at the high
codes, where the loop phase and the core's own lag add up to 360 degrees, so the worst crossing
is set by the injection itself.

The loop phase of the delay testbench with the wider driver (typical, schematic, small signal)
runs from 6.7 degrees at code 0 to 137.4 degrees at code 15, with 38.2, 46.7 and 54.3 degrees at
codes 4 to 6, because the wider driver's gate takes some of the input stage's lead. With the drawn
banks extracted it reads 15.6 to 138.7 degrees at typical, 1.1 to 122.2 at slow_hot, 2.7 to 126.4
at slow_cold and 37.5 to 158.5 at fast_cold. The whole macro reads earlier than this small-signal
figure, because the tail gate's 2f0 is still only a few times its open-loop feedthrough.

The whole-macro testbench was run at three corners on the kept design, with the core and banks
extracted and the other blocks as schematics, at code 5 and without mismatch samples. The
broken-loop figure is the worst gain where the loop phase crosses 0 modulo 360 degrees
(``loop_gain``, core and banks extracted, 5 to 20 GHz over the 16 codes).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code
     - tank_p closed (deg/fC)
     - Against the best open loop
     - Against its own open loop
     - Pushing closed (MHz/mA)
     - Pushing against the best open loop
   * - First cut as it is (``runs/isf_typical_code5_firstcut.csv``)
     - 5
     - 0.02626
     - -0.33 dB
     - -0.33 dB
     - -3.69
     - +4.1 dB
   * - Common-node route (``runs/isf/firstcut_common_node.patch``)
     - 5
     - 0.03154
     - +1.26 dB
     - +3.44 dB
     - -8.84
     - +11.7 dB
   * - Doubler route (``runs/isf/firstcut_doubler.patch``)
     - 15
     - 0.02732
     - +0.01 dB
     - -0.07 dB
     - -8.78
     - +11.6 dB

- The common-node route holds the centre tap with 3 pF, takes the buffer from the common source
  node and widens the loop driver six times. Its open loop pushes the frequency by
  -17.4 MHz/mA, 17.6 dB over the resonant tap, and closing the loop cancels part of that, so
  against its own open loop it looks 5.9 dB better in pushing while it is 11.7 dB worse than
  the first cut. The tank's sensitivity rises by 1.3 dB and the white estimate by 1.6 dB.
- The doubler route keeps the resonant tap and feeds the loop from a push-push pair on the
  tank nodes, with the loop driver eight times wider. The tank's sensitivity does not move,
  and the pushing rises by 11.6 dB.
- No attempt reaches 3 dB against the best open loop. The first cut's topology, whose closed
  loop is the quietest of the three at 1/f^2 (-0.31 dB in the white estimate), goes on, and the
  loop is kept as quiet as the trim and the detector allow.

The attempts ran on copies of commit 30aaf52 with the bench copied in, tank_p and the pushing
only (the first cut's own run has every node). The code of each attempt is the one the review
used, because the loop phase of a patched copy was not measured: the common-node route at
code 5 and the doubler at code 15.

   * - Figure
     - typical
     - slow_hot
     - fast_cold
   * - Loop phase at code 5 (deg)
     - 37.1
     - 12.1
     - 62.5
   * - Tail-gate 2f0, closed loop (mV)
     - 7.24
     - 6.51
     - 4.61
   * - Tail-gate 2f0, open loop (mV)
     - 1.73
     - 2.53
     - 0.81
   * - Worst crossing of the broken loop (dB)
     - -16.1
     - -22.1
     - -12.3
   * - Supply power (mW)
     - 17.09
     - 13.64
     - 20.25
   * - Start-up (ns)
     - 18.8
     - 25.2
     - 15.7

At typical, 45 degrees falls near code 6. At fast_cold code 0 reaches about 25 degrees, which is
the tight end of the window, and at slow_hot 45 degrees falls near code 9. The injection rose from
2.8 to 7.2 mV at typical, but it stays far below the 50 to 100 mV budget. The worst crossing now
sits near 2f0, so a larger injection raises it decibel for decibel. The -6 dB limit allows about
6 dB more at fast_cold, about twice today's tail-gate 2f0, and we kept 6 dB of that as margin.
Each whole-macro run took 14 to 15 CPU-minutes here, against the 10 CPU-minute budget for one run.

The drawn banks were checked with ``signoff run signoff/core.toml`` (the pi testbench's driver copy
widened to match). DRC and LVS pass. Figures are at typical, slow_hot, slow_cold and fast_cold.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
   * - Span (deg)
     - 122.5 / 120.5 / 123.1 / 120.3
   * - Largest step (deg)
     - 9.13 / 8.78 / 9.11 / 9.21
   * - Smallest step (deg)
     - 6.88 / 6.92 / 6.93 / 6.74
   * - Tilt (dB)
     - 2.05 / 2.75 / 2.44 / 1.62

With the T in place the tilt at slow_hot falls under 3 dB (from 3.08 dB). We did not separate
the cause. The T also takes 1.5 to 3.7 degrees off the span,
which leaves only 0.3 degrees of margin at fast_cold and 0.5 degrees at slow_hot. The same run's
tank row gave no value at fast_cold (the tap carries more 4f0 than 2f0), a testbench of the core
that this change does not touch.

Detector signal under the procedure's floor
-------------------------------------------
The calibration run in the macro (``make calibrate``, typical, tester conditions, extracted core
and bank) found the I/Q vector at 1.5 to 3.4 mV over the codes, against the 5 mV that the
procedure needs for a phase, so no per-code table could be written and ``tester/calibration.py``
still holds the detector bench's sign and offset. The cause is the injection: the longer tail
(160u/0.26u) loads the tail gate with about 250 fF, and the tail gate now carries 7.2 mV of 2f0
closed loop against 12 to 29 mV in the first cut, while the detector's conversion was sized for
the first cut's levels. Doubling the loop driver raised the tail gate from 2.8 to 7.2 mV but
the broken loop's worst crossing is already -12.3 dB at fast_cold, so the loop alone cannot give
the factor of three that is missing. This is open. The next step is more conversion gain in the
detector (its mixer gates sit in moderate inversion, where the RF modulates the channel far
less than in weak inversion) rather than more loop gain.

Planted tank slip no longer reached the simulation
--------------------------------------------------
Sign-off run SR3 found that the planted fault of the tank capacitor was not caught: the patch
still widened the MIM in ``ip/core.sp``, but the whole-macro rows now simulate the extracted
core, whose tank MIM comes from ``layout/draw.py``. The slip is now planted in the layout script
and the fault redraws the GDS before its run. With it, the core bench reads 2f0 at 8.60 GHz at
typical (extracted), under the 9 GHz of the f2_ghz row.

Detector rebuilt for the macro's own levels
-------------------------------------------
The tail gate carries only 4 to 11 mV of 2f0 in the macro, against the 75 mV at which the
detector testbench fed it, so the detector bench now feeds 6 mV. At that level the old detector
gave 1.16 mV of I/Q vector at typical. We found three causes:

- The mixer gates sat at bias_pd (0.56 V), in moderate to strong inversion, where the RF
  modulates the channel conductance about five times less than at the edge of weak inversion.
- The LO reaches the mixer drains at only 20 mV through the 45 fF coupling and the RC-CR, and a
  larger coupling capacitor would detune the centre tap.
- The chain after the mixers had a gain of about 4.

The rebuilt detector biases the mixer gates from a 3 uA diode of the mixers' own length, adds a
dummy mixer beside each mixer (same LO, gate on a copy of the RF network with its input
grounded), and amplifies the difference through PMOS followers, the selector and three
resistor-loaded stages. A Gilbert-cell mixer was tried first and dropped, because the
specification asks for a passive MOS-switch mixer and because at 20 mV of LO its switching pair
hardly switches (0.25 mV of output for 6 mV of RF).

The gain after the mixers is bounded by mismatch, not by speed. With a gain near 25 from the
mixer outputs, 8 fixed-seed samples at typical spread pd_out from 0.07 to 0.61 V with the loop
open, because the followers' and the first stage's offsets reach the third stage amplified.
Larger followers and longer current sources halved the spread of the follower outputs but
not that of the pin, and moving the selector ahead of the followers made a pd_q step share
charge with the 20 kohm mixer outputs, which took over 8 ns to settle. The chain was then cut
to a gain of about 12, with the third stage's load lowered to keep pd_out near 0.5 V.

Detector bench at 6 mV of RF, at the corner's own 2f0, which the bench finds from the core's
AC susceptance (``signoff sim signoff/oscillator.toml detector --corner <corner> --samples 0``,
schematic, tree e8449b6, with the gate bias and followers running in both modes):

=========== ========== ============ ============ ============= ===================================
corner      2f0 (GHz)  swing (mV)   settle (ns)  phase (deg)   pd_out, loop open (V)
=========== ========== ============ ============ ============= ===================================
typical     10.09      9.54 (1.16)  2.75         0.35 (0.3)    0.49
slow_cold   9.66       15.19        4.90         2.76 (6.4)    0.32
slow_hot    9.66       8.25         3.77         2.91          0.36
fast_cold   10.59      9.20         3.56         3.23 (5.8)    0.61
=========== ========== ============ ============ ============= ===================================

The phase column is the detector's phase error. Figures in brackets are the old detector's at
the same level (swing) or at its old 75 mV and a fixed 10.2 GHz (phase error). At a fixed
10.2 GHz the rebuilt detector missed the 4 degree row at the cold corners (4.1 and 4.2 degrees),
because the RC-CR split no longer sat at 2f0 and the I and Q amplitudes differed; at the
corner's own 2f0 it meets it at all four. An earlier build of the rebuilt detector (the gate
bias in test mode only) was run with 8 fixed-seed mismatch samples at slow_cold and 10.2 GHz:
the swing ran from 7.3 to 16.9 mV, the phase error from 2.5 to 10.1 degrees, the settling from
4.1 to 5.9 ns and pd_out from 0.27 to 0.41 V, so the detector's phase error under mismatch is
larger than its nominal figure. That mismatch run was not repeated on the final build. The
settling at slow_cold (4.90 ns) has 0.1 ns of margin to its 5 ns row. The test-mode current is
3.7 to 5.2 mA over the corners (4.43 mA at typical).

Detector start-up in the macro
------------------------------
The first calibration run of the rebuilt detector (``make calibrate``, typical, extracted core
and bank) read vectors from 2.6 to 70 mV that jumped from code to code, while the tail gate's
2f0 and its lag moved smoothly. A rerun of one session with the detector's nodes saved showed
the mixer outputs at 0.58 V at the start of the search and still falling by 20 mV/ns, with the
mixer gate bias 40 mV short of its level 95 ns after enable. The gate bias came from a 3 uA
diode that only ran in test mode and had to charge the 0.5 pF local ground, and the PMOS
followers, which also started with test mode, kicked their gates (the 20 kohm mixer outputs) by
0.2 V as their sources rose. The detector testbench never saw this, because it starts in test
mode from its operating point. The gate bias now runs in both modes at 12 uA from a mirror of
bias_pd, and the followers run in both modes at 50 uA each, which adds about 0.27 mW in normal
mode. Started from test_en low, pd_out now settles within 0.1 mV 12 ns after test_en rises
(schematic, typical, the detector testbench with test_en stepped at 1 ns).

Impulse-sensitivity curve of the design that goes on
----------------------------------------------------
``make isf CORNER=typical CODE=<code> NODES=tank_p`` was run at codes 5 to 9 on the design that
goes on (schematic, tree c22d647, before the detector's gate bias ran in both modes), with
5 fC kicks at 12 points of the f0 cycle into tank_p and the pushing by a 20 uA step into the
common source node, in both loop states. The loop phase is read from the closed loop's null
run, as the tester bench reads it (``runs/isf_typical_code5.csv`` to ``..._code9.csv``).

.. list-table::
   :header-rows: 1

   * - Code
     - Loop phase (deg)
     - tank_p closed (deg/fC)
     - tank_p against open loop (dB)
     - Pushing closed / open (MHz/mA)
     - Pushing against open loop (dB)
     - White estimate at 1 MHz (dB)
   * - 5
     - 28.1
     - 0.02186
     - -0.29
     - -1.50 / 0.20
     - +17.5
     - -0.32
   * - 6
     - 36.4
     - 0.02183
     - -0.30
     - -1.26 / 0.21
     - +15.6
     - -0.33
   * - 7
     - 46.0
     - 0.02190
     - -0.27
     - -0.89 / 0.22
     - +12.3
     - -0.31
   * - 8
     - 56.2
     - 0.02198
     - -0.23
     - -0.43 / 0.22
     - +5.7
     - -0.27
   * - 9
     - 66.8
     - 0.02208
     - -0.19
     - +0.08 / 0.23
     - -9.1
     - -0.23

This design's own open loop is now the best open-loop circuit found: its tank sensitivity
(0.02260 deg/fC) is 1.6 dB under the first cut's resonant tap and its pushing (0.20 to
0.23 MHz/mA) 20 dB under it, because the tail filter and the longer tail isolate the tank from
the tail's drain. Against it the closed loop moves the tank's sensitivity by -0.19 to -0.30 dB
over the trim window, and raises the pushing by 5.7 to 17.5 dB at 28 to 56 degrees. Only past
60 degrees does the injected 2f0 cancel the tail's own pushing (-9.1 dB at 66.8 degrees), which
is outside the 30 to 60 degree window of the loop phase. At the code nearest 45 degrees (code 7)
the technique gains 0.27 dB at 1/f^2 and loses 12.3 dB in pushing, so the 3 dB of
``injection_improvement_db`` is not reached on transistors, and the row stands with these figures.
Each code took 3330 to 3680 CPU-seconds in 16 runs, the longest run 375 CPU-seconds.

Detector zero moves when the loop closes
----------------------------------------
With the detector's start-up fixed, ``make calibrate`` (typical, extracted core and bank, tree
e8449b6 with tester/calibration.py as then committed) read smooth vectors of 48 to 64 mV from
code to code, far above the 5 mV floor, but their angle moved only 22 degrees while the loop
phase measured directly moved 151 degrees. Each vector is the closed loop's pd_out against the
loop-open offset steps, and the 16 vectors lie on a circle of 10.5 mV radius (9.2 to 11.4 mV)
about (-57.3, -3.9) mV: closing the loop moves the detector's zero by 57 mV, five times the
tail gate's own signal, and by nearly the same amount at every code. We did not separate the cause;
the loop driver's state changes the tap's load, and with it the LO's self-mixing in the mixers,
which the dummy mixers cancel only as far as the tail gate and its copy network look alike.

The procedure now reads the phase about the centre of the circle through the 16 vectors
(``fit_centre``, an algebraic least-squares circle), and refuses the fit when the vectors
scatter from it by more than a quarter of its radius or cover less than 90 degrees of it. About
that centre the detector's angle spans 193 degrees for the 151 degrees of the loop, and the
per-code offsets of the calibration spread over 43.6 degrees, against 168 degrees about the
loop-open zero (``make calibrate_records``, which takes the table again from the same records).
The loop-open steps stay in the schedule: each session's vectors are still read against its own
loop-open level, which lines the four sessions up before the circle is fitted.

At slow_hot (``make isf CORNER=slow_hot CODE=9 NODES=tank_p``, schematic, tree e8449b6,
``runs/isf_slow_hot_code9.csv``) the loop phase at code 9 reads 34.8 degrees on the schematic.
Closing the loop moves the tank's sensitivity by -0.26 dB (0.02303 against 0.02372 deg/fC) and
raises the pushing by 3.7 dB (-0.77 against -0.50 MHz/mA); the white estimate moves by -0.28 dB.
That run shared the machine with other runs and took 9466 CPU-seconds, its longest run 1022.

Detector signal at fast_cold under the floor
--------------------------------------------
The tester bench at fast_cold (``signoff sim signoff/oscillator.toml tester --corner fast_cold
--samples 0``, tree e415771, extracted core and bank) first stopped before the search: the tap
carries 4f0 (33 mV) nearly as large as its 2f0 (37 mV) there, and its crossings read 15.9 GHz.
2f0 is now counted on the tail gate, behind the pi's low-pass (10.57 GHz). Read from the same
records, the 16 vectors lie on a circle of 3.6 mV about (1.6, -1.5) mV, under the procedure's
5 mV floor, so the row has no value at fast_cold. Against typical, the tap's 2f0 (the
detector's LO) is 3 dB lower (37 against 52 mV) and the tail gate's 2f0 4 dB lower (4.2 against
6.7 mV), and the vector scales with their product. The attempts so far at the vector were the
doubled loop driver (the tail gate from 2.8 to 7.2 mV at typical, bounded by the broken loop's
-6 dB) and the detector rebuilt for the macro's levels (weak-inversion mixers and a gain of 12,
bounded by the offset spread under mismatch). The floor stays at 5 mV. Read with a 1 mV floor
for diagnosis only, the same records give code 3 at fast_cold, whose loop phase measured
directly is 41.0 degrees, 7.1 degrees under the procedure's estimate; at typical the search
gives code 6 at 46.8 degrees, 1.5 degrees under its estimate. The next step is more LO at the
mixers. By the network's values (an estimate, not simulated) the 45 fF coupling passes about
0.9 of the tap's 2f0 into the RC-CR and each arm of the split passes 1/sqrt(2) of that, so a
larger coupling capacitor gains little, and more LO needs gain ahead of the split.

The third attempt put that gain there (``runs/detector/lo_amplifier.patch``, on a copy of tree
9e47f98): a common-source NMOS of 8u/0.13u at about 1 mA into 625 ohm, its gate coupled from
the tap by 100 fF and set by a one-tenth replica, its supply switched on in test mode only,
driving the 45 fF into the RC-CR. On the detector bench (schematic detector, ``signoff sim
signoff/oscillator.toml detector`` on the copy) the swing rises from 9.54 to 13.92 mV at
typical, from 9.20 to 14.47 mV at fast_cold and from 15.19 to 21.70 mV at slow_cold, a gain
of 1.4 to 1.6 rather than the 2 that the sizes promise, and the detector draws 5.42 against
4.43 mA at typical. The larger levels settle more slowly after a pd_q step: 4.58 against
2.75 ns at typical and 5.55 ns at slow_cold, over the 5 ns row. In the macro at fast_cold
(tester bench on the copy, extracted core and bank) the vectors lie on a circle of 5.02 mV
about (-4.0, -0.3) mV, and 9 of the 16 codes stay under the 5 mV floor (the smallest 4.58 mV
at code 11), so the search is still refused. The attempt is not adopted: it misses the floor
by little but breaks the settling row at slow_cold. With three attempts recorded,
``loop_phase_deg`` stays open at fast_cold with its best figure, a circle of 5.02 mV.

At fast_cold (``make isf CORNER=fast_cold CODE=3 NODES=tank_p``, schematic, tree 43694b8,
``runs/isf_fast_cold_code3.csv``) code 3 reads 34.1 degrees on the schematic. Closing the loop
moves the tank's sensitivity by -0.32 dB (0.02187 against 0.02268 deg/fC) and raises the
pushing by 11.6 dB (-4.36 against -1.15 MHz/mA); the white estimate moves by -0.33 dB. The run
took 6600 CPU-seconds, its longest run 750, beside other runs.

Tester search at slow_hot
-------------------------
The tester bench at slow_hot (``signoff sim signoff/oscillator.toml tester --corner slow_hot
--samples 0``, tree 43694b8, extracted core and bank) read vectors on a circle of 28.3 mV about
(-47.1, -30.2) mV, well above the floor, but with the per-code table taken at typical the
estimates miss the loop phase measured directly by -8.1 to +9.8 degrees over the codes, and
the local line fit's residual (5.69 degrees) is refused against its 4 degree limit. So the
table made at typical does not carry to slow_hot: the detector's own phase changes with the
corner by more than the trim budget allows. This is open with ``loop_phase_deg``; a table
per process corner is not possible at a tester, which knows only the part in front of it, so
the fix belongs in the detector's phase accuracy over the corners.

Crossings
---------
``make crossings`` (tree 43694b8, core and bank extracted, ``runs/crossings.csv``) ran each
block's shortest bench at four crossings of the ranges, and every run gave its figures. Two
rows miss that the corners meet, and both are listed as open:

- The trim span is 117.1 degrees at ss with bcs passives at 1.08 V, against 120 degrees (delay
  bench); the other crossings give 121.2 to 127.7 degrees.
- The worst bias branch error is -45.2% at ss with bcs passives at 1.08 V and +16.3% at ff with
  wcs passives at 1.32 V, against 10% (bias bench, loop open); slow_cold_high and fast_hot_low
  give 6.5% and -4.9%. Both misses come with the passives at their far ends; which branch and
  which passive cause them has not been separated yet. Not mended yet.

``core_phase_deg`` misses at every crossing (78.6 to 82.5 degrees), as at the corners. The
detector's phase error (0.30 to 3.10 degrees) and settling (2.6 to 4.4 ns), the bias start-up
(17.5 to 19.5 ns), the iref headroom (692 to 1012 mV) and the broken loop's worst crossing
(-12.7 to -20.9 dB) meet their rows at every crossing.

On the repaired core (the circuit of tree 6daa7ea, ``make crossings`` and the tester at ss with
bcs passives run again alone with ``make crossings ONLY=tester:slow_bcs``, ``runs/crossings.*``),
the whole macro runs at both crossings where the bias once missed. The osc bench at ss with bcs
passives and at ff with wcs passives starts in 15.8 and 14.1 ns, its tail line sits within 0.48%
of its replica at the settled window, the trough margin is 238 and 146 mV, the stress from
enable on 1.22 and 1.47 V and the output -7.6 and -3.7 dBm. The tester bench chose code 3 at a
loop phase of 34.8 deg (trim error -6.2 deg) and code 5 at 46.4 deg (+1.3 deg). Its search at
ss with bcs passives takes about 45 minutes with the machine shared, past the bench's 60-minute
time-out once its kicks are added, so the crossings' tester time-out is 120 minutes. The trim
span is still 117.6 deg at ss with bcs passives, and the worst bias branch -17.7% there and
+23.5% at ff with wcs passives; both stay listed. Read with ``tail_settled_ns`` from these
records, the tail line stays within 1% of its replica from 31.0 and 35.5 ns.

With the search in one sweep each way and the 70 ns osc record (section Search in one sweep each
way), the osc and tester benches at these two crossings were run again (``make crossings
ONLY="tester:slow_bcs tester:fast_wcs osc:slow_bcs osc:fast_wcs"`` on commit 6e703b3,
``runs/crossings.*``). The tester chose the same codes, 3 at 34.8 deg (trim error -6.3 deg) and
5 at 46.4 deg (+1.2 deg), and the osc bench now prints ``tail_settled_ns`` itself: 31.0 and
35.5 ns. Its other figures moved by at most 0.4 dB of rejection. The search at ff with wcs
passives took about 30 CPU-minutes (read from its process), against about 9 at the corners; the
one at ss with bcs passives was not timed to its end.

Simulation time of the extracted macro
--------------------------------------
The last whole sign-off run did not finish inside CI's two hours. Its tester bench ran four
150 ns search sessions and two 130 ns kick runs at each corner, on Magic's extraction, which
writes every finger of a transistor as a transistor of its own: 66 instances in the core and
106 in each of the four banks, against 4 and 16 in the schematic.

Measured on 60 ns of the tester's search deck at typical (tester conditions, code 0, one
ngspice thread, time(1) on this machine):

- Magic's netlist as it is: 330 CPU-seconds.
- The same fingers written as one instance of one finger with ``m`` set to their count and the
  fingers' mean junction areas and perimeters (``layout/merge_fingers.py``, ``make drawn``):
  90 CPU-seconds. Over 50 to 60 ns it reads 2f0 10.07461 against 10.07467 GHz, loop phase
  358.949 against 358.937 degrees, the tap's 2f0 51.976 against 51.974 mV and pd_out 525.470
  against 525.454 mV. The core bench at typical gives 80.5691 degrees of core phase on both.
  The kit's model multiplies currents and charges by ``m`` and draws its threshold mismatch
  with a sigma over the square root of ``m`` times the area, so the merged instance also keeps
  the mismatch of the fingers; only the 4 nm width draw is shared among them.
- The fingers written instead as one device of the total width with ``ng`` fingers: 100
  CPU-seconds, but 2f0 10.152 GHz (+0.77%) and a loop phase 6.5 degrees later, and the core
  bench's core phase 77.06 against 80.57 degrees. Two 2 um fingers in one ``ng=2`` device show
  about 15% less drain susceptance at 10 GHz than the same two fingers apart, so this form
  models the drawn device differently from Magic's, and it is not used.
- Magic's netlist with ``reltol=1e-3`` in place of 1e-4 halves the time, but on the ``ng`` form
  it moved 2f0 by -0.3% and the loop phase by 5 degrees against the same netlist at 1e-4, so
  the project's tolerance stays.

The whole-macro configuration and the sweeps therefore simulate the merged netlist, named as
each drawn cell's own extraction, which signoff holds to the schematic and to Magic's
capacitance. signoff/core.toml keeps Magic's netlist as it is.

The search now runs as one session of the 16 codes after one power-up (342 ns), as a tester
runs it, instead of four sessions of four codes side by side (600 ns). The tester bench's
planted tank fault ran the 180 ns whole-macro bench at every corner; it now sits in
signoff/core.toml, caught by the drawn core's own 2f0 (8.59 GHz at typical with the fault,
``signoff sim signoff/core.toml tank`` on a patched copy; 9.03 GHz at fast_cold, so that
corner alone would not catch it). The whole-macro configuration plants a reversed code bus
on the delay's banks instead, caught by the delay bench's smallest step (-112.5 degrees at
typical on a patched copy).

Tester search in one session at the corners
-------------------------------------------
With the search in one session and the merged netlist (``signoff sim signoff/oscillator.toml
tester --corner C --samples 0`` at each corner, tree of this release before its commit,
extracted core and bank):

- typical: the vectors lie on a circle of 10.59 mV about (-57.1, -4.0) mV, as in the four
  sessions of ``make calibrate`` (10.5 mV about (-57.3, -3.9) mV), so the table made there
  stands. The search picks code 6 with a fitted 47.0 degrees; in normal mode the loop phase
  measured directly is 47.2 degrees, a trim error of 0.17 degrees, and a kick settles in
  1.48 ns.
- slow_hot and slow_cold search at the same tester conditions (1.2 V, 27 C, ss devices, wcs
  passives), so they run the same search: a circle of 29.2 mV, estimates that miss the loop
  phase measured directly by -7.4 to +9.0 degrees over the codes (-2.9 to +1.6 degrees over
  codes 5 to 8, near 45 degrees), and a local fit whose residual of 5.48 degrees the procedure
  refuses against its 4 degree limit. This is the slow_hot finding above, now at slow_cold too.
- fast_cold: a circle of 3.46 mV, under the 5 mV floor, as before.

These three corners stay open with ``loop_phase_deg``, ``kick_settle_ns`` and
``trim_error_deg``. A narrower fit window would let the slow corners pass by fitting fewer
codes; that is an easing of the procedure's own check and is not made.

Why the detector's table does not carry over the corners
--------------------------------------------------------
Read from the records of the same three tester runs (each code's I and Q steps and the
tap's and tail gate's 2f0 over the same windows, search records of the single-session runs):

========== ================ ============== =========================
Corner     tail gate 2f0    tap 2f0        offset steps, loop open
========== ================ ============== =========================
typical    6.33 to 4.06 mV  51.5 to 62.3   I 547.2, Q 489.5 mV
slow_hot   9.60 to 4.18 mV  77.1 to 91.6   I 490.3, Q 473.4 mV
fast_cold  4.10 to 2.83 mV  34.2 to 39.7   I 533.5, Q 534.9 mV
========== ================ ============== =========================

The detector's vector scales with the product of the two 2f0 amplitudes, and over the 16
codes that product changes by 4.2 dB at typical and at fast_cold and by 6.5 dB at slow_hot
(over codes 0, 3, 6, 9, 12 and 15; the tail gate's 2f0 falls from code 3 on, the tap's rises
to code 9 or 12). So the vectors lie on a spiral,
not on a circle about a fixed centre, and the circle fitted through them has its centre off
the true one by an amount that depends on the corner's amplitude profile. Read about that
centre, the angle of the low codes is compressed: at typical the offsets of the table fall
from 63.0 degrees at code 0 to 18.9 at code 15, at slow_hot from 57.2 to 18.6 and back to
29.5, and at fast_cold from 52.9 to 14.7. An ellipse fitted in place of the circle leaves the
same 45 degree spread at typical, so the error is not an I/Q imbalance. The offset steps
cannot give the centre either: closing the loop moves I by 57 mV and Q by 4 mV at typical,
which points at the LO reaching the I mixer's gate through its gate-drain capacitance, in a
share that depends on the tail gate's source impedance, which the loop driver changes when it
turns on. The next attempts therefore belong in the detector (a mixer gate that sees the
same impedance in both loop states, or an LO that does not reach it) and in the procedure (a
centre that does not assume a constant radius). Neither has been built or simulated yet.

A centre that does not assume a constant radius, tried offline
--------------------------------------------------------------
On SR4's search records at typical, slow_hot and fast_cold, the vectors were fitted with a
moving radius and angle (centre, a radius quadratic in the code and an angle cubic in the
code, nine parameters, least squares from the circle's own start). It follows the records
(0.22 mV rms at typical, 0.85 mV at slow_hot, 0.04 mV at fast_cold) but is not determined by
them: over an arc of about 150 degrees the centre and the radius trade against each other, and
at slow_hot the fit put the centre at (-164, -21) mV with a radius of 128 mV. The angles it
gives miss the loop phase measured directly by -72 to +106 degrees there with the typical
table. It was not adopted; the procedure is unchanged. A centre needs a measurement, not a
looser fit: the tester procedure has no step yet that reads the detector's zero with the loop
closed.

The search record read as a waveform
------------------------------------
pd_out of SR4's search at typical, slow_hot and fast_cold was plotted with the averaging
windows over it (a plot made for this reading, not committed). The code steps settle well
inside their windows: over the windows of codes 0 to 2, pd_out moves by at most 0.5 mV at
typical and 0.14 mV at fast_cold. Two things do not settle:

- The loop-open offset steps. Over its window, pd_out still moves by -35.9 mV in the I step
  at typical and by -88.6 mV in the Q step at slow_hot, the detector's own transient as the loop
  opens. The phases do not use these levels: the circle's fitted centre replaces them, and a
  shift common to every code cancels in the angle.
- The recovery after the loop closes at slow_hot. pd_out climbs from about 440 to 470 mV
  between 76 and 100 ns, past the 10 ns loop settle, and moves by 2.6 mV inside code 0's I
  window, about 5 degrees on the 29 mV circle. That matches code 0's -4.6 degree error, but not
  code 1's -7.4 degrees (0.45 mV of movement), so it is a part of the slow corners' miss and
  not all of it. A longer loop settle is a change of the procedure, with a new table at
  typical, and has not been made or simulated.

The 60 ns of the search deck simulated on Magic's netlist and on the merged one (typical,
code 0) overlay to within the line width on the tail gate between 55.0 and 55.3 ns.

Core phase, three attempts
--------------------------
The tail gate to tap phase (``core_phase_deg``) reads 75.5 degrees at typical on the schematic
core bench and 77.1 to 81.7 degrees extracted. A copy of the core bench with 0 V probes in the
drains splits the schematic's 75.5 degrees at typical into three stages:

============================================== ========= =========
Stage                                          Lag (deg) Magnitude
============================================== ========= =========
tail gate to tail drain current                13.9      27.5 mS
tail current to the pair's common-mode current 128.1     0.56
pair current to tap                            -66.5     104 ohm
============================================== ========= =========

At 2f0 the 290 fF common-node MIM (about 45 ohm) divides the tail current with the path up
through the pair (1/(2 gm), about 32 ohm, and the tap's inductive impedance), and that divider
alone gives more than 90 degrees. The tail adds only 14 degrees, so a shorter or narrower tail
cannot bring the row in. The pair's own 2f0 current, which makes the tap's output, needs a low
common-node impedance at 2f0, while the tail's current needs a high one to reach the tap
without lag. Every attempt below moves the two together.

Three attempts were run on the schematic (``signoff sim signoff/oscillator.toml core`` and
``osc`` with ``--schematic``, tree 549d1a0 with each patch, seed 1, no mismatch):

1. An 80 ohm rppd in series with the 290 fF MIM.
2. The MIM cut from 290 fF to about 30 fF.
3. The 290 fF kept, with a 0.9 nH coil and a 1 pF blocking MIM from the common node to vss,
   resonating just above 2f0.

================================================ ============ ============ ============ ============
Figure                                           Baseline     Attempt 1    Attempt 2    Attempt 3
================================================ ============ ============ ============ ============
core phase, four corners (deg)                   72.1 to 76.7 25.3 to 34.4 24.8 to 32.1 -9.4 to -3.8
output power, typical (dBm)                      -6.58        -9.25        -10.35       -12.68
tap 2f0, typical (mV)                            56.3         41.7         38.5         28.2
tail gate 2f0, closed and open (mV)              6.55, 1.68   2.88, 2.00   3.04, 3.49   0.52, 3.02
injection ratio, typical                         0.048        0.028        0.018        0.014
broken-loop crossing, typical and fast_cold (dB) -15.1, -11.0 -15.2, -11.6 -10.5, -7.1  -11.9, -8.9
================================================ ============ ============ ============ ============

Each brings the core phase inside 45 degrees at every corner, and each loses the injection
that the row is there to place. With attempts 2 and 3 the open-loop feedthrough on the tail gate
is as large as the loop's own 2f0 already at typical, so the loop phase cannot be read (340.8
and 268.0 degrees). Attempt 1 holds at typical, but at slow_hot its tail gate carries 3.14 mV
closed against 3.19 mV open, the state that "Tail-gate 2f0 swamped by feedthrough" describes,
and its output is 2.4 dB lower there. None is adopted, and ``core_phase_deg`` stands open with
the drawn core's 77.1 to 81.7 degrees. A core phase inside the window needs a larger injection
from elsewhere first, because every common-node network measured here trades the one for the
other. The 80 ohm resistor's own noise near 2f0 (about 14 pA/rtHz, comparable with the tail's
white noise) was estimated and not simulated.

Detector zero read in a state of its own
----------------------------------------
SR4's search records were fitted once more, each code's I and Q levels against the product of
the tail gate's and the tap's 2f0 phasors over the same windows (one complex number a code,
the quantity that the mixers form). The detector is linear in that product: the fit leaves
0.13 mV rms at typical, 0.59 mV at slow_hot and 0.01 mV at fast_cold. Its zero, the level at a
product of zero, is the same on I and Q to within 1 mV at every corner (486.5 and 487.3 mV at
typical). The loop-open offsets missed it for two reasons:

- The I offset step read the detector still starting. The follower sources' gate (pm, about
  1 pF) was pulled down by 12 uA and took until about 65 ns to settle, past the start of the
  search at 60 ns, so pd_out went through a 70 mV hump there. The earlier reading of this as
  the detector's transient as the loop opens was wrong.
- With the loop open the tail gate still carries the pair's 2f0 through the tail's gate-drain
  capacitance (1.7 mV at typical, 2.9 at slow_hot, 1.1 at fast_cold), a quarter to a half of
  the product that the loop gives. The loop phase is that of the sum, so an offset read with
  the loop open is not the zero.

Read about the true zero, the spiral no longer matters, but the typical table still missed the
loop phase at slow_hot by -9.7 to +1.9 degrees, because the mixers themselves change with the
corner. The Q mixer's gain over the I mixer's is 1.16 at typical, 1.25 at slow_hot and 1.02 at
fast_cold, the RC-CR split being balanced only at its own 1/RC, and the axes turn by -3.5 and
+2.6 degrees. A per-code table indexes that error by code while it belongs to the angle.

Three changes were made together:

- The detector gains a zero state, entered in test mode while ``inj_en`` is low, which is
  where the search reads its offsets. A series NMOS and a shunt NMOS (both 10u/0.13u) take the
  LO off node a, ahead of the RC-CR split, so mixers, followers and amplifier stay as they
  are. A shunt alone of 20u left 17% of the LO at the mixers. The switch costs LO, so the
  45 fF coupling became 60 fF. The detector bench reads the zero state's levels with 6 mV of RF
  on the rf input against the levels without RF (``det_zero_leak_mv``, a new row at the 1 mV
  to which the procedure reads an offset). It reads 0.35 to 0.65 mV over the corners, and the
  bench's phase mapping, read from the true zero as before, 0.27 to 3.65 degrees.
- The pm diode runs at 50 uA instead of 12 uA (8u/2u and 8u/1u), so the detector is settled
  well before the search. The follower and gate-bias currents stay as they were. The detector
  draws 451 uA in normal mode at typical against 318 uA before (detector bench).
- The procedure reads the phases about the offset steps, with the Q mixer's gain and skew
  taken out before the atan2 (``DetectorCal``). ``tester/calibrate.py`` fits the two mixers'
  axes at typical against the product measured directly, and writes the gain (1.183), the
  skew (3.42 degrees) and the offset (44.25 degrees) to ``tester/calibration.py`` (``make
  calibrate`` on the final tree, with the start-up changes below). Read back through it, the
  typical record misses the loop phase by at most 0.84 degrees. The loop
  settle after the offset steps went from 10 to 20 ns, since the loop driver's bias takes
  about 15 ns to bring the tail gate's 2f0 back. The circle fit and the per-code table are
  gone.

The tester bench (``signoff sim signoff/oscillator.toml tester --corner C --samples 0``, tree
82789e7 with its calibration of 1.184, 3.37 and 44.18 degrees, before the start-up changes
below, drawn core and bank extracted) then reads:

========== ==== ============= ========== ============ ============ ==========
Corner     Code Fitted (deg)  Residual   Loop phase   Trim error   Kick settle
========== ==== ============= ========== ============ ============ ==========
typical    5    40.5          2.34 deg   39.96 deg    -0.56 deg    0.67 ns
slow_hot   8    45.5          2.64 deg   38.59 deg    -6.94 deg    0.65 ns
slow_cold  8    45.5          2.64 deg   49.25 deg    3.72 deg     0.41 ns
========== ==== ============= ========== ============ ============ ==========

The offset steps now agree with the zero of the linear fit to within 0.16 mV at typical and
0.28 mV at slow_hot and fast_cold. At fast_cold the vectors about the zero are 2.63 to 3.61 mV,
under the procedure's 5 mV floor, so the search is refused there as before. The switch took
about a quarter of the LO (the detector bench's smallest vector went from 9.54 to 7.03 mV at
typical and from 9.20 to 6.42 mV at fast_cold), which the larger coupling capacitor won back
only in part. This counts as a fourth
attempt at fast_cold.

A fifth was run on the detector bench alone: the second stage's loads raised from 1.5k to
2.5k (``signoff sim signoff/oscillator.toml detector`` on a copy of this tree). The smallest
vector grew by 1.47 times (7.03 to 10.35 mV at typical, 6.42 to 9.53 at fast_cold, 11.08 to
16.27 at slow_cold) and the settling after a pd_q step reached 4.35 ns at slow_cold, but the
zero state's leak rose to 0.95 mV there against its 1 mV row, and pd_out's zero fell to
0.32 V. Scaled by the same factor, not simulated in the macro, the fast_cold vectors would be
3.9 to 5.3 mV, still under the floor at most codes. It was not adopted, and
``loop_phase_deg`` stays open at fast_cold.

Start-up noise held at one value
--------------------------------
The start-up noise of ``benches/startup.sp`` was a trrandom current of 50 ps Gaussian steps.
Under the 4 ps transient step of the osc and tester decks, ngspice 45 changes such a source
once, at 50 ps, and then holds that value for the whole run (a 1 ps or 5 ps step, or 48 or
52 ps holds, change as they should). Every whole-macro run so far therefore started from a
0.73 uA step rather than from noise, and the tank grew from the simulator's residue, about 1 nV,
instead of its thermal 50 uV or so. That overstated start-up by about 10 growth time constants.
It was found when the slow_hot start-up was split into its bias and growth parts.

With 48 ps holds the source works, but its breakpoints, one every 48 ps for the whole run,
rippled the 2f0 envelope at about 1/(48 ps) minus 2 x 2f0 (300 to 330 MHz) by 1.4% at
fast_cold, over the 1% that the start-up measurement allows in its last 20 ns. The same
ripple appeared with the source's spread set to zero and with its current gated off after
50 ns, so it comes from the breakpoints and not from the noise. The source is now a PWL of
seeded Gaussian points 48 ps apart, joined by straight lines (sigma 0.911 uA for the same
7.3 pA/rtHz at f0), written by ``benches/make_startup.py``. It ends at zero at 50 ns, the
specification's start-up limit, and sets no breakpoints after that. The envelope at fast_cold
then moves by 0.36% over the last 20 ns. ``tests/test_benches.py`` runs the source in ngspice
under each deck's own step and checks that it follows its points and holds zero after 50 ns.

Start-up inside the 25 ns budget
--------------------------------
At slow_hot the macro took 34.3 ns from enable to 90% of its final 2f0 (SR4). The waveforms of
that run split it into about 14 ns of bias and 20 ns of growth:

- While en was low the iref pin was pulled down to 0.13 V, and the pin's 50 uA then charged the
  reference's 2 um gates, so the mirror came within 5% of its current 18 ns after enable.
- From about 14 ns the tank grew with a time constant of 0.8 ns from about 1 nV, the held
  noise above.

Three attempts were made, all with the osc bench at slow_hot (drawn core and bank extracted,
other blocks schematic):

1. A start kick: a pulse of about 116 ps, 15.5 ns after enable (an rhigh and MIM delay, six
   inverters and a NOR of its own), couples 10 fF into tank_p, with 10 fF from tank_n to vss.
   22.8 ns, with the noise still held, but 4.4 dB less fundamental rejection.
2. The pull-down on iref removed, and a lighter kick (5 fF each side, tank_n's capacitor through
   two NMOS that are always on, as the pulse's own pull-down) at about 10 ns. 15.6 ns with the
   noise held, 15.5 ns with the noise repaired.
3. The pull-down on iref removed alone, with the noise repaired. 17.6 ns.

The noise repair alone gives 24.4 ns at slow_hot, inside the budget by 0.6 ns. Attempt 3 is
adopted: the pin stays at its diode level while en is low, the cascode gate holding the mirror
off, so the mirror starts with en. The off current does not change, since the pin's 50 uA went
to ground through the pull-down before (50.3 uA on the bias bench). The kick of attempt 2 gains
a further 2 ns for a circuit on the tank nodes, and is not adopted. With the noise repaired and
the pull-down removed (``signoff sim signoff/oscillator.toml osc --corner C --samples 0``, tree of
this release before its commit):

============ ========== =========== ============= ============
Corner       Start-up   Bias to 99%  Output power  Supply power
============ ========== =========== ============= ============
typical      11.9 ns                 -6.32 dBm     17.75 mW
slow_hot     16.5 ns    13.8 ns      -9.17 dBm     14.11 mW
slow_cold    17.5 ns    16.4 ns      -4.07 dBm     14.14 mW
fast_cold    8.1 ns                  -11.70 dBm    21.24 mW
============ ========== =========== ============= ============

At fast_cold the output reads 2.4 dB lower than before. The tail line is now released from a
settled replica, and the 2f0 at fast_cold follows the tail current steeply (6.44 against
6.23 mA at 100 ns, the tap's 2f0 21.6 against 30.6 mV). The filter's 0.9 us time constant keeps
either run from its final state within the 100 ns record. In a run outside signoff with the
filter held on its replica, both versions gave 95.5 mV of 2f0 (about -10.4 dBm) at fast_cold.
The tail current noise at 1 MHz is unchanged (435 pA/rtHz, tail_noise bench, typical).

The same change moved the tester bench at fast_cold. At tester conditions (ff devices, 1.2 V,
27 C) the tap now carries 12 mV of 2f0 and the tail gate 1.4 mV, against about 37 and 4 mV
before, so 2f0 can no longer be counted on the tail gate and the envelope check before the
search refuses the record (SR6). Before the change the search there went on to the
procedure's 5 mV floor and stopped at it, so ``loop_phase_deg`` has no value at fast_cold
either way. The steep fall of the tap's 2f0 with the tail current at the fast corner, and the
bias line that no 100 ns record sees settled, are open and come before any further attempt at
the fast_cold search. The worst bias branch at fast_cold reads +17.2% in SR6 against +12.8% in
SR4 for the same reason.

Two layout runs side by side
----------------------------
The first clean-clone check of this release failed on the planted bank fault of
``signoff/core.toml``: its copy's layout was not rebuilt, so LVS still passed. The kit's PCell
library writes preprocessed modules to the temporary folder under fixed names and removes
them, and the two planted faults are built side by side, so one KLayout run removed the
other's file. KLayout printed the error and exited 0. ``make layout`` now gives each run a
temporary folder of its own (``TMPDIR``), removes the two GDS files first and fails unless both
are written again.

Coils at Q of 12 with the metal included
----------------------------------------
``ip/coil.sp`` added the metal's series resistance on top of a parallel loss that alone set
Q = 12, so the tank coil had Q = 9.8 at 5.1 GHz and the other coils 11.3 to 11.6. The parallel
loss is now Rp = (rs^2 + X^2) / (X/q - rs) with X = 2 pi f l, so the whole coil has Q = 12 at its
working frequency (the tank coil's Rp goes from 192 to 248 ohm). ``tests/test_coil.py`` runs
each coil of the IP alone in an AC analysis at its own frequency and holds Q within 0.5% of 12,
and reads Q = 9.80 from the old form (``tests/cases/coil_series_loss.sp``).

The tank's parallel resistance rose by about a fifth, so the drawn release's 5.5 mA tail moved
further into voltage limiting. At typical its output then ran at 4f0: the tap carried 7.2 mV of
2f0 under 51.6 mV of 4f0, and the post script refused the record.

Tail current chosen on the repaired coils
-----------------------------------------
Three tail currents were compared on the repaired coils with the osc bench at typical,
slow_hot and fast_cold (``runs/tail_candidates.csv``, drawn core and bank extracted, the other
blocks schematic, the timer-released bias of that tree). The tail's PMOS branch alone was
changed, 10:1 to the tail.

========= ========== ============== =============== ============== ==================
Design    Corner     Tap 2f0 (mV)   Trough (mV)     Output (dBm)   Start-up (ns)
========= ========== ============== =============== ============== ==================
5.5 mA    typical    7.2            101             (at 4f0)
5.5 mA    slow_hot   50.1           130             -12.06         14.7
5.5 mA    fast_cold  54.6           90              -4.14          8.0
4.0 mA    typical    67.1           122             -5.11          12.8
4.0 mA    slow_hot   77.5           180             -8.60          18.0
4.0 mA    fast_cold  34.4           97              -7.58          9.2
3.0 mA    typical    84.0           177             -3.55          15.9
3.0 mA    slow_hot   69.5           269             -9.62          23.6
3.0 mA    fast_cold  76.7           125             -1.47          11.7
========= ========== ============== =============== ============== ==================

The trough margin is the least drain-to-common voltage of the conducting pair device. Every
record whose margin was 101 mV or less had lost most of its 2f0 (7.2, 54.6 under 55.2 mV of
4f0, and 34.4 mV), so the push-push 2f0 falls where the pair is driven into deep triode at the
trough, as the review found at fast_cold. The 3 mA tail keeps at least 125 mV at every corner
and the most 2f0 at typical and fast_cold, at the cost of start-up at slow_hot (23.6 ns against
the 25 ns budget) and of output at slow_hot. It is adopted, with own rows on the tap's 2f0 (at
least 50 mV) and the trough margin (at least 110 mV) at every corner.

The tail current still rises with process and supply: 2.96 mA at slow_hot, 3.37 at typical and
3.76 at fast_cold for a 3 mA design. With the tail at 3 mA the fast_cold search of the tester
bench picks a value again (code 3, loop phase 47.8 deg, trim error +3.8 deg, on the same tree).

Tap 2f0 at fast_cold with the filter held, measured again
---------------------------------------------------------
An earlier note gave 95.5 mV of 2f0 at the tap at fast_cold with the tail filter held on its
replica, against the review's 23.5 mV. The drawn release was run again at fast_cold with the
filter's 300 kohm replaced by a 260 ohm rppd, so that the tail line sits on its replica within
nanoseconds (5.5 mA design, coils of that release). A DFT over the last 20 ns gives 25.2 mV at
2f0 and 44.4 mV at 4f0 at the tap, 3.4 mV at f0, and -10.4 dBm out. Half the tap's peak-to-peak
swing is 67 mV. The 95.5 mV was not reproduced by any of these measures, and the review's
figure stands: the collapse belongs to the operating point, not to the unsettled filter.

Bias released on its own error, and iref blocked when off
---------------------------------------------------------
The tail filter (300 kohm rhigh and 3 pF) was bypassed for a window set by an RC timer of about
20 ns. With best-case passives the timer is short, and at ss, bcs passives and 1.08 V it closed
with the filter 41% short, after which the tail crept for about 1 us. With the 3 mA tail and the
timer still in place, the osc bench at typical read the tail line 2.1% above its replica at the
start of the settled window (and 0.45% and 1.02% on two mismatch samples), which the new check
refuses.

The bypass is now released by the filter's own error. Two 1u/0.26u copies at the tail's density,
one on the replica and one on the filter node, compare the lines in tail-current terms. The
filter's copy pulls against 0.9 of the replica's copy plus about 2 uA from a small PMOS unit, so
the output stays high while both lines are still near ground. Once it trips, the comparator cuts
its own pull-up, so it latches and draws nothing until en falls. From the trip, a 1/10 unit of
the PMOS line charges a MIM to start the wide transmission gate's release about 12 ns later and a
narrow one (a quarter of its width and channel charge) about 6 ns after that, so the narrow gate
takes up the wide gate's charge. The delays follow the mirror's current, not the resistor
corners, because the wide gate must wait out the mirror's last settling, which is slowest at ss
with fast passives.

Attempts that did not hold the filter within 1% of its replica (bias block alone, filter minus
replica averaged over 35 to 40 ns, typical and ss with bcs passives):

- Delays from rhigh and a MIM releasing at 22 to 25 ns: 2.2 and 3.6 mV. With a slow-edged narrow
  gate 0.38 and 1.8 mV, but the one slow edge made the charge injection uneven. Longer delays
  gave 0.06 and 0.97 mV with the release at 32 ns at typical, later still with wcs passives.
- A PMOS-only soft release on a ramp: 8.3 and 7.2 mV, because the ramp coupled into the filter
  through the gate while the PMOS was already weak.
- Mirror-current delays releasing at 23 to 26 ns: 1.1 and 1.6 mV, because the mirror is still
  settling then.

With en low the reference diode used to sink the bench's 50 uA from vdd. An NMOS switch (8u/0.13u
on en, 0.65 V of drive at 1.08 V) now blocks the iref pin. The 32u/2u diode is split: one eighth
stays diode-connected on the gate line, and the rest joins through a switch while en is high. A
keeper (a 210 kohm rhigh and a PMOS, about 4 uA) holds the gate line near its level with en low,
and a 10u x 10u MIM sits on it. A MIM alone is not enough, because after a long off time the line
would start from ground and 50 uA takes about 20 ns to charge the 2 pF of mirror gates. While
blocked the pin rises to vdd, and at enable its charge lifts the gate line about 60 mV and the
tail line about 20 mV for some 10 ns.

Bias bench on this tree, schematic bias, 3 mA tail: off current 3.6 uA at typical, 2.1 uA at
slow_cold and 4.9 uA at fast_cold (50.1 to 50.2 uA before); tail line against replica at
35 to 40 ns -0.28, +0.01 and -0.47%; bias start-up 10.0, 19.3 and 6.5 ns.

Settling read from one copy
---------------------------
The first settle check compared two bench-side copies of the tail, one gated by the replica and
one by the filter node. On a mismatch sample the two 160u/0.26u copies differ by about 0.5% sigma
in current, which the check would read as settling. The check now uses one copy gated by the
replica, and multiplies its gm by the filter node's offset from the replica over its current.

Mismatch samples run the closed loop only
-----------------------------------------
Every mismatch sample of the osc bench used to run the 80 ns open loop too, which only the
nominal run's rows use. The deck now asks ``benches/sample_flag.sh`` whether its run uses the
kit's mismatch model sections, through backquotes in its control section, and skips the open
loop on a sample. ngspice's ``shell`` command cannot redirect, and ``source`` of a written flag
file replaced the loaded circuit (the open loop then failed with "parameter 'inj' not found"),
so backquotes are used. The post script reads the same model sections, so a nominal run that
lacks its open-loop record still fails. (Since the cuts of section Room on two cores the osc
bench runs no open loop at all, and the flag script is gone.)

The samples' closed loop was then cut from 100 ns, since their rows (rejection, supply power
and stress, all at typical) need only the start-up and a settled window. A first cut to 50 ns
(two samples at typical, osc bench, drawn core and bank extracted, other blocks schematic:
rejection 61.7 and 60.8 dB against 61.97 and 60.60 dB from SR8's 100 ns runs, 14.51 and
15.27 mW, 2.1 to 2.4 minutes each against 4.4 to 4.7) failed in SR9 on sample 5: its start-up
was refused because the amplitude moved 1.38% over the window from 30 ns. At 60 ns the same
sample failed again (1.41% from 40 ns). On that sample the comparator's mismatch delays the fast
path's two releases to 44 and 52 ns (33 to 35 ns on the other seven, read with
``tail_settled_ns`` from SR8's 100 ns records), so they fell inside the window. The samples now
run the same 80 ns as the nominal runs, with no branch in the deck, and the post script reads
the tail line up to the record's end and refuses a window that the line leaves after its start,
which would have caught sample 5 as a refused record rather than as a start-up that does not
settle. The post script holds the stop time and refuses a record that ends short of it; a test
reads the stop time from the deck.

Cascode output driver
---------------------
The output driver's drain swings about vdd through its choke, so its settled V_DS peak is about
vdd + sqrt(2 R P_out). With the 3 mA tail the tap's 2f0 rose, and the driver reached 1.69 V at
typical and 1.95 V settled (2.03 V from enable on) at fast_cold, against the 1.65 V rating. A
cascode NMOS (80u/0.13u) now sits on the 40u/0.13u driver with its gate on vdd, so the swing
above vdd falls across the cascode. At 40u the cascode's source fell to 0.21 to 0.31 V at
slow_hot, which pushed the driver into triode. Under the cascode the driver sees only about
0.4 V on its drain and drew about 0.9 mA less, so its replica branch was widened from 45u to
55u (275 uA, 20:1). The cascode took away the driver's Miller load, against which the input
stage is tuned, and the input stage's drain fell from 165 to 108 mV with 10 degrees of phase
moved, which upset the loop (one attempt at fast_cold without it: loop phase 40.8 against
66.6 deg). About 6 fF from the output drain to the driver's gate restores most of it.

The osc bench on the merged tree (full sign-off run before the tester fix, drawn core and bank
extracted, other blocks schematic) reads settled stress of 1.17 to 1.47 V and 1.17 to 1.53 V
from enable on over the corners, the worst device now being the input stage (its drain swings
above vdd through its own coil), 1.34 to 1.35 V over the eight mismatch samples, and supply
power 14.4 mW at typical and 14.0 to 15.0 mW over the samples. The output is -11.2 dBm at
slow_hot and -3.1 dBm at fast_cold. Every corner clears -12 dBm, but the spread of 8.2 dB
misses the 5 dB aim, because the input stage's drive to the driver's gate varies by about
4.3 dB over the corners and the cascode with its gate on vdd does not limit at these swings.
A wider driver (60u or 80u, replica scaled) moved the input stage's phase by 6 to 22 degrees,
and a 0.9 to 1.0 nH choke cost 1.5 to 3 dB of output (a buffer-only bench with an ideal 2f0
at the tap, which agreed with the macro within 0.3 dB at typical and slow_hot).

A second attempt at the spread held the cascode's gate below vdd with a clamp that does not
follow the supply: a 0.5u/15u rhigh resistor from vdd into two stacked 0.5u/0.13u diode NMOS,
decoupled by a 1 pF MIM, with the cascode widened to 120u. The osc bench at the four corners on
a copy of the tree read -11.62 to -4.93 dBm, a spread of 6.69 dB, at 14.22 mW at typical, so the
spread still misses 5 dB: slow_hot and slow_cold sit 4.4 dB apart at the same supply, which is
the input stage's own drive over temperature. It also took the tail gate's 2f0 at typical from
7.2 to 6.57 mV, which the detector at fast_cold cannot spare, so it was not adopted.

Detector vector at fast_cold after the cascode
----------------------------------------------
With the cascode output driver the tester bench at fast_cold refused the search: the I/Q vector
of codes 13 to 15 read 4.9 mV against the procedure's 5 mV floor, and the tail gate carried
6.36 mV of 2f0 at code 5 (7.16 mV at typical, 9.8 mV before the cascode). Two changes were run
on copies of the tree (osc bench at fast_cold and typical, drawn core and bank extracted, other
blocks schematic; tester bench at fast_cold):

- The Miller capacitor from the output drain to the driver's gate at 13.5 fF instead of 6 fF
  moved the loop phase at code 5 from 59.1 to 81.5 deg at fast_cold and from 40.3 to 61.4 deg
  at typical, and lowered the tail gate's 2f0 to 5.14 and 6.47 mV. The tester bench then
  refused codes 7 to 11 (4.78 mV at code 9). Not adopted.
- The loop driver widened from 20u to 25u (15:1 to its replica, about 1.5 mA) raised the tail
  gate's 2f0 to 8.49 mV at fast_cold and 9.46 mV at typical, and moved the loop phase at code 5
  to 69.7 and 51.0 deg. Supply power at typical rose from 14.44 to 14.94 mW. The tester bench at
  fast_cold, still on the calibration of the earlier tree, chose code 3 at a loop phase of
  49.9 deg (trim error +3.99 deg, fit residual 2.20 deg, kick settle 1.44 ns). Adopted, and the
  detector was calibrated again on it (make calibrate).

Pi bench on the buffer's own loop driver
----------------------------------------
The pi bench of the drawn banks carried a hand copy of the loop driver (25u on a 1.67u replica,
400 fF coupling, 3 kohm bias feed, 100 ohm termination), which had to follow the buffer by hand
when the driver went from 20u to 25u. The driver is now the subcircuit ``loop_driver`` in the
buffer's file and its replica diode ``loop_replica`` in the bias block's file; the buffer, the bias
block and the pi bench all instantiate them. The bench's driver now also carries the 10 fF wire
load of the line. At fast_cold the trim span reads 120.79 deg (120.75 before) and at typical
123.07 deg (``signoff sim signoff/core.toml pi``, drawn banks extracted); the bias bench at typical
reads the same figures as SR8.

Settled waveforms with the 25u loop driver
------------------------------------------
Read from SR8's closed-loop records (osc bench, code 5, drawn core and bank extracted, other blocks
schematic), over the settled window of 80 to 100 ns. Amplitudes are DFT magnitudes; the 4f0 at
slow_hot is not given, because its record has under 20 points a period at 19.3 GHz.

============ ======== ========= ============ ========= ============== ============== =============
Corner       2f0      Tank      Common       Trough    Tap 2f0 / 4f0  Common 2f0 /   Output f0 /
             GHz      range V   mean, range  margin    mV             4f0, mV        2f0 / 4f0, mV
============ ======== ========= ============ ========= ============== ============== =============
typical      10.075   0.71-1.54 0.555, 0.068 180 mV    84.6 / 14.5    32.5 / 2.1     0.19/189/8.9
slow_hot     9.632    0.66-1.37 0.408, 0.052 272 mV    69.8 / --      25.1 / --      0.07/92/--
slow_cold    9.635    0.64-1.37 0.395, 0.072 274 mV    86.5 / 7.8     34.9 / 1.2     0.10/150/4.2
fast_cold    10.577   0.79-1.73 0.691, 0.062 126 mV    76.6 / 26.0    29.2 / 4.0     0.40/232/13.2
============ ======== ========= ============ ========= ============== ============== =============

No corner is voltage-limited into the 2f0 collapse: the conducting device's drain stays 126 mV
or more above the common node, and the tap's 4f0 is a third of its 2f0 at fast_cold, where the
margin is least, and a sixth or less elsewhere. fast_cold carries the most tank swing (0.92 V
peak differential) and the most 4f0 at the output (13 mV against 232 mV of 2f0).

The tail line against its replica, read over 1 ns every 0.5 ns through the same records, shows
the fast path's two releases as short excursions after the start-up. The line is within 1% of
its replica from about 11 ns at typical, 17 at slow_hot, 23 at slow_cold and 9 at fast_cold, and
then each release kicks the replica side (its node rises by up to 6 mV at slow_cold, 3.7% in
tail-current terms) for 1 to 2 ns. The tail gate itself moves by about 1.5 mV. The new row
``tail_settled_ns``, the time from enable after which the line stays within 1%, reads 35.0 ns
at typical, 42.0 at slow_hot, 51.0 at slow_cold and 29.5 at fast_cold against the 25 ns start-up
budget, so it stands in ``signoff/pending``; the crossing records of ``make crossings`` read
31.0 ns at ss with bcs passives and 35.5 ns at ff with wcs passives. The amplitude is settled by then (the output within
0.08 dB of its final value from 30 ns on at every corner), and the settled windows from 80 ns are
clear of the releases. The wide gate waits out the mirror's last settling by design (section Bias
released on its own error), so the releases cannot simply move earlier.

Two attempts at smaller release excursions were run on a copy of the tree, with the bias bench
lengthened to 60 ns and read with the same function. That bench, with the loop open, reads the
same figures as the closed-loop records: 51.0 ns at slow_cold, 42.0 at slow_hot and 35.0 at
typical.

- Dummy switches on the replica side, half the width of each gate's devices and driven in
  opposition (24u NMOS and PMOS for the wide gate, 6u for the narrow one): 52.5, 43.5 and 36.0 ns.
  The excursions grew to -7.4% at slow_cold, so they come from the edges' feedthrough rather than
  the channel charge that dummies cancel. Not adopted.
- Slow release edges (the devices that turn each gate off made long: 0.5u/2u NMOS, 1u/1u PMOS;
  the turn-on edges kept fast), to steer the channel charge to the low-impedance replica: the largest
  excursion fell to -2.2%, but the filter then kept 1.0 to 1.1% of offset after the narrow gate's
  release at slow_cold and slow_hot, and typical read 40.5 ns. Not adopted.

- The wide gate released early (its delay MIM at 4.25u or 6u square, about 3 or 6 ns after the
  trip) and a narrower second gate (6u, 8u or 9u devices instead of 12u) left to follow the
  mirror's last settling and released later (its MIM at 8.5u square): with 6u, 28.0 ns at
  slow_cold and 21.0 at typical, but slow_hot never came within 1% (+1.5% to the end), because
  the narrow gate is too weak there to take up the wide gate's charge; with 8u and the 6 ns delay
  33.5 and 42.5 ns; with 9u 28.5 ns at slow_cold and +1.2% to the end at slow_hot. Not adopted.

These are the three recorded attempts of the row, so it carries ``out_of_reach`` with them.
At slow_cold the mirror itself reaches 1% of its final level only at about 23 ns, so any fast
path that must wait out the mirror before it lets go leaves about 2 ns before the budget; a
bias that meets the budget there needs another way to hold the filter than a released bypass.

Room on two cores
-----------------
SR8 took 154 CPU-minutes. Pinned to two cores on a clean clone (``taskset -c 0,1 .ci/run``,
SR9, on commit dd7918b with the samples at 50 ns, while other runs used the machine's other six
cores), the osc bench's twelve runs took about 30 minutes and each pair of tester runs about 24,
so the run could not finish within 75 minutes.
Three cuts take out simulated time that no row needs:

- The mismatch samples run 80 ns instead of 100, like the nominal runs (section Mismatch
  samples run the closed loop only).
- The osc bench no longer runs the open loop. Its only rows were the mean tail current closed
  against open loop and the open record's settle check; both now come from the tester bench's
  two kick runs, which already settle both loop states before their kick at the corner's own
  supply and temperature, at the chosen code instead of code 5. The osc bench's large-signal
  core phase and open-loop injection figures, which no row used, are gone; the tester bench
  still prints the injection ratio and its bound.
- The kick runs stop at 100 ns instead of 130: the kick at 70 ns settles within 2.3 ns at every
  corner and crossing, and the envelope's final value is read over the last 20 ns.
- The nominal closed loop runs 80 ns instead of 100, so its settled window is 60 to 80 ns. The
  tail line is last outside 1% of its replica at 51 ns (slow_cold), and SR8's records cut at
  80 ns give the same figures at the four corners as at 100 ns (within 0.01 dB of output,
  0.01 mW of supply power, 0.02 ns of start-up and 0.5 dB of rejection).

On a copy of the tree with these cuts, the tester bench at typical and slow_cold chose codes 4
and 6 at loop phases of 41.83 and 45.80 deg (SR8: 41.8 and 45.8), trim errors -1.28 and
+1.14 deg, kick settling 0.58 and 2.23 ns, and a mean tail current 0.15 and 0.27% higher closed
than open; the osc bench's figures at typical and slow_cold matched SR8's.

SR9 itself exited 1: one mismatch sample's 50 ns record was refused (section Mismatch samples
run the closed loop only). With every cut, ``taskset -c 0,1 .ci/run`` on a clean clone (SR10,
commit 14d9745) exited 0 in 84.8 minutes and 164 CPU-minutes, still over 75. The tester's
searches take 13.7 to 15.9 CPU-minutes each, 59 of the 164, so they were cut next (section
Search in one sweep each way).

Search in one sweep each way
----------------------------
SR12's search records show why the 8 ns hold could not simply be shortened. Every step
toggled ``pd_q``, so pd_out moved by 5 to 50 mV at each step and was still up to 3 mV off its
final level 3 to 4 ns later at slow process. The search now steps I over the codes upwards and Q
back down, then opens the loop and reads the offsets, Q first. Each step moves one pin, and a
step that moves the code by one moves pd_out by a few mV. Such a step holds 5 ns. The three
turns (to Q, to the loop open, back to I) hold 8 ns. Every level is averaged over the last 2 ns
of its step. The 20 ns that the loop needed to settle after the offsets are gone, because the
loop stays closed from enable until the offsets. The search is 240 ns instead of 353.

The hold was chosen on copies of the tree, each search run at tester conditions at typical, slow
and fast process (drawn core and bank extracted). Each record is read through a calibration
fitted to that record, so that only the schedule's own error remains. The table gives the worst
miss between the procedure's phase and the phase measured directly over the 16 codes:

================================================ ======== ======== ========
Schedule                                         Typical  Slow     Fast
================================================ ======== ======== ========
8 ns hold, ``pd_q`` toggled every step (SR12)    0.42 deg 0.74 deg 0.60 deg
5 ns hold, one sweep each way                    0.76 deg 2.52 deg 0.52 deg
4 ns hold, one sweep each way                    2.19 deg 4.61 deg 1.13 deg
================================================ ======== ======== ========

The largest misses are at codes 7 and 12 at slow process. The steps into them switch three or
four bank bits at once, and at code 7 Q pd_out still moves by about 1.5 mV/ns at the end of a
5 ns hold. We took 5 ns, since its 2.5 degrees sit well inside the trim budget's 12. ``make
calibrate`` on this schedule gives a Q gain of 1.0623, a skew of -0.34 degrees and an offset of
45.30 degrees, and reads the typical record back to within 0.76 degrees.

The osc bench runs 70 ns, and its settled window is 60 to 70 ns, about 100 periods of 2f0. The
start-up check still asks the envelope to hold within 1% over the last 20 ns, as before. At the
four corners the figures match those of SR12's 80 ns records read from 60 to 80 ns to within
0.002 dB of output, 0.012 mW of supply power, 0.013 ns of start-up, 0.42 dB of rejection,
0.33 mV of trough margin and 0.014 degrees of loop phase, and the eight samples pass the 20 ns
start-up check on their 70 ns records. A kick run 5 ns shorter was tried and dropped: the final
value of the kicked envelope must hold within 1% over 20 ns, which leaves the kick at 70 ns.

The search and the kick runs now refuse a record whose tail line leaves 1% of its replica inside
its window, as the osc bench already did. SR12's kick records at slow_cold leave it until 52 ns,
inside the pre-kick window from 50 ns, which had no such check, so that window now starts at
55 ns. At tester conditions the search's tail line stays within 1% from 35 ns (typical), 43.5 ns
(slow) and 27.5 ns (fast), well before the search starts at 60 ns.

The tester bench on this tree, with its new calibration (``signoff sim signoff/oscillator.toml
tester --corner C --samples 0`` on a copy, drawn core and bank extracted), chose the same codes
as SR12:

========== ==== ========== ============ =========================== ===========
Corner     Code Residual   Loop phase   Trim error (SR12)           Kick settle
========== ==== ========== ============ =========================== ===========
typical    4    2.67 deg   41.83 deg    -1.29 deg (-1.28)           0.58 ns
slow_hot   6    2.46 deg   39.43 deg    -6.00 deg (-5.23)           1.62 ns
slow_cold  6    2.46 deg   45.80 deg    +0.37 deg (+1.14)           2.23 ns
fast_cold  2    0.83 deg   40.73 deg    -1.04 deg (-1.15)           1.67 ns
========== ==== ========== ============ =========================== ===========

Two other ways to save time were tried and not adopted:

- ngspice uses Sparse 1.3 here unless KLU is asked for. With ``.option klu`` the typical search
  took the same CPU to within 2%, because the device models take the time, not the matrix.
- The detector bench at a 4 ps step instead of 2 ps took 145 instead of 266 CPU-seconds at
  slow_hot, but moved ``det_phase_error_deg`` from 3.57 to 3.99 degrees against its limit of
  4. It stays at 2 ps.

The tail current behind ``tail_rectification_pct`` was read as a waveform from these kick
records at the four corners. Over the pre-kick window it swings by about 0.3 mA either side of
its mean at 2f0 with the loop closed and by about 0.1 mA open, and its mean over either half of
the window agrees with the whole to within 0.05%. The bench's mean integrated the samples
inside the window but divided by the window's full length, which the 4 ps grid misses by up to
8 ps at the two edges. Each mean was low by up to 0.05%, and the ratio by about 0.01 points at
typical (0.127 against 0.135%). The bench now takes the mean with ``measure.window_mean``,
built on the edge interpolation that the supply power already used, and
``tests/test_measure.py`` holds it to a constant and a ramp on a grid that misses both edges.
The row reads +0.09 to +0.28% (SR14).

Pinned to two cores on a clean clone (``taskset -c 0,1 .ci/run``, SR13, commit 6e703b3),
CI exited 0 in 71.7 minutes and 138 CPU-minutes, against SR10's 84.8 minutes and 164. The four
searches took 8.3 to 9.9 CPU-minutes each, the osc bench's twelve runs 34.0 (README, CPU time).


Search record refused at its own stop time
------------------------------------------
The schedule's stop time was the floating-point sum of its step lengths, while its PWL sources
write every time to 12 significant digits. With the tester bench's schedule the stop was
2.390000000000001e-07 s against the sources' last point at 2.39e-07 s, so a pd_out record that
ended where the sources end was taken as cut short before the last offset window, and no code
was picked. The tester bench never showed it, because its transient runs 1 ns past the last
window. The schedule now keeps every step edge as the PWL writes it, so the stop time is the
sources' last point. ``tests/test_tester.py`` reads known step levels from records of exactly that
length, for the bench's schedule and for a slower one at 1.08 V. The refusals of a record that
stops short of the last window or holds a NaN keep their tests.

The sources' text is the same as before, byte for byte, so no bench's simulation changes. On the
synthetic search record of ``tests/test_tester.py`` (3 dB tilt), the levels move by at most
1e-16 V and the fit chooses the same code with the same slope and residual. No row's figure moves.
