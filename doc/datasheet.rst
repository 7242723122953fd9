medrx datasheet
===============

medrx is a 16 GBd NRZ receive slice for the host side of an optical-module retimer, built in IHP
SG13G2. It takes the signal from two pads to a 128-bit word at 125 MHz. The high-speed path is
npn13G2 current-mode logic on vcc = 2.5 V, and everything at 2 Gb/s and below is CMOS on
vdd = 1.2 V. Each supply is held within 5 percent, over -40 to 105 C.

Design
------

The far-end signal is terminated on chip by rsil legs to vcc, trimmed once at test to 43 ohm at
27 C so that the return loss holds as the legs drift with temperature. A two-stage degenerated CTLE
with a 5-bit boost code equalises the channel. The slice runs at half rate from a bench 8 GHz
clock. Each path has a summer, a data slicer and an error slicer with a reference-level DAC, and
a slave latch after each slicer. The summer's tap pair is driven straight from the opposite path's
data slicer, so the one-tap DFE loop closes within one UI (62.5 ps) in HBT CML. The even path
samples on the falling edge of the buffered 8 GHz clock and the odd path on its rising edge.

Each path's CML 1:4 runs on its own 4 GHz and 2 GHz phases (the odd path on the quadrature output
of the 8 to 4 divider), and its error sample is subsampled one in four with the timing of its lane
e0 or o0. Eleven identical converters carry eight data lanes, two error lanes and the 1 GHz clock
to CMOS, so data and clock converters track over corners. A CMOS 1:8 for each lane, built as a
tree of 1:2 stages and clocked at 1 GHz on both edges, then 500 MHz and 250 MHz, delivers 64 bits
at 250 MHz. The logic forms the 128-bit word, checks the PRBS7, trains the codes by sign-sign LMS,
calibrates the slicer offsets with the CTLE muted and sequences reset, training, active and idle.

One bias block drives ``vbt``, the base line of every CML tail. The tail current follows the
inverse of the rppd sheet resistance, so swings hold over corners. ``bias_en`` turns it off in
idle, ``clock_en`` stops every divided clock cleanly at the clock buffer, and ``divider_reset_n``
sets every CML divider, so the bit order in the word is the same after every wake.

The block interfaces are in ``doc/interfaces.rst``, each block's design in ``doc/notes/``, and the
design review in ``doc/design_review.rst``.

Ports
-----

The slice (``circuits/slice.spice``) runs from the pads to the ten converter outputs and the
1 GHz clock. The CMOS 1:8 (``cmos_demux8``, one a lane) and the CMOS dividers (``cmos_clocks``)
follow it, and the logic (``medrx_logic``) takes their outputs.

==================  ====  ======  ==========================================================
Port                Dir   Domain  Function
==================  ====  ======  ==========================================================
padp, padn          in    vcc     channel input, direct coupled, common mode vcc - 0.2 V
ck8p, ck8n          in    vcc     bench 8 GHz clock, 100 ohm differential termination
e0..e3, o0..o3      out   vdd     data lanes at 2 Gb/s, CMOS
erre, erro          out   vdd     error samples at 2 Gb/s, one in four, CMOS
ck1g                out   vdd     1 GHz clock for the CMOS 1:8
trim0..trim3        in    vdd     termination trim code
boost0..boost4      in    vdd     CTLE boost code
mute                in    vdd     shorts the CTLE inputs behind the termination
tapbit0, tapbit1    in    vdd     enables of the tap DAC's binary cells, both paths
tapunit1..15        in    vdd     enables of the tap DAC's fifteen thermometer units
tapbitc0, tapbitc1  in    vdd     complement DAC's binary cells, the inverse of tapbit0, tapbit1
tapunitc1..15       in    vdd     complement DAC's units, the inverse of tapunit1..15
ref0..ref5          in    vdd     reference level of both error slicers
ode, oee, odo, oeo  in    vdd     offset codes (six bits each) of the four slicers
bias_en             in    vdd     bias on, every CML tail
clock_en            in    vdd     clock buffer enable, stops every divided clock
reset_n             in    vdd     CML divider reset, active low
vterm               in    vcc     termination supply (vcc)
vcc, vdd, vss       in    supply  2.5 V, 1.2 V, ground
==================  ====  ======  ==========================================================

Code bits are listed least significant first. Codes reach the analog blocks as static vdd levels
from clk250 registers.

The logic's ports are listed below. ``data[8 l + j]`` is word output ``wj`` of lane ``l`` in the
order e0, e1, e2, e3, o0, o1, o2, o3.

=======================  ===  ======  ===================================================
Port                     Dir  Width   Clock
=======================  ===  ======  ===================================================
clk250                   in   1       from the CMOS dividers, stops in idle
cfg_clk                  in   1       125 MHz from the host, asynchronous to clk250
rst_n                    in   1       asserted asynchronously
data, error              in   64, 2   clk250
word, word_clk           out  128, 1  word changes as word_clk falls
cfg_addr, cfg_wdata      in   8, 16   cfg_clk
cfg_write, cfg_read      in   1       cfg_clk
cfg_rdata                out  16      cfg_clk, valid the cycle after cfg_read
idle                     in   1       asynchronous
term_trim, ctle_code     out  4, 5    static, from clk250 registers
tap_code, ref_code       out  6       static, from clk250 registers
tap_enable               out  17      static, tap code decoded and registered on clk250
tap_complement           out  17      static, the inverse of tap_enable, registered on clk250
offset_de..offset_eo     out  6       static, from clk250 registers, two's complement
bias_en, clock_en        out  1       cfg_clk
divider_reset_n, mute    out  1       cfg_clk
locked, fault            out  1       cfg_clk
=======================  ===  ======  ===================================================

Registers
---------

Addresses not listed and read-only registers refuse every write, as does a value out of range or
a code write while the previous one has not yet reached clk250. A refused write changes nothing
except its status flag, which stays set until it is cleared through ``control``.

=======  ===================  ====  ===========================================  ===========
Address  Name                 Mode  Contents                                     Reset
=======  ===================  ====  ===========================================  ===========
0x00     control              W     bit 0 retrain, bit 1 clear error count,      reads 0
                                    bit 2 clear refusal flags
0x01     status               R     bits 3:0 state, 4 locked, 5 fault,
                                    6 trained, 7 code write pending, 8 to 10
                                    refused address, value and busy
0x02     fault                R     bits 3:0 cause, bits 10:4 codes at the end   0
                                    of their range (boost, tap, ref, ode, oee,
                                    odo, oeo)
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

A code register reads back the cfg_clk copy of its code, so a write reads back once it has reached
clk250. A write overrides the code at once, and the LMS or the calibration moves it again if it is
running. The trim is written at test and is never adapted. The fault causes and state codes are
listed in ``doc/notes/logic.rst``.

Codes
-----

==================  ======  ===================================  ===========================
Code                Bits    Range, step                          Set by
==================  ======  ===================================  ===========================
trim0..3            4       0.84 to 1.20 of 43 ohm at 27 C       test, once
boost0..4           5       about 2.9 to 13.7 dB at 8 GHz        training (CTLE)
tap0..5             6       0 to 126 mV, 2 mV a code             training (tap)
ref0..5             6       0 to 252 mV, 4 mV a code             training (reference)
offset (four)       6       -64 to +62 mV, 2 mV a code,          offset calibration
                            two's complement
==================  ======  ===================================  ===========================

Steps and ranges are at the summer output at typical (schematic). The DAC transfers move with the
corner, and the model bench measures them with their signs at every corner. Tap bits 0 and 1 switch
binary cells and bits 2 to 5 switch fifteen equal thermometer units. The logic decodes the code into
the element enables and their complements and registers them on clk250, so the summers hold only
the DAC cells and their switches, and a step across tap 31 to 32 changes one unit. The boost bank is binary. The offset step
is 2 mV because the muted offsets of the mismatch samples reach 55 mV at the summer output.

The logic moves a code by one step only when an accumulator of signs crosses its threshold. The
reference level follows sign(e[k]), the tap sign(e[k]) sign(d[k-1]) and the boost sign(e[k])
sign(d[k-2]), on error samples of bits decided as one. Offset calibration mutes the CTLE by a
differential short behind the termination, with both CTLE stages running, and moves each slicer's
code by the sign of its ones minus zeros. It ends once two windows repeat the same code range of at
most 15 codes, and loads the middle of that range, because the slicer leans 6 to 14 mV towards its
previous decision.

Offset calibration expects the host's driver idle at the pads, with both pins at its common mode.
The short is sized for return loss, and it takes only 0.20 to 0.39 dB off a driver that keeps
sending (differential pad voltage with ``mute`` high over that with ``mute`` low, at 10 MHz and
8 GHz, 100 ohm differential source, schematic, testbench ``input`` at the four corners, CTLE
notes).

Clocks and bit order
--------------------

=========  ==========  ========================================================================
Clock      Frequency   Source and use
=========  ==========  ========================================================================
ck8        8 GHz       bench clock, buffered to the slicers and slave latches (even path on
                       its falling edge, odd path on its rising edge)
c4i, c4q   4 GHz       8 to 4 divider, I for the even path's 1:4, Q for the odd path's
c2e, c2o   2 GHz       4 to 2 dividers, one a path
ck1g       1 GHz       2 to 1 divider through a cml_to_cmos cell, both edges clock the first
                       CMOS 1:2
clk250     250 MHz     CMOS dividers, the logic's word path, checker and codes
cfg_clk    125 MHz     host, registers and sequencer, runs in idle
word_clk   125 MHz     from clk250, the word changes as it falls
=========  ==========  ========================================================================

Within each group of eight consecutive bits the converter outputs carry, in order of arrival, e3,
o3, e1, o1, e2, o2, e0, o0. The error lane erre carries the error sample of the bit on e0, and erro
that of the bit on o0. The 1:8 of each lane presents its eight samples on w0 to w7 at each rising
edge of clk250, in order of arrival. In the logic, ``data[8 l + j]`` holds the bit at position
8 j + n(l) of the clk250 cycle, where n(l) is the lane's place in the order above. ``error[0]`` is
the even error slicer's decision of the bit at position 62 and ``error[1]`` the odd one's of the
bit at position 63. The 128-bit word at 125 MHz holds two clk250 cycles in order of arrival, with
``word[0]`` earliest.

Power states
------------

The sequencer steps through reset, bias wait, offset calibration, training and active, with a
time-out on every wait. Idle is taken in active and in the fault state. On entry from active the
LMS is frozen, then clock_en drops, then divider_reset_n is asserted and bias_en drops, each four
cfg_clk cycles after the one before. Wake raises bias_en, waits 40 cfg_clk cycles (320 ns, the
``bias_wait`` register), releases the dividers while the clock is stopped, raises clock_en four
cycles later, and returns to active with the retained codes. Idle from the fault state marks the
codes untrained, and its wake calibrates and trains again. A calibration or training that fails
ends in the fault state with its cause in the ``fault`` register, and a ``retrain`` command
restarts from there.

Results
-------

Every figure names its source: the model, the schematic (transistors with estimated wire loads) or
the extracted layout. The even path's summer and data slicer cells are drawn, and every summer and
slicer of the lane, the model bench and the block testbenches runs on their extracted netlists,
while the other blocks are schematics. "CI 12" below is a clean-clone ``bash .ci/run`` of this
design on 8 cores (1,550 s of wall time). "CI 14" is a clean-clone run of the final code on 8 cores
(1,977 s of wall time and 11,669 CPU s on a slower machine); it gives the latency row and repeated
the other figures of the lane. A run of 127 bits proves no low error rate.

===============================  ==============  ==============================  ==============  =====================================
Row                              Limit           Figure (typical, slow, cold,    Source          Run
                                                 fast)
===============================  ==============  ==============================  ==============  =====================================
prbs_typical, prbs_corners       0 errors        0, 0, 0, 0 in 127 bits          extracted       lane, CI 12
prbs_bits                        >= 127          127 at every corner             extracted       lane, CI 12
eye_height (slow, cold)          >= 50 mVppd     205.3, 193.0                    extracted       lane, CI 12
eye_width (slow, cold)           >= 0.35 UI      0.87, 0.86                      extracted       lane, CI 12
model_agreement                  <= 20 %         0.1, 2.2, 0.5, 0.8              model, extr.    lane, CI 12
latency                          <= 400 UI       334, 341, 341, 329              extracted, RTL  lane, CI 14
return_loss                      >= 9 dB         11.1, 9.7, 10.2, 11.0           schematic       input, CI 12
boost_low                        <= 4 dB         2.90, 2.94, 2.76, 2.91          schematic       ctle, CI 12
boost_high                       >= 12 dB        13.65, 13.47, 14.64, 12.86      schematic       ctle, CI 12
offset_trimmed                   <= 5 mV         1.14 to 3.85, 30 samples        extracted       offset, CI 12, typical
offset_untrimmed (stretch)       reported        11.2 to 41.4, 30 samples        extracted       offset, CI 12, typical
wake                             <= 1000 ns      386.2, 386.3, 386.2, 386.1      extr. and RTL   wake, CI 12
idle_power (stretch)             <= 5 %          1.58, 1.61, 1.29, 1.63          extracted       wake, CI 12
margin_voltage                   >= 20 mV        66.7, 61.7, 60.4, 55.0          model, extr.    model, CI 12
margin_timing                    >= 0.1 UI       0.211, 0.189, 0.197, 0.215      model, extr.    model, CI 12
energy (stretch)                 <= 5 pJ/bit     10.60, 9.13, 8.80, 12.40        extracted       lane, CI 12
logic_bench, logic_reset         0, 0            0, 0                            RTL             logic, CI 12
flow_setup, flow_hold            >= 0 ns         0.241, 0.062 (worst of slow     flow            flow, CI 12
                                                 and fast)
flow_route                       0               0                               flow            flow, CI 12
===============================  ==============  ==============================  ==============  =====================================

"extracted" means the slice with the extracted summer and slicer, and "model, extr." the model on
block figures measured on that slice.

The rows that are missed or not yet run on the final design stand in ``signoff/pending`` with their
reasons. The sections below that name CI 7 give the figures of that run, before the CTLE's input
short, the slicers' output buffers and the clocking's follower pull-downs, and are not refreshed
yet; the table above and the README give CI 12. The figures of the project's own rows (error pairing, settling, DFE loop margin, CTLE step
and gates, code steps, wake order, operating area) are below and in the design notes.

Lane
~~~~

The lane testbench (bench ``lane``, ``benches/lane.py``) characterises the blocks at each corner,
trains the logic in Verilator on the model with those figures, and runs the transistor lane with
the codes that the logic found. The figures are those of CI 12, with the slicers' output buffers,
but the latency, which is from CI 14; CI 14 gave every other figure of this table as CI 12 did, and
its CPU is given below.

.. list-table::
   :header-rows: 1

   * - Lane, codes trained at each corner (extracted summer and slicer)
     - typical
     - slow
     - cold
     - fast
   * - Codes trained on the model (boost, tap, ref)
     - 26, 0, 31
     - 19, 1, 25
     - 21, 0, 31
     - 30, 0, 34
   * - Errors in 127 PRBS7 bits at the converter outputs, and in the 1:8 words
     - 0, 0 of 4
     - 0, 0 of 6
     - 0, 0 of 6
     - 0, 0 of 4
   * - Eye at the summer outputs, worse path (mVppd, UI)
     - 211.2, 0.87
     - 205.3, 0.87
     - 193.0, 0.86
     - 190.6, 0.88
   * - Model's eye over the same bits, difference (%)
     - 0.1
     - 2.2
     - 0.5
     - 0.8
   * - Slicer setup of a 25 mV bit, from the lane's slicer run (ps)
     - 19.25
     - 25.25
     - 21.25
     - 15.25
   * - DFE loop margin after that setup (ps), row dfe_loop_margin
     - 37.0
     - 14.5
     - 30.7
     - 46.9
   * - Latency, pad to word, worst bit, transistors plus 3 RTL cycles (UI), CI 14
     - 334
     - 341
     - 341
     - 329
   * - Energy, both supplies (pJ/bit)
     - 10.60
     - 9.13
     - 8.80
     - 12.40
   * - vbt and the vcc current settled to 1 percent (ns)
     - 5.42, 7.80
     - 6.62, 9.34
     - 5.97, 8.89
     - 4.48, 6.94
   * - Margin from settling to the first compared bit (ns), row lane_settled
     - 2.22
     - 0.68
     - 1.12
     - 3.07
   * - Error-pairing decisive mismatches, of decisive pairs, row error_pairing
     - 4 of 22
     - 0 of 16
     - 0 of 16
     - 2 of 29
   * - CPU of the bench: characterisation, training, transient, whole (s)
     - 162, 43, 471, 678
     - 159, 41, 477, 679
     - 127, 41, 568, 739
     - 140, 41, 625, 807

The lane sends 56 warm-up bits, so that the first compared bit reaches the pads after vbt and the
vcc current have settled at every corner (lane notes). The latency runs from the pads to the ck250
edge that presents the word's earliest bit, lane e3's at w0 (lane notes), plus the RTL part of 3
clk250 cycles (192 UI), counted in Icarus by ``tb/latency_test.sv``. The DFE loop margin now subtracts the
setup that the lane's own slicer run measures at the corner, in place of a fixed 21.4 ps from the
schematic. The lane took 678 to 807 CPU s a corner in CI 12, within its 900, and 947 to 1,203 s in
CI 14 (typical 947, slow 953, cold 1,097, fast 1,203), over it, on a machine where the same lane at
typical alone took 938 s and the code of CI 12 924 s (``lane-cpu`` in ``signoff/pending``).

Model
~~~~~

.. list-table::
   :header-rows: 1

   * - Model (bench ``model``, block figures of the slice with the extracted summer and slicer, CI 7)
     - typical
     - slow
     - cold
     - fast
   * - Codes of the largest peak-distortion eye (boost, tap)
     - 29, 0
     - 21, 0
     - 22, 0
     - 22, 0
   * - Voltage margin at 1e-12, one-sided (mV)
     - 61.8
     - 53.4
     - 57.6
     - 54.6
   * - Timing margin at 1e-12, one-sided (UI)
     - 0.201
     - 0.148
     - 0.194
     - 0.214
   * - Peak-distortion eye at the summer output (mVppd)
     - 182.2
     - 182.0
     - 170.5
     - 162.9
   * - Output noise from 1 mV rms at the input (mV rms)
     - 1.74
     - 1.07
     - 1.52
     - 1.70
   * - Tap, reference and offset DAC steps (mV a code)
     - 2.17, 4.22, 2.13
     - 2.23, 4.70, 2.35
     - 2.00, 3.73, 1.91
     - 2.12, 3.78, 1.93
   * - CPU time of the bench (s)
     - 121
     - 170
     - 106
     - 124

The margin scan at slow is in ``doc/margin_slow.png`` (``make margin-plot``). At slow the model's
slicer run steps a 35 mV input half a UI before the closing edge after a 150 mV input of the other
sign, and the slicer leaves the hold phase short of a decision, so the clock-to-output and tap
delay that it reads there come from the next cycle (``model-clock-to-output`` in
``signoff/pending``).

The logic (bench ``logic``) trains from boost 16, tap 0 and ref 32 around the model at typical
(``tb/figures_typical.json``, written by ``make figures`` from the model bench) to boost 26, tap 0
and ref 31 in 4,107 clk250 cycles, an eye of 180.2 mVppd against 182.2 mVppd for the best code set
of an exhaustive search of the model, and its checker then counts 0 errors in 21,952 bits. It wakes
from idle to locked in 436 ns, and an untrainable slice ends in the fault state at its time-out.
Every one of its seven cases has 0 failures, and the reset test in Icarus finds 0 unknown outputs
(CI 7). The trace is in ``doc/training_trace.png`` (``make trace``).

Blocks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Block figure (CI 7)
     - typical
     - slow
     - cold
     - fast
     - Testbench
   * - Return loss to 8 GHz (dB), trim found at 27 C
     - 11.1
     - 9.8
     - 10.2
     - 11.0
     - ``benches/input.sp``, row return_loss
   * - CTLE boost, lowest and highest code (dB)
     - 2.93, 13.65
     - 2.93, 13.28
     - 2.80, 14.66
     - 2.93, 12.89
     - ``benches/ctle.sp``, rows boost_low, boost_high
   * - CTLE largest and smallest step (dB)
     - 0.44, 0.23
     - 0.52, 0.19
     - 0.56, 0.23
     - 0.36, 0.26
     - ``benches/ctle.sp``, rows ctle_step, ctle_monotonic
   * - CTLE boost switch gates settled after a code step, slowest (ps)
     - 626
     - 924
     - 701
     - 437
     - ``benches/ctle_gates.sp``, row ctle_gate_settle
   * - Divider outputs whose phase moves between two restarts
     - 0
     - 0
     - 0
     - 0
     - ``benches/wake_order.sp``, row wake_order_phase

The logic goes through the kit's stock OpenROAD flow (bench ``flow``, ``make flow``, one thread,
CI 7): setup slack 0.241 ns at the slow library and 1.373 ns at the fast one, hold slack 0.130 and
0.062 ns, no detailed-route or antenna violation, 6,174 cells without fill on 107,901 um2 at
46 percent utilisation, 639 CPU s.

Wake
~~~~

.. list-table::
   :header-rows: 1

   * - Wake (bench ``wake``, CI 7: bias and clock buffers on transistors without 8 GHz activity, sequencer cycles in RTL)
     - typical
     - slow
     - cold
     - fast
   * - Idle to the first error-free word (ns), row wake
     - 386.2
     - 386.3
     - 386.2
     - 386.1
   * - vbt and the vcc current settled after bias_en (ns)
     - 7.6, 10.1
     - 8.5, 9.4
     - 4.0, 12.1
     - 6.3, 8.7
   * - Codes retained through idle and wake
     - yes
     - yes
     - yes
     - yes
   * - Idle power, power with every tail on (mW), share
     - 9.34, 157.2, 5.94 %
     - 7.84, 134.8, 5.81 %
     - 7.00, 130.0, 5.39 %
     - 11.41, 184.0, 6.20 %
   * - CPU time of the bench (s)
     - 443
     - 493
     - 434
     - 449

The idle power leaves out the cfg_clk logic. The logic's bias wait of 320 ns covers the measured
settling at every corner.

Code steps
~~~~~~~~~~

At typical only, the code-step bench (bench ``code_step``, CI 10) stepped the tap from 31 to 32 and
back and the boost from 15 to 16 and back with PRBS7 running and made no error in 84 compared bits,
with tap disturbances of 12.7 and 22.5 mV and boost disturbances of 13.8 and 13.8 mV at the summer
output (577 CPU s, against 720 in the plan, since its transient starts from the zero state). The tap's element enables come from clk250 registers
in the logic (code-step notes).

Offset
~~~~~~

The offset bench (bench ``offset`` of ``signoff/medrx.toml``) mutes the CTLE by its input short
with the driver idle, measures the four slicers on transistors, trims them with the logic's own
calibration in Icarus and reads the offsets with ``mute`` released. On the extracted summer and the
extracted slicer with its output buffer, the 30 mismatch samples at typical gave 11.2 to 41.4 mV
before trim and 1.14 to 3.85 mV after (CI 12), at 37.7 to 63.5 CPU s a sample (offset notes).

Operating area
~~~~~~~~~~~~~~

The safe-operating-area rows (bench ``soa``, CI 7): every block's Vce is within 1.6 V running and
idle except the summer's and slicer's DAC cells in idle (1.79 to 2.10 V) and the 1 GHz converter at
fast (1.65 V). The base-collector forward bias is over its limit in most blocks
(``doc/notes/operating_area.rst``). These rows stand in ``signoff/pending``. The block testbenches
also ran at five crossed corners and two skewed MOS corners outside CI (``make crossed``,
``doc/notes/corners.rst``).

Planted faults
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Planted fault (a patch that signoff applies to a copy)
     - Aimed at
     - Caught by (CI 7)
   * - ``tests/faults/circuit_termination_width.patch``: fixed termination legs drawn 2 um wide, about 77 ohm
     - row return_loss (bench input, four corners)
     - return_loss
   * - ``tests/faults/circuit_ctle_midcap.patch``: the CTLE's mid-node capacitors drawn 40 um long instead of 4 um
     - row margin_voltage_typical (bench model, typical)
     - margin_voltage_typical, 15.0 mV on a patched copy
   * - ``tests/faults/circuit_bias_replica.patch``: the bias replica's tail resistor at half its length
     - row margin_voltage_typical (bench model, typical)
     - not caught, a listed miss in ``signoff/pending``: 57.0 mV against 61.8 mV, because the tails fall by about a fifth
   * - ``tests/faults/logic_clock_before_release.patch``: clock_en raised before the dividers are released
     - row logic_control_order (bench logic)
     - logic_control_order
   * - ``tests/faults/layout_summer_tap_crossed.patch``: the tap pair's inputs crossed in the summer's drawing
     - LVS of ``signoff/summer.toml``
     - LVS

CPU of a CI run
~~~~~~~~~~~~~~~

CI 7 took 1,907 s of wall time on 8 cores and 11,634 CPU s in the table that ``make check`` prints
from the runs' logs, within the 200 CPU minutes that a 2-core machine allows. The summer and slicer
decks printed no CPU figure in that run and now do. CI 8, the next clean-clone run of the same
circuits, gave the same figures in 1,683 s of wall time and 10,321 CPU s, the lane 1,118 to 1,469 s
a corner, wake 304 to 349 s, soa 92 to 97 s, code_step 705 s and the summer and slicer decks 7 to
23 s a run. The same benches thus vary by up to a fifth with the machine's load.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU s a run (typical, slow, cold, fast)
     - Budget
   * - lane
     - 1,352, 1,303, 1,544, 1,697
     - 900
   * - model
     - 121, 170, 106, 124
     - 300
   * - wake
     - 443, 493, 434, 449
     - 120
   * - wake_order
     - 143, 144, 153, 178
     - 240
   * - soa
     - 116, 108, 126, 141
     - 120
   * - code_step (typical)
     - 727
     - 720
   * - flow
     - 639
     - 900
   * - logic
     - 92
     - 300
   * - input, ctle, ctle_gates
     - 16 to 74
     - 60
   * - faults: model at typical twice, logic once, input at four corners
     - 109, 108, 91, 14 to 29
     - 

Energy
------

The lane reads 9.9 pJ/bit at typical from both supplies against the stretch row's 5 pJ/bit. The
shares come from each block's own testbench at typical (``doc/notes/energy.rst``).

=====================================  =====  ==========  ===========
Block                                  Count  Power (mW)  Plan (mW)
=====================================  =====  ==========  ===========
CTLE, two stages                       1      12.6        12.5
Summers                                2      11.0        10
Slicers and slave latches              8      20.6        15
Error flops and CML 1:4 latches        38     53.5        10
Clock buffer and CML dividers          5      53.5        15
Converters, vcc and vdd                11     5.7         8
CMOS 1:8 and CMOS dividers             8      2.1         4
Bias                                   1      1.3         2
Logic (vdd), not simulated             1      -           3
Total                                         160         79.5
=====================================  =====  ==========  ===========

The CML 1:4 and the clock tree hold the excess: every 1:4 latch runs two or three tail units
although most switch at 2 GHz, and the clock buffer and dividers drive full swing through
resistor-biased emitter followers. The summer and slicer figures are design values, and the
others are measured on the schematic.

Drawn blocks
------------

=====================================  =======================================  =======================================
Figure                                 summer                                   slicer
=====================================  =======================================  =======================================
Size                                   187 by 245 um                            447 by 228 um
DRC in the kit's KLayout deck          0 errors                                 0 errors
LVS                                    126 devices and 44 ports match           142 devices and 22 ports match
Extracted wiring capacitance           992 fF                                   2,095 fF
Own row, extracted, typical, slow,     tap at code 63: 136.7, 140.5, 125.8,     clock to output: 23.8, 38.7, 25.3,
cold, fast                             133.3 mV (101 to 151)                    11.4 ps (at most 22, missed)
=====================================  =======================================  =======================================

Four attempts at the slicer's clock-to-output, up to a ten-unit latch drawn and extracted, reached
23.5 ps at slow for 14 mW more, and the four-unit latch is kept (slicer notes).

Plots
-----

==============================  ==================================================================
Plot                            Content and run
==============================  ==================================================================
``doc/channel_loss.png``        channel insertion loss, 14 dB at 8 GHz (``make plots``)
``doc/eye_summer_typical.png``  summer-output eye at typical, 127 bits, trained codes (lane, CI 5,
                                extracted summer and slicer)
``doc/eye_summer_slow.png``     the same at slow (a single lane run of the CI 5 design)
``doc/margin_slow.png``         the model's margin scan at slow (``make margin-plot``, figures of
                                the slice with the extracted summer and slicer)
``doc/training_trace.png``      codes against LMS updates in the logic bench (``make trace``)
``doc/layout_summer.png``       the drawn summer (``make layout-plot``)
``doc/layout_slicer.png``       the drawn slicer (``make layout-plot``)
``doc/flow_layout.png``         the logic after the stock OpenROAD flow (bench ``flow``)
==============================  ==================================================================

