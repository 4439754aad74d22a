.. ---------------------------------------------------------------------------
.. stage.rst: requirements of the reconfigurable stage
.. ---------------------------------------------------------------------------

========================================
alto_loop__trinv_1 requirements
========================================

1 Design
========

``alto_loop__trinv_1`` is the project's topology-reconfigurable inverter, built
from ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt`` devices. It
holds two nMOS pass-gates and a pull-down, and its three nMOS-sensitive
topologies N-a, N-b and N-c are those of Fig. 4 of "In-Situ Variability
Characterization of Individual Transistors Using Topology-Reconfigurable Ring
Oscillators" (Islam and Onodera). The netlist cells/alto_loop__trinv_1.spice
holds the schematic of the identifiability study, with every size a
parameter. It is the starting schematic of the plan with D.passp and the gate
switches sized by the study (section 4), and the study must show every bound
of section 2 at tt, 1.8 V in all five loop kinds.

An inverter E makes H, the complement of A. The pull-down's gate G is pulled
to ground by D.n while A is high, and is connected to VP by a transmission
gate (D.pass, gate H, beside D.passp, gate A) while A is low. The pull-up PU
(gate H) charges the internal node Z while A is high. While A is low, Z is
discharged through PG1 or PG2 into node X and from X through PD to ground.
Each pass-gate's gate is switched by its configuration pin between VB (a
transmission gate) and ground (an nMOS), through a complement inverter inside
the cell. The buffer B1 inverts Z onto Y, so the stage inverts.

The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Kind
     - Function
   * - A
     - input
     - logic
     - stage input
   * - C1, C2
     - input
     - logic, full swing
     - high turns pass-gate 1 or 2 on at VB
   * - VB
     - input
     - bias
     - gate level of a pass-gate that is on
   * - VP
     - input
     - bias
     - level of G while A is low
   * - Y
     - output
     - logic
     - ``!A``
   * - VPWR, VGND, VPB, VNB
     - supply
     - power
     - as the kit's cells

Every figure of the rows, the libraries and the estimator takes VB and VP
from ideal sources. VP supplies G's charge every cycle and G drives PD, so a
resistance in VP's source shifts the pull-down rows as PD's own threshold
would, and VB's source shifts the pass-gate rows likewise.

The stage has one Liberty library for each bias pair of the rows at tt,
liberty/tt_025C_1v80/alto_loop_stage_PAIR.lib for the pairs pg, nc_pg, pd,
nc_pd and h, with VB and VP at the params of that corner of the locked stage
limits. In each, the cell has ``function : "!A"`` and ``dont_use : true``,
one timing group of A to Y with ``when`` for each of N-a (``C1&!C2``), N-b
(``!C1&C2``) and N-c (``C1&C2``) beside the default group at the slowest, and
VB and VP as pins with a direction alone. C1 and C2 both low is not legal
(``legal = "C1 | C2"`` in signoff/alto_loop_stage.toml). Leakage and internal
power count VB and VP as sources beside VPWR. cells/alto_loop__trinv_1.v is
the stage's Verilog model, which gives x for Y with C1 and C2 both low and A
low. The library report reports/library_tt_025C_1v80.md gives each corner's
grid, pin capacitance, leakage and worst arc item.

The devices and their sizes (W/L in um) are below. The three
measured devices are PG1, PG2 and PD.

.. list-table::
   :header-rows: 1

   * - Instance
     - Type
     - W/L
     - Role
   * - XEN, XEP
     - nfet_01v8, pfet_01v8_hvt
     - 1/0.3, 2/0.3
     - inverter E, H from A
   * - XDN
     - nfet_01v8
     - 2/0.5
     - pulls G low while A is high
   * - XDPASS, XDPASSP
     - nfet_01v8, pfet_01v8_hvt
     - 4/0.5, 16/0.15
     - connect G to VP while A is low
   * - XC1N, XC1P, XC2N, XC2P
     - nfet_01v8, pfet_01v8_hvt
     - 0.65/0.15, 1/0.15
     - complements of C1 and C2
   * - XS1N, XS1P, XS2N, XS2P
     - nfet_01v8, pfet_01v8_hvt
     - 4/0.5, 8/0.5
     - connect a pass-gate's gate to VB
   * - XS1OFF, XS2OFF
     - nfet_01v8
     - 1/0.15
     - hold a pass-gate's gate at ground
   * - XPU
     - pfet_01v8_hvt
     - 4/0.15
     - charges Z
   * - XPG1, XPG2
     - nfet_01v8
     - 1/1
     - measured pass-gates
   * - XPD
     - nfet_01v8
     - 2/0.5
     - measured pull-down
   * - XB1N, XB1P
     - nfet_01v8, pfet_01v8_hvt
     - 2/0.5, 4/0.5
     - output buffer B1

The rows below are those of the solve, with the homogeneous row H. A row is a
topology at one bias pair. In the pass-gate rows the pass-gate limits the
discharge of Z, and in the pull-down rows PD does.

.. list-table::
   :header-rows: 1

   * - Row
     - Topology
     - C1
     - C2
     - VB
     - VP
   * - na_pg
     - N-a
     - 1
     - 0
     - 0.9 V (anchor)
     - 0.9 V
   * - nb_pg
     - N-b
     - 0
     - 1
     - as na_pg
     - 0.9 V
   * - nc_pg
     - N-c
     - 1
     - 1
     - calibrated
     - 0.9 V
   * - na_pd
     - N-a
     - 1
     - 0
     - VDD
     - calibrated
   * - nb_pd
     - N-b
     - 0
     - 1
     - VDD
     - as na_pd
   * - nc_pd
     - N-c
     - 1
     - 1
     - VDD
     - calibrated
   * - h
     - H
     - 1
     - 1
     - VDD
     - VDD

Each calibrated level is set so that Z falls through the trip point of B1 (its
input tied to its output, 0.6832 V at tt) at the rate of the anchor row, over
the trip point plus and minus 50 mV. The levels are calibrated for each loop
kind at the nominal state by 12 bisection steps between 0.72 V and 0.92 V, and
are then fixed. At tt, 1.8 V the levels are 0.79776 V (nc_pd) in every loop
kind, 0.77559 V (na_pd and nb_pd) in four of them against 0.77564 V in the
clkinv_4 loop, and 0.81768 V (nc_pg) in the nor2_2, a21oi_1 and mux2i_1 loops
against 0.81763 V in the inv_1 and clkinv_4 loops, one bisection step apart.
Every rate lies within 0.025% of the anchor's 0.3871 V/ns. The row table
cells/rows/tt_025C_1v80.json holds the levels, the periods and each run's
stop time and time step, with the SHA-256 of the netlist and the run setting
that it was calibrated for, and reports/loops_tt_025C_1v80.md lists them.

2 Requirements
==============

The bounds below gate the choice of schematic and sizes. Every sigma is the
injected local sigma of the virtual chips, one figure for each role, and the
random terms are taken at 1 sigma.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Bound
   * - 2-norm condition number of P S, where S is the sensitivity of the six
       solve rows in frequency and P = I - u u^T / (u^T u) removes the
       offset column u of entries -1/T^2
     - 20 or less
   * - error after one update, at every corner of the plus or minus 30 mV
       cube of the three shifts, with the global shifts at their plus or
       minus 10 mV corners
     - 1.5 mV or less
   * - random error of the estimate, the root sum of squares of the leak of
       every transistor outside the solve, the coupling of the error of the
       estimated global shifts, and the period noise
     - 0.35 mV or less
   * - share of the N-topology period carried by the stage
     - 20% or more

The estimator must hold 750 shifts (50 chips, five loops, three transistors)
to 3 mV each. The corner error of 1.5 mV plus four times the random error of
0.35 mV is 2.9 mV, and four sigma leaves about 0.05 expected misses in 750.
The plan's own bound of 1 mV on the leak alone would leave about two misses
with no other error, and only 1.5 sigma at a corner of the cube.

3 Terms of the random error
===========================

Each term is measured by the identifiability study and reported beside the
total.

The leak of a transistor outside the solve is the estimate moved by its
1-sigma shift. Its noise from the period measurement is taken out of the
root sum of squares (the study subtracts the number of devices times the
noise variance), so that the table can resolve 0.35 mV.

The coupling of the global shifts is the estimate moved by the 1-sigma error
of the refined global shifts of the estimator. The nMOS global is the mean of
the fifteen measured totals of a chip, and the pMOS global is solved from the
five H periods with the nMOS global held. Both are therefore linear in the
local shifts of every loop, through the first estimates and through each
transistor's H sensitivity, which the study measures beside its leak. The
coarse globals of the first step enter only through the first estimates. The
leak and the coupling come from the same local shifts, so they are summed per
device over the five loops before the root sum of squares.

The period noise is the precision rule's 0.1 mV for each measured period of
a deviation, taken twice.

The pilot chips place the shifts outside the solve along each transistor's
direction of largest leak, scaled to four times the random error, and add
global shifts at their plus or minus 10 mV corners.

4 Measured by the stage study
=============================

The figures below come from the stage study run named in
reports/stage_study_tt_025C_1v80.md, on the schematic of section 1 with the
row table of cells/rows/tt_025C_1v80.json and runs of 200 steps a period at a
reltol of 1e-5. That study ran the gate switches at 4/0.5 um (XS1N, XS2N) and
8/0.5 um (XS1P, XS2P). At the 1/0.15 um and 2/0.15 um of the study before it
(revision 86c0272), the random error missed its bound in every loop at 0.431
to 0.442 mV, because XS1N and XS2N (8.67 mV at 1 sigma) set how far each
pass-gate's gate droops while Z and X fall, and so made 74% to 80% of the
variance of each pass-gate estimate. D.passp was sized by the same study
before that, from 4/0.5 um to 16/0.15 um, so that G reaches VP before Z trips
in H.

The results against the bounds of section 2 are below.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Bound
     - Measured in the five loops
     - Met
   * - condition number of P S
     - 20
     - 8.71 to 9.02 (3 by 3 of the pass-gate rows 323 to 493)
     - yes
   * - random error at 1 sigma
     - 0.35 mV
     - 0.229 to 0.246 mV (pass-gates), 0.153 to 0.163 mV (PD)
     - yes
   * - error after one update on the corner cube (1/T solve)
     - 1.5 mV
     - 0.114 to 0.196 mV
     - yes
   * - share of the N-row period
     - 0.20
     - 0.72 to 0.83 (least row of each loop)
     - yes

The random error of a pass-gate estimate is made of the leaks (0.150 to
0.162 mV), the coupling of the refined globals (0.118 to 0.128 mV) and the
period-noise term of the precision rule (0.141 mV). The switches now leak
0.033 mV or less into any estimate, and the off pull-downs XS1OFF and XS2OFF
are not among the five largest leakers of any loop, so they keep 1/0.15 um.
The output buffer's pMOS XB1P is the largest term, 0.129 to 0.146 mV into
each pass-gate and 39% to 49% of its variance. The refined globals carry
1.19 mV (nMOS) and 2.93 mV (pMOS) of error at 1 sigma.

In the inv_1 loop the same corners were also solved in T, which gave
1.42 mV after one update, and in ln T, which gave 0.24 mV, so the frequency
solve stays. Its update takes the first estimate's largest errors of 7.2 mV
to 7.9 mV down to 0.20 mV or less. The period noise at 200 steps a period is
29.3 fs, which puts the precision rule's figure at 0.0093 mV to 0.0113 mV
against its 0.1 mV (reports/precision_tt_025C_1v80.md).

The leak table was checked against a second simulation, with every device
outside the solve at 1 sigma and signed along the largest leak sum. The
simulated estimate fell 14% to 52% short of the summed table, with the
mirrored state and without, which misses the 10% bound of that check in every
loop. Most of that gap is the table's own noise. A leak carries about
0.004 mV of noise at 1 sigma, and the state takes each device's sign from its
noisy leak, so each of the 25 to 65 devices whose leak lies within 3 noise
sigmas of zero adds about 0.003 mV to the sum and nothing to the simulated
move. On the 6 or 7 resolved leaks alone the check falls 1% to 16% short, and
no pair of the five largest leakers moves the estimate by more than 0.038 mV
beyond its two leaks. Each miss stands on signoff/pending with its value.
