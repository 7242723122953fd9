Receive logic
=============

``medrx_logic`` (``rtl/``) forms the 128-bit word, checks the PRBS7, trains the slice and
sequences its power states. It has two clock domains. The word path, the checker, the LMS and the
offset calibration run on clk250, which stops in idle. The registers and the sequencer run on
cfg_clk (125 MHz from the host), which keeps running. Every code leaves a clk250 register, so a code
holds its value while clk250 is stopped and all bits of a step switch on one edge.

=======================  ===  ======  ===================================================
Port                     Dir  Width   Notes
=======================  ===  ======  ===================================================
clk250                   in   1       from the CMOS dividers, stops in idle
cfg_clk                  in   1       125 MHz, asynchronous to clk250
rst_n                    in   1       asserted asynchronously, released per domain
data                     in   64      clk250, data[8 * lane + j] is w_j of lanes e0 to o3
error                    in   2       clk250, error samples of the bits at places 62, 63
word, word_clk           out  128, 1  word changes as word_clk falls
cfg_addr, cfg_wdata      in   8, 16   cfg_clk
cfg_write, cfg_read      in   1       cfg_clk, one cycle each
cfg_rdata                out  16      valid the cycle after cfg_read
idle                     in   1       asynchronous
term_trim                out  4       clk250 register, never adapted
ctle_code                out  5       clk250 register (boost)
tap_code, ref_code       out  6       clk250 registers, unsigned
tap_enable               out  17      clk250 registers, the summers' tap DAC elements
tap_complement           out  17      clk250 registers, the complement DAC's elements
offset_de to offset_eo   out  6       clk250 registers, two's complement
bias_en, clock_en        out  1       cfg_clk registers
divider_reset_n, mute    out  1       cfg_clk registers
locked, fault            out  1       cfg_clk registers
=======================  ===  ======  ===================================================

Clocks and crossings
--------------------

``rst_n`` resets both domains at once and is released through a two-flop reset synchroniser in
each. The clk250 domain therefore stays in reset until clk250 first runs, which holds its reset
codes (trim 8, boost 16, tap 32, ref 32, offsets 0) on the pins. Register writes are taken from the
third cfg_clk rising edge after ``rst_n`` is released.

Every signal between the domains crosses in one of three ways.

=============================  =================  =============================================
Signal                         Direction          Crossing
=============================  =================  =============================================
calibrate, adapt, run          cfg_clk to clk250  two-flop synchroniser each, changed one at a time
error count clear              cfg_clk to clk250  toggle through a two-flop synchroniser
code writes                    cfg_clk to clk250  toggle handshake carrying index and code (9 bits)
frozen, settled, clean run     clk250 to cfg_clk  two-flop synchroniser each
calibration done and at limit  clk250 to cfg_clk  two-flop synchroniser each
training done                  clk250 to cfg_clk  two-flop synchroniser
codes, error count, limits     clk250 to cfg_clk  toggle handshake, sent again as soon as acknowledged
idle                           pin to cfg_clk     two-flop synchroniser
=============================  =================  =============================================

A handshake register is loaded with its toggle and is not written again until the acknowledge
returns, so the far side samples it without a synchroniser. The copy of the codes on the cfg_clk
side is refreshed every few cycles while clk250 runs and keeps its last value while it is stopped.
Its reset value equals the reset codes. The done flags are separate for calibration and training
because a flag left from the previous mode would otherwise be seen for a few cycles after the mode
changes.

Word path and bit map
---------------------

The 64 bits of each clk250 cycle are put in arrival order. Lane e3 gives place 0 of each group of
eight, then o3, e1, o1, e2, o2, e0 and o0 (place 7), and w_j forms group j, so ``data[8 * lane + j]``
is the bit at place ``8 * j + order(lane)``. The even error slicer's sample belongs to place 62 (e0,
w7) and the odd one's to place 63 (o0, w7).

A phase flop divides clk250 by two and is word_clk. The earlier cycle is held and the word register
is loaded with both cycles (``word[0]`` earliest) on the edge where word_clk falls. From the clk250
edge that samples a bit to the rising word_clk edge that presents it takes at most two clk250
cycles (128 UI).

The LMS, the calibration and the checker use the same 64 bits after one more register.

PRBS7 checker
-------------

The checker predicts every bit as b[k-6] xor b[k-7] from the bits received, with the last seven
bits of the previous cycle, so it needs no seed and locks after seven bits. Each mismatch counts
(one bit error shows as three), and the 16-bit count saturates. A group of 64 bits is clean when it
has no mismatch and is not all zero, because all zeros satisfies the recursion. Eight clean groups
in a row raise the clean run flag. The count is cleared by a register command and whenever
training reaches active. The first group after ``run`` rises is not counted, because the seven
held bits are stale.

LMS
---

Sign-sign LMS works on the error samples of bits decided as one. With e the error sample and a the
decisions as +1 and -1, each qualifying sample adds to three accumulators:

==============  ======================  =========  ======================================
Code            Adds                    Threshold  Reason for the sign
==============  ======================  =========  ======================================
ref             e[k]                    32         the one level above the threshold raises it
tap             e[k] a[k-1]             32         a residual h1 raises it
boost           e[k] a[k-2]             64         a residual h2 raises the boost
==============  ======================  =========  ======================================

Both DACs raise the slicer threshold as their code rises, and the tap subtracts ``tap * a[k-1]``,
so these signs drive ref to the one level, the tap to cancel h1 and the boost to a zero h2. When an
accumulator reaches plus or minus its threshold its code moves one step (none at the end of the
range) and the accumulator restarts from zero. A settled code therefore dithers by one step at most.
Each clk250 cycle carries two error samples, so an accumulator moves by at most 2 a cycle.

Training always starts from the mid boost and reference codes (boost 16, ref 32), loaded as
calibration ends, with the tap still at the 0 that calibration set. Progress is
judged in windows of 1024 clk250 cycles. Training is done after two windows in a row in which each
of the three codes stayed within one step and every group of 64 bits was clean. A code that rests
at the end of its range is not an error by itself. At typical the tap ends at 0, because h1 is
negative above boost 21 and the tap can only subtract.

The LMS keeps adapting in active. It stops when ``adapt`` falls, and ``frozen`` is raised only when
calibrate, adapt and run are all low in the clk250 domain.

Tap elements
------------

The tap DAC of each summer has a bit 0 cell, a bit 1 cell and fifteen equal units that bits 5 to 2
switch in thermometer order, and a complement DAC of the same elements that takes the inverse
(summer notes). ``tap_decoder`` decodes ``tap_code`` into the element enables and registers them
and their complements on clk250. The summers take both words as static levels and hold no logic.

==============  ===================  ======================================================
Bit             Element              On when
==============  ===================  ======================================================
0               bit 0 cell           ``tap_code[0]``
1               bit 1 cell           ``tap_code[1]``
k + 1           unit k (1 to 15)     ``tap_code[5:2]`` is at least k
==============  ===================  ======================================================

``tap_complement`` is the inverse of ``tap_enable`` bit for bit. Every enable and every complement
leaves a flop of its own, and no gate follows it, so a code step moves all 34 switch gates on one
clk250 edge, apart from the skew of the flop outputs and their wires. The elements follow
``tap_code`` one clk250 cycle later. The tap register, its read-back and its write at 0x12 still
act on ``tap_code``, which stays a port.

Both words reset to zero, so every element of both DACs is off from ``rst_n`` until clk250 first
runs, while ``tap_code`` shows the reset code 32. The kit has no flop with a set input, and a first
version that reset the elements to those of tap 32 came out of synthesis with an inverter behind
each of the 17 flops that reset high. Until clk250 has run for three cycles the summers therefore
carry no tap or complement current, and each output sits higher by 0.33 mA across its 190 ohm load
(about 60 mV). Calibration starts only after that, because ``calibrate`` crosses into clk250
through a synchroniser that is held by the same reset.

The flow's SDC gives both words the output window of the other codes. In the routed logic (``make
flow``) each of the 34 outputs is a ``sg13g2_dfrbpq_1`` whose output passes only the ``sg13g2_buf_1``
that the flow puts on every output port.

Offset calibration
------------------

Calibration runs with ``mute`` asserted, which shorts the CTLE's inputs, and with tap and ref
forced to 0 as it starts. Each slicer's offset code moves by the sign of its ones minus zeros: the
data slicers add ones minus zeros of their 32 bits a cycle against a threshold of 256, and the error
slicers add plus or minus one a cycle against a threshold of 32. Calibration is done after one window
of 1024 cycles in which each offset code stayed within one step, or covered the same range of at most
15 steps as in the window before. The latter is the cycle that a slicer's decision memory makes, and
each offset code is then loaded with the middle of its range, rounded down. If any of them rests at
the end of its range, calibration ends in the fault state.

Sequencer
---------

================  =====  ==================================================================
State             Code   Action
================  =====  ==================================================================
reset             0      all outputs low
bias_wait         1      bias_en high, waits the bias wait setting
release           2      divider_reset_n high with the clock stopped
calibrate         3      clock_en high, mute and calibrate high
train             4      adapt and run high
active            5      locked high, LMS adapting
freeze            6      calibrate, adapt and run low, waits for frozen
clock_stop        7      clock_en low
divider_reset     8      divider_reset_n low
idle              9      bias_en low
wake_check        10     clock_en high, run high, waits for a clean run
fault             11     fault high, LMS stopped, bias and clock as they were
================  =====  ==================================================================

After reset the sequencer goes through bias wait, release, calibration and training. Training ends
in active or, at its time-out, in the fault state. Idle is acted on in active and in the fault
state only. A request in any other state waits until one of them is reached.

Idle entry freezes the LMS and waits for its acknowledge, then drops clock_en, so the clock buffer
stops every divided clock cleanly. divider_reset_n is asserted four cfg_clk cycles later and bias_en
drops four cycles after that. Wake raises bias_en, waits the bias wait setting, releases the dividers
while the clock is still stopped and raises clock_en four cycles later, so every divider starts on
the same first edge. From active the codes are kept and wake goes to active through the wake check
without retraining. From the fault state the codes are marked untrained and wake goes through
calibration and training. The retrain command takes active or the fault state through the same
stop with the bias left on, and then through calibration and training.

===========================================  =================  ===================
Interval                                     cfg_clk cycles     Time
===========================================  =================  ===================
frozen seen to clock_en low                  1                  8 ns
clock_en low to divider_reset_n low          4                  32 ns
divider_reset_n low to bias_en low           4                  32 ns
bias_en high to divider_reset_n high         bias wait (40)     320 ns
divider_reset_n high to clock_en high        4                  32 ns
===========================================  =================  ===================

The bias wait of 40 cycles covers the 300 ns in which bias and clock buffers settle to 1 percent.
Every wait has a time-out.

=================  ===========================  ==================================
Wait               Time-out                     On expiry
=================  ===========================  ==================================
calibration        setting x 64, 4096 cycles    fault, cause 1
training           setting x 64, 16384 cycles   fault, cause 3 or 4
freeze             32 cycles                    stop continues, codes untrained, cause 5
wake check         128 cycles                   fault, cause 6
=================  ===========================  ==================================

=====  ==================  ===============================================================
Cause  Name                Meaning
=====  ==================  ===============================================================
0      none                cleared when training reaches active
1      calibration time    an offset code still moved at the calibration time-out
2      calibration range   an offset code settled at the end of its range
3      training moving     a training code still moved at the time-out
4      training errors     the codes settled, but the checker saw errors or no clean data
5      freeze time         the LMS did not acknowledge its freeze (clk250 not running)
6      wake time           no clean run within the wake check
=====  ==================  ===============================================================

Registers
---------

Addresses not listed here, and the read-only registers, refuse every write. A write with a value out
of range, or a code write while the previous one has not reached clk250, is refused as well. A
refused write changes nothing except its status flag, which stays set until cleared through
``control``.

=======  ===================  ====  ===========================================  ===========
Address  Name                 Mode  Contents                                     Reset
=======  ===================  ====  ===========================================  ===========
0x00     control              W     bit 0 retrain, bit 1 clear error count,      reads 0
                                    bit 2 clear refusal flags, others 0
0x01     status               R     see below
0x02     fault                R     bits 3:0 cause, bits 10:4 codes at the end   0
                                    of their range when the fault was entered
                                    (boost, tap, ref, ode, oee, odo, oeo)
0x03     errors               R     checker error count, saturating              0
0x04     bias_wait            RW    1 to 1023 cfg_clk cycles                     40
0x05     calibration_timeout  RW    1 to 65535, units of 64 cfg_clk cycles       64
0x06     training_timeout     RW    1 to 65535, units of 64 cfg_clk cycles       256
0x10     trim                 RW    0 to 15                                      8
0x11     boost                RW    0 to 31                                      16
0x12     tap                  RW    0 to 63                                      32
0x13     ref                  RW    0 to 63                                      32
0x14     ode                  RW    -32 to 31, sign-extended to 16 bits          0
0x15     oee                  RW    as ode                                       0
0x16     odo                  RW    as ode                                       0
0x17     oeo                  RW    as ode                                       0
=======  ===================  ====  ===========================================  ===========

Code registers read the cfg_clk copy, so a written code reads back once it has reached clk250 and
the next copy has returned. A write to a code overrides it at once, and the LMS or the calibration
moves it again from there if it is running. The trim is written at test and is never adapted.

====  =================  =====================================================
Bits  Name               Meaning
====  =================  =====================================================
3:0   state              sequencer state code
4     locked             in active
5     fault              in the fault state
6     trained            codes trained and kept
7     load busy          a code write has not reached clk250 yet
8     refused address    write to an unmapped or read-only address
9     refused value      write with a value out of range
10    refused busy       code write while the previous one was pending
11    clean              eight clean groups in a row
12    settled            every code of the running loop within one step over the last window
====  =================  =====================================================

Verification
------------

The logic bench (``python3 -m benches.logic``, bench ``logic``, ``make logic``) builds the logic
once in Verilator and runs the cases below through cocotb around ``medrx.model.Slice`` with the model
table at typical (``tb/figures_typical.json``). The slice sees the codes at the logic's pins and its
decisions reach the logic two clk250 cycles later. clk250 runs only while clock_en is high and
the dividers are out of reset, slightly off 250 MHz so that its edges walk through every phase of
cfg_clk. The bench then runs the reset test in Icarus (``tb/reset_test.sv``), which drives a small
integer slice through training, idle and wake, a retrain, a fault and an idle in the fault state,
and counts every output port that is unknown at any edge of either clock after ``rst_n`` is released.

=====================  ==============================================================================
Case                   Checks
=====================  ==============================================================================
training               from boost 16, tap 0 and ref 32 to active, eye (``peak_eye_mv``) at least
                       90 percent of the best code set (``best_codes``), each code within one step
                       over 2048 cycles in active, no checker error in 20,480 bits or more
offset_calibration     slicer offsets of -25 to +25 mV (two sets of four), every offset code within
                       one code of the code whose threshold is nearest zero
idle_wake              idle from active keeps every code, clk250 stops, wake returns to active with
                       the same codes without calibration and counts no error; idle asked for during
                       training waits for active and then keeps the trained codes through idle and wake
control_order          LMS frozen before clock_en drops, order and spacing of clock_en,
                       divider_reset_n and bias_en at idle entry and wake, as in the table above
untrainable            the slice behind a further pole of 4 UI (about 22 dB more loss at 8 GHz), whose
                       peak-distortion eye is closed at every code, ends in the fault state within
                       the training time-out with cause 3 or 4 in the fault register
fault_idle             idle asked for during that training is served in the fault state, codes
                       marked untrained, and the wake onto the typical slice calibrates, trains and
                       ends in active with an eye of at least 90 percent of the best
register_refusal       unmapped and read-only addresses, out-of-range codes, settings and command
                       bits, and a code write while one is pending are refused, set their flag and
                       change no register. Then every tap code from 0 to 63 is written at 0x12, and
                       once ``tap_code`` has held it for a clk250 cycle, ``tap_enable`` and
                       ``tap_complement`` must equal the levels that
                       ``medrx.characterise.tap_levels`` gives the testbenches for that code.
=====================  ==============================================================================

Results of ``make trace`` (logic bench, model at typical, seeds fixed):

=================================================  ====================
Figure                                             Value
=================================================  ====================
Codes at active (boost, tap, ref)                  26, 0, 31
Eye of those codes, model (mVppd)                  179.9
Best eye, exhaustive search (boost 29, tap 0)      182.1
Training from its start to active (clk250 cycles)  4107 (16.4 us)
Checker errors in active                           0 in 21,952 bits
Wake from idle released to locked                  436 ns
Untrainable slice, best eye (mVppd)                -203.4
Untrainable slice, training to fault (cfg_clk)     16385, cause 4
Failures in each case, unknown outputs             0
=================================================  ====================

The LMS stops three codes short of the zero of h2 (boost 29). h2 falls from 1.4 mV at boost 26 to
-0.2 mV at boost 29, and near it so small a cursor moves the sign of the error little against about
20 mV of other ISI, so the boost accumulator rarely reaches its threshold, and training is judged
settled there. The eye given up is 2.2 mVppd (1.2 percent). The trace of this training is in
``doc/training_trace.png``.

``medrx.train`` uses the same harness to train the logic on any corner's table for the lane
testbench and writes the codes in the format of ``tests/cases/lane_codes.toml``.

With unit k decoded as on above k rather than at k, in a copy of the logic, the register_refusal
case counted 60 failures (codes 4 to 63) and every other case none.

The planted fault ``tests/faults/logic_clock_before_release.patch`` raises clock_en before the
dividers are released at wake. It fails the control_order case (three failures) and leaves every
other case at 0.

Design failures
---------------

Training from a mid tap
   Training first started with the tap at its mid code (64 mV). On a slice with 60 percent of the
   typical pulse and twice its noise (main cursor about 55 mV) the tap then exceeded the main
   cursor, the decisions locked into a pattern of their own, and the LMS ran the tap up to 37 and
   ended in the fault state with cause 4. The tap now starts at 0, where the decisions follow the
   data whenever the eye without the DFE is open, and the same slice trains to active.

Code read-back before the first clock
   The cfg_clk copy of the codes reset to zero, so the code registers read 0 until clk250 had run
   once, while the pins held the reset codes. The copy now resets to the reset codes.

Writes lost at the release of reset
   A register write in the first two cfg_clk cycles after ``rst_n`` rose was lost, because the
   cfg_clk domain is still held by its reset synchroniser. This is kept, and the reset test and the
   bench wait four cycles before the first write.

Lane order as an unpacked parameter
   Icarus does not accept an unpacked array parameter, so the lane order is a packed 24-bit
   constant.

Inverters behind the tap element flops
   The tap elements first reset to those of tap 32. The kit has no flop with a set input, so
   synthesis built each of the 17 flops that reset high as a reset flop of the inverse with an
   inverter at its output, and those outputs reached the summers one gate later than the others. Both words now reset to zero,
   and every output comes from a flop.
