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
with the corner (tap 1.91 to 2.04 mV a code, reference 3.6 to 4.4 mV a code, typical, slow and
cold), from ``benches/dfe_summer.sp`` and ``benches/dfe_slicer.sp``.

Bit order
---------

Within each group of eight consecutive bits the outputs carry, in order of arrival, e3, o3, e1,
o1, e2, o2, e0, o0. The error lane erre carries the error sample of the bit on e0, and erro that
of the bit on o0. The full 1:8 on lane e0 presents its eight samples on w0 to w7 at each rising
edge of ck250, in order of arrival from w0 to w7. w0 holds the sample taken at the ck1g edge 14
edges before the ck1g rising edge that clocks that ck250 edge (lane testbench, every corner,
schematic).

Lane results
------------

With the codes of ``tests/cases/lane_codes.toml``, the lane testbench carried 127 PRBS7 bits
through the channel to the eight converter outputs with no error at the typical, slow, cold and
fast corners (schematic), and the full 1:8 presented its bits without error. The eye at the summer
outputs was 155 to 202 mVppd and 0.84 to 0.88 UI over the four corners. The figures of each corner
are in the README's results table, and the testbench is described in ``doc/notes/lane.rst``.
