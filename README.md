# alto-loop

alto-loop tells a shuttle team how far OpenSTA's view of a ring-oscillator loop sits from transistor-level truth on sky130A, and which transistors explain the gap. It implements the in-situ method of "In-Situ Variability Characterization of Individual Transistors Using Topology-Reconfigurable Ring Oscillators" (Islam and Onodera), with configuration selection from "Extracting Device-Parameter Variations using a Single Sensitivity-Configurable Ring Oscillator" (Higuchi et al.). Every number comes from the project's own ngspice 45 batch runs, read from binary raw files with NumPy and SciPy.

This release holds the measurement chain, the Liberty library `alto_loop_tt_025C_1v80` of the six kit cells of the loops (`sky130_fd_sc_hd__inv_1`, `nand2_1`, `nor2_2`, `a21oi_1`, `mux2i_1` and `clkinv_4`), the stage's own libraries at its five bias pairs, a Yosys mapping check, the five ring-oscillator loops with the reconfigurable stage `alto_loop__trinv_1`, its calibrated rows and a run cache, the stage's identifiability and precision studies, virtual chips with the estimator of every stage's three measured shifts, its pilot and its CI chip, the 50-chip proof, and the STA correlation of every opened loop against ngspice. The gap attribution, the layout and the variation models are not built yet. signoff/pending lists every part of the plan that is still open.

## 1 Set-up

On a fresh machine with the tools of section 2, the first command runs the main job on its embedded default (the six kit cells' tt library, written to build/lib/tt_025C_1v80/alto_loop.lib, then every row of the five loops, checked against the committed row table, then the 50-chip proof of section 7, about 14,000 runs). The second passes the tests. Both are run from the clone's root, which holds the stage netlist and the row table.

    python3 -m pip install . && alto-loop all
    python3 -m pip install . && python3 -m pytest -q

CI runs `.ci/run`, which installs what it uses, runs the test command above, characterises inv_1 and nand2_1 afresh beside the other four kit cells carried from the committed library, runs the rows of the inv_1 loop afresh against the committed row table, takes S and the condition numbers of the inv_1 loop afresh against the committed stage study, runs one seeded chip through the estimator (section 6), runs the mapping check (section 3), runs `signoff run` whole on signoff/alto_loop.toml and signoff/alto_loop_stage.toml, and times every loop and row in OpenSTA against the row table (section 8). It prints the time of each part.

## 2 Tools

The project needs the tools below on PATH, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk).

| Tool | Version | Use |
|---|---|---|
| ngspice | 45 | every simulation, batch mode, one thread a run |
| OpenSTA (`sta`) | 3.1 | reads the library, table lookup cross-check |
| Yosys | 0.69 | reads the library, maps the designs of the mapping check |
| Icarus Verilog (`iverilog`, `vvp`) | 13.0 | simulates the mapped netlists |
| signoff | 1.6 | the project's sign-off |
| Python | 3.11 | NumPy, SciPy, pytest, Matplotlib and Dask distributed |

`signoff` is the project's sign-off. It re-simulates the written libraries against the kit's SPICE netlists and the stage's schematic netlist (signoff/alto_loop.toml for the kit cells, signoff/alto_loop_stage.toml for the stage at its five bias corners), and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

## 3 Library

The library `alto_loop_tt_025C_1v80` is characterised at tt, 25 C and 1.80 V from the kit's `sky130_fd_sc_hd` SPICE netlists and the combined device models (`libs.tech/combined/sky130.lib.spice`, section tt). The kit's Liberty is read only for its header thresholds, pin names, functions and declared arcs, never for values. Cell area is taken from the kit's LEF.

The measurement conditions are listed below.

| Quantity | Method |
|---|---|
| thresholds | read from the header of the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`: delay at 50%, slew from 20% to 80%, derate 1.0 |
| input waveform | linear ramp from 0 to 100% in the table slew divided by the slew threshold span, both edges in one run, the second starting 200 ps plus 80 ps per fF of load after the first ramp ends (8 ns more for the stage) |
| cell_rise, cell_fall, rise_transition, fall_transition | crossings by linear interpolation between samples, on the project's own grid |
| grid | 8 geometric slews (10 ps to 1.5 ns) and 8 geometric loads (0.5 fF to 180 fF), split wherever a table's value at the middle of an interval lies beyond 0.8 of 5% or 2 ps, which leaves a margin for signoff's own runs; a cell still beyond the bound after three splits is left out |
| side states | every side state that sensitises an arc is simulated, and the default timing group takes the slowest at each grid point |
| `when` groups | where an arc has more than one sensitising side state (mux2i_1's A0 and A1, a21oi_1's B1, the stage's A), one timing group with `when` and `sdf_cond` for each state beside the default group |
| rise_capacitance, fall_capacitance | charge drawn from the input's source over its edge, divided by VDD, median over the grid; a pin that switches no arc (the stage's C1 and C2) is toggled at each grid slew in every legal state with the output held |
| leakage_power | every source's current times its level (VPWR, and the stage's VB and VP) in every legal input state, at a gmin of 1e-15 S |
| internal_power | energy of the edge from every source, less leakage and, for an output rise, the load's C times VDD squared |

In mux2i_1 the node between the unselected data input's pMOS and the select pMOS in series with it floats (A1 and S low for the A0 arcs, A0 low and S high for the A1 arcs), so a rise that follows a longer idle than that spacing is slower than the tables and can lie beyond the arc bound.

At ngspice's default gmin of 1e-12 S the gmin conductances carry most of the leakage current (3.46 pW against 0.225 pW for `inv_1` with A low, in signoff's run of this library), so every run and signoff's own runs use 1e-15 S.

The committed copy liberty/tt_025C_1v80/alto_loop.lib states the command that generated it (`alto-loop characterize`, whose default is the six cells: 4,985 runs and 217 s on 8 cores in the run at revision e1b4180). CI characterises inv_1 and nand2_1 afresh and writes the other four cells as they stand in the committed copy (`--carry`), and signoff's `rebuilt` check holds the result to the committed copy. signoff's arcs check simulates every table of all six cells again on each run. The kit-median error, the worst arc item and the grid of each cell are in reports/library_tt_025C_1v80.md, and the session benchmark in reports/benchmark_sessions.md.

The stage `alto_loop__trinv_1` has one library for each bias pair of the row table, liberty/tt_025C_1v80/alto_loop_stage_PAIR.lib for the pairs pg, nc_pg, pd, nc_pd and h, each the stage alone at one corner of the locked signoff/alto_loop_stage.limits.toml. `alto-loop characterize --stage` reads each corner's VB and VP from that file's params, refuses by name a row table whose levels lie more than 0.1 mV from them, and characterises the schematic netlist cells/alto_loop__trinv_1.spice with VB and VP held at those levels. The cell has `function : "!A"` and `dont_use : true`, a default timing group of A to Y at the slowest topology and one group with `when` for each of N-a (C1&!C2), N-b (!C1&C2) and N-c (C1&C2). VB and VP are bias pins with a direction alone. The stage has no layout yet, so its area is 0. signoff counts the bias sources with VPWR in its leakage and energy checks, so the library does too. The five libraries take 1,885 runs, 377 a pair, and about 20 minutes on 7 cores, so they are rebuilt outside CI, and signoff/alto_loop_stage.toml, which CI runs whole, simulates their tables again. cells/alto_loop__trinv_1.v is the stage's Verilog model, which signoff's logic check holds to the netlist.

`alto-loop map` checks that Yosys can map with these libraries. It maps a 4-bit adder with carry in (tests/cases/mapping/adder4.v) onto the kit library, and a design that instantiates the stage beside some logic (stage_logic.v) onto the kit library with each stage library read beside it by `read_liberty -lib`. Yosys's default ABC script crashes yosys-abc on the six cells, and ABC refuses a library of one or two cell classes, so the check runs the explicit ABC script altoloop/yosys/map.abc with the kit library alone and the stage marked `dont_use`. Each mapped netlist is simulated in Icarus Verilog against its RTL on every input vector with the kit's Verilog models and the stage's model, and any difference fails. reports/mapping_tt_025C_1v80.md gives the cells used.

## 4 Loops

Each loop is an odd ring of seven stages: the enable NAND `sky130_fd_sc_hd__nand2_1` (EN on pin A, the loop on pin B), five kit cells of one kind (the loop on nor2_2's A with B low, on a21oi_1's A1 with A2 high and B1 low, and on mux2i_1's A0 with A1 high and S low) and the stage. The period is taken at the NAND's output as the mean of four periods after three settling periods, and every transient runs for 11 of the row's nominal periods with a maximum time step of a 200th of the loop's anchor period and a `reltol` of 1e-5. That setting was taken from the precision study (section 5), and reports/loops_tt_025C_1v80.md states why. The stage's schematic, pins and rows are given in doc/stage.rst.

The bias levels of each loop kind are calibrated once at the nominal state by `alto-loop loops --calibrate`, which writes the row table cells/rows/tt_025C_1v80.json. The anchor row (N-a, pass-gate group, VB and VP at 0.9 V) keeps its levels, and the level of every other N row is found by 12 bisection steps between 0.72 V and 0.92 V, so that Z falls through the output buffer's trip point at the anchor's rate. The rate is taken over the trip point plus and minus 50 mV. The table also holds each row's stop time, maximum step and measured period, so a later run of a row is exactly the calibrated one, and it names the SHA-256 of the stage netlist and the run setting that it was calibrated for. A table of another netlist or setting is refused by name. reports/loops_tt_025C_1v80.md gives every row, the one-core time of a run, the model-load time, the budget of the 50-chip proof and two benchmarks.

A threshold shift is added to the model's own `delvto`, in volts: the session reads every device's `delvto` once after the load, and each run writes that value plus its shift. A shift beyond 0.2 V is refused.

Every run is keyed by the SHA-256 of its whole text (deck, alter lines, analysis, vectors, the content of every included file, followed through the model library, and the ngspice version). An accepted run's raw file is kept under that key in build/cache, or in the folder that `ALTO_LOOP_CACHE` names, and is never simulated again. A failed or aborted run stores nothing.

## 5 Stage study

`alto-loop study` asks whether the six rows can tell the stage's three measured devices apart in every loop kind, and writes reports/stage_study_tt_025C_1v80.md with its figures in reports/stage_study_tt_025C_1v80.json. The solve is in frequency, with S a central difference of 2 mV and an offset column of -1/T^2 for a time common to every row. The study measures the condition number of P S and of the pass-gate rows' 3 by 3, the leak of every transistor outside the solve at plus and minus 1 sigma of the mismatch law, the common nMOS and pMOS couplings at plus and minus 5 mV, and the H sensitivity of every transistor. From those it computes the random error of each estimate with the refined globals of the estimator, every local shift of the five loops summed through its leak and through the globals. The corner cube runs one Newton update at the eight corners of plus or minus 30 mV and at the four global corners of the worst of them, in 1/T for every loop and in T and ln T for the loops that `--compare` names (all by default), each transient 14 nominal periods long. Two more simulations, with every outside device at 1 sigma signed along the largest leak sum and with every sign reversed, check the leak table within 10%, the first state alone and half their difference. The same check runs again on the resolved leaks alone (those beyond 3 sigmas of the leak table's noise), because each sign of the full state follows a noisy leak and so every unresolved device adds about 0.8 noise sigmas to the summed table. In a loop where either check of the full state misses, the five largest leakers into that estimate are shifted two at a time at both signs, and each pair's move is set against its two leaks in the table. The study is about 10,000 runs, so it is a run of its own and not part of CI. Its misses of the stage's bounds and of the leak check stand on signoff/pending by loop with their values.

The precision study sweeps the `delvto` of PG1 (row na_pg) and PD (row na_pd) of the inv_1 loop over plus and minus 1 mV in 0.1 mV steps at five run settings (100 to 800 steps a period). The period noise is the residual of a quadratic fit, and the rule holds when that noise in frequency times the 2-norm of the estimate rows of pinv([S | u]) stays under 0.1 mV. The report names the setting of least one-core time a run whose rule figure stays within 25% of that limit in both sweeps. `alto-loop study --report L` runs it first and writes reports/precision_tt_025C_1v80.md, and the study takes the noisiest sweep at its own settings for the noise of its leak table. `alto-loop study --precision` runs the precision study alone.

## 6 Virtual chips and the estimator

A virtual chip carries the five loops, and every transistor of them (kit cells, the enable NAND and the stage) gets a threshold shift. The shift is a chip-wide global of its type, drawn uniform within plus or minus 10 mV, plus a local shift drawn by Pelgrom's law with 3.356 mV um for nMOS and 5.5 mV um for pMOS (`sw_mm_vth0` of the kit's model files), the stage's pass-gates taking 1.5 times the nMOS coefficient. Each total is redrawn until it lies within plus or minus 30 mV. Chip k of a batch draws from a NumPy Generator seeded with the base seed plus k (1000 by default). A chip file holds its seed, its globals and the total of every device in mV, by loop and instance path. The reader refuses a missing or unknown loop or device, a total beyond 30 mV, a global beyond 10 mV, a file that breaks its own stated rule, and garbled JSON, each by name.

The estimator takes every chip through the steps below, and each step is one batch of runs through the cache. S and the prediction are in frequency, the offset column is -1/T^2 of the prediction, and every solve is [S | u] (v, c) = d by least squares with d = 1/T_meas - 1/T_pred.

| Step | Runs a chip | Does |
|---|---:|---|
| measurement | 35 | the seven rows of the five loops at the chip's shifts |
| coarse globals | 0 | the nMOS and pMOS globals by least squares on the five H periods |
| prediction | 30 | the six solve rows at the coarse globals with no local shift |
| first solve | 0 | each stage with S at the nominal state, totals are the coarse nMOS global plus v |
| refined globals | 0 | the nMOS global is the mean of the 15 first totals, the pMOS global is solved from the H periods with it held |
| update | 210 | S and the prediction at the refined globals with each stage's devices at their first estimates, then one Newton step |

S at the nominal state (seven rows, central differences of 2 mV) and every row with every device of one type at plus and minus 5 mV are run once a revision, as runs of 11 nominal periods. Every run of a chip's state lasts nine of its own periods, its settling and measured periods plus two, predicted to first order in frequency. The prediction takes the mean shift of each type outside the solve as that type's global through the global sensitivities of the row, and the measured devices' moves from the nMOS global through S. A run with too few crossings fails by name. In the first proof run the prediction held the measured devices alone, and a coarse state 52 mV from the chip's nMOS global ran 25% longer than predicted and stopped short (section 7). The estimator makes exactly one update, counts it, and prints each shift before and after it with the condition number of P S and of the pass-gate rows' 3 by 3 in both solves. Every recovered total is held to 3 mV of the injected one. With `--check`, the period model of every stage (the prediction at the first estimates plus S times the move from them plus the update's common time) is played back at two unseen states, the estimate plus and minus 5 mV on each measured device with signs drawn from the chip's seed, in fresh runs held to 5% or 2 ps. S at the first chip's inv_1 update state is taken again at 4 mV and held to the 2 mV figure within 2% or 0.05 ps/mV.

The pilot (`alto-loop chips --pilot`) runs twelve corner chips, whose files are in tests/cases/pilot. In the first eight the three measured totals of every stage stand at one corner of plus or minus 30 mV with the globals at zero. The last four take each loop's worst corner of those eight with the globals at their plus or minus 10 mV corners. Every other device stands at its global plus its design point, which is four times its share of the leak sum's root sum of squares, in its own sigmas, along its leak into the loop's estimate of largest leak sum. reports/pilot_tt_025C_1v80.md gives every shift before and after the update. In its run every one of the 180 shifts came within 3 mV, the largest at 7.441 mV before the update and 2.097 mV after it. Four shifts lie beyond the 1.5 mV corner bound of the stage's requirements, because the refined nMOS global of a corner chip is the mean of 15 totals that share one corner, and they stand on signoff/pending.

The planted faults run the estimator whole on a stand-in. tests/cases/standin_tt_025C_1v80.json holds each row's nominal period and its slope to every device of the five loops, from the stage study's small-signal runs (`alto-loop study --standin PATH`), and the stand-in answers every run from it, linear in frequency. The fixture chip tests/cases/fixture_chip/chip901.json keeps the PG1, PG2 and PD totals of every stage 10 mV or more apart (`alto-loop chips --apart 10`), so that a swapped column moves an estimate by about 20 mV.

## 7 The 50-chip proof

`alto-loop all` ends with the proof of step 3. It draws 50 chips from seed 1000 on (`PROOF_SEED` and `PROOF_CHIPS` of altoloop/proof.py) and takes them through the five loops and the estimator with one update, each step one batch over every core. Every figure goes to build/proof/proof_tt_025C_1v80.json, with the command, revision, cores, wall and CPU time of the run and the periods of its first chip. A run that fails is never made again. Its chip is set aside whole and named with the loop and the failure, because the chip's globals need the H periods of all five loops and its refined nMOS global needs all 15 first totals.

`alto-loop report --proof --label L` writes reports/proof_tt_025C_1v80.md from those figures, with the error histograms by role as a PNG and every figure in a JSON beside it. Every shift beyond 3 mV and every chip set aside stands on signoff/pending by chip, loop and device, and blocks the release. `alto-loop benchmark --proof` times a fixed sample of 100 of the proof's runs (the measured runs of its first three chips) without the cache, in sessions of 8 on one worker, one process a run, and sessions of 8 on every worker, and a session of no runs on each loop deck for the model load. The proof run again from the full cache (`--cached`) must give the first pass's figures exactly.

In the proof run of 2026-12-21 (`alto-loop all` at revision 0c66d0e on the 8 cores of the machine, 58.5 minutes and 429 CPU minutes, 14,135 estimator runs and none failed), all 750 shifts of the 50 chips came within 3 mV. The largest error was 7.940 mV before the update and 0.706 mV after it, so no shift lay beyond the stage's 1.5 mV corner bound. The estimated pass-gate to pull-down spread ratio was 1.5574 against 1.6688 realised from the injected locals, 6.67% under it, because the refined nMOS global is the mean of each chip's own 15 first totals while the realised locals are taken about the injected global. Taken about each chip's own mean, the two ratios agree within 0.45%. The expected 3% is missed, and that stands on signoff/pending. An earlier run at c9a564d set aside two chips: a coarse state 52 mV from its chip's nMOS global, whose stop time ignored the globals, stopped one crossing short (P1-1 of doc/design_review.rst), and an operating point that true gmin stepping completed after dynamic gmin stepping failed was refused (P1-2). Both were fixed before the proof run, and the 48 chips that both runs estimated gave the same updated totals. On a sample of 100 of the proof's runs, one ngspice process a run took 3.50 times the CPU of sessions, because a model load costs 6.2 s, 78.8% of a single run's CPU against 5.6% of the proof's in sessions of 64. Eight workers ran the sample 3.90 times faster than one, at 47% more CPU a run. The whole proof again from the full cache took 36 s, most of it the library's characterisation, which is not cached. The report's performance table names the runs that made these figures.

## 8 STA correlation

`alto-loop correlate` asks how far OpenSTA's view of each loop sits from ngspice. Each loop is written as a structural Verilog netlist opened at the enable NAND's pin B, with the stage's Y an output port loaded with the NAND's pin B capacitance from the library being timed. EN, C1, C2 and the loop cells' tied inputs are held by `set_case_analysis` at the loop decks' levels, so the row's own `when` arcs are timed. The script altoloop/tcl/loop_path.tcl reads, links, constrains and reports both paths. The path has seven inversions, so the rise input takes the fall-start path's Y rise slew and the fall input the rise-start path's Y fall slew, and both paths are timed again until every input slew agrees within 1% (at most 8 rounds). The half-period is the mean of the two path delays, set against half the row table's ngspice period.

Every row of the five loops is timed twice, with the project's own library and with the kit's shipped tt Liberty for the kit cells, each with the stage's library of the row's bias pair. The own library must lie within 10% and the shipped class within one class bound of 20% on plain netlists, because the shipped tables carry the layout's parasitics (signoff's reference comparison puts them a median of +7.7% from the plain netlists, and the opened plain ring of the enable NAND and six inv_1 timed +16.7% with them against +0.24% with the own library, on a half-period of 199.68 ps in ngspice). In the run of reports/correlation_tt_025C_1v80.md the own library lay from -0.18% to +3.36% and the shipped class from +0.00% to +11.83%, farthest in H, where the kit cells carry the most of the path.

Each cell's delay on the own library's paths is set beside the same stage's delay in an ngspice run of the closed loop, from the crossing of its input to that of its output. In the H rows of inv_1 and mux2i_1 every cell must lie within 25%, and elsewhere each cell beyond 10% is named in the report. The fall of the fifth loop cell into the stage's pin A is 28% (inv_1) and 36% (mux2i_1) slow in OpenSTA, because pin A is a non-linear load that the library gives as one capacitance, and both stand on signoff/pending. The H row of each loop keeps its script and its OpenSTA report as a golden pair under tests/cases/correlate, written by `alto-loop correlate --golden`, and a test runs the script again and compares the report as text.

## 9 Commands

The command `alto-loop` has one subcommand a step. Those of this release are listed below.

| Command | Does |
|---|---|
| `alto-loop all [--seed N --count K]` | the embedded default: characterises the tt library, runs the five loops and takes the proof's 50 chips through the estimator (section 7), writing their figures to build/proof |
| `alto-loop report --proof --label L [--cached F] [--earlier F] [--fixture F]` | writes reports/proof_C.md, its PNG and its JSON from the proof's figures, with the pass from the full cache, an earlier run's failures and the known-answer fixture |
| `alto-loop benchmark --proof` | times the proof's sample of 100 runs without the cache, into build/proof |
| `alto-loop loops [--loops ...]` | runs every row of the loops at the committed levels, checks each period against the row table within 0.01% and G against VP within 1 mV at Z's trip crossing, and prints G - VP signed with its least and greatest over the trip level plus and minus 50 mV |
| `alto-loop loops --calibrate` | calibrates the bias levels first and rewrites the row table |
| `alto-loop loops --report L` | also measures the one-core times and both benchmarks and writes reports/loops_C.md |
| `alto-loop study [--loops ...] [--report L]` | runs the precision and stage studies, prints each loop's figures and misses, and with `--report` writes both reports |
| `alto-loop study --loops inv_1 --sample` | S and the condition numbers of a loop afresh, against the committed study within 1% and the bound of 20 |
| `alto-loop loops\|study --stage PATH --rows PATH` | a probe of another stage netlist with its own row table; calibration writes that table, and the reports go to build/reports, so the committed table and reports are never touched |
| `alto-loop chips --seed N --count K [--apart MV]` | draws K chips from seed N on and writes their files to build/chips |
| `alto-loop chips --pilot [--report L]` | builds the pilot's corner chips, estimates them and writes their files and reports/pilot_C.md |
| `alto-loop estimate (--seed N --count K \| --chips FILE ...) [--check]` | measures the chips, estimates every stage's shifts with one update, and with `--check` plays the period model back and takes S at twice the step |
| `alto-loop study --standin PATH` | writes the stand-in's linear period model of the five loops |
| `alto-loop characterize --corner C [--cells ...] [--carry LIB]` | writes build/lib/C/alto_loop.lib and its summary, of the six kit cells by default; with `--carry`, LIB's other cells are written as they stand |
| `alto-loop characterize --corner C --stage [PAIR ...]` | writes the stage's library at each bias pair (all five by default) to build/lib/C/alto_loop_stage_PAIR.lib, with a summary each |
| `alto-loop correlate [--loops ...] [--rows ...] [--libraries ...] [--golden] [--label L]` | times every opened loop and row in OpenSTA with both libraries against the row table's periods, compares each cell with a closed-loop ngspice run, and writes reports/correlation_C.md |
| `alto-loop map` | maps the designs of the mapping check with Yosys, simulates them against their RTL and writes reports/mapping_C.md |
| `alto-loop report --label L` | writes reports/library_C.md from the last characterisation of the kit cells and the stage and both sign-off runs |
| `alto-loop benchmark --label L` | characterises both cells in sessions and one process a run |

`characterize` prints a progress line as each round of runs starts and ends. Runs are grouped in sessions of a fixed count (64 by default). A session is one `ngspice -b` process in its own run folder that loads the models once, changes each run by `alter`, writes one binary raw file a run and then destroys its plots. Every run writes every alterable value of its deck, so a result never depends on the run before it. A run is accepted only when its log shows no abort and its last time point is its stop time. ngspice tries dynamic gmin, true gmin and source stepping in turn for an operating point and warns as each one fails, so a failed method refuses the run only when no later method completes. Sessions run over a process pool of one worker a core (`--workers`, at least 1). A batch that runs for more than 2 s prints its runs done of runs planned on stderr.

Where a team outgrows one machine, every command takes `--scheduler ADDRESS`, which hands the same sessions to a Dask distributed scheduler in place of the local pool. Each session is still one ngspice process with one thread in its own run folder. Every worker needs this package, ngspice and the kit, and the run folders and the cache folder (`ALTO_LOOP_CACHE`) must lie on a file system that every worker shares. A worker must run one session at a time, so it is started with one thread.

    dask scheduler --port 8786                                   # on the head machine
    dask worker tcp://HEAD:8786 --nthreads 1 --nworkers 8        # on each farm machine
    ALTO_LOOP_CACHE=/shared/cache alto-loop all --scheduler tcp://HEAD:8786 --runs /shared/runs

A worker that dies loses only the sessions that it had not finished, because every accepted run is stored in the cache as its session ends. Dask may run a lost session again on another worker with the same text. Otherwise the batch reports the lost runs by name, and a second run of the command simulates only those.

## 10 Verification

The tests cover the raw reader, the thresholds, the waveform measurements, the table lookup (one point against OpenSTA's `report_dcalc`), the session runner (a forced abort, memory over 50 runs, order independence), the run cache (a changed included file, alter line or ngspice version misses, an aborted run is never stored), the library's capacitance, leakage and energy against second simulations, and the loops: `delvto` read back as the model's value plus exactly the shift, the drain current's change against gm times the shift, G against VP, and one period against the summed stage delays of the opened ring driven at the loop's own period, high time and slews (a second simulation, within 1%). The stage study's tests solve synthetic loops: a time added to every row leaves the three estimates in place in each solve while a column of ones in frequency does not, planted shifts come back in each solve and with the deviation's sign reversed come back negated, the condition number of P S matches a hand value and ignores the offset's scale, and the random error with refined globals matches a 40,000-chip draw of the estimator's own chain within 3%, which a doubled or negated coupling misses. The leak-pair tests find a planted product of two shifts in one row and its even part, and pick the largest interaction in either order. The resolved leak check keeps a leak just past 3 noise sigmas and drops one just short of it, and it drops the planted noise of two silent devices that the full sum keeps. The precision tests recover planted period noise, catch a factor of 2 in the rule figure, and choose the cheapest setting within 25% of the limit, refusing one just past it in one sweep and one whose runs came from the cache. A probe's stage netlist that does not exist, and a row table of another netlist or run setting, are refused by name, and a probe's calibration never touches the committed table. The chip tests take the realised sigma of 2,000 pass-gate draws against 5.03 mV within 5%, refuse a total of 30.001 mV and keep 29.999 mV, and refuse chip files by name. The estimator's tests recompute the condition number of Eq. (10) of the Islam and Onodera paper (9.972 against its stated 10, held to the hand value 9.97), recover a chip exactly where frequency is linear in every shift and global shifts exactly where the period is, count 55 runs a stage and one update, stop a run at nine predicted periods and fail one that is a crossing short by name, and hold the recovery bound, the playback and the sensitivity cross-check just past their limits in both signs. The playback meets fresh runs to 0.5% where every device moves every row, which a common time of the wrong sign misses. The stand-in is held to a fresh ngspice run at the fixture chip's inv_1 state within 5% or 2 ps. The proof's tests count the error histograms with values just past each end and on an inner edge, take the spreads and their ratio against a hand calculation, pick the largest error and the condition numbers in both orders, hold a shift of 3.0001 mV as a miss and 2.9999 mV as none, refuse a missing or garbled figures file and a pass from the cache with other figures, and set aside a chip whose measured, coarse or update state failed while the other chip goes on. One stage of the proof's first chip (tests/cases/proof/known_answer_inv_1.json, written by `alto-loop report --proof --fixture`) is solved again with plain NumPy least squares from its periods, within 0.01 mV of the first estimate and of the update. The farm's tests run 20 runs on a Dask LocalCluster of two workers against the local pool, bit for bit, for the divider deck and for periods of the inv_1 loop, and kill a worker mid-batch: every run finished before the kill stays in the cache and is never run again, and a second batch simulates only the runs that are missing. The library's tests give each side state of an arc its own `when` group beside the slowest default, find a between-point miss of one state only in that state's group, refuse a row table whose VB or VP lies 0.11 mV from its stage corner in either sign and keep one 0.09 mV from it, refuse a garbled or missing limits file and a missing or extra stage corner by name, count the bias sources' energy in a hand-computed run, toggle the stage's C1 and C2 only in legal states, and carry the other cells of a committed library unchanged while refusing one of another corner or without the cell. The correlation tests pair the rise input with the fall-start path's Y rise slew and the reverse for unequal slews in both orders, stop at slews within 1% and take a second round just past it, fail a loop whose slews never agree by name after 8 rounds, read the golden reports and fail a garbled line, an OpenSTA warning or a path whose delays do not sum to its arrival, and hold a cell at 25% just past each side. The mapping tests map a 4-bit adder onto the kit library and the stage design beside each stage library with Yosys and simulate every input vector of both against the RTL in Icarus Verilog. A committed netlist of the adder with one nand2_1 made a nor2_2 fails with 256 mismatches in 512 vectors, and a garbled or missing library, a missing Yosys or Icarus Verilog and a simulation without its result line fail by name. The planted faults `delvto_mv` (shifts written in mV), `swapped_column` (the pull-down's column of S exchanged with PG1's) and `deviation_sign` (prediction minus measurement) must fail their tests on a value in a copy of the project, which signoff's faults check runs. signoff checks logic, Liberty reading by OpenSTA and Yosys, every delay and slew table against fresh ngspice runs on and between grid points, capacitance, leakage and energy within a factor of 1.35, and the median error against the kit's tables. doc/design_review.rst holds the project's review table.
