Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand. A second review of the plan added four cases (R1 to R4). The table keeps each
failing case, its severity, the fix, the test or run that covers it, and its state after the
first cut at the typical corner. "Open" means the fix or its test is not complete, and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR1
     - Two inverting buffer legs made the path to the pi inverting, so 45 degrees came only
       through the pi's resonance, 5.5 dB down.
     - blocker
     - A shared input stage feeds a separate loop driver, so the path from the tap to the pi is
       non-inverting and the pi's lag sets the loop phase.
     - ``delay`` bench (phase, step and gain at all 16 codes, at every corner in sign-off);
       ``make stability``.
     - The path is non-inverting and the phase rises monotonically with code at every corner.
       The span is 78 to 91 degrees small signal, short of 120, and the gain falls 7.3 to
       11.3 dB over the codes against the 3 dB budget. Open.
   * - DR2
     - A scalar fit with fixed detector gain picked the wrong code under a 3 dB amplitude tilt,
       and the mirror solution picked code 0.
     - blocker
     - I/Q detector with ``pd_q``, offsets read with the loop open, atan2 phase, phase fitted
       against code.
     - ``tests/test_tester.py`` (3 dB tilt both ways, mirror case, missing level); ``tester``
       bench at every corner.
     - Fixed in the procedure and its tests. The tester bench picks a code at three corners. At
       fast_cold the detector's I/Q vector is under the 5 mV the procedure needs. Open.
   * - DR3
     - Eq. (30) gave a reduction of 50 to 83 dB, infinite at a corner without mismatch.
     - blocker
     - Reduction as 1 + (lambda/omega)^2 with lambda the smaller of eq. (19) and the measured
       recovery rate; tail flicker through measured pushing.
     - Model tests and the tester bench's model figures.
     - Open: the model is not built.
   * - DR4
     - Common-node capacitance and a high-Q choke delay the tail current at the tap, so code "45"
       acted near 83 to 100 degrees.
     - major
     - About 300 ohm across the choke, common node kept small, tail-gate-to-tap phase within
       15 degrees of typical at every corner.
     - ``core`` bench (small signal) and ``osc`` bench (large signal, ``core_phase_deg``);
       ``make stability``.
     - Open. The 290 fF common-node MIM that makes the injection dominate the tail gate brings the
       core phase to 78.3 to 82.8 degrees (small signal, drawn core extracted, SR6). It drifts by
       4.5 degrees, inside the 15 of the budget. Three recorded attempts at the common node
       brought it inside 45 degrees and lost the injection (design notes, "Core phase, three
       attempts").
   * - DR5
     - 200 mV of tail-gate 2f0 cut M1 off for part of the cycle and raised its mean current by up
       to 88% in closed loop only.
     - major
     - Tail-gate 2f0 of 50 to 100 mV, M1 saturated over the cycle at slow_cold, mean tail current
       within 10% between loop states.
     - ``osc`` bench: core current in both loop states, ``tail_headroom_mv``, supply power.
     - Rectification under 0.11% and headroom 54 mV at slow_hot (SR6). The tail-gate 2f0 is 2.9
       to 10.4 mV at the nominal code, under the 50 mV floor of the budget. Open.
   * - DR6
     - Binary steps of 7 to 15 degrees, a 15 to 19 degree fit error and unsimulated drift from
       tester conditions gave 24 to 30 degrees of trim error against 20.
     - major
     - Largest step at most 10 degrees, I/Q detector, search at 27 C and 1.2 V on the corner's
       process, loop phase then measured at the corner's own conditions.
     - ``tester`` bench (``loop_phase_deg``); ``delay`` bench (``delay_step_max_deg``).
     - Largest step 8.9 to 9.4 degrees over the corners (SR4). Searched at tester conditions,
       the chosen code measures 39.96 degrees at typical, 38.59 at slow_hot and 49.25 at
       slow_cold at the corner's own conditions, trim errors of -0.56, -6.94 and +3.72 degrees
       (SR6 reads 39.91, 38.61 and 49.13 degrees, -1.16, -7.28 and +3.24).
       Open at fast_cold, where the search is refused (FC4).
   * - DR7
     - At 60 degrees, inside the trim error, the improvement fell to 1.8 dB.
     - major
     - Improvement budgeted at 4.8 dB at 45 degrees.
     - Tester bench model figures; stability sweep.
     - Open: the model is not built.
   * - DR8
     - The code search ran twice per corner and again under a fault, 253 to 300 core-minutes.
     - major
     - One command bench holds search and model; 8 ns steps; runs after the search side by side.
     - CPU time of each bench, recorded in the README.
     - Fixed in structure. The whole run of the drawn release still passed CI's two hours, with
       the search in four sessions and every finger of the extracted cells an instance of its
       own; the search is now one session and the fingers are merged into one instance each,
       at the same figures (design notes, Simulation time of the extracted macro). CPU times are
       in the README.
   * - DR9
     - The search read code 0 during start-up, moving the choice by 8 degrees.
     - major
     - The search starts once the 2f0 envelope has settled, and code 0 is held like every other
       code.
     - ``tests/test_tester.py`` (start-up transient); ``tester`` bench checks the envelope
       before the search.
     - Fixed.
   * - R1
     - A kicked free-running oscillator keeps a permanent phase shift, so a restoring rate fitted
       against the settled phase returns the amplitude rate and always wins the minimum.
     - major
     - The model must compare the permanent 2f0 phase shifts after kicks at several points of the
       cycle, open and closed loop, and cap its reduction at their squared rms ratio.
     - The tester bench prints the permanent phase shift after one kick in each loop state.
     - Open: the model is not built, and only one kick point is run.
   * - R2
     - Closing the loop adds the noise of the input stage, loop driver and termination at the
       tail gate, which the model leaves out.
     - major
     - The model must add the loop devices' noise near 2f0 through the measured phase sensitivity
       to charge at the tail gate.
     - Model figures.
     - Open: the model is not built.
   * - R3
     - The core's own tail-gate-to-tap phase adds to the loop phase, so the tester's 45 degrees
       can act outside the 0 to 90 degree window.
     - major
     - Bound the absolute core phase, and judge stability and reduction at loop phase plus core
       phase.
     - ``core`` bench and ``core_phase_deg`` of the ``osc`` bench; stability sweep.
     - Holds for this design (66 to 70 degrees of core phase over the corners). Open.
   * - R4
     - A 60 ns run took its last amplitude as final and passed a 92 ns start-up.
     - major
     - Longer run; start-up refused unless the envelope moves by less than 1% over the last
       20 ns.
     - ``osc`` bench (100 ns); ``tests/test_measure.py`` (record ending at 78% of final).
     - Fixed.

Review of the first cut
-----------------------

The first cut was reviewed at all four corners (Design Review, Review of the first cut) and its
revised plan once more (Review of the revised plan). This table holds the items of the benches,
the measurement code and CI, then the circuit items, and the shaping route (Design Review, The
shaping route on transistors). Figures name their bench and say schematic or extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - FC1
     - The stacked reference diodes put the iref pin above a 1.08 V supply, and only an ideal
       source kept the mirror alive.
     - blocker
     - One long reference diode, a cascoded 4:1 NMOS mirror, a PMOS distribution of 50 uA units
       and replicas of the driven devices. Every bench feeds iref from a PMOS cascode on vdd.
     - Rows ``iref_headroom_mv`` and ``bias_branch_error_pct`` of the ``bias`` bench at every
       corner; ``tests/test_benches.py`` (no ideal source on iref).
     - Headroom is 677 mV at slow_cold (schematic bias bench). The worst branch error stays
       near 11 to 17% over the corners after three recorded attempts (design notes, "Bias
       mirror rebuilt for 1.08 V"), so that row is open.
   * - FC2
     - The tail gate to tap path added 66 to 73 degrees of lag.
     - blocker
     - Kept as the row ``core_phase_deg`` (within 45 degrees). The technique's attempts did not
       give a circuit that removes it.
     - ``core`` bench; ``core_phase_deg`` of the ``osc`` bench.
     - Open. The large-signal core phase is 80 degrees at typical with the longer tail.
   * - FC3
     - The 12.4 GHz loop mode was checked at typical only.
     - major
     - A broken-loop AC bench that keeps the loading on both sides of the break, 5 to 20 GHz,
       all 16 codes.
     - Row ``loop_gain_crossing_db`` (at most -6 dB) at every corner, ``tests/test_loop.py``;
       ``injection_ratio`` and ``injection_bound_ratio`` of the ``osc`` and ``tester`` benches.
     - Fixed. The worst crossing is -16.1 dB at typical and -12.3 dB at fast_cold (schematic).
   * - FC4
     - The detector was calibrated on its own bench, the fit accepted a large residual, and the
       I/Q vector was too small at fast_cold.
     - major
     - A calibration in the macro at tester conditions (``make calibrate`` writes
       ``tester/calibration.py``): the Q mixer's gain and skew against the I mixer and an
       offset, fitted at typical against the tail gate's and the tap's 2f0 measured directly.
       The offset steps are read in the detector's own zero state (``inj_en`` low in test mode
       takes the LO off both mixers), because with the loop open the tail gate still carries a
       quarter to a half of the loop's 2f0. The procedure fits the line to the codes within 40
       degrees of the target and refuses a residual over 4 degrees or a miss of 45 degrees over
       5 degrees. The loop driver is twice as wide, and the detector was rebuilt for the
       macro's levels.
     - Row ``trim_error_deg`` (within 12 degrees) and ``loop_phase_deg`` at every corner;
       ``det_zero_leak_mv`` on the detector bench; ``tests/test_tester.py``.
     - Open at fast_cold. In SR6 the tester bench picks code 5 at typical (39.91 degrees
       measured directly, -1.16 from its estimate) and code 8 at slow_hot and slow_cold (38.61
       and 49.13 degrees, -7.28 and +3.24), with fit residuals of 2.31 and 2.64 degrees. At
       fast_cold the vectors were 2.6 to 3.6 mV, under the 5 mV floor, after five recorded
       attempts (design notes, "Detector signal at fast_cold under the floor" and "Detector
       zero read in a state of its own"); with the mirror now started by enable, the tap's 2f0
       there is too small for the search's envelope check ("Start-up inside the 25 ns
       budget"). The circle fit and per-code table that came before are described in "Why
       the detector's table does not carry over the corners".
   * - FC6
     - The tail was fed 55:1 from a minimum-length replica with no filter.
     - major
     - Tail 160u/0.26u at 10:1 from its replica, and a 300 kohm, 3 pF filter with a start-up
       bypass.
     - ``tail_noise`` bench: the tail current noise at 1 MHz with its contributors.
     - Fixed. 435 pA/rtHz at typical, 390 from the filter resistor (schematic).
   * - FC5
     - A fundamental-dominated output read 139 dB of rejection, a kick that never left the 2%
       band read 0 ns of settling, NaN and inf were printed with exit 0, and five mutants of the
       figure code passed the tests.
     - major
     - 2f0 is twice the f0 of ``tank_p`` minus ``tank_n``, and the ``osc`` bench fails when the
       output runs more than 0.5% away from it. A dead kick raises. A figure that is not finite
       fails the bench, and ``SIGNOFF_DIR`` and ``SIGNOFF_VDD`` are required. The figure code
       of ``benches/osc_post.py`` and ``tester/bench.py`` sits in small functions.
     - ``tests/test_osc_post.py`` (``test_loop_phase_argument_order``, ``test_load_50_ohm``,
       ``test_one_period_dft``, ``test_reference_current_sign``, ``test_core_phase_sign``,
       fundamental-dominated output, finite figures); ``tests/test_benches.py``
       (``test_tester_settled_check_removed``, ``test_tester_settled_check_inverted``);
       ``tests/test_measure.py`` (dead kick).
     - Fixed. Each named mutant fails its test.
   * - FC7
     - The stress figure was a peak from enable on, over a few nodes only.
     - major
     - Every thin-oxide device of the macro is found in the run's netlist, and its largest
       \|V_GS\|, \|V_GD\| and \|V_DS\| are read from every node of the closed-loop run.
       ``device_stress_v`` covers the settled window (the last 10 ns) and ``device_stress_startup_v`` the whole run
       from enable on.
     - Row ``device_stress_v`` at fast_cold, at most 1.65 V (SG13G2 Process Specification,
       Sections 2.1 and 2.2); ``tests/test_osc_post.py`` and ``tests/test_stress.py``.
     - Fixed. The settled figure is 1.60 V at fast_cold in SR3 (the output driver's V_DS), with
       the start-up peak printed apart (1.92 V).
   * - FC8
     - The start-up kick landed before the bias settled, and block benches worked at a fixed
       10.2 GHz.
     - major
     - ``benches/startup.sp`` puts a seeded noise current at the tank's own thermal level
       (7.3 pA/rtHz) across the tank of every whole-macro deck for the first 50 ns, the
       specification's start-up limit, as a PWL written by ``benches/make_startup.py``. The ``core``,
       ``delay`` and ``detector`` benches find f0 where the tank's susceptance changes sign and
       work at twice it.
     - ``startup_ns`` at every corner; ``core_f2_ghz``, ``delay_f2_ghz`` and ``det_f2_ghz``;
       ``tests/test_benches.py`` runs the noise source in ngspice under each deck's step.
     - Fixed. The first source, a trrandom of 50 ps steps, held its first value for the whole
       run under the decks' 4 ps step, so start-up had grown from the simulator's residue; it
       was replaced (design notes, "Start-up noise held at one value"). With it and the iref
       pull-down removed, start-up is 8.1 to 17.5 ns over the corners (osc bench, this release
       before its commit), and the detector bench finds 9.66 to 10.59 GHz.
   * - FC9
     - The system Python refused pip, so CI stopped before the tests, and a test failure stopped
       the sign-off.
     - major
     - ``.ci/run`` works in a virtual environment, runs every configuration whatever failed,
       always prints ``signoff/pending`` and stops with a message when ``signoff`` or
       ``ngspice`` is missing.
     - Dry runs of ``.ci/run`` on a clean copy with stub ``signoff`` and ``ngspice``, the system
       Python first on PATH and an empty HOME: passing, failing sign-off, failing test, no
       tests (exit 5), missing ngspice.
     - Fixed. SR3, SR4 and SR5 ran it on a clean clone with the real sign-off, the system
       Python (Debian's 3.13) first on PATH and an empty HOME; SR5 exited 0.
   * - FC10
     - The same preamble stood in five decks and the stability sweep, and ``benches/kit.py``
       repeated the corner mapping.
     - minor
     - ``benches/pins.sp`` holds the supply, a cascoded PMOS source for ``iref``, the pin
       resistors and the loads. The stability sweep runs through ``signoff sim``.
     - ``tests/test_benches.py`` (every deck takes its pins from the include, no ideal source on
       ``iref``).
     - Fixed.
   * - RP3
     - The tail headroom read ``@n...xm1[vdss]``, which extraction renumbers.
     - blocker
     - A bench copy of the tail in ``benches/tail.sp``, driven from the labelled nets
       ``tail_gate`` and ``common``, gives V_DSAT and the mean tail current.
     - ``tail_headroom_mv`` and ``tail_rectification_pct``; ``tests/test_benches.py`` (the copy
       matches the core's tail).
     - Fixed. SR3 ran it on the extracted core (58 mV of headroom at slow_hot).
   * - FC11
     - Closing the first cut's loop moved the tank's sensitivity to small kicks by -0.3 dB and
       raised the pushing by the tail current by 4 dB, so the technique did not act.
     - blocker
     - Tail-current shaping, with up to three recorded attempts compared with the best open loop.
     - ``make isf`` (``benches/isf.py``, ``tests/test_isf.py``); ``runs/isf_*.csv``.
     - Reproduced within 0.3 dB at typical and code 5 (-0.33, +2.71, +0.38 and +4.11 dB). Three
       attempts recorded (design notes, "Three attempts at the technique"): the first cut, the
       common-node route and the doubler route. None reaches 3 dB against the best open loop.
       Open, in ``signoff/pending`` with the model rows.
   * - RP1
     - The injected current stays under V_own / \|Z\|, 4 to 7% of the tail at the centre tap.
     - blocker
     - Measured rather than assumed: the osc and tester benches print the injection ratio and
       its bound, and the common-node route was built as an attempt.
     - ``injection_ratio``, ``injection_bound_ratio``; ``make isf`` with
       ``runs/isf/firstcut_common_node.patch``.
     - The ratio is 0.056 against a bound of 0.31 at typical (osc bench, extracted core and
       bank). Open with FC11.
   * - RP2
     - The cos law does not describe shaping, so the trim window must come from measured
       improvement at four or more codes.
     - major
     - ``make isf`` at several codes on the design that goes on.
     - ``runs/isf_typical_code*.csv``.
     - Measured at typical at codes 5 to 9 (loop phase 28.1 to 66.8 degrees, schematic): the
       tank's sensitivity moves by -0.19 to -0.30 dB and the pushing rises by 5.7 to 17.5 dB
       up to 56 degrees and falls by 9.1 dB at 66.8 degrees (design notes,
       "Impulse-sensitivity curve of the design that goes on").
   * - RP4
     - An iref step reaches the tail through the new filter, so a pushing run would read low.
     - major
     - Pushing by a 20 uA step at the tail's drain, after the filter.
     - ``make isf`` (``pushing_mhz_per_ma``).
     - Fixed in the bench. The model that applies the filter's transfer is not built.
   * - RP5
     - Kicking four nodes in CI costs 35 CPU-minutes a corner.
     - major
     - The full kick set stays in ``make isf``, outside CI.
     - ``make isf``; the README's CPU table.
     - Fixed for this release, which runs no kicks in CI. The model's kicks are not built.
   * - SR1
     - The common-node route reaches r = 0.43 only with the wrong phase.
     - blocker
     - Built as attempt 2 on the first cut.
     - ``runs/isf_typical_code5_firstcut_common_node.csv``.
     - Confirmed: tank sensitivity +1.26 dB and pushing +11.7 dB against the first cut's open
       loop. Not taken.
   * - SR2
     - The 3 pF tap raises the open-loop pushing, so its own open loop is a poor reference.
     - blocker
     - Every attempt is compared with the best open loop found.
     - Design notes, "Three attempts at the technique".
     - Confirmed: -17.4 MHz/mA open against -2.30 for the resonant tap.
   * - SR3
     - The loop's input stage becomes a large noise source where the oscillator is sensitive.
     - major
     - ``make isf`` kicks the input stage drain and the loop driver output and weights them.
     - ``runs/isf_typical_code5_firstcut.csv`` and the run at the chosen code.
     - Measured on the first cut: the input stage drain's sensitivity rises 7.5 dB when the loop
       closes, while the white estimate falls 0.31 dB. Open with the model.
   * - SR4
     - A doubler feeding the loop reaches r = 0.30 and raises the pushing by 16.6 dB.
     - blocker
     - Built as attempt 3 on the first cut.
     - ``runs/isf_typical_code15_firstcut_doubler.csv``.
     - Confirmed: tank sensitivity +0.01 dB and pushing +11.6 dB. Not taken.

Review of the drawn release
---------------------------

The release with the drawn core and bank was reviewed (Design Review, Review of the drawn
release), and the plan revised after it once more (Review of the plan revised after the drawn
release). Figures come from the osc, bias, core and tester benches with the drawn core and bank
extracted and the other blocks as schematics, in the sign-off runs that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - RV1
     - The push-push 2f0 collapses where the pair is voltage-limited; at fast_cold the tap had
       about 20 mV under 48 mV of 4f0 and the tester's search was refused.
     - blocker
     - Three tail currents compared on settled records and repaired coils; 3 mA chosen.
     - ``tap_2f0_mv`` and ``trough_margin_mv`` at every corner; ``runs/tail_candidates.csv``;
       the tester bench at fast_cold.
     - Fixed: 69.8 to 86.5 mV of tap 2f0 and at least 126 mV of trough margin over the corners
       (SR8); the search picks a code at all four corners, loop phase 39.4 to 45.8 deg. The tail still rises with supply and process
       (``bias_branch_error_pct``, open).
   * - RV2
     - Supply power 17.75 mW at typical, one sample at 18.24 mW.
     - major
     - The 3 mA tail and the cascode output driver.
     - ``supply_power_samples_mw`` (at most 16.2 mW over the eight samples).
     - Fixed: 14.46 to 15.54 mW over the samples, 14.94 mW nominal (SR8, with the loop driver at
       25u).
   * - RV3
     - The output driver reached 1.65 V between enable and settling at typical and 1.89 V at
       fast_cold.
     - major
     - Stress rows settled and from enable on at every corner and over the samples; a cascode
       output driver.
     - ``device_stress_v``, ``device_stress_startup_v`` and their sample rows.
     - Fixed: at most 1.53 V from enable on over the corners and 1.36 V over the samples (SR8).
   * - RV4
     - The coils' metal resistance came on top of the loss that set Q = 12, so the tank coil
       had Q = 9.8.
     - major
     - The parallel loss chosen so that the whole coil has Q = 12 at its frequency.
     - ``tests/test_coil.py`` (AC run of every coil alone, and the old form at 9.80).
     - Fixed.
   * - RV5
     - Closing the loop raises the 2f0 pushing by 12 to 17 dB near 45 degrees.
     - major
     - The model carries each loop state's own 1/f^3 part.
     - The model, not built.
     - Open with the model.
   * - RV6
     - ``.ci/run`` took 91.4 minutes pinned to two cores, before the model.
     - major
     - Mismatch samples run the closed loop only; the stress record keeps the terminal nets of
       the macro's thin-oxide devices.
     - ``taskset -c 0,1 .ci/run`` on a clean clone, recorded in the README.
     - Fixed for the release before the model. The samples and the nominal runs run a 70 ns
       closed loop only, the loop states are compared in the tester's kick runs, and the search
       steps I up and Q down over the codes with 5 ns code steps and the offsets last, 240 ns
       instead of 353 (design notes, Room on two cores, Search in one sweep each way).
       ``taskset -c 0,1 .ci/run`` on a clean clone (SR13, commit 6e703b3) exited 0 in 71.7
       minutes and 138 CPU-minutes, against 75 (README, CPU time). The model's runs are not
       built, so the 100 minutes with the model are still to be shown.
   * - RV7
     - ``tester/bench.py`` is both the tester's command bench and a library.
     - minor
     - Belongs with the model's work.
     - A read of the imports.
     - Open.
   * - RV8
     - The crossings were not run on the whole macro; the bias bench read -45.2% at ss with bcs
       passives.
     - major
     - The osc and tester benches at the two crossings, on the new bias.
     - ``make crossings`` (``runs/crossings.*``).
     - Run on this release's circuit (``runs/crossings.*``): the osc bench at both crossings starts
       in 14.1 and 15.8 ns, settles its tail within 0.48%, keeps 146 and 238 mV of trough margin,
       1.47 V of stress from enable on and -3.7 and -7.6 dBm out; the tester bench at ff with wcs
       passives chose code 5 at 46.4 deg, and at ss with bcs passives code 3 at 34.8 deg (trim
       error -6.2 deg, kick settling 2.4 ns; that job was run again alone, because its search
       takes about 45 minutes and the first run hit the bench's time-out). The trim span
       (117.6 deg at ss with bcs passives), the bias branches and the tail line's settling time
       stay open in ``signoff/pending``.
   * - RV9
     - 29 of 75 mutants of the figure code passed the tests.
     - major
     - Tests of every figure-assembling function on synthetic records.
     - Pytest cases; a mutation run at the next review.
     - Open with the model's work. The functions added here (trough margin, bias settling,
       sample detection, stress nets, the tester's refusals) have known-answer tests.
   * - RR1
     - Every whole-macro figure was read before the tail filter settled; at ss with bcs
       passives the tail was 41% short when the 20 ns timer closed.
     - blocker
     - A comparator on the filter's own error releases the bypass; every settled window is
       refused unless the tail line is within 1% of its replica.
     - ``tail_settle_pct`` and ``tail_settle_open_pct`` (osc), ``tester_settle_pct`` and
       ``kick_tail_settle_pct`` (tester), ``bias_tail_settle_pct`` (bias), at every corner and
       in ``make crossings``; the refusals of a line that leaves 1% inside a window in
       ``tests/test_osc_post.py`` and ``tests/test_benches.py`` (search and kick records).
     - Partly fixed. The settled windows: within 0.57% at the four corners (SR8) and within 0.58%
       at the four crossings (``runs/crossings.*``). Within the start-up budget: not met. The new
       row ``tail_settled_ns`` (the time after which the line stays within 1%) reads 29.5 to
       51.0 ns at the corners and 31.0 and 35.5 ns at the two crossings of the whole macro against
       25 ns, because the fast path's two releases kick the line for 1 to 2 ns each; three
       recorded attempts (``runs/tail_settled/*.patch``) did not mend it, so the row carries
       ``out_of_reach`` and stands in ``signoff/pending``. Every settled window is refused if the
       line leaves 1% after its start.
   * - RR2
     - The output driver's drain swings about vdd, 1.95 V at fast_cold, and the output spreads
       8.7 dB.
     - major
     - A cascode output stage.
     - The stress rows; ``output_window_dbm`` (-12 to -7 dBm at every corner).
     - Stress fixed. The output spread is 8.0 dB (-10.7 to -2.7 dBm, SR8), open.
   * - RR3
     - The tail current was to be chosen before the coil repair.
     - major
     - Coils first, then the tail current, then the output stage.
     - The order of the work (design notes).
     - Fixed.
   * - RR4
     - The model's simulations as first written cost 150 to 180 CPU-minutes.
     - blocker
     - The model's kicks folded into the tester's two kick runs.
     - ``taskset -c 0,1 .ci/run`` within 100 minutes with the model.
     - Open with the model.
   * - RR5
     - Off mode drew 50 uA from vdd through the reference diode.
     - major
     - A series switch on iref driven by en, the gate line held by a keeper and a MIM.
     - ``off_current_ua`` at every corner and in ``make crossings``.
     - Fixed: 2.1 to 4.9 uA over the corners; start-up at slow_hot 22.3 ns (SR8).
   * - P1
     - A whole search record ending at its PWL's last point was refused, since the schedule's
       float-sum stop lay 1e-21 s beyond it.
     - minor
     - Step edges kept as the PWL writes them.
     - ``tests/test_tester.py``, records as long as the PWL.
     - Fixed.
