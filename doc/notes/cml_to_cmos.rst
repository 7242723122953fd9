cml_to_cmos
===========

The converter turns a 2 Gb/s CML signal into a rail-to-rail CMOS signal at vdd. The same cell
converts data at CML data levels and the 1 GHz clock at latch clock levels, so the data and clock
converters track over corners.

Design
------

An HBT pair takes the inputs directly. Its loads hang from vcc through a shared resistor, so the
output common mode is the same for data levels and for latch clock levels, which sit 0.75 V lower.
Emitter followers then drive two compensated rhigh dividers (ratio 0.64, with a MIM capacitor
across the upper resistor) that bring the signal to about 0.85 to 1.1 V at the gates of an LV NMOS
pair. The pair has a PMOS mirror load on vdd, and three inverters follow.

Every bias current in the vcc domain comes from ``vbt``. The pair's tail is one npn13G2 (Nx = 1)
with 2.2 kohm of rppd, which is a quarter of a tail unit once the lower Vbe at that current is
allowed for. The NMOS tail (about 130 uA at typical) is mirrored at 9.4 to 1 from a reference of
three parts in series across vdd: a diode-connected PMOS of the mirror's size (2 um by 0.13 um),
6 kohm of rppd and the NMOS reference diode. The reference current therefore follows the strength
of the PMOS mirror and of the NMOS pair over process and temperature, which sets how far the
mirror output swings and how fast it rises. The resistor takes up part of a supply step, because
two diodes alone gave the tail too much current on a high vdd.

The operating area sets most of the values. A clock-level input leaves the off side of the pair
with a large Vce, and a data-level input at vcc forward biases the on side's base-collector
junction. The common resistor drop (85 mV) and the load swing (160 mV) are chosen between these
two limits, and a 38 fF MIM capacitor on the pair's emitters holds them through input crossings.
The resistor between the pair and its tail keeps the tail's Vce under 1.6 V with a data-level
input. Its length is the parameter ``series``: 12.96 um (3.4 kohm) by default for the data
converters, and 5.33 um (1.44 kohm) in the clock converter, whose inputs sit 0.75 V lower and
whose tail would otherwise take more base-collector forward bias at -40 C. The followers' dividers run to vss, so the NMOS gates stay at or below 1.15 V
even with ``vbt`` at vss and both inputs at vcc. The first inverter is skewed low because the
mirror output rises more slowly than it falls.

When the bias block pulls ``vbt`` to vss, a small inverter on ``vbt`` grounds the NMOS reference,
a PMOS switch cuts the reference from vdd and a weak PMOS pulls the mirror output to vdd. The output then rests low and no inverter
conducts. The followers and their dividers still draw current from vcc in idle, because the
dividers are what hold the NMOS gates down.

Ports
-----

=======  =========  =====================================================
Port     Direction  Function
=======  =========  =====================================================
inp      in         CML input, data or latch clock levels
inn      in         complement of inp
out      out        CMOS output, high while inp is above inn
vbt      in         tail bias line
vcc      supply     2.5 V, input pair and followers
vdd      supply     1.2 V, NMOS pair, mirror and inverters
vss      supply     ground and substrate
=======  =========  =====================================================

The parameter ``series`` is the length of the series resistor (rppd, 1 um wide): 12.96u for data
levels (the default) and 5.33u for latch clock levels.

The tail's emitter resistor ends on a 5 um LV NMOS foot (20 um a 0.25 mA unit), whose gate is
``vbt`` buffered to vdd level, with a 260 kohm rhigh pull-up to vdd. In idle the foot is off and
the tail's emitter rests at vdd, which keeps the tail below vce_max.

Results
-------

Schematic (transistor) simulation, testbench ``cmos_conv``, made with ``signoff sim
benches/crossed.toml cmos_conv --corner typical,slow,cold,fast -j 2``. ``vbt`` comes from the bias
block, and the testbench powers up from zero and starts its stimulus 6 ns later (see the crossed
corners note). The inputs come from a bench source through 50 ohm with 30 ps edges. The data
converter runs 1010 at 2 Gb/s into the data input of a ``cmos_stage1``. The clock converter runs
at 1 GHz into its lane load (eight stage clock inputs, ``cmos_clocks`` and 30 fF of wire). Delay is
from the differential input crossing to vdd/2 at the output, averaged over rising and falling
edges. Pattern spread compares edges after seven equal bits with edges after a single bit.
Currents are those of the data converter, averaged over whole periods at 1 GHz activity. Idle
power is that of a further converter with ``vbt`` at vss and both inputs at vcc.

======================  =======  ====  ====  ====
Figure                  typical  slow  cold  fast
======================  =======  ====  ====  ====
data delay (ps)         320      449   494   233
clock delay (ps)        357      501   541   258
clock minus data (ps)   36       52    47    26
data duty (%)           49.7     49.6  50.5  50.4
clock duty (%)          49.6     49.5  50.5  50.4
pattern spread (ps)     17       25    45    10
vcc current (uA)        112      105   84    125
vdd current (uA)        203      147   116   293
power (uW)              522      416   332   697
clock vdd current (uA)  266      207   176   359
idle power (uW)         129      115   75    159
======================  =======  ====  ====  ====

Before the mend, from the same testbench and command on the bias block, with the rhigh
reference, a 4 um tail and the 1.44 kohm series resistor in every converter:

======================  =======  ====  ====  ====
Figure                  typical  slow  cold  fast
======================  =======  ====  ====  ====
data delay (ps)         324      444   458   244
clock delay (ps)        361      495   505   270
clock minus data (ps)   36       52    47    26
data duty (%)           47.9     53.9  54.1  45.9
clock duty (%)          47.8     54.0  54.2  45.9
pattern spread (ps)     35       42    47    54
vcc current (uA)        112      105   84    125
vdd current (uA)        192      163   143   235
power (uW)              510      435   363   624
clock vdd current (uA)  255      223   203   300
idle power (uW)         161      143   96    200
======================  =======  ====  ====  ====

The duty cycle now holds within 49.5 to 50.5 percent at the locked corners and within 48.8 to
52.1 percent at the crossed corners (crossed corners note). The vdd current rises by 6 percent at
typical and 25 percent at fast, where the reference follows the fast MOS and the high vdd. The
idle power falls by about 30 uW, because the reference no longer draws current in idle. The
clock converter is slower than the data converter only by its heavier load, and data and clock
levels give the same duty cycle because the input pair removes the difference in common mode.

Operating area, same testbench and command, worst over the run after the start:

=====================================  =======  ====  ====  ====
Figure                                 typical  slow  cold  fast
=====================================  =======  ====  ====  ====
pair Vce, clock levels (V)             1.49     1.41  1.57  1.56
tail Vce, data levels (V)              1.35     1.28  1.18  1.43
follower Vce, clock levels (V)         1.01     0.94  1.06  1.07
pair base-collector, data levels (V)   0.27     0.28  0.25  0.26
tail base-collector, clock levels (V)  0.08     0.07  0.32  0.07
NMOS gate, data levels (V)             1.07     1.04  0.95  1.11
NMOS gate, vbt at vss, inputs at vcc   1.12     1.09  1.00  1.15
=====================================  =======  ====  ====  ====

The data tail's Vce falls by 0.13 V at every corner with the 3.4 kohm series resistor (1.49,
1.41, 1.29 and 1.58 V before). The clock converter keeps its resistor, so its pair and tail figures
are those of before. The margins to the HBT limits stay small (20 mV of base-collector bias at
slow, 35 mV of pair Vce at cold and fast). They come from the 0.75 V between the two input level sets,
which the pair must span, and no mismatch run has been made on them.

In the slice, schematic with the extracted summer and slicer, ``signoff sim signoff/medrx.toml
lane --corner typical`` (after ``make layout``) gives the same lane as before the mend. The run
took 567 CPU seconds by the bench's own cpu_total_s (572 s of user and system time).

==============================  ======  =====
Figure at typical               before  after
==============================  ======  =====
Errors in 127 PRBS7 bits        0       0
Eye height (mVppd)              209.5   209.5
Latency, e0's word bits (UI)    296     296
Energy (pJ/bit)                 9.94    9.95
==============================  ======  =====

The operating-area rows of the converter, schematic, ``signoff sim signoff/medrx.toml soa --corner
CORNER``, before (the previous commit) and after; each figure is the largest over every HBT of
every converter in the slice, running or idle:

===========================================  ===============  ===============  ===============  ===============
Row                                          typical          slow             cold             fast
===========================================  ===============  ===============  ===============  ===============
soa_cml_to_cmos_vce (V), before / after      1.554 / 1.554    1.448 / 1.406    1.578 / 1.578    1.649 / 1.649
soa_cml_to_cmos_vbc (V), before / after      0.292 / 0.291    0.295 / 0.294    0.357 / 0.357    0.272 / 0.271
===========================================  ===============  ===============  ===============  ===============

No figure got worse. The largest Vce is the clock converter's input pair at clock levels, which the
mend leaves alone; at fast it stays over 1.6 V, as listed in ``signoff/pending``. The four runs
took 64 to 80 CPU seconds each (the bench's own cpu_total_s).

Design failures
---------------

An operating point with ``vbt`` at vss and both inputs at vcc left the mirror output at 0.49 V,
and the inverters drew 143 uA from vdd at typical. The idle inverter, reference pull-down and
mirror pull-up were added, which brought the idle vdd current to about 27 uA (the reference
resistor across vdd). ``cmos_conv`` now reports the idle power.

The first cut balanced the first inverter (0.6 um NMOS, 1.2 um PMOS) and ran a 60 uA NMOS tail
into a mirror of 0.2 um channels. ``cmos_conv`` at typical gave 58 percent duty, because the mirror
output rose slowly and swung asymmetrically about the inverter threshold. Raising the tail current
alone made it worse (57 to 62 percent over corners). Short-channel mirror devices, a skewed first
inverter and a three-inverter taper brought the duty to 46 to 53 percent.

The first input pair ran half a tail unit into 1.6 kohm loads. ``cmos_conv`` at typical measured
0.70 mW for one converter against the budget of about 0.7 mW. A quarter unit made by scaling the
tail resistor to 1.6 kohm carried 85 uA rather than 62.5 uA, because its Vbe is lower, and the
operating-area measures on the ``cmos_conv`` stimulus then showed 0.38 V of base-collector forward
bias at slow and 1.63 V of pair Vce at cold and fast. The tail resistor is now 2.2 kohm, the swing
is smaller and the emitters carry a MIM capacitor. The smaller swing first cost duty cycle at cold
(57 percent), which a higher divider ratio (0.58 to 0.64) recovered.

At the crossed corners the duty cycle reached 60.7 percent at slow_passive, 43.8 percent at
hot_high and 41.2 percent at fast_passive (``signoff sim benches/crossed.toml cmos_conv`` on the
bias block, schematic; 67.0, 43.8 and 41.5 percent with the fixed 250 uA of the old testbench).
The NMOS tail was mirrored from a 43 kohm rhigh reference, which follows the res corner and not
the MOS process, while the duty cycle depends on the tail current against the strength of the
pair and the mirror. The attempts, each on all eleven corners of ``benches/crossed.toml``, data and clock duty together:

==========================================================  ===============  ===================
Reference and tail                                          Duty range (%)   Worst corner
==========================================================  ===============  ===================
43 kohm rhigh, 4 um tail (before)                           41.1 to 61.0     slow_passive
PMOS diode and NMOS diode, 4 um tail                        48.6 to 56.4     skew_fs
PMOS diode and NMOS diode, 3.6 um tail                      46.1 to 53.8     slow_passive
PMOS diode, 6 kohm and NMOS diode, 4.7 um tail (kept)       48.8 to 52.1     skew_fs
==========================================================  ===============  ===================

The two diodes alone gave the tail 1.8 times its typical current on a high vdd with fast MOS, so
the duty cycle rose at fast_passive and skew_fs, and a smaller tail then left slow_passive with
1.2 points of margin. The 6 kohm resistor takes up part of the supply, which brought every corner
within 1.3 points of 50 percent except the skewed MOS corners (51.0 to 52.1). A pair twice as wide (61 to 71 percent, no
operating point at hot_high) and half the tail current (31 to 45 percent) were worse. A symmetric
load was not needed and was not built.

At hot_high (ff, 105 C, vcc 2.625 V) the data converter's tail reached Vce = 1.70 V (1.67 V on the
bias block), because a data-level input at vcc leaves the emitters one Vbe below vcc and that Vbe
is smallest there. The series resistor is now the parameter ``series``, 3.4 kohm in the data
converters, and the tail reaches 1.53 V there. The clock converter keeps 1.44 kohm, so its tail's
base-collector forward bias stays at 0.32 V at cold against 0.4 V.
