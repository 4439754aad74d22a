# alto-loop

alto-loop tells a shuttle team how far OpenSTA's view of a ring-oscillator loop sits from transistor-level truth on sky130A, and which transistors explain the gap. It implements the in-situ method of "In-Situ Variability Characterization of Individual Transistors Using Topology-Reconfigurable Ring Oscillators" (Islam and Onodera), with configuration selection from "Extracting Device-Parameter Variations using a Single Sensitivity-Configurable Ring Oscillator" (Higuchi et al.). Every number comes from the project's own ngspice 45 batch runs, read from binary raw files with NumPy and SciPy.

This release holds the measurement chain and the first Liberty library, `alto_loop_tt_025C_1v80`, with `sky130_fd_sc_hd__inv_1` and `sky130_fd_sc_hd__nand2_1`. The loops, the reconfigurable stage, the estimator, the STA correlation and the variation models are not built yet. signoff/pending lists every part of the plan that is still open.

## 1 Set-up

On a fresh machine with the tools of section 2, the first command runs the main job on its embedded default (the tt library of this release, written to build/lib/tt_025C_1v80/alto_loop.lib). The second passes the tests.

    python3 -m pip install . && alto-loop all
    python3 -m pip install . && python3 -m pytest -q

CI runs `.ci/run`, which installs what it uses, runs the test command above, characterises both cells afresh and runs `signoff run signoff/alto_loop.toml` whole.

## 2 Tools

The project needs the tools below on PATH, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk).

| Tool | Version | Use |
|---|---|---|
| ngspice | 45 | every simulation, batch mode, one thread a run |
| OpenSTA (`sta`) | 3.1 | reads the library, table lookup cross-check |
| Yosys | 0.69 | reads the library |
| signoff | 1.6 | the project's sign-off |
| Python | 3.11 | NumPy, SciPy and pytest |

`signoff` is the project's sign-off. It re-simulates the written library against the kit's SPICE netlists, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

## 3 Library

The library `alto_loop_tt_025C_1v80` is characterised at tt, 25 C and 1.80 V from the kit's `sky130_fd_sc_hd` SPICE netlists and the combined device models (`libs.tech/combined/sky130.lib.spice`, section tt). The kit's Liberty is read only for its header thresholds, pin names, functions and declared arcs, never for values. Cell area is taken from the kit's LEF.

The measurement conditions are listed below.

| Quantity | Method |
|---|---|
| thresholds | read from the header of the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`: delay at 50%, slew from 20% to 80%, derate 1.0 |
| input waveform | linear ramp from 0 to 100% in the table slew divided by the slew threshold span, both edges in one run |
| cell_rise, cell_fall, rise_transition, fall_transition | crossings by linear interpolation between samples, on the project's own grid |
| grid | 8 geometric slews (10 ps to 1.5 ns) and 8 geometric loads (0.5 fF to 180 fF), split wherever a table misses 5% or 2 ps between grid points |
| side states | every side state that sensitises an arc is simulated, and the arc takes the slowest at each grid point |
| rise_capacitance, fall_capacitance | charge drawn from the input's source over its edge, divided by VDD, median over the grid |
| leakage_power | supply current times VDD in every input state, at a gmin of 1e-15 S |
| internal_power | supply energy of the edge, less leakage and, for an output rise, the load's C times VDD squared |

At ngspice's default gmin of 1e-12 S the gmin conductances carry most of the leakage current (3.46 pW against 0.225 pW for `inv_1` with A low, in signoff's run of this library), so every run and signoff's own runs use 1e-15 S.

The committed copy liberty/tt_025C_1v80/alto_loop.lib states the command that generated it, and signoff's `rebuilt` check holds it to the library built in CI. The kit-median error of each cell and the grid of each cell are in reports/library_tt_025C_1v80.md, and the session benchmark in reports/benchmark_sessions.md.

## 4 Commands

The command `alto-loop` has one subcommand a step. Those of this release are listed below.

| Command | Does |
|---|---|
| `alto-loop all` | the embedded default: characterises the tt library |
| `alto-loop characterize --corner C --cells ...` | writes build/lib/C/alto_loop.lib and its summary |
| `alto-loop report --label L` | writes reports/library_C.md from the last characterisation and sign-off |
| `alto-loop benchmark --label L` | characterises both cells in sessions and one process a run |

Runs are grouped in sessions of a fixed count (64 by default). A session is one `ngspice -b` process in its own run folder that loads the models once, changes each run by `alter`, writes one binary raw file a run and then destroys its plots. Every run writes every alterable value of its deck, so a result never depends on the run before it. A run is accepted only when its log shows no abort and its last time point is its stop time. Sessions run over a process pool of one worker a core (`--workers`).

## 5 Verification

The tests cover the raw reader, the thresholds, the waveform measurements, the table lookup (one point against OpenSTA's `report_dcalc`), the session runner (a forced abort, memory over 50 runs, order independence) and the library's capacitance, leakage and energy against second simulations. signoff checks logic, Liberty reading by OpenSTA and Yosys, every delay and slew table against fresh ngspice runs on and between grid points, capacitance, leakage and energy within a factor of 1.35, and the median error against the kit's tables. doc/design_review.rst holds the project's review table.
