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
0.01 uA.

Input stage too slow for 2f0
----------------------------
A 10u/0.13u input stage at 1 mA with a 164 ohm resistive load gave a gain of 0.7 and 41 degrees of
lag at 10.2 GHz. The device ran at 0.3 V of overdrive (gm/Id near 6). It was widened to 20u and
given a 1.5 nH coil with 400 ohm across it, resonant above 2f0, so the stage now has gain and a
lead that offsets part of the pi's own lag.

Output power under the floor
-----------------------------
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
the 25 ns budget there.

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
The sweep at typical (``make stability``, recorded in ``runs/stability_typical.csv``) covers the
16 codes (14 to 106 degrees) and the extension section on through 155 to 345 and back to 67
degrees. Every point settles after a 0.5 pC kick within 1.2 ns, with an envelope ripple under
0.02%. The loop gain is 7 to 16 dB below unity, so the loop never turns unstable, and the region
near 180 degrees shows only as a lower output amplitude (the least is near 275 to 310 degrees,
which is 180 degrees less the core phase). The permanent 2f0 phase shift left by the kick moves
from -15 to +21 degrees with the loop phase. The sweep at slow_hot and fast_cold is not run yet.

Tester bench bring-up
---------------------
Two faults of the tester bench itself were met before it gave a figure. Its netlist first held
only the core, so ngspice stopped at the first coil, and the bench now lists every leaf block as
its cells. Its envelope check then asked for blocks up to the search time, but centred blocks end
half a block earlier, so the check now ends at the last whole block and refuses a record that
stops more than two 2f0 periods short of the search.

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

The first attempt at the technique is the current tree as it is (schematic, typical), whose only
change from the first cut brings the common node out as a core port. It was run at code 5, which
is nearest 45 degrees of loop phase in the stability sweep (45.9 degrees), and at code 2, the
tester's choice (28.2 degrees), recorded in ``runs/isf_typical_code5.csv`` and
``runs/isf_typical_code2.csv``.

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
