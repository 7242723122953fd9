Slicer offset
=============

Offset calibration trims each of the four slicers (data and error slicer of the even and the odd
path) with its own 6-bit offset code while ``mute`` shorts the CTLE's inputs behind the termination
and the far-end driver is idle. Both CTLE stages keep running, so the offsets of the input pair, the
second stage, the summer and the slicer all lie inside the loop. The offset testbench (bench
``offset`` of ``signoff/medrx.toml``, ``python3 -m benches.offset``) runs this calibration on the
transistors of one mismatch sample with the logic's own RTL and reports the offsets before and
after it, referred to the summer output and read with ``mute`` released. Sign-off runs it over the
specification's 30 fixed-seed samples at the typical corner (rows ``offset_trimmed`` and
``offset_untrimmed``).

Testbench
---------

The deck instantiates the ``frontend`` parent (pads, termination, CTLE) as it stands in
``circuits/`` and the ``dfe`` parent as the bench's subckt ``dfe_probed``, which the bench writes
from ``circuits/dfe.spice`` by connecting each slicer's input to a probe instead of the summer
output. The instances keep their names and order, so every instance draws the same mismatch as in
the ``dfe`` parent, and the deck follows changes of the blocks. It holds:

- the termination at trim 8 and the CTLE at boost 16 with ``mute`` asserted,
- both summers with tap and reference codes at 0, as the logic loads them when calibration starts,
- the four slicers, each loaded by its slave latch and, for the data slicers, by the other summer's
  tap pair,
- the far-end driver's pull-ups with half of its current on each pin and the channel's dc
  resistance,
- an 8 GHz bench clock at latch levels (vcc - 0.75 V and vcc - 1.0 V) through 50 ohm with 20 ps
  edges, 20 to 80 percent,
- before each slicer, a 10 ohm resistor in each input line with a bench current across it, which
  sets the probe voltage at the slicer input. It is 0 V at the operating point.

vbt comes from ten replica tail units at the bias block's 0.1 V a unit resistor, because vbt is
common to every tail, so the bias block's own mismatch adds no offset, and the bias block's
operating point failed at some mismatch samples. Every sample first solves the same circuit with
the nominal models and uses those node voltages as nodesets for its own operating point.
One ngspice session in pipe mode then runs every analysis of the sample, so the mismatch drawn
when the netlist is read is the same in all of them.

The kit's mismatch sections act on all three device kinds. A deck of one npn13G2 at a fixed 0.85 V
Vbe, two rppd and one rhigh resistor at 1 V, and two LV NMOS at 0.8 V gate gave these currents:

=================================  ============  ============
Device                             seed 1        seed 2
=================================  ============  ============
npn13G2 a, b (mA)                  0.547, 0.673  0.571, 0.521
rppd 1.28 um a, b (mA)             2.436, 2.503  2.474, 2.495
rhigh 59.4 um (uA)                 5.124         5.154
sg13_lv_nmos a, b (uA)             43.4, 41.2    35.4, 46.1
=================================  ============  ============

Note that the npn13G2 mismatch is a 10 percent area deviation drawn once for each subcircuit
instance, so a device written with ``m=8`` carries one draw for all eight emitters. The CTLE's tail
units are separate instances; the summer and the slicer run on their extracted layouts, in which
every drawn device is one instance.

Method
------

Each sample goes through four steps.

1. Two dc sweeps, each with the clock held so that one path's slicers and slaves are transparent,
   step all four offset codes together through code 0 and each bit alone (7 points). They give
   every slicer's ladder voltage (``vrp - vrn``) at those codes and its transparent master output.
   The ladder of every other code is the sum of the bit steps, since the dac's cells are binary
   weighted and feed linear resistors: over the full 64-code sweeps of sample 1 the sum differed
   from the swept ladder by at most 0.026 mV. The transparent master output is linear in the ladder
   voltage (a gain of about -1.45, 4 percent lower at the ladder's ends), so a line through the
   seven points gives the highest code at which the slicer still decides one, at which it is held.
2. A dc sweep of ``mute`` from on to off, the clock held, gives each path's summer-output move when
   ``mute`` is released with the driver idle. It is taken off that path's offsets, so
   ``before_mv`` and ``after_mv`` are read with ``mute`` released.
3. One clocked transient of 30 cycles from the operating point at the held codes gives each
   slicer's clocked thresholds after a zero and after a one. The probe before each slicer is an
   integrator that the slave output discharges while the slicer decides one and charges while it
   decides zero, so the slicer input moves by 1.4 mV a cycle against its last decision (4.2 mV a
   cycle for the first four cycles, to reach the slicer's band from its held code). The probe thus
   walks to the threshold after a zero, turns, walks to the threshold after a one and turns again,
   with the decision before each turn a close one, as in calibration. The bench reads each
   slicer's input at its master's closing instant (the middle of c8's fall for the even path, of
   its rise for the odd) and its decision from the slave 10 ps into the next clock edge. A turn
   counts when the decision before it was taken after the first six cycles (the ladders move by
   about 3 mV when the clock starts and settle with a time constant of 2 to 3 cycles) and on the
   fine step. The last counted change to one gives the threshold after a zero, the last change to
   zero the threshold after a one, each the middle of the two input levels around it, relative to
   the summer output's mean over the counted cycles. A slicer without both kinds of turn extends
   the transient by 8 cycles, three times at most, and then the bench fails.
4. Each threshold is moved to every other code by that code's ladder voltage, which is exact
   because the slicer's differential difference input compares ``dp - dn`` with ``vrp - vrn``.
   This gives every slicer's next decision from its code and its previous decision. The logic's
   ``adaptation`` module then runs in Icarus on these decisions.

The logic runs as the sequencer drives it in calibration:

===================================  ===========================================================
Item                                 As run
===================================  ===========================================================
Module                               ``rtl/adaptation.sv`` with ``calibrate`` high, through
                                     ``tb/offset_tb.sv``
Start                                offset codes 0 from reset, tap and ref loaded with 0
Data slicer step                     ones minus zeros of its 32 decisions a clk250 cycle,
                                     threshold 256
Error slicer step                    plus or minus one a cycle from its sampled decision,
                                     threshold 32
Code format                          two's complement, -32 to 31, a one raises the code
Latency                              a code's decisions reach the logic two clk250 cycles later
End                                  ``calibration_done`` (every offset code within one step over
                                     a window of 1024 cycles), ``calibration_limit``, or the
                                     sequencer's reset time-out of 8192 clk250 cycles
===================================  ===========================================================

Within a clk250 cycle each slicer's 32 decisions follow one another through its memory, so a slicer
that holds its decision keeps it until the code has moved past its threshold after that decision.

Results
-------

Extracted summer and slicer, schematic CTLE, typical corner, the 30 samples of
``signoff sim signoff/medrx.toml offset --corner typical`` (the bench as described above), offsets
at the summer output, read with ``mute`` released:

==========  ==================  ===========  ===========  =================  ==================  ===========
Slicer      Before, worst (mV)  Mean (mV)    Spread (mV)  After, worst (mV)  After, mean (mV)    Memory (mV)
==========  ==================  ===========  ===========  =================  ==================  ===========
even data   46.5                2.8          21.4         3.56               2.09                8.5 to 14.5
even error  36.5                -0.2         17.5         1.70               0.71                8.1 to 12.9
odd data    53.7                1.0          20.3         3.68               2.04                8.7 to 14.3
odd error   57.5                -0.1         20.7         1.80               0.81                7.6 to 12.5
==========  ==================  ===========  ===========  =================  ==================  ===========

``after_mv`` is 1.32 to 3.68 mV over the 30 samples against the 5 mV of the specification, and
``before_mv`` 8.4 to 57.5 mV. Every calibration ended after 3073 clk250 cycles, none at a limit,
with codes from -25 to 28; the dac steps measured 1.95 to 2.15 mV a code. Every slicer made both
kinds of turn within the first 30 cycles. Releasing ``mute`` moved the summer outputs by at most
0.007 mV. A sample took 32 to 48 CPU s (42 on average: nominal operating point 4 to 6 s, dc 6 to
10 s, transient 21 to 34 s, logic 1 s) with eight samples sharing the 8 cores, and the 30 samples
took 3 min 5 s of wall time.

The data slicers are left further off than the error slicers (2.1 against 0.8 mV on average). In
sample 1's waveforms the summer output at a path's closing instant moves by 1 to 3 mV when the
other path's data slicer changes its decision, whose master drives this path's tap pair; the
summer output at a data slicer's closing instant thus carries a component that follows the other
path's decisions. That this is the cause of the larger data-slicer figures is not tested.

The slicer's output buffer (slicer notes) landed after that run. On the buffered slicer the 30
samples in a clean-clone CI run (CI 12) gave ``after_mv`` of 1.14 to 3.85 mV and ``before_mv`` of
11.2 to 41.4 mV, at 37.7 to 63.5 CPU s a sample while the other benches shared the cores
(1,414 CPU s for the 30).

Cross-check of samples 1 to 4 (extracted summer and slicer, typical): the staircase bench that
stood before on the same circuit, with its probe at the summer inputs and its thresholds read on a
shared staircase, against this bench.

========  =======================================  =======================================
Sample    Staircase bench, before / after (mV)     This bench, before / after (mV)
========  =======================================  =======================================
1         26.9 / 2.76                              27.0 / 2.14
2         22.7 / 1.71                              19.7 / 2.52
3         13.5 / 2.38                              11.3 / 2.30
4         42.6 / 1.95                              41.2 / 2.69
========  =======================================  =======================================

``after_mv`` moves by at most 0.81 mV between the benches. The thresholds' centres moved by up to
3.7 mV for the even path of sample 1, because the staircase read the summer output at the end of
each cycle, after the other path's tap pair had moved it, while this bench reads each slicer's own
input at its closing instant. The run of the present bench on the replica mute was not made: the
replica is gone from ``circuits/ctle.spice``, and the two columns on the replica mute below come
from the staircase bench.

The offset of a slicer at a code is the summer output level at the middle of its two thresholds,
positive where the threshold lies above the muted summer output. ``before_mv`` is the largest
magnitude at code 0 over the four slicers. ``after_mv`` is the largest magnitude at the codes that
the logic leaves when calibration ends. Where it does not end (a limit or the time-out), it is the
largest over the codes of the last 1024 cycles, because such codes go on moving over that range. The bench also prints each slicer's held and final code, its offsets before and after, its
thresholds and decision memory (their spread), its dac step, the logic's end state and the CPU time
of each part.

Earlier runs
------------

The staircase bench (before this one), extracted summer and slicer, schematic CTLE, typical
corner, mismatch samples 1 to 4. The first two columns ran before the mute short, on the replica
mute: the bench as it then stood, which read ``after_mv`` with ``mute`` asserted, and with its
release step. The last column is the staircase bench on the input short.

========  =================================  =================================  =================================
Sample    Replica mute, read muted (mV)      Replica mute, read released (mV)   Input short, read released (mV)
          before / after                     before / after                     before / after (after, muted)
========  =================================  =================================  =================================
1         24.0 / 2.68                        13.4 / 18.6                        26.9 / 2.76 (2.72)
2         20.8 / 2.74                        31.9 / 13.8                        22.7 / 1.71 (1.71)
3         10.0 / 2.15                        11.4 / 9.67                        13.5 / 2.38 (2.40)
4         20.8 / 1.72                        22.1 / 1.66                        42.6 / 1.95 (1.81)
========  =================================  =================================  =================================

On the replica mute, releasing ``mute`` moved both paths' summer outputs alike, by 1.2 to 15.9 mV
either way, as the replica's offset left and the input pair's arrived. After trim the running slice
was then 1.66 to 18.6 mV off, while the muted reading gave 1.72 to 2.74 mV. With the input short,
every calibration ended after 3073 clk250 cycles, none at a limit. Releasing ``mute`` with the driver idle moved the summer outputs by 0.002 to 0.54 mV, settled
to within 0.014 mV a cycle, so the offsets read muted and released differ by at most 0.14 mV. The
bench with its release step gives, read muted, exactly the figures of the bench before it on the same
circuit. The deck keeps the pads, whose capacitors draw mismatch values ahead of the blocks that
follow, so that samples of the same seed pair across decks. A sample took 261 to 406 CPU s with
eight samples sharing the 8 cores (821 to 1,251 CPU s on the replica mute). The transient's
release step of the staircase bench read moves of up to 0.54 mV, against at most 0.007 mV from the
dc sweep of ``mute`` in the present bench, so most of that move was the clocked slice still
settling, not the release.

Schematic (transistor) simulation before the summer and slicer were drawn, replica mute, typical
corner, mismatch samples 1 to 7, 9 to 13 and 15 of
``signoff sim signoff/medrx.toml offset --corner typical --samples 30 -j 2``. The run was stopped
after these 13 samples, so samples 8, 14 and 16 to 30 are not run yet. Offsets are at the summer
output.

==========  ==================  ===========  ===========  =================  ==================  ===========
Slicer      Before, worst (mV)  Mean (mV)    Spread (mV)  After, worst (mV)  After, mean (mV)    Memory (mV)
==========  ==================  ===========  ===========  =================  ==================  ===========
even data   37.1                -1.6         22.9         3.77               2.36                6.9 to 12.5
even error  38.1                -2.5         20.7         1.58               0.68                7.2 to 13.8
odd data    55.3                16.5         21.1         3.42               2.17                7.4 to 10.3
odd error   26.7                8.4          15.7         1.72               0.93                4.6 to 10.6
==========  ==================  ===========  ===========  =================  ==================  ===========

The spread is the standard deviation over the samples. Every one of the 13 samples ended
calibration after 3073 clk250 cycles (three windows), none at a limit, with codes from -26 to 19.
``before_mv`` is 14.9 to 55.3 mV and ``after_mv`` 1.72 to 3.77 mV against the 5 mV of the
specification. The dac steps measured 1.94 to 2.13 mV a code. A sample took 89 to 413 CPU s
(220 s on average) on a loaded machine, mostly the clocked staircase and, for some samples, slow
dc sweeps.

With the drawn summer and slicer, before the summers' decoders moved into the logic (``make
offset``, the same 30 seeds), the first four samples ran before the run was stopped for CPU time. They gave ``before_mv`` of 43.3,
22.5, 31.7 and 26.5 mV and ``after_mv`` of 2.68, 2.22, 1.48 and 2.51 mV, every calibration done after
3073 clk250 cycles, with decision memories of 10.2 to 11.8 mV in sample 1. Each sample took 950 to
1,210 CPU s on a loaded machine, about five times the schematic's, so the 30 samples would need
about 9 CPU hours.

Calibration with decision memory
--------------------------------

The clocked slicer keeps a memory of its last decision (see the slicer notes). With the input
muted, a slicer that decides one goes on deciding one until the threshold has moved several mV past
the muted summer output, and the same holds for zeros. The offset codes therefore cycle between the
two ends of that band and never stay within one step over a window. The logic now treats a code
whose range in a window repeats the range of the window before, and spans at most 15 steps, as
settled, and when calibration is done it loads each offset code with the middle of that range,
rounded down. The middle of the band is the threshold that the slicer keeps with data running. A
code that dithers by one step is settled as before. Calibration ends about 9 clk250 cycles after
``calibration_done``, because the flag reaches the sequencer and ``calibrate`` returns through
synchronisers, so the bench lets the codes move for that long before it reads them.

The offset step is 2 mV (-64 to +62 mV), because the muted offset of some samples passed the 32 mV
that a 1 mV step reached and one passed the 48 mV of a 1.5 mV step.

Failures met
------------

The operating point of 2 of 10 mismatch samples failed every stepping method, with KLU and with
Sparse, and some failed with the bias block in place of the replica. Nodesets from the same
circuit's nominal operating point fixed it.

A transient from zero supplies left the ladder voltages drifting by several mV after 10 ns,
because the ladders and dac cells settle for many ns after the supplies reach their levels. The
clocked check therefore starts from the operating point.

A code step in the transient took 1 to 10 ns to settle, because the dac cells carry a few uA or
less through long rhigh resistors and their emitter nodes are slow. A closed loop of code steps on
transistors cost about 10 CPU s a step, so the dac is read from dc sweeps and the transient runs at
one code.

The clocked thresholds lay several mV away from the transparent ones, because the regeneration
pair's mismatch and the decision memory act only when the slicer is clocked. The probe staircase
measures them after a one and after a zero.

With the 1 mV step and the logic that settled only within one step, calibration never ended on 3 of
3 samples, and the codes in use left 5.5, 6.9 and 9.8 mV. The decision memory of 6 to 12 mV made
the codes cycle across it. The logic now takes the middle of a repeated range (see above).

The even path of one of those samples needed -41.6 mV at code 0, beyond the 32 mV that the 1 mV
step reaches, because of the kit's npn13G2 mismatch at the CTLE's second stage and the summer. With
a 1.5 mV step and the new logic, 12 of the first 13 samples ended calibration with 1.5 to 2.9 mV,
but the odd data slicer of sample 13 needed 56.4 mV, so its code rested at -32 and left 7.7 mV
(``signoff sim signoff/medrx.toml offset --corner typical --samples 30``, stopped after 13
samples). The offset step is now 2 mV.

A slicer outside the staircase was first given one threshold for both memory states, read against
the summer level before the probe had returned to 0. The search now starts from the probe at 0
and finds both turns.

The three samples with the 1 mV step came from ``signoff sim signoff/medrx.toml offset --corner
typical --samples 30``, stopped after three samples.

The replica mute trimmed the replica's own offset, which left when ``mute`` was released, and never
saw the input pair's (design review, C1). ``mute`` now shorts the CTLE's inputs behind the
termination with both stages running (CTLE notes), and the bench reads the offsets with ``mute``
released.

A sample on the replica mute took 821 to 1,251 CPU s, most of it in operating points: with the
input pair's tail off, its emitters floated, and every dc analysis of a sample ran through gmin
stepping from the nominal node voltages (155 CPU s for one of them). With the input short the
sample's operating point converges in a few seconds from the same start.

Attempts at a sample within one CPU minute
------------------------------------------

The plan allows a CPU minute a sample, so that the 30 samples fit sign-off. The first three
attempts did not reach it; the fourth, the present bench, takes 32 to 48 CPU s.

1. The staircase bench, on the input short: 261 to 406 CPU s a sample (samples 1 to 4). Timed
   again on sample 1 (163.6 CPU s, two samples sharing the cores): ngspice counted 176 s of
   analysis, of it 80 s of transient time steps; the two 64-code sweeps took about 13 s measured
   alone, and most of the rest, about 80 s, was ngspice's own cost of ``resume``: every stop and
   resume of the transient cost about 1.7 s, whatever the length of the stretch resumed, and the
   staircase resumed once a step.
2. A smaller deck without the pads, the dac ladder from dc at code 0 and each bit alone, a probe
   between each summer output and each slicer, and a bisection of each threshold, about 20 clocked
   cycles in all. No operating point of the deck proved reliable from scratch. The dc analyses
   (ngspice starts each from scratch) failed at some samples, always on the CTLE's input pair,
   whose base-collector junction sits 45 mV forward at the idle driver's common mode (operating-area
   notes). They converged with the driver's pins 0.4 V lower, but ramping them up along a dc sweep
   failed again. A current source on each pin also failed where its Thevenin equivalent converged.
   With a 0 V source between a summer output and a slicer, alone or with 1 ohm in series, with
   and without nodesets, the transient stopped at its first time point. On the samples that ran, the deck cost about 70 CPU s a
   nanosecond, three times the bench's.
3. One probe in front of each path's summer and a joint bisection of the data and the error slicer
   of the path: 249 to 263 CPU s (samples 1 and 2), no gain. It also measured decision memories 2
   to 5 mV smaller than the staircase's, because it jumps the input between decisions, while in
   calibration the input stands still and the previous decision was itself a close one, as on the
   staircase.
4. The present bench: the full deck with the pads; the ladders from 7 dc points; the release shift
   from a two-point dc sweep; one transient with no stop before its end, in which each slicer's
   probe follows its own decisions (32 to 48 CPU s, 30 samples). A trial on the way, a staircase
   programmed in one transient with fixed windows around the held codes, took 32 to 54 CPU s where
   every slicer turned within its windows, but 5 of 8 samples had slicers outside them and took
   116 to 291 CPU s with the adaptive search, because a slicer's clocked thresholds lay from 16 mV
   below to 17 mV above its transparent threshold.

Failures met on the way to the present bench:

- A 0 V source in series with each slicer input stopped every transient at its first time point
  (``Timestep too small; initial timepoint``), also added alone to the staircase bench's working
  deck and also without nodesets, while 1 ohm resistors in the same place ran. The probe is
  therefore a bench current across a 10 ohm series resistor in each input line.
- Node names that held the word ``probe`` were rewritten in the nodeset file's lines (ngspice reads
  ``.probe`` as ``.save``), so the nodesets named nodes that did not exist. The integrator nodes are
  named ``walk_*``.
