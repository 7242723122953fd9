Lane testbench
==============

The lane testbench (``medrx/lane.py``) builds two decks around the corner's transistor netlist. The
pulse deck holds the front end, the DFE and the clocks, sends one isolated bit, and gives the
cursors at the even summer output and the delay of the clock buffer. The lane deck holds the whole
slice and sends 32 warm-up bits and the 127 bits of PRBS7. The bench clock's phase puts the even
slicer's closing edge (c8 falling) on the main cursor of bit 0, chosen by the rule of
``medrx.stimulus.sampling_phase``, the same at every corner.

Every converter output is read at the edges of ck1g, as the first CMOS stage reads it, and every
word output of the 1:8 at the rising edges of ck250. One alignment serves all outputs. The map
from outputs to bits is fixed by the design:

==========  =====================================================
Output      Bit of each group of eight, in order of arrival
==========  =====================================================
e3          0
o3          1
e1          2
o1          3
e2          4
o2          5
e0          6
o0          7
erre        error sample of the bit of e0
erro        error sample of the bit of o0
==========  =====================================================

Design failures
---------------

Operating point of the whole slice
   ngspice found no operating point for the front end, the DFE and the clocks together, although
   each converged alone. Gmin stepping, source stepping and the transient operating point all
   failed, with NaN from the HBT self-heating model in the clock buffer's input stage and the
   CTLE. The testbench therefore powers the slice up. Supplies, code levels and the clock's
   common mode rise from zero in 100 ps, so the operating point at t = 0 is the trivial one.

Bias start-up in the power-up
   With the power-up, the first bias block did not bring vbt up within 5 ns, because its core
   started from a few microamperes of injection into large PMOS gates and its replica loop had a
   2 pF dominant pole. Its settling of 130 ns suited the wake budget but would have cost seven lane
   lengths of simulation. The bias block was changed to start within a few nanoseconds
   (see the bias notes).

CPU time of the CMOS 1:8
   The kit's standard cells are PSP transistors. The full 1:8 of lane e0 and the first stage on
   the nine other lanes make about 1,900 of them, and they cost about 70 CPU seconds a nanosecond
   of simulation, against about 30 for the whole CML slice. The lane is longer than the plan's
   budget of 6 CPU minutes a corner (the figures are in the results table).

Transient stop after the power-up
   In the first whole run the lane transient stopped at 5.4 ns (typical), 6.1 ns (slow) and
   5.5 ns (cold) with "timestep too small" and a NaN from the HBT self-heating model, in the CTLE's
   input pair and in the even data slicer. The pulse runs, which hold the same front end, DFE and
   clocks but not the converters' loads and the CMOS, finished at every corner. The cause is not
   found yet. The stop comes after the bias has settled and near the release of the divider
   resets (5.5 ns), before the first data edge reaches the pads (6.0 ns). The same deck with the
   KLU solver in place of Sparse stopped at the same time (5.40035 ns) on the same device, so the
   stop is an event of the circuit or its stimulus at that instant, not of the linear solver.
   Gear integration in place of the trapezoidal rule stopped there too.
