Wake and idle power
===================

A wake from idle has a logic part and a transistor part. The logic counts a fixed bias wait of 40
cfg_clk cycles (320 ns) after it raises ``bias_en``, releases the dividers with the clock stopped,
raises ``clock_en`` four cycles later and returns to active once the checker sees a clean run. The
transistors must have settled within that wait, and the clock buffer must pass the first clock edge
once ``clock_en`` is high. The wake testbench (``python3 -m benches.wake``, bench ``wake``) counts the
logic's part in RTL, wakes the bias and the clock buffer on transistors without running the 8 GHz
clock, and measures the slice's power in idle against its power with every tail on.

Logic
-----

The logic is built once a run in Verilator and driven through cocotb by ``tb/test_wake_count.py``
around the harness of the logic testbench (``tb/harness.py``), with the model at typical
(``tb/figures_typical.json``). It trains to active, is put in idle, waits 50 cfg_clk cycles and is
woken 3.137 ns after a cfg_clk edge, so the release falls between edges as a host's would. Every
cfg_clk and clk250 rising edge is recorded from the release on, with the word path's phase flop, the
checker's clean flag and the codes at the pins after each clk250 edge.

The first error-free word is the first word whose two groups of 64 bits the checker finds clean. It
is loaded on the clk250 edge after which the phase flop is 0, and the checker judges its groups
after that edge and the next, which is also the edge on which ``word_clk`` rises and presents it.
The codes (trim, boost, tap, ref and the four offsets) at the pins are compared at that edge with
those at idle entry and in idle, and ``codes_retained`` is 1 only if all of them are equal. A changed
code fails the bench.

The logic's own times are the same at every corner:

======================================================  ===============  ==========
Interval from the release of ``idle``                   Cycles           Time (ns)
======================================================  ===============  ==========
to ``bias_en`` (two-flop synchroniser, one state)       3 cfg_clk        16.9
bias wait, ``bias_en`` to ``divider_reset_n``           40 cfg_clk       320.0
``divider_reset_n`` to ``clock_en``                     4 cfg_clk        32.0
to the first clk250 edge                                                 369.9
``clock_en`` to the first clean word                    6 clk250         21.1
to the first clean word (``rtl_word_ns``)                                389.9
to ``locked`` (``rtl_locked_ns``)                       55 cfg_clk       432.9
======================================================  ===============  ==========

The harness delays the slice's decisions by two clk250 cycles, which stands in for the analog path
from the first divided clock edge to the word. Its clk250 starts on the first half period after
``clock_en`` and ``divider_reset_n`` are both high.

Transistors
-----------

The deck is the whole slice as in the ``soa`` testbench: front end, both DFE paths, CML 1:4 with
their converters, clocking and bias, with the input devices of a first 1:2 stage on each converter
output. The supplies ramp from zero in 300 ps with ``bias_en``, ``clock_en`` and ``reset_n`` low,
and the codes of ``tests/cases/lane_codes.toml`` are static. The pads sit on the far-end driver's
50 ohm pull-ups with its current off, and the bench clock is held with ``ck8p`` high through 50 ohm
a side at its common mode of vcc - 0.875 V. At 20 ns ``bias_en`` rises with a 50 ps edge through
100 ohm. ``reset_n`` and ``clock_en`` follow at the logic's own spacing, as the RTL run measured it
(320 ns and 32 ns). Five nanoseconds after ``clock_en`` the bench clock drops for half a period
and is held high again, so the enable passes both retiming latches and reaches the gate.

Settling is the time after an edge from which a waveform stays within 1 percent of its final value,
the mean over the last tenth of the window, with the crossing of the band interpolated. A window
whose last tenth leaves the band fails the run. The windows are:

====================================  ==================================  ===========================
Figure                                Waveform                            Window
====================================  ==================================  ===========================
``settle_vbt_ns``                     ``vbt``                             ``bias_en`` to the release
``settle_vcc_current_ns``             vcc current of the slice            ``bias_en`` to the release
``settle_clock_tail_ns``              clock buffer driver tail base (tb)  ``bias_en`` to the release
``settle_clock_common_mode_ns``       common mode of c8p and c8n          ``bias_en`` to the release
``bias_settle_ns``                    the latest of the four above
``clock_enable_settle_ns``            retiming master, mp - mn            ``clock_en`` to the period
``clock_output_settle_ns``            c8p - c8n                           the clock's rising edge on
====================================  ==================================  ===========================

A window that ends at an edge ends 0.1 ns ahead of it. The vdd current is printed as well
(``settle_vdd_current_ns``), but the vdd side is the converters' references, which follow ``vbt``.

The wake time is the RTL time with the bias wait replaced by the transistor settling where that is
longer, plus the enable's settling in the clock buffer::

    wake_ns = rtl_word_ns + max(0, bias_settle_ns - bias_wait_ns) + clock_enable_settle_ns

``bias_wait_covered`` is 1 when the bias wait is the longer of the two.

Power
-----

``active_mw`` is the power from vcc and vdd over the last tenth of the bias window, with every tail
on and the clocks stopped. A CML stage draws its tail current whether it switches or not, but the
converters and the CMOS loads draw more when they switch, so this is a lower bound of the running
power and the idle share computed from it reads high. The lane testbench's energy at typical
(9.9 pJ/bit, 158 mW with one full CMOS 1:8 and the clock running) is 1.2 percent above it.

``idle_mw`` is the power from vcc and vdd in idle, from a DC sweep of vcc from 0.9 V to the corner's
value with every vcc-level source tied to it and a 1 Tohm shunt on every node, as the ``soa``
testbench reaches idle. The bench clock and the pads return their current to vcc through their own
sources in that deck, so the slice's vcc current adds back the clock termination's current and
leaves out what vterm and the pads carry. ``idle_transient_mw``, the mean over the 5 ns before
``bias_en`` in the transient, checks it.

The idle figure leaves out the cfg_clk logic, which is RTL here and is not estimated, the CMOS 1:8
stages and CMOS dividers, which are not in the deck, and the far-end driver's current through the
termination. ``idle_pct`` is ``idle_mw`` over ``active_mw``. The specification judges it at typical
only, and the bench prints it at every corner.

Results
-------

Schematic (transistor) simulation and RTL, ``signoff sim signoff/medrx.toml wake --corner CORNER``.

====================================================  ========  ========  ========  ========
Figure                                                typical   slow      cold      fast
====================================================  ========  ========  ========  ========
``vbt`` settled after ``bias_en`` (ns)                7.6       8.5       4.0       6.3
vcc current settled (ns)                              10.2      9.4       12.1      8.7
Clock buffer driver tail base settled (ns)            3.3       4.9       4.2       2.4
Clock buffer output common mode settled (ns)          10.3      9.5       12.5      8.9
Bias and clock buffers settled, latest (ns)           10.3      9.5       12.5      8.9
Bias wait of the logic (ns)                           320       320       320       320
Clock enable at the retiming master (ns)              0.13      0.22      0.18      0.09
Clock buffer output after the first period (ns)       0.08      0.09      0.09      0.06
First clean word after the release, RTL (ns)          389.9     389.9     389.9     389.9
Locked after the release, RTL (ns)                    432.9     432.9     432.9     432.9
Wake, row ``wake`` (ns)                               390.1     390.2     390.1     390.0
Codes retained                                        1         1         1         1
``vbt`` with every tail on (V)                        0.928     0.864     0.987     0.984
vcc current with every tail on (mA)                   62.1      56.2      54.2      69.1
Power with every tail on, clocks stopped (mW)         157.2     134.8     130.0     184.0
Idle current from vcc, from vdd (mA)                  3.59,     3.17,     2.85,     4.17,
                                                      0.30      0.27      0.20      0.36
Idle power, DC (mW)                                   9.34      7.84      7.00      11.41
Idle power, transient before ``bias_en`` (mW)         9.53      8.12      7.13      11.56
Idle share, row ``idle_power`` at typical (%)         5.94      5.81      5.39      6.20
====================================================  ========  ========  ========  ========

The bias wait covers the transistors at every corner by more than 300 ns, so ``wake_ns`` is the RTL
time plus the clock enable's settling. The checker counted no error from the end of training
through the idle and the wake.

CPU time
--------

The bench spends its CPU time in three runs: the logic (a Verilator build of about 27 s and the
run), the idle sweep, whose first point at 0.9 V needs gmin stepping, and the transient. Three
quarters of the transient's time points lie in the 20 ns after ``bias_en`` (about 3,400 of 4,872
at typical), where the pacing source holds its corners 10 ps apart for 4 ns and 20 ps apart for the
next 4 ns. Each corner costs about four time points, because ngspice cuts the step after every
breakpoint to a tenth of the spacing to the next one. The 300 ns of the bias wait take 250 points
at the 2 ns step.

Wider pacing did not converge at every corner (see Convergence of the bias follower below), so the
bench keeps corners from 10 ps at every event. Corners from 20 ps after ``clock_en`` and after the
clock period passed at all four corners and saved 277 of 4,872 time points at typical, but once the
pacing after ``bias_en`` had also been thinned after 8 ns, the typical corner stopped at the clock
period.

=========================  ===============  ========  ========  ========  ========
CPU (s)                    typical, first   typical   slow      cold      fast
=========================  ===============  ========  ========  ========  ========
Logic                      41               40        32        33        38
Transient                  271              304       283       304       300
Transient time points      4,872            4,872     4,900     4,881     4,874
Idle sweep                 47               47        74        41        53
Whole bench                358              391       390       378       391
=========================  ===============  ========  ========  ========  ========

Both typical columns are runs of the same bench, the first at a load average of about 4 on the
shared 8 cores and the others at 4 to 6, and a time point of the transient took 56 to 62 ms. The
bench stays about three times over the plan's 120 s a corner. The bias follower's convergence sets
the pacing (bias note), and the logic's build and the idle sweep alone take 74 to 106 s.

Design failures and findings
----------------------------

Idle power over 5 percent
   The slice draws 3.59 mA from vcc and 0.30 mA from vdd in idle at typical (9.34 mW, 5.94 percent).
   DC runs of the ``soa`` testbench's idle parts with their supply currents printed (typical,
   schematic) put 1.19 mA in the clock buffer, 1.89 mA in the four dividers and the 1 GHz converter,
   and 0.26 mA from vcc and 0.13 mA from vdd in each CML 1:4 with its five converters. Almost all of
   it is emitter followers biased by resistors to vss, which keep their current while the tails are
   off: the clock buffer's two followers (4 kohm, 0.42 mA each), the dividers' sixteen (15 kohm,
   0.11 mA each) and the converters' level-shift dividers (68 kohm, 25 uA a side). The rest is the
   clock termination's centre tap (0.25 mA from vcc into the bench clock through 3.5 kohm), the
   clock enable divider (59 uA) and each converter's 43 kohm vdd reference (28 uA, sunk in idle).
   The proposed fix biases the clock buffer's and the dividers' followers from tail units on ``vbt``,
   which are off in idle. In a trial copy of the netlist whose clock buffer followers were pulled
   down by two tail units each and whose divider followers by one unit with a 2 kohm emitter
   resistor, the idle sweep drew 0.97 mA from vcc and 0.30 mA from vdd (2.78 mW, 1.8 percent of the
   power above, typical). The running slice was not simulated with it. The converters' dividers must
   stay, because they hold the NMOS gates under 1.32 V in idle. The fix is not built, because every
   CML block is being changed for the tail foot.

Convergence of the bias follower
   With a largest step of 0.5 ns the transient stopped 1.6 ns after ``bias_en`` with "timestep too
   small" at the bias block's follower (XQf), and with corners every 10 ps for 10 ns after
   ``bias_en`` it stopped at the divider release instead (typical). The ``soa`` testbench meets the
   same device above a 5 ps step. The deck now carries a silent source whose corners start 10 ps
   apart at the supply ramp, at ``bias_en``, at the release, at ``clock_en`` and at the clock period,
   and double their spacing every 4 ns after ``bias_en`` and every 0.25 ns after the others, up to
   the 2 ns largest step. With a doubling every 1 ns the slow and cold corners stopped 4.5 to 5 ns
   after ``bias_en``. The settling times with doublings every 1 and 2 ns differ by at most 0.4 ns
   (typical). With the drawn summer and slicer the cold corner stopped 4.8 ns after ``bias_en`` with a
   doubling every 2 ns (a clean-clone CI run), and passed with one every 4 ns (390.1 ns to the first
   word, 398 CPU s on a loaded machine, ``signoff sim signoff/medrx.toml wake --corner cold``).

   Wider corners were tried to cut the CPU time, each in a run of the bench's transient:

   ==========================================================  ==========================================
   Pacing                                                      Result
   ==========================================================  ==========================================
   40 ps at every event                                        cold stopped at the release, 340.2 ns
   40 ps after ``bias_en`` and the supply ramp, 20 ps at       cold passed (2,220 time points, 119 CPU s);
   ``clock_en`` and the clock period, 10 ps at the release     typical stopped 2.0 ns after ``bias_en``
   as the row above, doubling every 2 ns after ``bias_en``     cold stopped 3.7 ns after ``bias_en``
   40 ps after the supply ramp, 20 ps at ``clock_en`` and      slow stopped at 2.3 ns, in idle before
   the clock period                                            ``bias_en``
   20 ps at ``clock_en`` and the clock period                  passed at every corner, 4,595 to 4,623
                                                               time points against 4,872 at typical
   as the row above, and from 8 ns after ``bias_en`` corners   cold passed (3,967 time points); typical
   from 40 ps doubling every 1 ns                              stopped at the clock period, 377.05 ns
   ==========================================================  ==========================================

   Every stop was "timestep too small" at XQf. The stops do not follow the spacing at the instant
   where they happen, so a pacing that passes at one corner says little about another.

Clock buffer state at a wake with the clock held high
   In idle no latch of the clock buffer has current, so neither holds the enable. When the tails
   start with ``ck8p`` held high, the retiming master follows the disabled enable, but the slave is
   closed and resolves on its own. In this testbench it came up enabled (enp 2.50 V and enn 2.27 V
   in a run of the same deck to 40 ns with the slave probed, typical), so the gate passed the held
   clock and c8p - c8n rose to +281 mV about 4 ns after ``bias_en``, while ``clock_en`` was low and
   the dividers were in reset. The dividers are therefore released onto a held c8 whose level
   depends on how the slave resolved, and the first edge they see after ``clock_en`` is falling in
   this case and rising in the other. A clock held high through idle can therefore move the divider
   phases after a wake, which the ``wake_order`` testbench, with the bias held on, does not see. By
   the design of the latches, a bench clock that runs through the bias wait would set both to the
   disabled state within one period, which this testbench does not simulate. A reset of both
   retiming latches to the disabled state while ``clock_en`` is low is proposed, not built.
