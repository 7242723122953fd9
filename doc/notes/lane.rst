Lane testbench
==============

The lane testbench (``benches/lane.py``, bench ``lane``) runs the corner's transistor netlist from the
pads to the ten converter outputs, with one full CMOS 1:8 on lane e0 and the CMOS dividers. The
other nine converter outputs are loaded by the input devices of a first 1:2 stage
(``benches/lane_loads.spice``), one data inverter and one clock inverter each. The far-end driver
sends 32 warm-up bits and the 127 bits of PRBS7 through the channel.

Run
---

The bench works in three steps at each corner.

===============  ==========================================================================
Step             Purpose
===============  ==========================================================================
characterise     the block figures of the corner, by ``medrx.characterise`` (the same
                 runs as the model bench): the termination trim at 27 C, the front end's
                 response to the even summer for every boost code (ac, with the channel
                 applied as a two-port), the summer and slicer dc transfers, the slicer's
                 timing and the clock buffer's delay. They are saved as ``figures.json``.
train            the logic in Verilator, from reset through offset calibration and training
                 around the model slice with those figures (``medrx.train``). Its codes are
                 written to ``train/codes.toml``.
lane             the whole lane with the trained codes, stopped 1 ns after the last
                 compared bit can reach the converter outputs.
===============  ==========================================================================

The bench clock's phase puts the even slicer's decision on the centre of bit 0's eye, as the model
finds it (``medrx.model.sampling_instant``). The slicer decides a few picoseconds before its
closing clock crossing (``sampling_offset_ps``, from the slicer timing run), so the crossing is
placed that much after the eye centre. The error-pairing check reads the summer output at the eye
centre, which is then the decision instant. The model's eye over exactly the lane's bits
(``medrx.model.lane_eye``) is printed beside the transistor eye, and their difference is
``model_error_pct``. ``--codes FILE`` runs the lane with the codes of a file in place of training,
for example ``tests/cases/lane_codes.toml``.

Every transient starts from zero. Supplies, code levels and the clock's common mode ramp up in
300 ps. The control lines follow the wake order of the logic. The divider resets are released at
4.75 ns while clock_en is low, clock_en rises at 5.25 ns, and the CMOS dividers leave reset at
5.5 ns, before the first ck1g edge. The release waits for the 4 to 2 and 2 to 1 dividers, which
take their reset only 4.4 ns after the supply ramp at the slow corner (divider notes). The first of 56 warm-up bits leaves the driver at 5.0 ns, and the first compared bit reaches the
pads about 10.0 ns after the start. Every source corner, driver and clock alike, lies on a 0.25 ps
grid.

The lane prints, from its own waveforms, when vbt and the vcc current have settled (the last time
the 1 ns running mean is more than 1 percent from its value at the last compared bit), the first
ck1g edge, and the margin from the latest of these to the first compared bit at the pads, which
the project's row ``lane_settled`` holds above zero. It also prints the single-ended clock swing at
the slicers, the DFE loop margin and the CPU time of each run.

The transient starts from the zero state (``uic``), because every supply, code level and reference
of the bench starts at zero, and it keeps only the vectors that the analysis reads.

DFE loop margin
---------------

The margin of the one-UI loop is read at every closing edge of the compared bits at which the tap
of that path changes sign. The even data slicer closes on c8 falling and the odd one on c8 rising.
The tap pair splits its tail as tanh(q / 2 Vt), where q is the other data slicer's differential
output at its bases, because its emitters are joined. Its terminal currents are not used, because
a pair switched by 250 mV carries a base-emitter charging current as large as its tail. The summer
output follows the split through its own RC, whose time constant is fitted by least squares over
the compared bits to the output voltage and the emitter currents of the main and complement pairs,
with the modelled tap pair added. The tap has settled when its share of the output has passed 90
percent of its step towards the new decision. The margin is the time from that instant to the
closing edge of the path, less the slicer setup of 21.4 ps (the worst figure of the slicer
testbench, slow corner, rising input).

The lane prints the worst margin over both paths and both signs of the tap
(``dfe_loop_margin_ps``), the margin of each path and sign, the worst delay from the other path's
closing edge to the settled tap, and the time constant of each summer output. The split is read
from the slicer output, so the margin is read at any tap code, including 0.

Note that the window of the fit and of the closing edges starts at bit 0, so it holds the warm-up
bits as well as the compared ones. Read over the compared bits alone, the typical run of the lane
before the summers' decoders moved (1,523 CPU s) gives 40.37 ps against the 35.44 ps it printed.
The wider window is the more cautious reading and is kept until the slicer's measured setup
replaces the constant one.

CPU time
--------

A profile of the transient (``rusage all`` after the run, cold corner, 19.05 ns) took 889 CPU
seconds, 81 percent of them in device evaluation and 10 percent in matrix factoring. It made 11,624
time points, of which the 2 ps maximum step alone needs 9,525, with 4.4 Newton iterations a point.
The power-up costs about as much a nanosecond as the data (200 CPU seconds for the first 5 ns,
against 47 a nanosecond over the whole run), so the transient's CPU time follows its length. That
length is set by the settling of vbt and the vcc current before the first compared bit, which the
bias block governs (see the design failures below).

===============================================  =======  ==========  =========  ===========
Attempt                                          Corner   Before (s)  After (s)  Kept
===============================================  =======  ==========  =========  ===========
Only the analysed vectors kept, start from the   cold     216         200        yes
zero state (first 5 ns of the transient)
Gear integration, same tolerances (first 5 ns)   cold     200         198        no
Stop 0.5 ns earlier (cut from the waveforms)     cold     889         about 865  no
Fewer warm-up bits, data earlier                 all                             no
KLU instead of Sparse in the front-end ac deck   typical  228         159        no, its ac
                                                                                  operating point
                                                                                  failed at slow
===============================================  =======  ==========  =========  ===========

Both runs of each pair in the first two rows ran side by side on the same machine, because the CPU
time of one run moves by several percent with the load of the machine. Keeping only the analysed
vectors also cuts the memory from 464 MB to 148 MB. A stop 0.5 ns earlier keeps every figure at
every corner, but the full 1:8 loses its last word when the stop moves by 0.8 ns at the cold
corner, and the gain is under 3 percent. The warm-up bits are sent while the bias settles, so fewer
of them move nothing, and the data cannot start earlier while the vcc current settles at 8.4 ns
(slow) and 9.8 ns (cold). The channel's memory would allow fewer warm-up bits, because at the
summer output no cursor after the sixth exceeds 1 percent of the main cursor, and all cursors after
the sixteenth add up to 1.1 percent (cold) and 1.7 percent (slow) of it.

With these changes the bench ran as follows, one corner at a time, on a machine loaded with about
ten processes on eight cores (``signoff sim``, bench ``lane``).

============  ============  ====  ======  ===========
CPU (s)       Characterise  ac    Lane    Whole bench
============  ============  ====  ======  ===========
typical       114.2         4.9   780.8   901.8
slow          104.1         19.9  760.1   886.3
cold          105.8         4.1   923.7   1035.2
fast          108.5         3.9   864.4   978.8
============  ============  ====  ======  ===========

Start from an operating point
-----------------------------

The transient could carry only the clock start, the warm-up bits and the compared bits if it
started from a converged operating point of the whole slice with the clock held. In that held
configuration the bench clock sits at a static differential level through its 50 ohm sources,
clock_en is low, every CML and CMOS divider is in reset, the far-end driver sends a constant one,
and the supplies and code levels are at DC. No operating point of the held slice was found at a
cost that the transient would save, so the lane still powers up from zero (see the design
failures below). Every attempt ran at typical on the deck of this bench (extracted summer and
slicer, KLU, ``rshunt=1e12`` unless stated), on a machine shared with four other sets of runs.

=========================================================  ===================================================  ==============
Attempt                                                    Outcome                                              CPU (s)
=========================================================  ===================================================  ==============
Held slice, no nodeset                                     the HBT temperature limiter receives NaN, then       55
                                                           dynamic and true gmin stepping, source stepping
                                                           and the transient operating point fail
Same, ``noopiter``                                         the same failures                                    48
Nodesets of the bias block from its own ``.op`` (51        the same failures                                    83
nodes, 0.3 s alone), ``noopiter``
vcc swept from 0.5 V in 50 mV steps, vterm, vtx and the    the first point fails                                75
clock common mode tied to it
Clocking parent and bias alone, no nodeset or the bias's   every method fails                                   7, 12
Clocking parent and bias, nodesets of every node of a      converges by direct Newton in 20 iterations          13 + 1
settled run of the same held deck (4 ns, 2 ps steps)
Held slice, nodesets of the clocking parent as above       every method fails                                   153
Same without the CMOS parts                                every method fails                                   239
Held slice, clocking nodesets and the CMOS parts' own      still in true gmin stepping, stopped                 over 370
``.op`` (3 s alone)
Settling run of the held slice for nodesets, 20 ps steps   stops at 1.64 ns, time step too small on the bias    51
                                                           block's output follower
Same, 2 ps corners of a pacing source to 2.5 ns            stops at 2.09 ns on a data slicer HBT                348
Same, 2 ps steps to 3 ns, then the operating point from    the run passes (115 s), then direct Newton and       over 950
its nodesets                                               dynamic gmin fail, true gmin still running after
                                                           14 minutes, stopped
Same nodesets with ``itl1=1000``, or with the bias nodes   no solution after 11 and 2 minutes, stopped          over 780
from its own ``.op``
Settling run with the supplies ramped over 2 ns, 20 ps     the run passes (52 s), the operating point from      over 120
steps to 8 ns                                              its nodesets does not converge in 2 minutes
Front end, clocking parent and bias, nodesets from their   direct Newton and dynamic gmin fail, true gmin       23 + over 120
own settled run (4 ns, 2 ps steps)                         (Sparse) still running after 2 minutes, stopped
Same, the channel replaced by its dc resistance            every method fails                                   44
Same, the CTLE's mute replica emitter held by 1 Mohm to    every method fails, stopped in source stepping       over 40
vcc
Same, the driver's current split 55 to 45 in the held      direct Newton and both gmin stepping methods fail,   over 80
state and in its settled run                               stopped in source stepping
Same with the channel replaced as well                     the same failures, stopped in source stepping        over 45
Front end and bias alone, nodesets from their own settled  every method fails                                   58
run (4 ns, 2 ps steps)
Front end and bias alone, Sparse, the channel replaced by  converges by dynamic gmin stepping                   1.5
its dc resistance, driver split 55 to 45, vbt nodeset
Same with the channel                                      every method fails, stopped in source stepping       over 40
Held slice, channel replaced and driver split as above,    every method fails (KLU), every stepping method      60, over 200
vbt nodeset                                                fails and the transient operating point runs on
                                                           (Sparse), stopped
DFE (inputs through 200 ohm at the CTLE output level),     converges by true gmin stepping                      87 + 44
clocking parent and bias, nodesets as above
=========================================================  ===================================================  ==============

The nodesets need the circuit nodes only: on the clocking parent the 356 circuit nodes of a settled
run lead the solve as well as all 865 nodes with the device-internal and thermal ones, and the
thermal nodes alone do not. A settled run with other control levels (dividers released) still led
it, by true gmin stepping. A run continued from a settled state by ``.ic`` and ``uic`` stops at
its first time point, because the file that ngspice's ``wrnodev`` writes lacks the HBTs' internal
nodes, and with ``.ic`` alone its clamped solve gave no result in 5 minutes.

A settled run costs about 38 CPU seconds a nanosecond at 2 ps steps, as much as the transient
spends on the power-up today, but 6.5 CPU seconds a nanosecond with the supplies ramped over 2 ns
and 20 ps steps. Even that run's state at 8 ns did not lead the whole slice's solve, so the
obstacle is in the dc problem and not in the distance of the nodesets. With KLU and the driver
sending a one, the front end does not converge from its own settled state, with or without the
channel and with its mute replica's floating emitter held, and every whole-slice attempt that
holds it fails. Its last method, the transient operating point, stops on the CTLE's input
transistor ``xq1p``, the device on which the first lane's power-up also stopped. Set up as in
the characterisation's front-end deck (Sparse, the driver's current split 55 to 45, the channel
replaced by its dc resistance), the front end converges in 1.5 s, and with the channel's ladder
put back it fails. With the front end so set up the whole slice still fails, and KLU reports
singular matrices in the CMOS dividers' kit flops. The next steps are therefore a dc form of the
channel for the solve, with the ladder's nodes then set from its dc current, and nodesets for the
CMOS 1:8 and its clocks from their own operating point, which converges alone in 3 s.

Bit map
-------

Every converter output is read at the edges of ck1g, and one alignment serves all outputs. The
alignment is searched over every shift that compares all 127 bits, so a stream that starts before
or after the first sent bit is found either way. The map from outputs to bits is fixed by the
design:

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

The full 1:8 presents, at each rising edge of ck250, the samples of e0 taken at eight consecutive
ck1g edges in order (w0 first). w0 holds the sample of the ck1g edge 14 edges before the ck1g
rising edge that clocks that ck250 edge. Each word is read 1 ns after its ck250 edge.

The 1:8s of all eight lanes run on the same ck1g and ck250, so one ck250 edge presents every lane's
samples of the same ck1g edges. The latency row reads the word's earliest bit, the one of place 0
(lane e3) at w0, from its arrival at the pads (the pulse's peak there) to the ck250 rising edge
that presents it, worst over every half-word whose 64 bits were all sent, and adds the 3 clk250
cycles that the RTL counts from a half-word to the word. In the 183-bit run that half-word's
earliest bits fall in the warm-up, so their timing is read and their values are not; its later
bits on e0 are among the compared word bits.

Design failures
---------------

Operating point of the whole slice
   ngspice found no operating point for the front end, the DFE and the clocks together, although
   each converged alone. Gmin stepping, source stepping and the transient operating point all
   failed. The testbench therefore powers the slice up from zero. A later series of attempts with
   the slice held (clock static, clock_en low, dividers in reset) and nodesets from the blocks'
   own operating points and from settled runs found none either (see Start from an operating
   point). The first direct Newton step from zero turns NaN in the HBT temperature limiter, and
   gmin stepping then reports singular matrices at the dividers' reset cascodes and at internal
   nodes of the CMOS 1:8. The power-up cannot be shortened instead, because the row
   ``lane_settled`` needs the vcc current settled before the first compared bit, which the bias
   block delays (see Late settling of the vcc current). A lane run at the slow corner on the
   extracted summer and slicer (``signoff sim``, bench ``lane``) settled vbt at 6.67 ns and the
   vcc current at 9.28 ns, against the first compared bit at the pads at 10.01 ns, a margin of
   0.73 ns or 3.6 percent of its 20.6 ns transient. Both remain open.

Bias start-up in the power-up
   With the power-up, the first bias block did not bring vbt up within 5 ns, because its core
   started from a few microamperes of injection into large PMOS gates and its replica loop had a
   2 pF dominant pole. The bias block was changed to start within a few nanoseconds (see the bias
   notes).

Transient stop after the power-up
   The first whole lane stopped at 5.4 ns (typical), 6.1 ns (slow) and 5.5 ns (cold) with
   "timestep too small", on the CTLE's input transistor, with a NaN message from the HBT
   self-heating model. The same stop came with self-heating off and with KLU. The stop was a time
   step forced down to 3.75 fs to land on the bench clock's corner 13 ps after a driver corner, at
   an instant when the bias block's output follower was deeply saturated (base-collector forward
   by about 0.8 V) by the power-up surge of the tails' base current. Newton failed at femtosecond
   steps in that state. The follower's collector is now clamped a Vbe below its supply (see the
   bias notes), and every source corner of the bench lies on a 0.25 ps grid, so that two corners
   are never a few femtoseconds apart.

KLU at the power-up
   With KLU in place of Sparse, the lane stopped at 121 ps, during the 100 ps supply ramp, on a
   divider HBT (typical). A 300 ps ramp runs through with KLU, which is about 1.5 times faster than
   Sparse on this deck.

CPU time of the CMOS 1:8
   The kit's flops are 34 PSP transistors each. The full 1:8 of lane e0 and the first stage on
   the nine other lanes made about 1,900 of them, and they cost more than the whole CML slice.
   The 1:8 now uses the project's compact flop (``cmos_flop``, 11 transistors), and the lanes
   without a full 1:8 carry only the input devices of their first stage.

Characterisation by ac
   The first characterisation was a transient pulse run of the front end, the DFE and the clocks,
   which took 380 CPU seconds a corner. An ac run needs an operating point, and none converged
   with the slicers in the deck, neither from ngspice's own stepping nor from a ``.nodeset`` of
   every node taken from a settled transient. The ac deck therefore loads each summer with the
   data inputs of its slicers in their tracking half (input pairs, loads, tails and reference
   ladder, without the latch and its clock). Its pulse at the even summer output put the main
   cursor within 0.5 ps of the transient pulse run's and the pad arrival within 0.1 ps, with h0
   99.7 mV against 114.7 mV (typical, boost 20, the same codes). The clock phase is set from the
   timing, so the lower h0 does not move it. The ac run also needs the tap dac on, because a dac
   with every cell off leaves the tap pair's emitters floating and the operating point fails.

Word map
   The lane first read each word against the last ck1g edge of either sense before its ck250
   edge. The ck250 edge follows its ck1g rising edge by about 610 ps at typical, so that edge was a
   falling one, and the word check read one sample off (3 errors in 6 bits on an otherwise
   error-free lane, typical). The anchor is now the last rising ck1g edge.

Error pairing
   The pairing check first read the summer output at the closing clock crossing of each data bit.
   On the typical lane with trained codes (boost 25, tap 0, ref 30), the odd error lane then read
   zero for five ones whose summer sample was 136 to 142 mV, 12 to 18 mV above the 123.7 mV
   threshold of its error slicer, and read one only at 149 mV. The even error lane read zero for a
   one at 132 mV, inside the 10 mV margin. Both paths' closing edges fell within 1 ps of their
   nominal instants. The error slicers alone, driven at typical by the summer output and c8
   waveforms of that run, gave all 31 error bits of both lanes, so the slave latches, the error
   flops and the converters pass the slicer's decisions unchanged.

   Two properties of the clocked slicer add up on these bits (see the slicer notes). It decides on
   its input about 4 to 6 ps before the clock crossing, and every one of the six bits follows a
   zero, so the summer output still rises by 3 to 4 mV a picosecond at the crossing. It also keeps
   a memory of about 5 mV towards its previous decision, which for an error slicer is mostly a
   zero. Read at the slicer testbench's sampling offset (-5.96 ps at typical), the same waveforms
   give no decisive mismatch in 21 decisive pairs (12 even, 9 odd). The check must therefore read
   the summer output at the corner's sampling offset from the closing crossing. The memory stays
   within the check's 10 mV margin.

   With the drawn summer and slicer the check finds 3 decisive mismatches in 24 pairs at typical
   and 2 in 18 at cold (CI 6). All five are on the even error lane, and each is a zero read where
   the summer output stood 10.3 to 13.1 mV above the error slicer's threshold (130.2 mV at typical,
   110.8 mV at cold), found by rerunning the lane's analysis on the CI 6 waveforms with each pair
   listed. No mismatch reads a one below the threshold. This one-sided pattern fits an error
   slicer whose decisions are mostly zeros and whose drawn latch leans 10 to 12 mV towards its
   previous decision (offset notes, sample 1), so its clocked threshold sits above the dc one while
   data runs. The row ``error_pairing`` stands in ``signoff/pending``.

Late settling of the vcc current
   At the cold corner the vcc current settles to 1 percent at 9.8 ns, 1.3 ns after the first
   compared bit reaches the pads, and the row ``lane_settled`` fails there. Data activity is not
   the cause. A run of the front end, DFE, clocks and bias with the driver idle and without the
   CMOS 1:8, extended to 12 ns at the cold corner, shows the same fall of vbt, from 0.988 V at
   8 ns to 0.981 V at 11 ns. In a lane run with each block's vcc fed through its own 0 V source,
   the current of every CML block follows vbt, and the bias block's own current falls from 1.1 mA
   at 4 ns to 0.41 mA at 9.5 ns. Over that time the collector of the bias block's output follower
   (node ``fc``) stays clamped near 1.48 V, 0.40 V below the follower's base, until about 7 ns,
   and then rises to 2.17 V by 9.5 ns as the clamp releases. The core's gate line (``gp``) also
   still drifts, by 47 mV between 4 and 11.4 ns. At the slow corner vbt overshoots to 0.869 V at
   5.5 ns and decays to 0.857 V by 9 ns, and the vcc current falls with it from 60.4 mA to
   56.4 mA, so it settles at 8.4 ns. The fix belongs in the bias block, whose follower must leave
   the power-up surge without a late release of its collector clamp, and whose core must settle
   within about 5 ns at every corner. A trial of that kind moved the DFE loop margin at cold to
   -8.4 ps (bias notes) and is not built. With the drawn summer and slicer the vcc current settled
   at 7.8, 9.3, 8.8 ns at typical, slow and cold (a clean-clone CI run, and a single run at slow),
   against the first compared bit at 8.5 ns. The lane therefore sends 56 warm-up bits instead of
   32, which puts the first compared bit at the pads at 10.0 ns, 0.75 ns after the latest of
   these, for about 45 CPU seconds a nanosecond at every corner. In a product the logic's bias
   wait of 320 ns covers this settling many times over (wake notes).

Phase of the 1 GHz divider after reset
   At the slow corner, a run that solves the operating point at t = 0 and a run that starts from
   the zero state (``uic``) give the same vbt within 10 uV and the same c8 edges within 0.1 fs up to
   7 ns, but ck1g starts inverted. In the first run ck1g falls right after the divider resets are
   released at 4 ns with the clock stopped, and in the second it stays high. A difference at the
   level of numerical noise decides it, so the resets do not set the phase of the divide-by-2 that
   makes ck1g at that corner. The lane finds its alignment by search, so the bit check is not
   affected, but the words of the 1:8 that fall after the warm-up change (7 bits and 134 UI of
   latency from the zero state, against 8 bits and 142 UI in the last whole CI run).

   Cause and fix: at 4 ns of the power-up at slow, the clock lines that hold the 4 to 2 and 2 to 1
   dividers in reset still sat above their reset base, so those dividers had not yet taken their
   reset when it was released (wake_order testbench with the reset held: 4.39 and 4.44 ns). The
   release now comes at 4.75 ns and clock_en at 5.25 ns. In the product the sequencer releases the
   dividers only after its bias wait, when every divider is in reset at every corner.
