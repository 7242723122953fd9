Slicer offset
=============

Offset calibration trims each of the four slicers (data and error slicer of the even and the odd
path) with its own 6-bit offset code while ``mute`` shorts the CTLE's inputs behind the termination
and the far-end driver is idle. Both CTLE stages keep running, so the offsets of the input pair, the
second stage, the summer and the slicer all lie inside the loop. The offset testbench (bench
``offset``, ``python3 -m benches.offset``) runs this calibration on the transistors of one mismatch
sample with the logic's own RTL and reports the offsets before and after it, referred to the summer
output and read with ``mute`` released.

Testbench
---------

The deck instantiates the ``frontend`` parent without its two pads, whose diodes and capacitance set
no offset, and the ``dfe`` parent, both as they stand in ``circuits/``. It reads their ports from
the files, so it follows changes of the blocks. It holds:

- the termination at trim 8 and the CTLE at boost 16 with ``mute`` asserted,
- both summers with tap and reference codes at 0, as the logic loads them when calibration starts,
- the four slicers, each loaded by its slave latch and, for the data slicers, by the other summer's
  tap pair,
- the far-end driver's pull-ups with half of its current on each pin and the channel's dc
  resistance,
- an 8 GHz bench clock at latch levels (vcc - 0.75 V and vcc - 1.0 V) through 50 ohm with 20 ps
  edges, 20 to 80 percent,
- a probe source in series between the CTLE outputs and both summer inputs, at 0 V except while the
  clocked thresholds are measured.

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
instance, so a device written with ``m=8`` carries one draw for all eight emitters. The split tails
of the CTLE and the summer (three to six units a side) are written so, and their simulated mismatch
is larger than that of separate units.

Method
------

Each sample goes through four steps.

1. Two dc sweeps step all four offset codes from -32 to 31 together, with the clock held so that
   one path's slicers and slaves are transparent. They give every slicer's ladder voltage
   (``vrp - vrn``) at every code and the sign of its transparent output. Each slicer is then held
   at the highest code at which it still decides one.
2. A transient from the operating point at those codes runs the clock for 16 cycles and then steps
   the probe from -20 mV to +20 mV and back in 2 mV steps (about 1.4 mV at the summer output), one
   clock cycle a step. Each slicer's decision is read at its slave output. The summer output level
   where it turns to one on the way up is its threshold after a zero, and the level where it turns
   back on the way down is its threshold after a one. A slicer that does not turn twice is then
   searched alone, from the probe at 0 against its decision until it turns, and back until it
   turns again, two cycles a step.
3. Each threshold is moved to every other code by that code's dc ladder voltage, which is exact
   because the slicer's differential difference input compares ``dp - dn`` with ``vrp - vrn``.
   This gives every slicer's next decision from its code and its previous decision. The logic's
   ``adaptation`` module then runs in Icarus on these decisions.
4. The same transient then holds the probe at 0 for two cycles, releases ``mute`` and runs six
   more. The move of each path's summer output between the last cycle before the release and the
   last cycle after it is taken off that path's offsets, so ``before_mv`` and ``after_mv`` are
   read with ``mute`` released and the driver idle. The change over the last cycle is printed as
   ``release_settling_mv``, and the offsets read with ``mute`` still asserted as
   ``after_muted_mv``.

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

The offset of a slicer at a code is the summer output level at the middle of its two thresholds,
positive where the threshold lies above the muted summer output. ``before_mv`` is the largest
magnitude at code 0 over the four slicers. ``after_mv`` is the largest magnitude at the codes that
the logic leaves when calibration ends. Where it does not end (a limit or the time-out), it is the
largest over the codes of the last 1024 cycles, because such codes go on moving over that range. The bench also prints each slicer's final code, its offsets before and after, its
decision memory (the spread of its two thresholds), its dac step, and the logic's end state.

Results
-------

Extracted summer and slicer, schematic CTLE, typical corner, mismatch samples 1 to 4 of ``make
offset`` (``signoff sim benches/offset.toml offset --corner typical --samples 4 -j 4``), offsets at
the summer output. The first two columns ran before the mute short, on the replica mute: the bench
as it then stood, which read ``after_mv`` with ``mute`` asserted, and the present bench with its
release step. The last column is the present bench on the CTLE as it stands.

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
eight samples sharing the 8 cores (821 to 1,251 CPU s on the replica mute).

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

The plan allows a CPU minute a sample, so that the 30 samples fit sign-off. None of these attempts
reached it, and the bench stays outside sign-off (``offset-cpu`` in ``signoff/pending``).

1. The bench as described above, on the input short: 261 to 406 CPU s a sample (samples 1 to 4),
   of which the nominal operating point takes 4 to 7 s, the two code sweeps about 25 s and the
   clocked transient the rest, at about 23 CPU s a nanosecond of 16 settling cycles, 41 staircase
   steps and the searches of slicers outside the staircase.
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
   staircase. The staircase stays.

The next attempt follows the CTLE input stage's headroom (the operating-area row
``soa_ctle_vbc_warm`` in ``signoff/pending``): with that junction reverse at the idle common mode,
the smaller deck's operating point may no longer depend on where Newton starts.
