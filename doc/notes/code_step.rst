Code-step testbench
===================

The tap DAC and the CTLE boost bank are binary weighted, and a settled sign-sign LMS dithers by one
step. The code-step testbench (``medrx/code_step.py``, bench ``code_step``) steps each code across
its major transition (tap 31 to 32, boost 15 to 16) and back while PRBS7 runs, and counts the
errors that the steps make. It runs at the typical corner only.

The deck is the lane testbench's without the CMOS 1:8. The far-end driver sends PRBS7 through the
channel into the slice (front end, both DFE paths, CML 1:4, converters, clocking and bias), and
each of the ten converter outputs is loaded by the input devices of a first 1:2 stage
(``benches/lane_loads.spice``). Supplies, controls, the driver and the bench clock follow the lane's
power-up, and the clock phase is set by the lane's rule from a characterisation at the boost of the
run. Trim, reference and offsets come from ``tests/cases/lane_codes.toml``.

Each stepped code bit is driven as a clk250 register output: a source through 100 ohm with linear
edges of 30 ps from 20 to 80 percent, which rises with the supplies at power-up. Every step instant
lies on the bench grid.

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
48     9.4310      tap 31 to 32      aligned
71     10.8685     tap 32 to 31      bits 0 to 4 rise, tap5 falls 5 ps later
87     11.8685     tap 31 to 3       aligned, settling window
107    13.1185     boost 15 to 16    bits 0 to 3 fall, boost4 rises 5 ps later
151    15.8685     boost 16 to 15    aligned
=====  ==========  ================  =============================================================

One step of each code has aligned edges and the other a skew of 5 ps in the worse order. A tap
cell turns on faster than it turns off (see the summer notes), so the tap glitches towards code 63,
and the skewed tap step lets the rising bits lead. A level shifter pulls a switch gate down faster
than it pulls it up, so the boost passes through low codes, and the skewed boost step lets the
falling bits lead.

Each step starts 75 ps ahead of the sampling instant of its bit, where the tap glitch peaks at the
summer output. Each tap step starts a run of three equal bits, the pattern that an over-large tap
closes. The first 32 bits are warm-up as in the lane.

Windows and figures
-------------------

A step window runs from 4 bits ahead of the step to 8 bits after a tap step, 32 after the boost
step up and 12 after the boost step down. Static windows fill the bits between and carry the code
in force. The decisions are read at the eight data converter outputs on the ck1g edges and aligned with
the lane's alignment over all compared bits.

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

Schematic (transistor) simulation, bench ``code_step``, typical corner. The run compared 127 bits,
which proves no low error rate.

===================  =======  ============================  ===========
Step                 Errors   Summer disturbance (mV)       Fit (mV)
===================  =======  ============================  ===========
tap 31 to 32         1        56.5                          4.4
tap 32 to 31         1        60.1                          3.8
boost 15 to 16       0        53.9                          4.0
boost 16 to 15       0        13.8                          3.1
===================  =======  ============================  ===========

=================  ======  =======  =================  ===========
Code, static       Bits    Errors   Eye (mVppd)        Eye (UI)
=================  ======  =======  =================  ===========
tap 31             16      0        63                 0.72
tap 32             11      0        75                 0.82
boost 15           16      0        136                0.79
boost 16           8       0        119                0.76
=================  ======  =======  =================  ===========

Each tap step made an error on its own bit, which repeats the bit before it and whose summer
sample crossed zero, while every static bit at tap 31 and 32 was decided correctly. The errors therefore
come from the step, not from either code. The boost steps made no error. At the step up the lowest
gate of bits 0 to 3 stood at 2.47 V, so boost 15 had settled. At the step down the gate of bit 4
had reached only 0.68 V, so the step down started from a boost near its lowest codes rather than a
settled 16, and its window shows the recovery from the step up as much as its own effect.

The table above was taken before the CTLE's gate drivers were added. A later run of the same bench
at typical, with the drivers, again made one error at each tap step and none at the boost steps.
Every gate that the code turns on stood at 2.50 V at both boost steps, the summer disturbance was
25.9 mV at 15 to 16 and 30.4 mV at 16 to 15, and the static eyes were 183 and 207 mVppd at boost 15
and 16.

The run took 676 CPU seconds: 109 for the clock characterisation, 3 for the ac run and 562 for the
transient to 19.8 ns. An earlier run of the same deck on the shared machine took 663 s.
