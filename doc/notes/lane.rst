Lane testbench
==============

The lane testbench (``medrx/lane.py``, bench ``lane``) runs the corner's transistor netlist from the
pads to the ten converter outputs, with one full CMOS 1:8 on lane e0 and the CMOS dividers. The
other nine converter outputs are loaded by the input devices of a first 1:2 stage
(``benches/lane_loads.spice``), one data inverter and one clock inverter each. The far-end driver
sends 32 warm-up bits and the 127 bits of PRBS7 through the channel.

Run
---

The bench makes three ngspice runs at each corner.

==============  ===========================================================================
Run             Purpose
==============  ===========================================================================
characterise    front end, DFE, clocking and bias from power-up to 5.5 ns with the driver
                idle. Gives the clock buffer's delay, c8 against the bench clock.
ac              front end, both summers and the bias, each summer loaded by the data inputs
                of its two slicers (``benches/summer_loads.spice``). Gives the response from
                the driver's current to the pads and to the even summer, from which the pulse
                response is computed (``medrx.measure.pulse_response``).
lane            the whole lane, stopped 1 ns after the last compared bit can reach the
                converter outputs.
==============  ===========================================================================

The bench clock's phase puts the even slicer's closing edge (c8 falling) on the main cursor of
bit 0, by the rule of ``medrx.stimulus.sampling_phase`` applied to the pulse from the ac run. The
rule is the same at every corner.

Every transient starts from zero. Supplies, code levels and the clock's common mode ramp up in
300 ps. The control lines follow the wake order of the logic. The divider resets are released at
4.0 ns while clock_en is low, clock_en rises at 4.5 ns, and the CMOS dividers leave reset at
5.5 ns. The first warm-up bit leaves the driver at 5.0 ns, and the first compared bit reaches the
pads about 8.5 ns after the start. Every source corner, driver and clock alike, lies on a 0.25 ps
grid.

The lane prints, from its own waveforms, when vbt and the vcc current have settled (the last time
the 1 ns running mean is more than 1 percent from its value at the last compared bit), the first
ck1g edge, and the margin from the latest of these to the first compared bit at the pads, which
the project's row ``lane_settled`` holds above zero. It also prints the single-ended clock swing at
the slicers and the CPU time of each run.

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

Design failures
---------------

Operating point of the whole slice
   ngspice found no operating point for the front end, the DFE and the clocks together, although
   each converged alone. Gmin stepping, source stepping and the transient operating point all
   failed. The testbench therefore powers the slice up from zero.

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
   On a typical lane with every data output error-free, the error lanes agree best with the map
   above (4 of 16 and 3 of 16 raw mismatches for erre and erro, against 4 to 9 for every other
   position), but the summer samples of bits whose error sample is zero reach 126 mV, and those
   whose sample is one fall to 113 mV, against a nominal reference of 108 mV (code 27 at 4 mV a
   code). The pairing check still compares with the nominal reference, so its decisive pairs are
   not all decided correctly yet, and the row stands in ``signoff/pending``.
