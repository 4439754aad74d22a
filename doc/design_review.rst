.. ---------------------------------------------------------------------------
.. design_review.rst: the project's review table
.. ---------------------------------------------------------------------------

==================
Design review
==================

1 Findings
==========

Each finding below names the failing case, its severity, the fix that the
plan took, and the test or run that covers it. Where the part is not built
yet, the build step that will cover it is named and the part stands on
signoff/pending. Findings DR-1 to DR-10 are those of "Design review of the
alto-loop plan", DR-11 to DR-15 those of its section "Review of the stage
change", DR-16 to DR-19 those of its section "Review of the estimator
plan", and DR-20 to DR-24 those of its section "Review of the step 4
plan". Findings R2-1 and R2-2 come from a second reading of the plan and
its specification, which simulated nothing, and R3-1 onwards from the design
review of the change that R2-1 made to the stage requirements
(doc/stage.rst). R4-1 to R4-4 come from the design review of the stage
study's sizing of D.passp (16/0.15 um in place of 4/0.5 um), which saw only
the plan, doc/stage.rst and the stage netlist. That review simulated the
loops at tt in decks of its own, and approximated the ss and ff corners with
the tt models at their supply and temperature and the ``sw_vth0`` offsets of
the corner files on every device. R5-1 to R5-10 come from the design review of
the gate switches' resizing (XS1N and XS2N from 1/0.15 um to 4/0.5 um, XS1P
and XS2P from 2/0.15 um to 8/0.5 um), which saw only the plan, doc/stage.rst
and the stage netlist. It ran about 576 transients of the inv_1 loop and the
stage alone at tt in decks of its own, and emulated slow points with
``delvto`` shifts on the switches. P1-1 and P1-2 are the two chips that the
first proof run (``alto-loop all`` at revision c9a564d) set aside. R6-1 to
R6-8 come from the design review of the changes that followed them (stop
times with the globals of every row, the stepping refusal, chips set aside
whole, and the farm's lost sessions), which saw only the plan, the proof's
requirements and a description of the changes, and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the pass-gates driving the pull-down's gate, every N topology
       sees the same weighted sum of thresholds. The N-c row of S was about
       0.37 times the sum of the other two, the condition number was 79 to
       130, and injected shifts of (+20, -15, +25) mV came back as
       (82, 47, -31) mV. Four further families stayed between 5.5 and 13,700
       or leaked several mV per mV.
     - blocks the mission
     - The stage is stated as requirements (doc/stage.rst, section 2) and
       its schematic is fixed by an identifiability study before any chip
       work.
     - The identifiability report of build step 2 (not built, on
       signoff/pending as ``plan:step2:loops``).
   * - DR-2
     - The n-side completer conducts only in H, so a 30 mV shift on it moved
       every dD by 1.06 ps, which became (+14, +14, -15) mV of error. Three
       more devices each added 3 to 5 mV per 30 mV.
     - blocks the mission
     - Every device outside the solve gets a row in the leak table, with a
       bound on the root sum of squares at 1 sigma (within the random error
       of 0.35 mV since R2-1).
     - The identifiability report of step 2 and the fixed corner chips of
       the estimator tests of step 3 (not built).
   * - DR-3
     - The opened plain inv_1 loop timed 17% above ngspice with the shipped
       tt Liberty, because the shipped tables carry layout parasitics.
     - costs a gate
     - The shipped Liberty is held to 10% on extracted netlists and to a
       class bound of 20% on plain ones. The project's own library is held
       to 10% everywhere.
     - The correlation report of step 4 (not built). The plain-netlist
       offset that the bound rests on is measured now by signoff's reference
       check: a median of 8.5% over both cells, 12.0% for inv_1
       (reports/library_tt_025C_1v80.md).
   * - DR-4
     - A sigma from 100 plain samples has 7.1% error, so some 300
       comparisons at a 10% bound would give chance misses.
     - costs a gate
     - Moment-matched Monte Carlo, with the plain sample sigma reported
       beside it.
     - A unit test of a linear response and the LVF report of step 5 (not
       built).
   * - DR-5
     - The pass-gates got the pull-down's sigma, so an arc with pass-gate
       and pull-down sensitivities of 0.52 and 0.57 ps/mV was 20% low.
     - costs a gate
     - Each role has its own estimated spread, scaled by Pelgrom's law.
     - The LVF report of step 5 (not built).
   * - DR-6
     - A seven-stage loop run took 0.6 s to 3.1 s on one core, so the
       50-chip proof needed about 200 core-minutes, more than CI allows.
     - costs a gate
     - Fixed counts of settling and measured periods, a fixed CI sample of
       chips, and the proof as a run of its own.
     - The time of each part printed by .ci/run, and the budget table of
       reports/loops_tt_025C_1v80.md, from the one-core times measured for
       every loop kind with the starting stage.
   * - DR-7
     - A mux2i_1 loop session grew by about 20 MB a run.
     - costs time
     - ``destroy all`` after each run's ``write``, and a fixed count of
       runs a session (64 by default).
     - ``test_peak_memory_with_and_without_destroy`` in
       tests/test_ngspice.py: 50 runs of about 10,000 points stay under
       22 MB with ``destroy all`` (15 MB measured) and reach 154 MB without
       it.
   * - DR-8
     - A transient that hit "Timestep too small" still wrote a well-formed
       short raw file, and ngspice exited 0.
     - costs time
     - Every run prints its last time point, and a run is accepted only when
       its log segment is complete and has no abort line and its raw file
       ends at the stop time.
     - ``test_abort_refused_between_good_runs`` and
       ``test_abort_raw_reads_so_log_and_stop_catch_it`` (a forced abort in
       a session), ``test_stop_time_tolerance`` (just past the tolerance)
       in tests/test_ngspice.py, and ``test_truncated_binary`` in
       tests/test_raw.py.
   * - DR-9
     - Along the weak direction of S, 3 mV was only 25 fs of dD, so the
       precision rule allowed 70 times too much period noise.
     - costs a gate
     - Period noise times the 2-norm of S inverse must stay under 0.1 mV,
       and sensitivities are central differences with a 2 mV step.
     - The precision study of step 2 (not built).
   * - DR-10
     - At 1.2 V the N-a period was 13 ns against 1.7 ns for H, so the N
       topologies were in subthreshold.
     - next release
     - The supplies are chosen by a measured rule at ss with 30 mV shifts.
     - The supply study of the next release (not built).
   * - R2-1
     - The leak bound of 1 mV at 1 sigma is a random error of 1 mV sigma.
       Over the 750 shifts of the 50-chip proof, about two would exceed
       3 mV with no other error, and at a corner of the cube, with 1.5 mV of
       update error allowed, only 1.5 sigma would remain. Computed, not
       simulated.
     - costs a gate
     - The leak bound gives way to a budget: 1.5 mV at the corners plus four
       times a random error of 0.35 mV (leak, global-shift coupling and
       noise) at 1 sigma, after the review rows R3 (doc/stage.rst, section
       2).
     - The identifiability report of step 2 (not built, on
       signoff/pending as ``plan:stage:error_budget``).
   * - R2-2
     - Values set by ``alter`` stay in force for the rest of a session. A run
       that leaves a value at its default in its text simulates whatever the
       run before it set, and would be cached under the wrong key.
     - costs a gate
     - Every run writes every alterable value of its deck, defaults
       included, so the run's text is its whole state.
     - ``test_same_run_after_different_predecessors`` (bit-identical after
       two different predecessors) and ``test_omitted_alter_keeps_earlier_value``
       (the hazard shown in ngspice 45 when an alter line is left out) in
       tests/test_ngspice.py. The session benchmark also gave identical
       libraries with 64 runs a session and with one run a process.
   * - R3-1
     - Counting the error of the estimated global shifts within the stage's
       bound, as the plan's step 1 of the estimator stands: five homogeneous
       loops (``inv_1`` in place of the stage) gave a 5-by-2 solve of
       condition number 8.9 and a global-shift error of 15.6 mV (nMOS) and
       12.2 mV (pMOS) at 1 sigma from local shifts alone. Simulated.
     - blocks the mission
     - Step 1 must be conditioned better (rows of another n-to-p weighting)
       and its coupling into each estimate measured and budgeted
       (doc/stage.rst, section 3).
     - The identifiability study of step 2 and the estimator of step 3 (not
       built, ``plan:stage:error_budget`` on signoff/pending).
   * - R3-2
     - 0.35 mV is far below every measured family: a leak of 0.6 to 3.8 mV
       per mV is 6.5 to 41 mV at the kit's 1-sigma of 10.75 mV for a
       0.65/0.15 nfet. Computed.
     - blocks the mission
     - The study first measures the floor with an ideal three-device stage.
       A stage that misses stands on signoff/pending with its measured
       value, as a design requirement of the stage, not as an accuracy gate
       of a model.
     - The identifiability study of step 2 (not built).
   * - R3-3
     - The budget left out period noise: 1.5 + 4 x RSS(0.35, 0.2) mV is
       3.11 mV. Computed.
     - costs a gate
     - The noise is one of the terms within the 0.35 mV total.
     - doc/stage.rst, section 2, and the precision study of step 2 (not
       built).
   * - R3-4
     - At the precision rule's limit each leak carries up to 0.2 mV of noise,
       so the RSS of 19 devices has a floor of 0.87 mV. Computed.
     - costs a gate
     - The study subtracts the noise variance of every device from the
       squared RSS.
     - doc/stage.rst, section 3, and the study of step 2 (not built).
   * - R3-5
     - The update starts from the estimated global state, so the stage's
       deviation has a sigma of about 17.5 mV and about 65 of 750 shifts fall
       outside the plus or minus 30 mV cube. Computed from the R3-1
       simulation.
     - costs a gate
     - The corner cube is run with the global shifts at their plus or minus
       10 mV corners.
     - doc/stage.rst, section 2, and the study of step 2 (not built).
   * - R3-6
     - The pilot's "1-sigma shifts elsewhere" have no signs, so it is either
       trivial or fails a stage that meets the bound (1.53 mV of leak in the
       ``inv_1`` loop with aligned signs). Computed.
     - costs a gate
     - Shifts outside the solve lie along each transistor's direction of
       largest leak, scaled to four times the random error, with global
       corners added.
     - doc/stage.rst, section 3, and the pilot of step 3 (not built).
   * - R3-7
     - The study's sigma and the chips' truncated sigma differ: the kit's
       sigmas lose 4% (nfet) and 11% (hvt pfet) to the plus or minus 30 mV
       truncation. Computed.
     - note
     - One sigma, the injected one of the virtual chips, is named for every
       term.
     - doc/stage.rst, section 2.
   * - R3-8
     - The plan's sections 3.2 and 11.2 still state 1 mV on the leak alone.
     - costs time
     - doc/stage.rst states the bound once for the project, and the study
       report gains columns for each term.
     - The study report of step 2 (not built).
   * - DR-11
     - The pull-down's gate driver was an nMOS follower, which lifts G to
       about 0.9 V at most, so the stage was no plain inverter in H and the
       pass-gate rows sat on that ceiling.
     - costs a gate
     - A transmission gate (D.pass beside the pMOS D.passp, gate A) connects
       G to VP at every level up to VDD (cells/alto_loop__trinv_1.spice).
     - ``alto-loop loops`` checks G against VP at Z's trip crossing in every
       row of every loop, to 1 mV (``check_rows``, and
       ``test_g_reaches_vp`` in tests/test_loops.py). With D.passp at its
       first 4/0.5 um, H missed by 26.6 to 39.7 mV in every loop. The stage
       study sized D.passp to 16/0.15 um, and every row of the five loops
       now meets it at tt (0.014 to 0.62 mV in H, in the calibration run of
       the row table). R4-1 to R4-3 qualify this.
   * - DR-12
     - The solve in 1/T with a column of ones does not take up a common
       time, so the buffer's trip-point shift moved each pass-gate estimate
       by about 0.35 mV.
     - costs a gate
     - The offset column is -1/T^2 of each row, the frequency image of a
       common time.
     - The stage study (``alto-loop study``, reports/stage_study_tt_025C_1v80.md)
       solves with this column, and ``test_common_time_leaves_estimates_in_place``
       with its companion test in tests/test_study.py show that 3 ps
       added to every row moves no estimate by 0.2 uV while a column of ones
       in frequency moves them by tens of uV.
   * - DR-13
     - Six rows make a stage cost 55 to 91 runs a chip, so the old budget of
       the 50-chip proof and of the CI chips was low.
     - costs a gate
     - The budget is recounted from the six-row solve with the one-core
       times measured on the starting stage.
     - The budget table of reports/loops_tt_025C_1v80.md, and the CI chip of
       ``.ci/run`` (DR-19).
   * - DR-14
     - With C1 and C2 wired straight to the pass-gates' gates, signoff would
       drive them from the rails while the rows were made at VB.
     - costs a gate
     - Full-swing C1 and C2 switch each pass-gate's gate between ground and
       the bias pin VB through a transmission gate and a pull-down inside
       the cell, so the characteriser and signoff drive the same circuit.
     - The stage netlist of this step. signoff's arcs check of the stage at
       each bias corner comes with the stage's libraries (not built,
       ``plan:step4:stage_libraries`` on signoff/pending).
   * - DR-15
     - In the N rows the stage carries most of the period, so a kit-table
       error is diluted in the timed half-period.
     - costs time
     - Every loop is also timed in H, where the kit cells carry most of the
       period.
     - The correlation report of build step 5 (not built,
       ``plan:step4:correlate``). The stage's share of each row is measured
       now (reports/loops_tt_025C_1v80.md).
   * - DR-16
     - With the pull-down's column of S exchanged with PG1's, the first
       estimates come back swapped and the update moves them further, so the
       error is about twice the PG1 to PD difference. A chip whose two totals
       lie 0.8 mV apart ends 1.6 mV off and passes a 3 mV check.
     - costs a gate
     - The fault fixture tests/cases/fixture_chip/chip901.json is drawn with
       its measured totals redrawn until they differ pairwise by 10 mV or
       more in every stage (``alto-loop chips --apart 10``), and the file
       states that rule, which the reader enforces.
     - ``test_fixture_chip_holds_its_rule`` in tests/test_chips.py, and the
       ``swapped_column`` fault entry of signoff/alto_loop.toml, which must
       fail ``test_fixture_chip_recovered_on_the_stand_in`` on a recovered
       value.
   * - DR-17
     - Runs lasted 11 nominal periods, and a slow state of a faulted update
       left 7 of the 8 crossings that the period needs, so the fault failed
       on a missing crossing, not on a value.
     - costs a gate
     - Every run of a chip's state lasts nine of its own periods, predicted
       to first order from S at the nominal state (``State.stop``). S at
       the nominal state and the global H sensitivities keep the row
       table's 11 nominal periods, because they are the stage study's own
       runs, 2 mV and 5 mV from nominal. The planted faults run on the
       stand-in, which answers every state.
     - ``test_state_stop_follows_its_predicted_period`` and
       ``test_run_with_one_crossing_too_few_fails_by_name`` (a ring one
       crossing short fails by run name, one with exactly 8 passes) in
       tests/test_estimate.py, and both fault entries.
   * - DR-18
     - A fixture of one loop cannot run the estimator, whose global step
       needs two or more H periods and whose refined nMOS global is the mean
       of 15 totals.
     - costs a gate
     - The fixture chip carries all five loops, and the stand-in
       tests/cases/standin_tt_025C_1v80.json holds every row's nominal
       period and its slope to every device of the five loops, from the
       stage study's small-signal runs (``alto-loop study --standin``).
     - ``test_fixture_chip_recovered_on_the_stand_in`` runs the product's
       estimator whole on it (worst error +0.228 mV after the update), and
       ``test_stand_in_against_a_fresh_run`` holds the stand-in, linear in
       frequency, to a fresh ngspice run at the fixture chip's inv_1 state
       within 5% or 2 ps. In its run at revision 408ad95 the stand-in lay
       -3.34 to +5.67 ps from ngspice over the seven rows (0.13% at most),
       where a model linear in period lay up to 26.0 ps off.
   * - DR-19
     - The CI sample was counted as 275 runs and left out S at the nominal
       state, the global H sensitivities, the playback and the sensitivity
       cross-check, about 570 runs in all.
     - costs time
     - CI runs one seeded chip with all of them, reusing the stage sample's
       inv_1 runs from the same cache, and the faults run on the stand-in.
     - The times that ``.ci/run`` prints for its parts. On a clean clone at
       revision efe74b7, run on 2 cores with an empty HOME and an empty
       cache, the CI chip took 778 s and the whole of ``.ci/run`` 17 min
       53 s, of which signoff took 36 s with its three fault copies.
   * - DR-20
     - The locked limits file listed alto_loop__trinv_1 at the unbiased tt
       corner, so its ``present`` item could never pass once the stage
       moved to libraries of its own, and signoff could never reach PASS.
     - fails a gate
     - The lock lists the six kit cells alone, and the locked
       signoff/alto_loop_stage.limits.toml holds the stage at its five bias
       corners with ``vb`` and ``vp`` params. signoff/alto_loop_stage.toml
       names the stage's netlist, its Verilog model, ``bias`` and
       ``legal = "C1 | C2"``, and a library for each corner.
       ``alto-loop characterize --stage`` reads each pair from the params and
       refuses a row table more than 0.1 mV from them.
     - signoff's lock, liberty, logic and arcs checks on both configurations,
       which ``.ci/run`` runs whole; ``test_rows_within_a_tenth_of_a_millivolt``
       and ``test_rows_beyond_a_tenth_of_a_millivolt_refused`` in
       tests/test_stage_library.py.
   * - DR-21
     - Yosys could not map with any library of the plan. ABC refuses a
       library of one or two cell classes, and its default flow aborted on
       the six kit cells (status B).
     - fails a gate
     - ``alto-loop map`` runs the explicit ABC script altoloop/yosys/map.abc
       (``strash``, ``dc2``, ``map``) with the kit library alone and the
       stage as ``dont_use``. Each stage library is read with
       ``read_liberty -lib`` beside the kit library for a design that
       instantiates the stage. Each mapped netlist is simulated against the
       RTL on every input vector in Icarus Verilog with the kit's Verilog
       models and cells/alto_loop__trinv_1.v.
     - tests/test_mapping.py (a committed adder netlist with one nand2_1 made
       a nor2_2 gives 256 mismatches in 512 vectors, and a garbled library
       fails by name), ``alto-loop map`` in ``.ci/run``, and
       reports/mapping_tt_025C_1v80.md.
   * - DR-22
     - An arc without ``when`` takes its slowest side state. mux2i_1's A0
       fall with A1 low was 27% slower than with A1 high as the loop ties
       it, about +3.5% on the H half-period, which the gap attribution
       would count as library error.
     - gives a wrong figure
     - Every arc with more than one sensitising side state (mux2i_1's A0 and
       A1, a21oi_1's B1, the stage's A) has a timing group with ``when`` for
       each state beside the default group at the slowest, and the
       between-point check holds every group. In the library the A0 fall at
       175 ps and 1.92 fF is 76.8 ps with A1 low (the default) against
       61.4 ps with A1 high. ``set_case_analysis`` on the tied inputs and
       the stage pin A's non-linear load belong to the correlation.
     - ``test_when_groups_beside_the_slowest_default`` and
       ``test_between_miss_of_one_state_is_named`` in
       tests/test_stage_library.py, and signoff's arcs check, which
       simulates each ``when`` group at its own state. ``alto-loop
       correlate`` holds ``set_case_analysis`` on the tied inputs and sets
       each cell's delay beside a closed-loop ngspice run. The cell that
       drives pin A is +28.1% (inv_1) and +36.0% (mux2i_1) in H, past the
       25% of the cell check, and both stand on signoff/pending, while the
       half-periods lie within -0.18% and +0.11%
       (reports/correlation_tt_025C_1v80.md).
   * - DR-23
     - The opened path has seven inversions, so pairing each input
       transition with its own path's output slew pairs the edges wrongly,
       silently (+2.48% against +1.05% in na_pg).
     - gives a wrong figure
     - The rise input takes the fall-start path's Y rise slew and the fall
       input the rise-start path's Y fall slew, for at most 8 rounds.
     - ``test_rise_input_takes_the_fall_start_paths_rise`` (unequal slews in
       both orders), ``test_slews_just_past_one_percent_take_a_second_round``
       and ``test_slews_that_never_agree_fail_by_name`` in
       tests/test_correlate.py. Every path of the correlation converged in
       2 rounds.
   * - DR-24
     - The step's CI cost was not counted. Rebuilding the whole kit library
       and the stage libraries in CI would take CI past 60 minutes.
     - costs time
     - CI characterises inv_1 and nand2_1 afresh and writes the other four
       kit cells as they stand in the committed library
       (``alto-loop characterize --carry``), which signoff's ``rebuilt``
       check holds to the committed copy. The other tables are rebuilt
       outside CI, and signoff's arcs check simulates every table of both
       configurations again on each run.
     - The times that ``.ci/run`` prints for its parts. On a clean clone at
       revision ebe131d, run on 2 cores with an empty HOME and an empty
       cache, the whole run took 21 min 9 s. The parts that this step
       added or changed took 109 s (characterise, 851 runs of inv_1 and
       nand2_1), 3 s (mapping), 44 s (signoff of the kit cells with its
       three fault copies) and 12 s (signoff of the stage). The machine's
       other six cores were characterising the stage during the first
       16 minutes of that run.
   * - R4-1
     - At tt, G no longer charges when Z trips, but swings around VP by 1.5
       to 2 mV through two couplings: H's edge through D.pass's gate overlap
       pushes G up, and PD's gate charge pulls it down as X and Z fall. Z's
       trip crossing samples that swing near a zero, so the sign differs by
       loop (inv_1 0.60 mV above, a21oi_1 0.004 mV below, simulated), and
       cutting D.pass to 1 um moves inv_1 to 1.48 mV below. D.passp now
       enters the H period through the load on A (+0.104 ps/mV in inv_1).
     - note
     - Report G signed, with its least and greatest value over Z's trip
       level plus and minus 50 mV, for every row, loop and corner.
     - The loops report, which gives G - VP signed at Z's trip crossing and
       its least and greatest over the trip level plus and minus 50 mV in
       every row (reports/loops_tt_025C_1v80.md). The corners wait for
       ``plan:stage:driver_corners``.
   * - R4-2
     - At an ff-like point (1.95 V, -40 C, nMOS -15 mV, pMOS +20 mV), G
       overshoots VP at Z's trip in H by 1.32 mV (inv_1), 1.08 mV (nor2_2)
       and 0.93 mV (clkinv_4), and other D.passp sizes do not help (2.81 mV
       at 4/0.15, 2.36 mV at 8/0.15). The residual is the same offset in the
       measured and the predicted period, and the driver devices' leaks at
       tt are 0.007 mV or less each (simulated).
     - costs a gate
     - D.passp is not resized again. The driver check is recast on what the
       solve needs: the driver devices' rows of the leak table and the H
       period's sensitivity to D.passp, D.pass, D.n and E at every corner,
       with the signed G of R4-1 kept as a report.
     - The stage study at ss_100C_1v60 and ff_n40C_1v95 in all five loops
       (not built, ``plan:stage:driver_corners`` on signoff/pending).
   * - R4-3
     - At an ss-like point (1.6 V, 100 C, nMOS +15 mV, pMOS -20 mV) with the
       tt row levels, G is 1.05 mV (na_pd) and 1.22 mV (nc_pd) short of VP
       at Z's trip, against 1.38 and 1.88 mV at the old size, because
       D.passp is off at a VP of 0.775 V and D.pass alone holds G against
       PD's gate current (simulated).
     - costs a gate
     - As R4-2. Widening D.pass would raise the coupling of R4-1.
     - The pull-down rows of the corner study of R4-2 (not built,
       ``plan:stage:driver_corners``).
   * - R4-4
     - Pin A's capacitance rises from 21.3 fF to 26.8 fF in H and from 15.4
       to 18.9 fF in na_pd, VP carries 26.7 fC a period in H with a peak of
       570 uA, and the N-a pass-gate row's period rises by 87 ps. An ideal
       capacitor of the same charge moves the timed half-period by 0.9%
       (simulated), so the STA concern did not hold up.
     - note
     - Pin A is measured at each bias corner's VP, and VP's charge is
       counted in the stage's power groups.
     - The stage's library at its bias corners (not built,
       ``alto_loop:liberty:alto_loop__trinv_1/tt_025C_1v80/present``).
   * - R5-1
     - The switch pair has a weak range of VB between about 1.0 and 1.2 V,
       where the 8/0.5 um hvt pMOS barely conducts. Its DC resistance there
       is up to 6.6 times that of the old pair at tt (93 against 14.1 kOhm
       at 1.1 V), though lower at the row levels in use (4.9 against
       13.0 kOhm at 0.9 V). With the switches 60 mV weak and 0.2 V less gate
       drive (a 1.6 V emulation), 1 sigma of XS1N moved PG1 by 0.594 mV in
       the na_pg row alone (simulated, not the full solve).
     - costs a gate
     - Nothing at tt, where the rows use VB of 0.82 to 0.9 V and VDD, and
       calibration searches VB only between 0.72 and 0.92 V. Before the ss
       and ff corners, the switch pair is studied there, with a
       ``pfet_01v8_lvt`` 8/0.5 um switch (3.4 kOhm at 0.9 V in DC, not run
       in a loop) as the first candidate.
     - The stage study at ss_100C_1v60 and ff_n40C_1v95 (not built,
       ``plan:stage:switch_corners`` on signoff/pending), holding p1 within
       1 mV of VB at Z's trip and each switch's leak to 0.05 mV.
   * - R5-2
     - At the old levels, the new switches moved Z's rate off the anchor's
       by 0.27 to 0.53% in nc_pg, na_pd and nc_pd (simulated).
     - costs time
     - The five loops were calibrated again with the new netlist.
     - The row table at revision d718615, whose rates lie within 0.025% of
       the anchor in every loop, and CI's fresh run of the inv_1 loop's rows
       against it.
   * - R5-3
     - doc/stage.rst section 4 said that the netlist kept the studied sizes
       while the netlist carried the new ones (read).
     - costs time
     - Section 4 was written again from the study run of the new switches.
     - doc/stage.rst at this revision.
   * - R5-4
     - The configuration pins carry more load. The charge drawn on C1's
       rising edge went from 5.0 to 14.1 fC at VB of 0.9 V, and p1 takes
       387 ps instead of 295 ps to come within 1 mV of VB (simulated, stage
       alone).
     - note
     - C1 and C2 are characterised afresh in the stage's library. Every
       loop run sets its configuration before the transient and starts from
       the operating point, so no run changes C1 or C2 while it counts
       periods.
     - The stage's library and signoff's capacitance check (not built,
       ``alto_loop:liberty:alto_loop__trinv_1/tt_025C_1v80/present``).
   * - R5-5
     - Virtual chips must draw the new switch sigmas, 2.373 mV (XS1N,
       XS2N) and 2.750 mV (XS1P, XS2P), not 8.67 and 10.04 mV (reasoned).
     - note
     - Every sigma is taken from the netlist's own W and L.
     - tests/test_study.py, the local sigma of each switch, the off
       pull-down and the measured devices of the committed netlist.
   * - R5-6
     - XB1P is now the largest leaker, 0.139 mV into each pass-gate and 80%
       of their leak variance over 22 devices of the inv_1 loop
       (simulated).
     - note
     - None. The leak pairs, where the leak check misses, start from the
       largest leakers of the run.
     - The stage study of this revision (reports/stage_study_tt_025C_1v80.md).
   * - R5-7
     - The switch leaks of the probe hold. XS1N leaks 0.0148, 0.0290 and
       0.0168 mV into PG1, PG2 and PD, XS1P 0.0018 mV or less, at a
       condition number of 8.766 (simulated).
     - note
     - None.
     - The stage study of this revision.
   * - R5-8
     - The off pull-downs and the complement inverters leak 0.0011 mV or
       less, an off gate sits within 1.4 nV of ground even with the devices
       60 mV fast, and the kick on an off gate peaks at 3.8 mV (simulated).
     - note
     - None.
     - The stage study of this revision.
   * - R5-9
     - Droop and kick improved. In na_pg p1 moves by -35 and +39 mV around
       VB against -77 and +142 mV before, and sits 0.54 mV below VB at Z's
       trip against 1.42 mV (simulated).
     - note
     - None.
     - The stage study of this revision.
   * - R5-10
     - Share, H period, run time and period noise hardly moved: N-row shares
       0.833 to 0.860, H at 1329.2 against 1330.1 ps (simulated).
     - note
     - None.
     - The loops report of this revision.
   * - P1-1
     - Chip chip1026's coarse nMOS global came out at -59.1 mV against
       -6.6 mV injected, and the stop time of its coarse state in the
       clkinv_4 loop was predicted from the measured devices alone. Row
       na_pd ran about 25% longer a period than predicted and stopped with 7
       of the 8 rising crossings, so the chip was set aside.
     - costs a gate
     - The prediction is first order in frequency and takes the mean shift
       of each type outside the solve as that type's global, through the
       global sensitivities of every row, which the nominal state now runs
       in all seven rows (revision 0c66d0e). On the first run's cached
       coarse runs the worst period is 3.3% longer than the new prediction,
       25% with the old.
     - ``test_prediction_takes_the_globals_from_the_devices_outside_the_solve``
       in tests/test_estimate.py, and the proof run at 0c66d0e
       (reports/proof_tt_025C_1v80.md).
   * - P1-2
     - Chip chip1047's measured H run of the mux2i_1 loop logged "Dynamic
       gmin stepping failed" and then "True gmin stepping completed" at the
       transient's operating point. The refusal list held "gmin stepping
       failed", so the run was refused and the chip set aside.
     - costs a gate
     - A stepping failure refuses a run only when no later stepping method
       of the same run's log block completes. The same run, accepted, gave
       2.1304 ns against the nominal H period of 2.1289 ns.
     - The refusal tests in tests/test_batches.py, and the proof run at
       0c66d0e.
   * - R6-1
     - The new prediction was checked on the coarse runs only. The measured
       and update runs hold measured devices up to about 40 mV from the
       nMOS global, where a toy model of the na_pd row, concave in
       frequency, puts the period 9.5 to 18% above a first-order
       prediction. A run measures from any start while its period stays
       within 9/8 of the prediction.
     - costs time
     - Every batch of the estimator records the run whose period is longest
       against its prediction, and the proof report gives it beside the
       9/8 margin. It is not gated, because a run past the margin already
       fails by name on its crossings.
     - ``test_tally_names_the_run_longest_against_its_prediction`` in
       tests/test_batches.py, and the batch table of
       reports/proof_tt_025C_1v80.md.
   * - R6-2
     - The global sensitivities of every row add 24 runs a loop kind at the
       nominal state, 120 in all, which the budget of section 13 and the CI
       time do not count.
     - note
     - The H row of those sensitivities is the coarse step's matrix, so one
       set of global sensitivities serves both. The CI chip's part of
       ``.ci/run`` carries the 120 runs.
     - ``test_estimator_makes_one_update_of_fifty_five_runs_a_stage`` (77
       nominal runs a loop kind), and the times that ``.ci/run`` prints.
   * - R6-3
     - A completion that belongs to the next run, or an abort after the
       completion, must not let a stepping failure pass.
     - note
     - The refusal reads one run's own log block, and an abort line refuses
       whatever follows it. The count of runs accepted after a stepping
       failure is not reported.
     - ``test_a_completed_method_in_the_next_run_does_not_recover_a_failure``
       and ``test_an_abort_after_a_completed_method_is_refused`` in
       tests/test_batches.py.
   * - R6-4
     - Spreads of 50 chips set against estimates of 49 would compare
       different chip sets, and a set-aside chip is likely an extreme one.
     - note
     - The realised spreads, the histograms and the estimates are all taken
       over the estimated chips, and the report states their count.
     - ``test_a_failed_chip_is_set_aside_and_listed_by_chip_and_loop`` in
       tests/test_proof.py.
   * - R6-5
     - A failed run stores nothing, so a second ``alto-loop all`` simulates
       it again, and a failure that depends on the machine can vanish from
       the second report.
     - note
     - Not built. A failure record beside the cache, reported on every
       later run, stands on signoff/pending as
       ``plan:proof:failure_records``.
     - None yet.
   * - R6-6
     - Runs were stored as each session ended, so a lost worker lost the
       finished runs of its session too. Dask runs a lost session again in
       the same folder, where a worker lost only by its heartbeat may still
       be writing.
     - costs time
     - A lost session's runs whose log block ended are read and stored as
       usual. A fresh folder for each attempt is not built and stands on
       signoff/pending as ``plan:farm:attempt_folders``.
     - ``test_lost_session_keeps_the_runs_its_log_shows_ended`` in
       tests/test_batches.py, and
       ``test_lost_worker_loses_only_unfinished_runs`` in tests/test_farm.py.
   * - R6-7
     - A death signal tied to a short-lived thread, or set through
       ``preexec_fn`` in a threaded worker, could end or hang a session.
     - note
     - None. The launcher sets the signal itself after its fork, from the
       worker thread that waits for it, and checks its parent's pid after.
     - ``test_ngspice_ends_with_its_worker`` in tests/test_farm.py.
   * - R6-8
     - The coarse globals of the first run lay up to 55 mV off, with a
       spread of 22.4 mV (n) and 18.8 mV (p). The pilot's outside devices
       carry small fixed shifts, so its coarse step is nearly exact and it
       does not cover that range.
     - note
     - The proof report gives the coarse errors' spread and the largest
       error after the update of the chips whose coarse nMOS global lies
       beyond 30 mV (9 chips and 0.387 mV in the first run). A pilot chip
       at the coarse extremes is not built and stands on signoff/pending as
       ``plan:pilot:far_coarse``.
     - ``test_chips_with_a_coarse_global_just_past_thirty_millivolts_off``
       in tests/test_proof.py, and reports/proof_tt_025C_1v80.md.
