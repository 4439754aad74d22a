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
Oscillators" (Islam and Onodera). Its schematic and sizes are not fixed yet.
They follow from the identifiability study of build step 2, which must show
every bound of section 2 at tt, 1.8 V in all five loop kinds. The pins and the
configuration table are added here once the study has fixed them.

2 Requirements
==============

The bounds below gate the choice of schematic and sizes. Every sigma is the
injected local sigma of the virtual chips, one figure for each role, and the
random terms are taken at 1 sigma.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Bound
   * - 2-norm condition number of S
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
of the global shifts that step 1 of the estimator finds from the homogeneous
periods. The review simulation of finding R3-1 of the design review, five
homogeneous loops at tt, 1.8 V with ``inv_1`` in place of the stage, gave a condition number of 8.9 for that solve and a
global-shift error of 12 to 16 mV at 1 sigma from the local shifts alone, so
step 1 must be conditioned better (for example with rows of another n-to-p
weighting) before this term can be small. The leak and the coupling come from
the same local shifts, so they are summed per device over the five loops
before the root sum of squares.

The period noise is the precision rule's 0.1 mV for each measured period of
a deviation, taken twice.

The pilot chips place the shifts outside the solve along each transistor's
direction of largest leak, scaled to four times the random error, and add
global shifts at their plus or minus 10 mV corners.
