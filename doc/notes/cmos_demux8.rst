CMOS 1:8 and clocks
===================

The CMOS 1:8 takes one 2 Gb/s lane from its ``cml_to_cmos`` converter and delivers eight bits at
250 Mb/s on the rising edge of ``ck250``. It is a tree of 1:2 stages built from the kit's standard
cells. ``cmos_clocks`` divides the converted 1 GHz clock to 500 MHz and 250 MHz. The lane's other
seven data converters each drive one ``cmos_stage1``.

Design
------

Every 1:2 stage is a ``cmos_stage1``. One flop samples the input on the rising clock edge and one
on the falling edge, and a third flop moves the rising-edge sample to the falling edge, so both
outputs change together, one clock-to-output delay after the falling edge. The stage's clock input
is a single ``sg13g2_inv_1``.

The tree has one stage on ``ck1g``, two on ``ck500`` and four on ``ck250``, and eight flops
retime the result on the rising edge of ``ck250``. Each divided clock is made on the rising edge
of the clock above it, while the stages it samples change after that clock's falling edge, so
every stage samples the middle of a bit that is twice as long as the stage before it. The least
margin is in the ``ck500`` stages, which sample 1 ns bits about 500 ps after they change.

``cmos_clocks`` buffers ``ck1g`` with ``sg13g2_buf_1`` and divides it with two
``sg13g2_dfrbp_1`` toggle flops in ripple, ``ck250`` from the rising edge of the internal
500 MHz clock. ``ck500`` is driven by ``sg13g2_buf_2`` and ``ck250`` by ``sg13g2_buf_4``. Two
flops on the falling edge of ``ck1g`` release the dividers, so they leave reset one and a half
periods after ``reset_n`` rises and never see a runt edge.

Phase of the 1 GHz clock
------------------------

The design assumes that, at the converter inputs, every edge of the 1 GHz CML clock lies at the
centre of a data bit, 250 ps from the data transitions. This is the case when the 2 to 1 GHz
divider toggles on the 2 GHz edge opposite to the one that launches the lane data, as the
architecture specifies. Data and clock pass through the same converter, so the sampling edges
stay at the bit centres, late only by the clock converter's heavier load (25 to 50 ps) and the
stage's clock inverter. With the other divider phase the first stage would sample at the data
transitions and the tree would fail, because no delay is built in to correct it.

Ports
-----

=============  ===================================================================
Block          Ports, in order
=============  ===================================================================
cmos_stage1    d ck q0 q1 vdd vss
cmos_clocks    ck1g ck500 ck250 reset_n vdd vss
cmos_demux8    d ck1g ck500 ck250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
=============  ===================================================================

=======  ==============  ===========================================================
Port     Block           Function
=======  ==============  ===========================================================
d        stage, 1:8      data from the converter, 2 Gb/s for the first stage
ck       stage           clock, sampled on both edges
q0       stage           bit sampled on the rising edge of ck
q1       stage           bit sampled on the following falling edge
ck1g     clocks, 1:8     1 GHz clock from the clock converter
ck500    clocks, 1:8     500 MHz, output of cmos_clocks
ck250    clocks, 1:8     250 MHz (clk250), output of cmos_clocks
reset_n  clocks          low holds both dividers and their outputs low
q0..q7   1:8             eight consecutive bits, q0 the earliest
=======  ==============  ===========================================================

Bit order
---------

Number the rising edges of ``ck1g`` from the first one after the dividers leave reset, which is
also the first rising edge of ``ck500`` and ``ck250``. A word then holds the eight bits sampled
from rising edge 4j + 2 to the falling edge after rising edge 4j + 5, and ``q0`` to ``q7`` carry
them in order of arrival.

======  ================================  ===========================
Output  Bit of the word                   Sampled by ck1g
======  ================================  ===========================
q0      b0, earliest                      rising edge 4j + 2
q1      b1                                falling edge after 4j + 2
q2      b2                                rising edge 4j + 3
q3      b3                                falling edge after 4j + 3
q4      b4                                rising edge 4j + 4
q5      b5                                falling edge after 4j + 4
q6      b6                                rising edge 4j + 5
q7      b7, latest                        falling edge after 4j + 5
======  ================================  ===========================

All eight outputs change together on the rising edge of ``ck250`` made at ``ck1g`` rising edge
4j + 9, seven 1 GHz periods after b0 is sampled. Where the word boundary falls in the lane's bit
stream depends on the CML dividers and on when ``reset_n`` is released, which the logic aligns.

Results
-------

Schematic (transistor) simulation, testbench ``cmos_demux``. Two converters (data levels and
latch clock levels), ``cmos_clocks`` and ``cmos_demux8`` run on PRBS7 at 2 Gb/s from a bench
source through 50 ohm with 30 ps edges. The clock converter also drives seven more stage clock
inputs. Each output is read once a word, 2.5 ns after the CML clock edge that updates it, and
compared with the bit that the bit order above predicts. Latency runs from the centre of a bit at
the converter input to ``q0`` crossing vdd/2, and so includes the converter. Power is from vdd,
averaged over 12 ns of PRBS7.

=======================  =======  ======  ======  ======
Figure                   typical  slow    cold    fast
=======================  =======  ======  ======  ======
bits compared            48       48      48      48
errors                   0        0       0       0
latency, b0 (ns)         8.36     8.87    8.87    7.99
latency, b7 (ns)         4.86     5.37    5.37    4.49
cmos_demux8 power (uW)   545      481     481     627
cmos_clocks power (uW)   209      187     187     235
=======================  =======  ======  ======  ======

At 16 GBd the latency of b0 is 134 UI at typical and 142 UI at slow and cold, including the
converter. The sampling phase was not swept, so the timing margins of the stages are estimates
from the design, not measurements. The testbench also compares the outputs with the stream
shifted by one bit, which disagrees on 7 of 12 reads at every corner, so a slip in the bit order
cannot pass.
