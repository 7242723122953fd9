Code-step testbench
===================

A settled sign-sign LMS dithers by one step. The CTLE boost bank is binary weighted, and the tap
DAC is binary in bits 0 and 1 and thermometer coded in bits 2 to 5, with its element enables
decoded and registered in the logic (summer and logic notes). The code-step testbench
(``benches/code_step.py``, bench ``code_step``) steps each code across its binary major transition
(tap 31 to 32, boost 15 to 16) and back while PRBS7 runs, and counts the errors that the steps
make. It runs at the typical corner only.

The deck is the lane testbench's without the CMOS 1:8. The far-end driver sends PRBS7 through the
channel into the slice (front end, both DFE paths, CML 1:4, converters, clocking and bias), and
each of the ten converter outputs is loaded by the input devices of a first 1:2 stage
(``benches/lane_loads.spice``). Supplies, controls, the driver and the bench clock follow the lane's
power-up, and the clock phase is set by the lane's rule from a characterisation at the boost of the
run. Trim, reference and offsets come from ``tests/cases/lane_codes.toml``.

Every line of a stepped code is driven as a clk250 register output: a source through 100 ohm with
linear edges of 30 ps from 20 to 80 percent, which rises with the supplies at power-up. For the tap
these are the 34 element enables and complements that the logic registers (``tapbit0`` to
``tapunitc15``), with their levels from ``medrx.characterise.tap_levels``, and for the boost its five
bits. Every step instant lies on the bench grid.

Sequence
--------

The run powers up at tap 31 and boost 15. The tap part keeps boost 15, and the boost part runs at a
tap of 3, the tap trained at typical when the bench was written. The boost is not changed between
the parts. This order was chosen while the gates of the large boost legs still rose over 11 to 22
ns. They now settle within 1 ns (CTLE notes), so a boost change between the parts would also settle.
Only the tap moves from 31 to 3 between the parts, in a settling window that the totals leave out.

=====  ==========  ================  =============================================================
Bit    Time (ns)   Step              Edges
=====  ==========  ================  =============================================================
28     8.1767      tap 31 to 32      aligned
48     9.4268      tap 32 to 31      bit0, bit1 and unitc8 rise, unit8, bitc0 and bitc1 fall 5 ps
                                     later
60     10.1768     tap 31 to 3       aligned, settling window
76     11.1768     boost 15 to 16    bits 0 to 3 fall, boost4 rises 5 ps later
100    12.6768     boost 16 to 15    aligned
=====  ==========  ================  =============================================================

One step of each code has aligned edges and the other a skew of 5 ps in the worse order. A tap
cell turns on faster than it turns off (see the summer notes), so the skewed tap step lets every
enable and complement that rises lead those that fall, which stretches the time in which old and
new cells conduct together. A level shifter pulls a switch gate down faster than it pulls it up, so
the boost passes through low codes, and the skewed boost step lets the falling bits lead.

Each step starts 75 ps ahead of the sampling instant of its bit, where the glitch of the binary tap
DAC peaked at the summer output. The enables reach the switches straight from their registers, as
the bits of the binary DAC did. Each tap step starts a run of three equal bits, the pattern that an
over-large tap closes. The driver sends PRBS7 from seed 53, which puts such runs at bits 28 and 48
and gives every static window repeated ones, repeated zeros and transitions. The first 16 bits are
warm-up, which gives the first compared bit 16 UI of channel history and more than 2 ns of running
clock.

Windows and figures
-------------------

A step window runs from 4 bits ahead of the step to 8 bits after a tap step or the boost step
down and 12 after the boost step up, whose switch gates settle within 1 ns (CTLE notes). The
settling window of the tap step 31 to 3 ends 4 bits after it. Static windows fill the bits between
and carry the code in force, 8 bits each, the fewest that the fit of a settled level takes. The decisions are read at the eight data
converter outputs on the ck1g edges and aligned with the lane's alignment over all compared bits.
The transient ends at the lane's converter latency (1.6 ns) after the last bit reaches the pads,
about 0.6 ns after the ck1g edge that reads it.

======================  ========================================================================
Figure                  Meaning
======================  ========================================================================
errors, bits            errors and bits over the static and step windows
errors_STEP             errors in the window of one step
errors_static_CODE      errors over the static windows of one code
eye_mv_CODE             eye height of both summer outputs overlaid, over the static bits of one
                        code (mVppd), and eye_ui_CODE its width
disturbance_mv_STEP     largest deviation of the sampled summer output in the step window from the
                        settled level of the static window just ahead of the step
fit_rms_mv_STEP         rms residual of that settled level over its own bits
boost_gate_low_v_STEP   lowest switch gate, among those that the code in force turns on, at the
                        instant of a boost step
errors_settle           errors in the settling window, left out of the totals
======================  ========================================================================

The settled level of each bit is a least-squares fit of an offset, the main cursor and the first
two post-cursors to the summer samples of the static window, with both summers in one fit. A bit
that follows a wrong decision is left out of the disturbance, because the tap then acts on that
decision.

Results
-------

Transistor simulation with the extracted summer and slicer and every other block from its
schematic, bench ``code_step`` (``signoff sim signoff/medrx.toml code_step --corner typical``),
typical corner, tap elements driven from their registers. The run sent 108 bits and compared 84 of
them, which proves no low error rate.

===================  =======  ============================  ===========
Step                 Errors   Summer disturbance (mV)       Fit (mV)
===================  =======  ============================  ===========
tap 31 to 32         0        13.0                          2.4
tap 32 to 31         0        22.6                          1.8
boost 15 to 16       0        14.1                          1.3
boost 16 to 15       0        13.9                          2.7
===================  =======  ============================  ===========

=================  ======  =======  =================  ===========
Code, static       Bits    Errors   Eye (mVppd)        Eye (UI)
=================  ======  =======  =================  ===========
tap 31             8       0        66                 0.82
tap 32             8       0        66                 0.84
boost 15           8       0        186                0.87
boost 16           8       0        194                0.92
=================  ======  =======  =================  ===========

Every gate that the boost code turns on stood at 2.50 V at both boost steps. The tap disturbance
is at most 40 percent of the 56.5 and 60.1 mV with which the binary DAC made its errors, and the
smallest static eye keeps 33 mV a side. With the decoder in the summer (other windows and seed) the
step 31 to 32 disturbed the output by 6.6 mV on the schematic and 9.9 mV extracted, and the step 32
to 31 by 14.2 and 20.1 mV. The decoder's element gates pulled up more weakly than down and so held
back the cells turning on, while the register outputs here rise and fall with the same 30 ps
edges. The boost bank stays binary, because its steps made no error.

The run took 735 CPU seconds on a machine shared with four other benches (load 4 to 5 on 8 cores):
89 for the clock characterisation, 20 for the trim and ac runs and 625 for the transient to 14.86
ns. About 30 percent of the transient's time points lie in the 5.25 ns of power-up from zero
supplies, which the lane's start from an operating point would remove.

==============================================  =========  ===========  ==========  ==========
Run (typical, extracted summer and slicer)      Stop (ns)  Compared     Transient   Total
                                                           bits         (CPU s)     (CPU s)
==============================================  =========  ===========  ==========  ==========
decoder in the summer, 32 warm-up bits          19.8       127                      1,053
registered enables, 24 warm-up bits             18.36      112          750         855
16 warm-up bits, steps closer, shorter stop     16.17      101          651         794
boost windows of 12 and 8 bits after the step   15.67      93           588, 649    695, 755
seed 37, static windows of 8 bits               14.86      84           553         662
seed 53 (as committed)                          14.86      84           625         735
==============================================  =========  ===========  ==========  ==========

The first row is the run given in the summer notes. Every later run made no error. The same deck
ran twice in the fourth row, and the last two rows differ only in their data, so the load of the
machine moves these figures by about 10 percent, and the plan's 12 CPU minutes are met in some
runs and missed by up to 35 s in others. Seed 37 was left because its 8 static bits at tap 32 were
nearly all zeros and gave an eye of 205 mVppd that no repeat after a transition set.

The binary tap DAC made one error at each tap step in the same bench (typical), with summer
disturbances of 56.5 mV (31 to 32) and 60.1 mV (32 to 31), while every static bit at tap 31 and 32
was decided correctly. Each error fell on a bit that repeats the bit before it and whose summer
sample crossed zero, so the errors came from the steps and not from either code. The boost steps
made no error then either, with disturbances of 25.9 and 30.4 mV.
