Wake-order testbench
====================

Every CML divider has a reset, and the clock buffer has an enable, so that the bit order in the
word is the same after every wake. The sequencer drops ``clock_en`` first and asserts
``divider_reset_n`` four cfg_clk cycles later at idle entry. At wake it releases the dividers while
the clock is still stopped and raises ``clock_en`` four cycles after that. The wake-order testbench
(``benches/wake_order.sp``, bench ``wake_order``) runs the clocking parent through two stops and
restarts in this order and checks that every divider output starts with the same phase against
the 8 GHz clock after each restart. Its figures come from the schematic.

Deck
----

The deck holds the clocking parent alone (clock buffer, 8 to 4 divider with I and Q, both 4 to 2
dividers, the 2 to 1 divider and the 1 GHz converter) and the project's bias block, which is
enabled throughout. Every supply ramps from zero in 300 ps, as in the lane.

The bench clock is an 8 GHz pulse pair of 500 mVppd with 15 ps edges, through 50 ohm a side with
30 fF of pad a side. It runs for the whole transient, so only the buffer's enable stops the divided
clocks. ``clock_en`` and ``reset_n`` are cfg_clk register outputs: sources with 50 ps edges drive
two kit buffers (sg13g2_buf_2), whose outputs carry 10 and 20 fF of wire. Every source corner lies
on the bench clock's 2.5 ps grid.

Each clock output is loaded as in the slice. A latch clock input is modelled by its clock pair
and tail, with the collectors held at vcc - 0.9 V, as in ``clk_tree``. Latches on one line with
the same phase and tail size are merged into one load with multiplied devices, which is exact
because they share every node but their tails, and those move alike.

=======  ======================================================================================
Output   Load besides the dividers and the wire inside the parent
=======  ======================================================================================
c8       four slicers (two clock pairs of two tail units each) and four slave latches (three
         units), the odd path on the inverted phase
c4i      five first-level demux latches (two units) and two error flops (three units)
c4q      as c4i, for the odd path
c2e      ten second-level demux latches (two units) and two error flops (three units)
c2o      as c2e, for the odd path
ck1g     ten kit inverters (sg13g2_inv_1, the clock inputs of the first 1:2 stages) and one
         sg13g2_buf_1 (the CMOS divider's input)
=======  ======================================================================================

Sequence
--------

Times are the starts of the control sources' edges, and the buffered controls cross half of vdd
87 to 162 ps later, depending on the corner. ``clock_en`` rises half a bench clock period off the
grid of its falls. Every step of the deck follows the one before by one cfg_clk cycle (8 ns), and
the reset is held for one cycle as well. The sequencer spaces its steps by at least four cycles and
holds the reset through its divider-reset state and the bias wait, so the deck is the shorter and
harder case at each step: the buffer must have stopped the clock before the reset is asserted, and
every divider must have left its reset before the first clock edge.

=================================================  =========
Event                                              Time (ns)
=================================================  =========
Supplies ramped                                    0.3
``reset_n`` rises (power-up release, as the lane)  4.0
``clock_en`` rises (power-up start)                8.0625
``clock_en`` falls (stop 1)                        10.5
``reset_n`` falls                                  18.5
``reset_n`` rises                                  26.5
``clock_en`` rises (restart 1)                     34.5625
``clock_en`` falls (stop 2)                        37.125
``reset_n`` falls                                  45.125
``reset_n`` rises                                  53.125
``clock_en`` rises (restart 2)                     61.1875
End of the transient                               63.9375
=================================================  =========

The clocked time is about 7.8 ns in all. The two stops come after different numbers of 8 GHz
edges. The bench clock runs through every wait, and with the sequencer's four-cycle spacing the
waits made up more than nine tenths of a 160 ns transient.

Figures
-------

The post script (``benches/wake_order.py``) reads the waveforms that the deck writes. A phase is
the time of an output's first rising crossing after ``clock_en`` rises, taken from the first rising
crossing of c8 after ``clock_en`` and reduced modulo the output's period (250 ps for c4i and c4q,
500 ps for c2e and c2o, 1000 ps for ck1g). Differential outputs cross at zero and ck1g at half of
vdd. An output must also repeat at its period within 2.5 ns of the restart, and ``reset_n`` must
fall after ``clock_en``, or the bench fails.

=====================  ===========================================================================
Figure                 Meaning
=====================  ===========================================================================
phase_mismatches       outputs whose phase differs between the restarts by more than half an 8 GHz
                       period (62.5 ps), modulo the output's period
phase_NAME_1, _2       phase of each output after restart 1 and 2 (ps)
stop_edges_1, _2       c8 rising edges from each start to the stop that follows it
frozen_state_1, _2     levels while stopped, 0.1 ns before each fall of ``reset_n``, as a number whose
                       bits are c4i, c4q, c2e, c2o and ck1g from the highest
release_state_0 to _2  the same levels 0.1 ns before each rise of ``reset_n``, 0 when every divider
                       is in reset
first_edge_ps_1, _2    time from ``clock_en`` to the first c8 edge (ps)
=====================  ===========================================================================

The row ``wake_order_phase`` holds ``phase_mismatches`` to 0 at every corner.

Results
-------

Schematic, ``signoff sim signoff/medrx.toml wake_order --corner CORNER``. CPU is the ngspice run's
own rusage figure.

==========================================  ========  ========  ========  ========
Figure                                      typical   slow      cold      fast
==========================================  ========  ========  ========  ========
phase_mismatches                            0         0         0         0
c4i phase (ps)                              40.0      52.0      45.3      29.9
c4q phase (ps)                              99.2      109.9     104.0     90.4
c2e phase (ps)                              87.0      112.6     99.7      65.2
c2o phase (ps)                              143.8     167.6     155.7     123.9
ck1g phase (ps)                             478.0     605.9     609.7     377.5
Largest change between the restarts (ps)    0.3       0.2       0.9       0.4
c8 edges before stop 1 and stop 2           25, 26    24, 25    24, 25    25, 26
State frozen at stop 1 and stop 2           31, 7     31, 31    0, 31     31, 7
State before each release, 0 to 2           0, 0, 0   31, 0, 0  25, 0, 0  0, 0, 0
First c8 edge after ``clock_en`` (ps)       286.6     387.7     388.3     176.3
CPU (s)                                     116       115       167       146
==========================================  ========  ========  ========  ========

The phases of the two restarts agree within 0.9 ps on every output at every corner, so each row
gives the phase of restart 1. The edge counts differ by one between corners, because the buffer
captures the enable on a different bench clock edge at each corner. At the slow corner both stops
leave every output high (state 31), so there the two restarts start from the same frozen state, and
at the other corners from different ones. Every divider is in reset before each restart's release.

Every run has 18,474 time points, set by the bench clock's corners and the 5 ps step limit, so the
CPU time follows the load of the shared machine (a load average of 4 to 7 on 8 cores during these
runs). The deck as it was before, with the sequencer's four-cycle spacing and a 160 ns transient,
took 288 s at typical and 269 s at slow on the same machine (46,121 time points) and gave the same
phases within 1.2 ps and the same edge counts and states, slow included. Its clean-clone CI run
took 286 to 338 s a corner.

A maximum step of 10 ps ran the cold corner in 312 s with the longer deck, but at the slow corner a
start then failed to converge on its first clock edge (``Timestep too small``), so the deck keeps
5 ps. A sine bench clock of the same amplitude, which has no corners after which the solver must
restart with small steps, gave the same phases within 0.4 ps in 322 s at cold and 274 s at slow
with the longer deck. The deck keeps straight edges, as ``clk_tree`` and the lane.

Power-up release
----------------

The deck releases ``reset_n`` at 4.0 ns of its power-up, as the lane does. At the slow and cold
corners some dividers are then not yet in reset (``release_state_0`` = 31 at slow and 25 at cold),
because their clock inputs have not come down to their levels while the bias settles. The run's
first start is therefore not compared. The divider notes give the cause and the times at which each
divider takes its reset. The sequencer releases the dividers only after its bias wait, and the
restarts above show that the reset then sets every divider at every corner.
