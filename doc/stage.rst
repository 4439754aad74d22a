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

The bounds below gate the choice of schematic and sizes.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Bound
   * - 2-norm condition number of S
     - 20 or less
   * - estimate moved by a 1-sigma shift of each transistor outside the
       solve, root sum of squares, with the error of the estimated global
       shifts counted in
     - 0.35 mV or less
   * - error after one update, at every corner of the plus or minus 30 mV
       cube of the three shifts
     - 1.5 mV or less
   * - share of the N-topology period carried by the stage
     - 20% or more

The leak bound is tighter than the 1 mV of the plan's section 3.2. The
estimator must hold 750 shifts (50 chips, five loops, three transistors) to
3 mV each. A leak of 1 mV at 1 sigma is a random error of 1 mV sigma, so about
two of the 750 would exceed 3 mV with no other error, and at a corner of the
cube, where 1.5 mV of update error is allowed, only 1.5 sigma would remain.
With 0.35 mV, the corner error of 1.5 mV plus four sigma of leak stays within
3 mV. The error of the global shifts estimated in step 1 of the estimator
reaches every local estimate through the prediction, so it is counted within
the same bound.
