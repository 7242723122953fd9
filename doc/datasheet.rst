medrx datasheet
===============

medrx receives 16 GBd NRZ from a 100 ohm host channel and delivers the bits to a CMOS 1:8 at
250 Mb/s a lane. It is built in IHP SG13G2 with npn13G2 CML on vcc = 2.5 V and CMOS on
vdd = 1.2 V. The block interfaces are in ``doc/interfaces.rst``, the lane testbench in
``doc/notes/lane.rst``, and each block's design in ``doc/notes/``.

Operation
---------

The far-end signal is terminated on chip by rsil legs to vcc, trimmed once at test to 43 ohm at
27 C. A two-stage CTLE with a 5-bit boost code equalises the channel. Each half-rate path has a
summer whose tap pair is driven straight from the other path's data slicer, a data slicer and an
error slicer with its reference-level DAC, and a slave latch after each slicer. The even path
samples on the falling edge of the buffered 8 GHz clock and the odd path on its rising edge. Each
path's CML 1:4 runs on the path's own 4 GHz and 2 GHz phases, and its error sample is subsampled
one in four with the timing of its lane e0 or o0. Eleven identical converters carry eight data
lanes, two error lanes and the 1 GHz clock to CMOS.

Codes
-----

==================  ======  =================================  ===========================
Code                Bits    Range                              Set by
==================  ======  =================================  ===========================
trim0..3            4       0.84 to 1.20 of 43 ohm at 27 C     test, once
boost0..4           5       2.8 to 14.7 dB at 8 GHz            training (CTLE)
tap0..5             6       0 to 126 mV, 2 mV a code           training (tap)
ref0..5             6       0 to 252 mV, 4 mV a code           training (reference)
offset (four)       6       -32 to +31 mV, two's complement    offset calibration
==================  ======  =================================  ===========================

The ranges are schematic figures: the trim range from ``benches/fe_termination.sp`` at typical,
the boost range from ``benches/ctle.sp`` over the four corners, and the DAC transfers, which move
with the corner (tap 1.92 to 2.14 mV a code, reference 3.63 to 4.57 mV a code, offset 0.91 to
1.14 mV a code over the four corners), from the model bench. The logic trains the boost, tap and
reference codes and calibrates the four offsets (``doc/notes/logic.rst``). The trim is written at
test through a register.

Bit order
---------

Within each group of eight consecutive bits the outputs carry, in order of arrival, e3, o3, e1,
o1, e2, o2, e0, o0. The error lane erre carries the error sample of the bit on e0, and erro that
of the bit on o0. The full 1:8 on lane e0 presents its eight samples on w0 to w7 at each rising
edge of ck250, in order of arrival from w0 to w7. w0 holds the sample taken at the ck1g edge 14
edges before the ck1g rising edge that clocks that ck250 edge (lane testbench, every corner,
schematic).

The logic takes the eight 1:8 outputs as data[63:0], with data[8 l + j] the word output wj of lane
l in the order e0, e1, e2, e3, o0, o1, o2, o3. Within one clk250 cycle, data[8 l + j] holds the bit
at position 8 j + n(l) in order of arrival, where n(l) is the lane's place in the order above (e3
0, o3 1, e1 2, o1 3, e2 4, o2 5, e0 6, o0 7). error[0] is the even error slicer's decision of the
bit at position 62 (lane e0, w7) and error[1] the odd error slicer's decision of the bit at
position 63 (lane o0, w7). The 128-bit word at 125 MHz holds two clk250 cycles in order of arrival,
word[0] earliest.

Lane results
------------

With the codes that the logic found on the model of each corner, the lane testbench carried 127
PRBS7 bits through the channel to the eight converter outputs with no error at the typical, slow,
cold and fast corners (schematic), and the full 1:8 presented its bits without error. The eye at
the summer outputs was 189 to 206 mVppd and 0.85 to 0.88 UI over the four corners, within 3.2
percent of the model's eye over the same bits. The peak-distortion model gives margins of 57.0 to
66.3 mV and 0.179 to 0.221 UI at an estimated 1e-12 with 1 mV rms input noise and 1 ps rms jitter
(bench model). The figures of each corner are in the README's results table, and the testbench is
described in ``doc/notes/lane.rst``.
