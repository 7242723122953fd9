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

The clock buffer must come out of idle disabled, because the dividers are released onto its held
output. From the bias settling (``bias_settle_ns`` after ``bias_en``) to 0.1 ns before ``clock_en``,
the bench takes the largest value of the retiming slave's enp - enn (``held_slave_mv``) and of
c8p - c8n (``held_output_mv``). ``held_enabled`` is 0 when both stay below minus half their static
swings (225 and 280 mV), and the row ``wake_clock_held`` requires 0 at every corner.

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

Schematic (transistor) simulation and RTL, ``signoff sim signoff/medrx.toml wake --corner CORNER``,
with the extracted summer and slicer. The first column is the same bench on the netlist before the
followers' pull-downs and the clock buffer's reset were changed (the circuits of the commit before,
typical), and the other four are the present netlist.

====================================================  ========  ========  ========  ========  ========
Figure                                                typical,  typical   slow      cold      fast
                                                      before
====================================================  ========  ========  ========  ========  ========
``vbt`` settled after ``bias_en`` (ns)                7.6       7.6       8.5       4.0       6.3
vcc current settled (ns)                              10.1      10.1      9.4       12.1      8.7
Clock buffer driver tail base settled (ns)            3.3       3.3       4.9       4.1       2.4
Clock buffer output common mode settled (ns)          10.3      10.3      9.5       12.4      8.9
Bias and clock buffers settled, latest (ns)           10.3      10.3      9.5       12.4      8.9
Bias wait of the logic (ns)                           320       320       320       320       320
Retiming slave while held, largest enp - enn (mV)     +230      -228      -222      -219      -234
Output while held, largest c8p - c8n (mV)             +282      -278      -263      -263      -290
Enabled while held, row ``wake_clock_held``           1         0         0         0         0
Clock enable at the retiming master (ns)              0.13      0.13      0.21      0.18      0.09
Clock buffer output after the first period (ns)       0.08      0.08      0.10      0.09      0.06
First clean word after the release, RTL (ns)          386.0     386.0     386.0     386.0     386.0
Locked after the release, RTL (ns)                    432.9     432.9     432.9     432.9     432.9
Wake, row ``wake`` (ns)                               386.2     386.2     386.3     386.2     386.1
Codes retained                                        1         1         1         1         1
``vbt`` with every tail on (V)                        0.928     0.928     0.864     0.987     0.984
vcc current with every tail on (mA)                   62.2      62.2      56.6      54.5      69.0
Power with every tail on, clocks stopped (mW)         157.4     157.5     136.0     130.6     183.5
Idle current from vcc (mA)                            3.59      1.06      0.98      0.76      1.22
Idle current from vdd (mA)                            0.30      0.30      0.27      0.20      0.36
Idle power, DC (mW)                                   9.34      3.00      2.64      2.02      3.65
Idle power, transient before ``bias_en`` (mW)         9.55      3.21      2.89      2.15      3.80
Idle share, row ``idle_power`` at typical (%)         5.93      1.91      1.94      1.55      1.99
====================================================  ========  ========  ========  ========  ========

The bias wait covers the transistors at every corner by more than 300 ns, so ``wake_ns`` is the RTL
time plus the clock enable's settling. The checker counted no error from the end of training
through the idle and the wake. The settling times, the running power and the wake time moved by no
more than their last printed digit at typical, and the clock buffer now comes out of idle disabled
at every corner.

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
   The slice drew 3.59 mA from vcc and 0.30 mA from vdd in idle at typical (9.34 mW, 5.93 percent).
   DC runs of the ``soa`` testbench's idle parts with their supply currents printed (typical,
   schematic) put 1.19 mA in the clock buffer, 1.89 mA in the four dividers and the 1 GHz converter,
   and 0.26 mA from vcc and 0.13 mA from vdd in each CML 1:4 with its five converters. Almost all of
   it was emitter followers biased by resistors to vss, which kept their current while the tails
   were off: the clock buffer's two followers (4 kohm, 0.40 mA each at typical), the dividers'
   sixteen (15 kohm, 0.10 mA each) and the converters' level-shift dividers (68 kohm, 25 uA a side).
   The rest is the clock termination's centre tap (0.25 mA from vcc into the bench clock through
   3.5 kohm), the clock enable divider (59 uA) and each converter's 43 kohm vdd reference (28 uA,
   sunk in idle).

   The clock buffer's followers are now pulled down by two tail units on ``vbt`` each and the
   dividers' by one, each unit its own device with its emitter resistor sized for the running
   current of the resistor it replaces (clock buffer and divider notes). The units are off in idle
   with every other tail. The output pairs under the followers then have floating emitters in
   idle, and small pull-downs that only the feet's idle level turns on (35 uA in the clock buffer,
   6 uA on each divider output pair) hold their tails within vce_max. Idle draws 1.06 mA from vcc
   and 0.30 mA from vdd at typical (3.00 mW, 1.91 percent), against 0.97 mA from vcc (2.78 mW,
   1.8 percent) in the first trial copy without those pull-downs and with the 2 kohm divider units.
   The converters' dividers stay, because they hold the NMOS gates under 1.32 V in idle.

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
   started with ``ck8p`` held high, the retiming master followed the disabled enable, but the slave
   was closed and resolved on its own. In this testbench it came up enabled (enp - enn +230 mV and
   c8p - c8n +282 mV from the bias settling to ``clock_en``, typical), so the gate passed the held
   clock while ``clock_en`` was low and the dividers were in reset. The dividers were then released
   onto a held c8 whose level depended on how the slave resolved.

   Both retiming latches now have a reset device that takes their tail into the disabled side while
   ``clock_en`` is low (clock buffer notes). Its base is a tap of the enable divider, so it draws
   nothing while the clock runs. The slave and the output now stay at -219 to -234 mV and -263 to
   -290 mV over the bias wait at the four corners, and the row ``wake_clock_held`` holds this.
