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
       core phase to 66 to 70 degrees (small signal) over the corners. It drifts by 4 degrees,
       inside the 15 of the budget.
   * - DR5
     - 200 mV of tail-gate 2f0 cut M1 off for part of the cycle and raised its mean current by up
       to 88% in closed loop only.
     - major
     - Tail-gate 2f0 of 50 to 100 mV, M1 saturated over the cycle at slow_cold, mean tail current
       within 10% between loop states.
     - ``osc`` bench: core current in both loop states, ``tail_headroom_mv``, supply power.
     - Rectification under 0.1% and headroom 54 mV at slow_cold. The tail-gate 2f0 is 5.5 to
       22.2 mV at the nominal code, under the 50 mV floor of the budget. Open.
   * - DR6
     - Binary steps of 7 to 15 degrees, a 15 to 19 degree fit error and unsimulated drift from
       tester conditions gave 24 to 30 degrees of trim error against 20.
     - major
     - Largest step at most 10 degrees, I/Q detector, search at 27 C and 1.2 V on the corner's
       process, loop phase then measured at the corner's own conditions.
     - ``tester`` bench (``loop_phase_deg``); ``delay`` bench (``delay_step_max_deg``).
     - Largest step 7.8 degrees over the corners. The loop phase at the chosen code is 22.6
       degrees at slow_hot, and the detector's own error reaches 6.6 degrees against the 4 of
       the budget. Open.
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
     - Fixed in structure. CPU times at typical are in the README.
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
the measurement code and CI. The figures are from schematic runs at typical.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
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
       ``device_stress_v`` covers the last 20 ns and ``device_stress_startup_v`` the whole run
       from enable on.
     - Row ``device_stress_v`` at fast_cold, at most 1.65 V (SG13G2 Process Specification,
       Sections 2.1 and 2.2); ``tests/test_osc_post.py`` and ``tests/test_stress.py``.
     - The bench is fixed. The settled figure is 1.56 V at typical and 1.83 V at fast_cold, the
       V_DS of the output driver, so the row misses and is pending. Open.
   * - FC8
     - The start-up kick landed before the bias settled, and block benches worked at a fixed
       10.2 GHz.
     - major
     - ``benches/startup.sp`` puts a seeded noise current at the tank's own thermal level
       (7.3 pA/rtHz) across the tank over the whole run of every whole-macro deck. The ``core``
       and ``delay`` benches find f0 where the tank's susceptance changes sign and work at
       twice it.
     - ``startup_ns`` at every corner; ``core_f2_ghz`` and ``delay_f2_ghz``.
     - Fixed. Start-up is 19.6 ns at typical, and the blocks find 10.16 GHz there.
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
     - Fixed. Not yet run on a fresh machine with the real sign-off.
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
     - Fixed for the schematic. Not yet run on the extracted core.
   * - FC11
     - Closing the first cut's loop moved the tank's sensitivity to small kicks by -0.3 dB and
       raised the pushing by the tail current by 4 dB, so the technique did not act.
     - blocker
     - Tail-current shaping, with up to three recorded attempts compared with the best open loop.
     - ``make isf`` (``benches/isf.py``, ``tests/test_isf.py``); ``runs/isf_*.csv``.
     - Reproduced within 0.3 dB at typical and code 5 (-0.33, +2.71, +0.38 and +4.11 dB). The
       first attempt, the current tree at codes 5 and 2, moves the tank's sensitivity by -0.33
       and -0.35 dB. Open: no attempt reaches 3 dB.
