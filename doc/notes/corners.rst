Crossed corners
===============

The four locked corners tie the corners of the kit together: the slow corner has the slow MOS
process with slow resistors, capacitors and HBTs on low supplies, and the fast corner has every
part fast on high supplies. The specification allows each supply within 5 percent over -40 to
105 C, and the kit's res, cap and hbt corners are independent of the MOS process. The block
testbenches are therefore also run at the crossed corners below, which the locked set leaves out.
They are not part of sign-off.

Corners
-------

The corners are defined in ``benches/crossed.toml``, which includes the locked limits, so that its
corners add to the locked four. ``make crossed`` runs every block testbench once at each of the
five crossed corners, and ``cmos_conv`` and ``cmos_demux`` also at the two skewed MOS corners, two
runs at a time. Each run keeps its own folder, ``build/signoff/corners.sim.BENCH.CORNER``.

=============  =====  =======  =======  ======  ====  ====  ====
Corner         MOS    vdd (V)  vcc (V)  T (C)   res   cap   hbt
=============  =====  =======  =======  ======  ====  ====  ====
cold_high      ss     1.26     2.625    -40     wcs   wcs   wcs
fast_hot       ff     1.14     2.375    105     bcs   bcs   bcs
hot_high       ff     1.26     2.625    105     bcs   bcs   bcs
slow_passive   ss     1.14     2.375    105     bcs   bcs   wcs
fast_passive   ff     1.26     2.625    -40     wcs   wcs   bcs
skew_sf        sf     1.14     2.375    -40     typ   typ   typ
skew_fs        fs     1.26     2.625    -40     typ   typ   typ
=============  =====  =======  =======  ======  ====  ====  ====

The reasons for each are as follows.

- cold_high is the slow process at -40 C with both supplies high. The HBT Vbe is largest there,
  which sets the base-collector forward bias, while the higher vcc adds to every Vce.
- fast_hot is the fast process at 105 C with both supplies low. The fast MOS leaks most when hot,
  the CMOS gates have the least drive, and the HBT Vbe is smallest against a low vcc.
- hot_high is the fast process at 105 C with both supplies high. It is added because a stack
  whose base is referred to vcc sits highest when Vbe is smallest and vcc largest, so the tails
  and off devices see their largest Vce there. The CMOS 1:8 flops also leak most at this point.
- slow_passive is the slow corner with fast resistors and capacitors. The unit current follows
  1/rppd, so the slow HBTs carry the most current, and every RC of the passives is at its
  smallest while the HBTs are slowest.
- fast_passive is the fast corner with slow resistors and capacitors, the opposite pairing.
- skew_sf and skew_fs move the NMOS and PMOS apart. The converter's first inverter is skewed to
  balance the slow rising edge of its mirror output, and the 1:8 flops' setup and hold depend on
  the same ratio, which the ss and ff corners leave unchanged. They are run on ``cmos_conv`` and
  ``cmos_demux`` only, at -40 C where the locked corners already show the widest duty spread.

Results
-------

Every figure is from a schematic (transistor) simulation with estimated wire loads, from the
testbench named with each table at the corner of its column. The locked columns are taken from
the block notes, except where a run of ``benches/crossed.toml`` filled a gap or a testbench
changed (said with each table). A dash is a figure that has no run. CPU time is the user and
system time of one ``signoff sim`` run with one ngspice thread, on a machine shared with other
simulations, so single figures vary by about 20 percent.

The rows that the specification or the project holds are return loss (at least 9 dB), CTLE boost
(at most 4 dB at the lowest code, at least 12 dB at the highest), the CTLE step (at most 0.6 dB,
and positive), the HBT limits (Vce at most 1.6 V, base-collector forward bias at most 0.3 V at
105 C and 0.4 V at -40 C) and error-free decisions. The converter's duty cycle is held within 45
to 55 percent by its own note.

Front end
~~~~~~~~~

Testbench ``input``. The locked columns are from this configuration, with the testbench on KLU
(see Testbench failures), and equal the termination note's figures.

=================  =======  ====  =====  =====  =========  ========  ========  ============  ============
Figure             typical  slow  cold   fast   cold_high  fast_hot  hot_high  slow_passive  fast_passive
=================  =======  ====  =====  =====  =========  ========  ========  ============  ============
Trim code          7        14    14     1      13         1         1         1             9
Leg at 27 C (ohm)  42.7     43.0  43.0   42.9   42.9       43.0      42.9      43.4          42.7
Return loss (dB)   11.11    9.82  10.18  10.98  10.20      11.11     11.15     11.01         10.23
CPU time (s)       61       20    17     24     11         19        15        16            19
=================  =======  ====  =====  =====  =========  ========  ========  ============  ============

Testbench ``ctle``.

===================================  =======  =====  =====  =====  =========  ========  ========  ============  ============
Figure                               typical  slow   cold   fast   cold_high  fast_hot  hot_high  slow_passive  fast_passive
===================================  =======  =====  =====  =====  =========  ========  ========  ============  ============
Boost, lowest code (dB)              2.93     2.93   2.80   2.93   2.77       3.29      3.27      3.12          2.77
Boost, highest code (dB)             13.65    13.27  14.66  12.89  14.72      12.17     12.23     11.11         16.09
Largest step (dB)                    0.44     0.52   0.56   0.36   0.55       0.32      0.32      0.31          0.58
Smallest step (dB)                   0.24     0.19   0.23   0.26   0.23       0.22      0.23      0.19          0.28
Gain at 10 MHz (dB)                  -4.38    -5.36  -4.49  -3.64  -4.44      -4.40     -4.29     -5.80         -3.35
Output common mode (V)               2.193    2.073  2.080  2.311  2.322      2.064     2.308     2.063         2.322
Largest Vce, 400 mVppd sweep (V)     1.40     1.35   1.23   1.48   1.47       1.35      1.59      1.34          1.50
Largest b-c forward bias, sweep (V)  0.24     0.24   0.23   0.26   0.24       0.24      0.26      0.25          0.25
Largest Vce of an idle tail (V)      1.98     1.94   1.68   1.94   1.93       1.96      2.21      1.94          1.94
CPU time (s)                         -        -      -      -      25         37        46        51            49
===================================  =======  =====  =====  =====  =========  ========  ========  ============  ============

The highest code misses 12 dB at slow_passive by 0.89 dB, and the largest step at fast_passive
is 0.02 dB short of its limit. The idle tail's Vce (2.21 V at hot_high) is the open idle case of the
CTLE note, which is listed already.

DFE
~~~

Testbench ``dfe_summer``. The fast column is from this configuration.

=============================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Figure                         typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive
=============================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Tap step (mV a code)           2.02     2.04  1.91  1.96  1.91       2.15      2.15      2.08          1.90
Gain (dB)                      -3.6     -4.2  -3.6  -3.2  -3.6       -3.8      -3.8      -4.3          -3.0
Bandwidth (GHz)                38       32    32    45    31         46        45        40            36
Tap settling, 90 percent (ps)  9.9      12.4  11.4  8.1   11.4       9.1       9.1       10.3          9.5
vcc current (mA)               2.18     1.96  1.97  2.37  1.98       2.43      2.45      2.33          2.00
CPU time (s)                   -        -     -     39    43         23        40        35            38
=============================  =======  ====  ====  ====  =========  ========  ========  ============  ============

Testbench ``dfe_slicer``, as committed before its setup search was added. The fast column is from
this configuration.

=============================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Figure                         typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive
=============================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Clock-to-output (ps)           18.1     34.6  20.6  9.6   20.5       18.5      18.3      30.1          12.0
Loop delay to 90 percent (ps)  21.6     44.6  24.9  11.3  24.7       21.9      21.7      38.0          14.8
Output swing, held (mV)        243      164   238   249   239        244       246       202           250
Level step (mV a code)         4.03     4.43  3.62  3.59  3.62       4.44      4.45      4.37          3.60
Offset step (mV a code)        1.01     1.11  0.90  0.90  0.90       1.11      1.11      1.09          0.90
vcc current (mA)               1.25     1.15  1.08  1.36  1.08       1.54      1.55      1.47          1.10
CPU time (s)                   -        -     -     125   103        122       160       141           151
=============================  =======  ====  ====  ====  =========  ========  ========  ============  ============

Testbench ``dfe_loop``, 127 PRBS7 bits compared in each run. The fast column is from this
configuration.

==================================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Figure                              typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive
==================================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Errors in 127, tap on               0        0     0     0     0          0         0         0             0
Errors in 127, tap off              15       22    19    12    19         12        12        15            16
Eye, tap on (mV)                    67       56    67    72    67         63        63        54            68
Clock-to-output, worst (ps)         16.4     39.6  20.1  9.1   20.1       15.4      15.1      32.0          11.7
Edge to 90 percent tap, worst (ps)  25.3     56.4  29.1  14.4  28.8       24.8      24.1      49.9          18.6
Edge to 90 percent tap, mean (ps)   18.0     41.5  19.8  4.5   19.6       18.2      17.9      35.5          8.7
Largest Vce (V)                     1.40     1.41  1.42  1.40  1.42       1.37      1.52      1.41          1.41
Largest b-c forward bias (V)        0.34     0.27  0.38  0.38  0.39       0.28      0.28      0.27          0.37
CPU time (s)                        -        -     -     266   366        327       364       324           375
==================================  =======  ====  ====  ====  =========  ========  ========  ============  ============

Clocking and bias
~~~~~~~~~~~~~~~~~

Testbench ``clk_latch``. The slow column is from this configuration. Its operating point now
converges at the slow corner, where the latch note has none.

=========================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Figure                     typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive
=========================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Clock-to-Q (ps)            10.3     12.9  11.3  8.3   11.3       9.3       9.3       11.4          9.4
Swing (mV)                 297      288   295   304   294        295       300       297           292
Maximum toggle rate (GHz)  40       24    40    56    40         40        40        32            48
vcc current (mA)           0.77     0.69  0.70  0.85  0.70       0.84      0.86      0.85          0.69
CPU time (s)               -        91    -     -     87         77        102       93            77
=========================  =======  ====  ====  ====  =========  ========  ========  ============  ============

Testbench ``clk_bias``. The power-up forward bias is the largest of any HBT of the block over the
first 20 ns of either power-up case, which the bias note describes (the Vbe loop's cascode and the
replica while the block starts). The settled figures hold the limits at every corner.

======================================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Figure                                  typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive
======================================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Unit current (uA)                       254      231   226   281   231        281       285       282           231
Swing in 1 kohm (mV)                    250      246   241   255   246        253       257       254           246
vbt (mV)                                921      855   981   977   983        844       846       867           968
Wake settling (ns)                      8.5      9.6   9.7   7.8   9.5        7.4       7.4       8.5           8.6
Power-up settling (ns)                  4.8      5.5   4.8   4.0   4.8        4.3       4.4       4.8           4.5
Power-up settling, late rail (ns)       4.7      5.4   4.8   3.9   4.8        3.7       3.9       4.7           4.3
Largest b-c forward bias, power-up (V)  0.47     0.38  0.38  0.78  0.41       0.51      0.64      0.49          0.50
Largest b-c forward bias, settled (V)   0.04     0.04  0.03  0.04  0.03       0.05      0.06      0.04          0.04
Largest Vce, settled (V)                1.32     1.08  1.20  1.56  1.45       1.18      1.42      1.04          1.58
CPU time (s)                            -        -     -     -     108        135       141       132           143
======================================  =======  ====  ====  ====  =========  ========  ========  ============  ============

Testbench ``clk_tree``, in its power-up form (see Testbench failures). Every column is from this
configuration. The clock buffer note has no cold figures and the divider note no slow figures,
because their runs started from an operating point that did not converge there. The other locked
columns agree with those notes within a few millivolts and picoseconds.

====================================  =======  ======  ======  ======  =========  ========  ========  ============  ============
Figure                                typical  slow    cold    fast    cold_high  fast_hot  hot_high  slow_passive  fast_passive
====================================  =======  ======  ======  ======  =========  ========  ========  ============  ============
8 GHz period (ps)                     125.0    125.0   125.0   125.0   125.0      125.0     125.0     125.0         125.0
2 to 1 period (ps)                    1000.0   1000.0  1000.0  1000.0  1000.0     1000.0    1000.0    1000.0        1000.0
8 to 4 I to Q (degrees)               89.4     88.9    89.3    89.5    89.2       89.7      89.7      89.4          89.5
4 to 2 even I to Q (degrees)          86.2     85.1    85.3    86.9    85.4       86.7      86.8      85.8          86.4
8 GHz swing (mV)                      294      266     282     307     291        295       305       280           295
4 GHz swing (mV)                      265      245     253     276     262        268       279       257           267
ip - in in reset, 4 GHz (mV)          -257     -246    -246    -265    -255       -260      -268      -251          -258
First 4 GHz high phase (%)            99       95      98      79      74         98        66        95            81
Last edge after clock_en falls (ps)   842      849     846     712     1095       715       839       595           1090
First edge after clock_en rises (ps)  155      287     283     150     157        153       153       283           153
Largest b-c forward bias (mV)         157      128     376     164     178        141       -4        161           144
Largest Vce (mV)                      1159     1171    1052    1140    1093       1245      1283      1207          1108
CPU time (s)                          99       98      138     123     118        74        82        89            124
====================================  =======  ======  ======  ======  =========  ========  ========  ============  ============

The first 4 GHz high phase after the release of ``reset_n`` is shortened, because the release is
not synchronised to the clock. It is never a runt, and the divider regenerates the rest of the
phase.

CMOS
~~~~

Testbench ``cmos_conv``, with ``vbt`` from the bias block and the converter's MOS-tracking tail
reference and 3.4 kohm data series resistor (converter note). Every column is from this
configuration, made with ``signoff sim benches/crossed.toml cmos_conv --corner CORNERS -j 2``;
the CPU time is ngspice's for each run. The crossed runs of ``make crossed`` for the two converter
testbenches (targets ``crossed@cmos_conv@CORNER`` and ``crossed@cmos_demux@CORNER`` at the seven
crossed corners) gave the same figures, met every row of ``benches/crossed.toml`` and took 20 to
23 CPU seconds each for ``cmos_conv`` and 24 to 30 for ``cmos_demux`` (user and system).

=======================================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Figure                                   typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive
=======================================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Data delay (ps)                          320      449   494   233   383        267       243       408           271
Clock delay (ps)                         357      501   541   258   422        300       273       456           298
Data duty (%)                            49.7     49.6  50.5  50.4  49.3       48.8      49.9      49.2          50.9
Clock duty (%)                           49.6     49.5  50.5  50.4  49.3       48.9      50.0      49.1          50.9
Pattern spread (ps)                      17       25    45    10    32         18        6         26            12
Pair Vce, clock levels (V)               1.49     1.41  1.57  1.56  1.56       1.40      1.40      1.42          1.55
Tail Vce, data levels (V)                1.35     1.28  1.18  1.43  1.43       1.29      1.53      1.26          1.44
Pair b-c forward bias, data levels (V)   0.27     0.28  0.25  0.26  0.25       0.29      0.29      0.29          0.25
Tail b-c forward bias, clock levels (V)  0.08     0.07  0.32  0.07  0.08       0.05      -0.20     0.10          0.05
vdd current (uA)                         203      147   116   293   172        241       324       147           283
vbt (mV)                                 935      872   994   988   996        859       860       884           979
CPU time (s)                             17       16    16    17    18         17        18        20            18
=======================================  =======  ====  ====  ====  =========  ========  ========  ============  ============

Before the mend, with the fixed 250 uA ``vbt`` of the old testbench (same command):

=========================  =======  ====  ====  ====  =========  ========  ========  ============  ============  =======  =======
Figure                     typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive  skew_sf  skew_fs
=========================  =======  ====  ====  ====  =========  ========  ========  ============  ============  =======  =======
Data duty (%)              48.0     52.3  52.8  46.0  48.5       47.8      43.8      68.7          41.5          50.9     48.0
Clock duty (%)             47.9     52.3  52.8  46.0  48.5       47.9      43.7      69.7          41.4          51.7     47.5
Pattern spread (ps)        34       26    33    55    36         30        68        195           99            18       42
Tail Vce, data levels (V)  1.48     1.40  1.28  1.58  1.53       1.45      1.70      1.43          1.55          1.30     1.55
=========================  =======  ====  ====  ====  =========  ========  ========  ============  ============  =======  =======

Before the mend, on the bias block (same command):

=========================  =======  ====  ====  ====  =========  ========  ========  ============  ============  =======  =======
Figure                     typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive  skew_sf  skew_fs
=========================  =======  ====  ====  ====  =========  ========  ========  ============  ============  =======  =======
Data duty (%)              47.9     53.9  54.1  45.9  49.1       47.1      43.8      60.7          41.2          51.0     47.9
Clock duty (%)             47.8     54.0  54.2  45.9  49.1       47.2      43.7      61.0          41.1          51.7     47.4
Pattern spread (ps)        35       42    47    54    34         36        67        114           104           18       43
Tail Vce, data levels (V)  1.48     1.41  1.30  1.55  1.55       1.42      1.67      1.40          1.56          1.30     1.55
CPU time (s)               23       22    26    24    23         25        22        25            81            23       22
=========================  =======  ====  ====  ====  =========  ========  ========  ============  ============  =======  =======

The fast_passive run of the last table took 81 s while other simulations shared the machine.

Testbench ``cmos_demux``, 48 bits compared at each corner, with ``vbt`` from the bias block and the
mended converter, made with ``signoff sim benches/crossed.toml cmos_demux --corner CORNERS -j 2``.
The eleven runs took 233 CPU seconds together (about 21 s each) with two at a time. The latency moved by at most 0.09 ns
from the old converter with either ``vbt`` (the fast_passive latency was 8.00 ns with the fixed
``vbt`` and 8.01 ns on the bias block), and the power by at most 1 uW.

=====================================  =======  ====  ====  ====  =========  ========  ========  ============  ============  =======  =======
Figure                                 typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive  skew_sf  skew_fs
=====================================  =======  ====  ====  ====  =========  ========  ========  ============  ============  =======  =======
Errors in 48 bits                      0        0     0     0     0          0         0         0             0             0        0
Reads disagreeing one bit late, of 12  7        7     7     7     7          7         7         7             7             7        7
Latency, b0 (ns)                       8.23     8.75  8.77  7.87  8.38       8.07      7.92      8.67          7.93          8.34     8.13
cmos_demux8 power (uW)                 239      215   214   266   263        220       272       204           279           213      265
=====================================  =======  ====  ====  ====  =========  ========  ========  ============  ============  =======  =======

At the skewed MOS corners, testbench ``cmos_conv`` as above:

=======================================  ====  ====  =======  =======
Figure                                   cold  fast  skew_sf  skew_fs
=======================================  ====  ====  =======  =======
Data delay (ps)                          494   233   359      316
Clock delay (ps)                         541   258   396      348
Data duty (%)                            50.5  50.4  51.0     52.1
Clock duty (%)                           50.5  50.4  51.7     51.6
Pattern spread (ps)                      45    10    18       27
Pair Vce, clock levels (V)               1.57  1.56  1.56     1.56
Tail Vce, data levels (V)                1.18  1.43  1.18     1.43
Pair b-c forward bias, data levels (V)   0.25  0.26  0.25     0.26
Tail b-c forward bias, clock levels (V)  0.32  0.07  0.32     0.07
vdd current (uA)                         116   293   159      221
vbt (mV)                                 994   988   989      990
CPU time (s)                             16    17    17       17
=======================================  ====  ====  =======  =======

Circuit failures
----------------

CTLE boost at the highest code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_passive the highest code gives 11.11 dB of boost against the 12 dB row (``ctle``,
slow_passive). The boost zero is set by the emitter resistors and the MIM bank, and bcs resistors
and capacitors raise it by about 23 percent over typical. The slow HBTs at 105 C add a lower fT
and a lower gm times the emitter resistance. The locked set pairs fast passives only with fast
HBTs at -40 C (12.89 dB at fast), which hides the combination. At fast_passive the same code
reaches 16.09 dB and the steps at the lowest codes are 0.57 and 0.58 dB, so the top boost spreads
by 5 dB over the crossed corners while the low-code steps are already near 0.6 dB.

A larger boost unit alone cannot mend it, because it would lift the low-code steps at
fast_passive above 0.6 dB. The proposed mend is a sixth binary leg in each stage's bank, every
unit at 0.7 of its present area with the switch widths scaled with it, so the bank holds about
44 of today's units in 63 smaller steps. The bottom-plate bias resistors must then be one rhigh
device a leg instead of m devices, because in the larger bank their parallel copies shunt the
emitter resistor and lift the lowest code to 6.0 dB at slow_passive and 6.2 dB at fast_passive.
A copy of the circuit and of the testbench with 64 codes (neither kept) gave the figures below.

==========================  ============  ============  ========  ========
Figure                      slow_passive  fast_passive  fast_hot  hot_high
==========================  ============  ============  ========  ========
Boost, lowest code (dB)     3.42          3.61          3.28      3.25
Boost, highest code (dB)    13.90         19.73         15.53     15.66
Largest step (dB)           0.34          0.50          0.39      0.39
Smallest step (dB)          0.08          0.11          0.10      0.10
==========================  ============  ============  ========  ========

The boost code and the logic that trains it grow to six bits, and the mended bank has not been
run at the locked corners or at cold_high.

Converter duty cycle and pattern dependence
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Mended. The converter's duty cycle was 67.0, 43.8 and 41.5 percent at slow_passive, hot_high and
fast_passive with a pattern spread of up to 178 ps (``cmos_conv`` with the fixed ``vbt``), and
60.7, 43.8 and 41.2 percent on the bias block. The NMOS pair's tail was mirrored from a 43 kohm
rhigh reference on vdd, which follows the res corner independently of the MOS process, while the
edges of the mirror output follow the MOS. The tail is now mirrored from a diode-connected PMOS of
the mirror's size, 6 kohm of rppd and the NMOS reference diode in series across vdd, so its
current tracks the pair and the mirror. The duty cycle is 48.8 to 52.1 percent and the pattern
spread at most 45 ps over all eleven corners. The attempts are in the converter note. The rows
``converter_duty_data`` and ``converter_duty_clock`` of ``benches/crossed.toml`` hold the three
corners at 45 to 55 percent.

Converter tail Vce
~~~~~~~~~~~~~~~~~~

Mended. At hot_high the data converter's tail reached Vce = 1.70 V (1.67 V on the bias block)
against 1.6 V, because a data-level input at vcc leaves the emitters one Vbe below vcc, and that
Vbe is smallest against the highest vcc there. The series resistor between the pair and its tail
is now the cell parameter ``series``: 3.4 kohm in the data converters and 1.44 kohm in the clock
converter, whose inputs sit 0.75 V lower. The data tail reaches 1.53 V at hot_high (row
``converter_tail_vce``), and the clock converter's tail keeps 0.32 V of base-collector forward
bias at cold and 0.08 V at cold_high against 0.4 V (row ``converter_clock_tail_vbc_cold``).

Margins
~~~~~~~

The rows below hold at the crossed corners, but with little margin.

==========================================  ============  ========  ======  ==================================
Figure                                      Corner        Value     Limit   Testbench
==========================================  ============  ========  ======  ==================================
CTLE Vce, 400 mVppd sweep                   hot_high      1.59 V    1.6 V   ``ctle``
CTLE largest step                           fast_passive  0.58 dB   0.6 dB  ``ctle``
CTLE boost, highest code                    fast_hot      12.17 dB  12 dB   ``ctle``
DFE loop base-collector forward bias        cold_high     0.39 V    0.4 V   ``dfe_loop``
Bias block Vce, settled                     fast_passive  1.58 V    1.6 V   ``clk_bias``
Converter pair base-collector forward bias  hot_high      0.29 V    0.3 V   ``cmos_conv``
==========================================  ============  ========  ======  ==================================

Testbench failures
------------------

- ``clk_tree`` had no operating point at the cold corner, with or without its ``.nodeset``, and
  with Sparse or KLU. The circuit is not at fault. The bias block alone converges at cold in
  0.3 s, and the tree with ``vbt`` from a fixed source converges in 5 s through true gmin
  stepping, but the two together fail gmin stepping, source stepping and the transient operating
  point, after the HBT self-heating limiter receives NaN in the first iterations. The lane reaches
  the same settled state from a supply ramp at every corner. The testbench now ramps every supply
  from zero in 300 ps and starts from the all-zero state, as the lane does, and every check starts
  6 ns later (``reset_n`` at 7.53 ns, the window from 9.5 to 12.5 ns, ``clock_en`` low from 12.55
  to 15.55 ns). It runs at every corner in 74 to 138 CPU seconds.
- ``input`` failed the operating point of trim codes 3, 7 and 10 at cold_high with the Sparse
  solver, so the run was void and those codes kept the previous code's return loss. With KLU
  every code converges, the figures of the codes that converged before are unchanged, and the
  run takes 11 CPU seconds instead of 120. The testbench now asks for KLU.
- With KLU the input testbench then lost the first trim code's operating point at the slow corner,
  and with Sparse and a 1 Tohm shunt at the fast corner, once the CTLE's gate drivers were added.
  A ``.nodeset`` of vbt at 0.95 V, near its running level, lets every code converge with KLU at
  the four locked corners, with the same return loss and trim codes as before.
- ``cmos_conv`` and ``cmos_demux`` took ``vbt`` from a fixed 250 uA, so their tail currents stayed
  fixed over the res corner instead of following 1/rppd as in the slice. With the bias block their
  operating point failed at cold and cold_high, as ``clk_tree``'s did, and at slow, fast,
  fast_passive and the skewed corners with a 100 Gohm shunt, while only a ``.nodeset`` of every
  HBT node of all four converters converged at cold. Both testbenches now take ``vbt`` from the
  bias block, ramp every supply from zero in 300 ps, start from the all-zero state and start their
  stimulus and checks 6 ns later, when ``vbt`` is within 1 percent of its final value. The inputs are
  referred to vcc, so they ramp with it. Each run takes 20 to 23 CPU seconds (``cmos_conv``) and
  24 to 30 (``cmos_demux``) in ``make crossed``, against 53 to 76 and 76 to 152 before.
