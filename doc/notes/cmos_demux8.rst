CMOS 1:8 and clocks
===================

The CMOS 1:8 takes one 2 Gb/s lane from its ``cml_to_cmos`` converter and delivers eight bits at
250 Mb/s on the rising edge of ``ck250``. It is a tree of 1:2 stages built from the project's own
dynamic flop, ``cmos_flop``, with kit inverters and buffers on the clocks. ``cmos_clocks`` divides
the converted 1 GHz clock to 500 MHz and 250 MHz with kit flops. The lane's other seven data
converters each drive one ``cmos_stage1``.

Design
------

Flop
~~~~

``cmos_flop`` is a true single-phase clock flop of eleven LV MOS transistors that samples ``d``
on the rising edge of ``ck``. While ``ck`` is low the input stage drives ``sample`` to the inverse
of ``d`` and the second stage precharges ``hold``. On the rising edge the second stage evaluates,
and the output latch, which is transparent while ``ck`` is high, passes the result through an
output inverter to ``q``. The latch's clocked NMOS pair is weaker than the evaluating pair, so the
dip on ``latch`` while ``hold`` discharges stays small. The flop has no reset, because the 1:8
never used one (the kit flops it replaces had their resets tied off).

The flop is dynamic. ``latch`` floats while ``ck`` is low and ``hold`` floats while ``ck`` is
high, so the state is kept only while ``ck`` runs. The slowest clock in the 1:8 holds a phase for
2 ns, far inside what leakage allows (see Flop timing).

Stage
~~~~~

Every 1:2 stage is a ``cmos_stage1`` of three flops. ``Xearly`` samples on the rising clock edge
and ``Xlate`` on the falling edge, and ``Xretime`` moves the rising-edge sample to the falling
edge, so both outputs change together, one clock-to-output delay after the falling edge. The
clock enters through one ``sg13g2_inv_1`` (``Xfall``), and a second one (``Xrise``) clocks
``Xearly``. The data passes two small inverters of the project's own before the flops, which
delays it by about as much as the clock is delayed (see Phase of the 1 GHz clock).

Tree
~~~~

The tree has one stage on ``ck1g``, two on ``ck500`` and four on ``ck250``, and eight flops
retime the result on the rising edge of ``ck250`` through one ``sg13g2_buf_2``. Each divided clock
is made on the rising edge of the clock above it, while the stages it samples change after that
clock's falling edge, so every stage samples well inside a bit that is twice as long as the stage
before it.

Clocks
~~~~~~

``cmos_clocks`` buffers ``ck1g`` with ``sg13g2_buf_1`` and divides it with two ``sg13g2_dfrbp_1``
toggle flops in ripple, ``ck250`` from the rising edge of the internal 500 MHz clock. ``ck500`` is
driven by ``sg13g2_buf_2`` and ``ck250`` by ``sg13g2_buf_4``. Two flops on the falling edge of
``ck1g`` release the dividers, so they leave reset one and a half periods after ``reset_n`` rises
and never see a runt edge. These four flops need their reset and stay kit cells. In testbench
``cmos_demux`` at typical, ``cmos_clocks`` costs about 0.35 CPU seconds per simulated nanosecond,
a sixth of the whole.

Phase of the 1 GHz clock
------------------------

The design assumes that, at the converter inputs, every edge of the 1 GHz CML clock lies at the
centre of a data bit, 250 ps from the data transitions. This is the case when the 2 to 1 GHz
divider toggles on the 2 GHz edge opposite to the one that launches the lane data, as the
architecture specifies. With the other divider phase the first stage would sample at the data
transitions and the tree would fail.

Data and clock pass through the same converter, but the clock leaves it later because of its
heavier load, and inside the stage it passes one inverter (falling-edge flops) or two (rising-edge
flop). The stage's two data inverters make up for most of this. At the slow corner the 1 GHz
stage's rising-edge flop then sees the data settle 332 ps before its clock edge and change again
144 ps after it (testbench ``cmos_demux``), where the flop needs at most 76 ps and 46 ps (see Flop
timing).

Ports
-----

=============  ===================================================================
Block          Ports, in order
=============  ===================================================================
cmos_flop      d ck q vdd vss
cmos_stage1    d ck q0 q1 vdd vss
cmos_clocks    ck1g ck500 ck250 reset_n vdd vss
cmos_demux8    d ck1g ck500 ck250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
=============  ===================================================================

=======  ==============  ===========================================================
Port     Block           Function
=======  ==============  ===========================================================
d        flop            data, sampled on the rising edge of ck
ck       flop            clock, must keep running for the flop to hold its state
q        flop            d as sampled, one clock-to-output delay after the edge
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

A netlist that includes ``cmos_stage1`` or ``cmos_demux8`` must also include
``circuits/cmos_flop.spice``.

Input loads
-----------

The gates on each input are listed below. A converter output that carries no full 1:8 is loaded
by the ``d`` and ``ck`` rows of ``cmos_stage1``.

===============  ===========================================================================
Input            Gates on it, W/L in um
===============  ===========================================================================
cmos_stage1 d    XMinvertn (sg13_lv_nmos 0.3/0.13), XMinvertp (sg13_lv_pmos 0.45/0.13)
cmos_stage1 ck   Xfall, one sg13g2_inv_1 (sg13_lv_nmos 0.74/0.13, sg13_lv_pmos 1.12/0.13)
cmos_flop d      XMdatap (sg13_lv_pmos 0.6/0.13), XMdatan (sg13_lv_nmos 0.3/0.13)
cmos_flop ck     XMclockp (sg13_lv_pmos 0.6/0.13), XMprecharge (sg13_lv_pmos 0.3/0.13),
                 XMfoot (sg13_lv_nmos 0.6/0.13), XMlatchck (sg13_lv_nmos 0.42/0.13)
===============  ===========================================================================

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
The flops sample on the same edges as the kit flops they replaced, so the order and the latency
in clock edges did not change. Only the clock-to-output delay did, and the outputs now change
0.08 to 0.16 ns sooner after the ``ck250`` edge.

Results
-------

Schematic (transistor) simulation, testbench ``cmos_demux``. Two converters (data levels and
latch clock levels), ``cmos_clocks`` and ``cmos_demux8`` run on PRBS7 at 2 Gb/s from a bench
source through 50 ohm with 30 ps edges. The clock converter also drives seven more stage clock
inputs. Each output is read once a word, 2.5 ns after the CML clock edge that updates it, and
compared with the bit that the bit order above predicts. Latency runs from the centre of a bit at
the converter input to ``q0`` crossing vdd/2, and so includes the converter. Power is from vdd,
averaged over 12 ns of PRBS7. The fast hot column is the fast corner at 105 C.

CPU time is user and system time of one ngspice 45 run (one thread) over the 38 ns transient,
divided by 38 ns. The machine was shared with other simulations, and a repeat at typical gave
4.84 s/ns with kit flops and 1.96 s/ns with the project's flops, so single figures vary by about
20 percent while the ratio stays between 2.5 and 3.

===========================  =======  ======  ======  ======  ========
Figure                       typical  slow    cold    fast    fast hot
===========================  =======  ======  ======  ======  ========
bits compared                48       48      48      48      48
errors                       0        0       0       0       0
latency, b0 (ns)             8.25     8.72    8.72    7.91    7.96
latency, b7 (ns)             4.75     5.22    5.22    4.41    4.46
cmos_demux8 power (uW)       239      215     214     266     272
cmos_clocks power (uW)       209      187     187     235     241
CPU (s/ns)                   2.27     2.14    2.32    2.42    1.96
errors, kit flops            0        0       0       0       0
CPU, kit flops (s/ns)        5.81     5.86    6.40    7.21    4.86
cmos_demux8 power, kit (uW)  545      481     481     627     650
===========================  =======  ======  ======  ======  ========

The 1:8 has 379 transistors instead of 1050. Without ``cmos_demux8`` the testbench costs
0.48 s/ns at typical, so the 1:8 itself became about three times cheaper to simulate.

The testbench also compares the outputs with the stream shifted by one bit, which disagrees on 7
of 12 reads at every corner, so a slip in the bit order cannot pass.

Timing margins, from the same testbench with the stage nodes probed, are the least time from a
flop's last data transition to its clock edge (setup side) and from the edge to the next data
transition (hold side), both at vdd/2 on the flop's pins.

==========================  ===============  ===============  ===============
Flops                       slow (ps)        cold (ps)        fast (ps)
==========================  ===============  ===============  ===============
1 GHz stage, rising edge    332 / 144        319 / 142        287 / 156
1 GHz stage, falling edge   280 / 194        274 / 189        220 / 228
1 GHz stage, retiming       274 / 677        283 / 670        339 / 634
500 MHz stages, rising      750 / 214        748 / 218        681 / 299
500 MHz stages, falling     648 / 315        641 / 324        635 / 345
250 MHz stages, all flops   940 / 890        949 / 890        982 / 939
output flops                1919 / 2030      1922 / 2030      1960 / 2014
==========================  ===============  ===============  ===============

Flop timing
~~~~~~~~~~~

Schematic simulation of one ``cmos_flop`` driving two flop inputs and 4 fF, with ``d`` and ``ck``
each from an ``sg13g2_inv_1``, in a testbench run by hand and not kept. Setup and hold are the
``d`` crossings before and after the ``ck`` crossing beyond which the flop still takes the new
value or keeps the old one, found in 10 ps steps. Setup is set by a falling ``d`` and hold by a
rising one.

======================================  =======  =======  =======  =======
Figure                                  typical  slow     cold     fast
======================================  =======  =======  =======  =======
clock to q, q rising (ps)               125      181      177      87
clock to q, q falling (ps)              147      210      206      103
setup, at most (ps)                     49       76       83       34
hold, at most (ps)                      42       46       58       27
======================================  =======  =======  =======  =======

With 50 ns clock phases the flop made no error at ff, 1.26 V, 105 C, nor at the slow corner.
With ``ck`` stopped low at ff, 1.26 V, 105 C a stored one was lost after 750 ns, and at the slow
corner none was lost in 2 us.

Design notes
------------

Late rising-edge sample at slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version fed ``d`` straight to the flops and made 2 errors in 48 bits at the slow and at
the cold corner. Both were rising-edge samples of the 1 GHz stage that took the next bit. At slow,
``ck1g`` crosses vdd/2 about 35 ps after the data converter's output, and the stage's two clock
inverters add 184 ps, so the data changed 14 ps after the flop's clock edge, inside its hold time.
``hold`` was left half discharged at 0.57 V and the flop kept a wrong value. The kit flop had
passed, as its data goes through an inverter before its master latch. The two inverters on the
stage's data input were added for this, and they moved the next transition to 144 ps after the edge
at slow and 142 ps at cold while leaving at least 220 ps on the setup side at slow, cold and fast.

Nodes beyond the rails
~~~~~~~~~~~~~~~~~~~~~~

Clock and data edges couple onto the flop's floating nodes, and switching transistors leave
channel charge on them, so these nodes sit beyond the rails for part of a phase. In the flop
testbench at fast (1.26 V, -40 C) the worst were 1.55 V on ``pull`` and -0.26 V on ``foot``, and
``latch`` reached 1.41 V. ``sg13g2_dfrbp_1`` in the same testbench reached 1.50 V and -0.26 V on
its internal stack nodes. Both flops therefore exceed the 1.32 V limit of the interfaces page on
internal nodes during switching, the project's flop by about 50 mV more.
