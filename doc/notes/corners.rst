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

Testbench ``cmos_conv``. Its ``vbt`` comes from a fixed 250 uA into one tail unit, which does not
follow 1/rppd as the bias block does (see Testbench failures).

=======================================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Figure                                   typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive
=======================================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Data delay (ps)                          327      435   450   251   378        276       256       425           300
Clock delay (ps)                         362      485   495   276   417        310       287       473           328
Data duty (%)                            48.0     52.1  52.7  46.0  48.5       47.6      43.8      67.0          41.5
Clock duty (%)                           47.9     52.1  52.8  46.0  48.5       47.7      43.7      67.8          41.4
Pattern spread (ps)                      34       23    32    55    36         31        68        178           99
Pair Vce, clock levels (V)               1.49     1.40  1.56  1.57  1.56       1.40      1.40      1.42          1.55
Tail Vce, data levels (V)                1.49     1.41  1.29  1.58  1.54       1.46      1.70      1.43          1.55
Pair b-c forward bias, data levels (V)   0.26     0.29  0.26  0.24  0.26       0.26      0.26      0.26          0.26
Tail b-c forward bias, clock levels (V)  0.06     0.07  0.33  0.03  0.08       0.01      -0.24     0.05          0.05
CPU time (s)                             -        -     -     -     76         57        64        57            70
=======================================  =======  ====  ====  ====  =========  ========  ========  ============  ============

Testbench ``cmos_demux``, 48 bits compared at each corner.

=====================================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Figure                                 typical  slow  cold  fast  cold_high  fast_hot  hot_high  slow_passive  fast_passive
=====================================  =======  ====  ====  ====  =========  ========  ========  ============  ============
Errors in 48 bits                      0        0     0     0     0          0         0         0             0
Reads disagreeing one bit late, of 12  7        7     7     7     7          7         7         7             7
Latency, b0 (ns)                       8.25     8.72  8.72  7.91  8.37       8.09      7.96      8.59          8.00
cmos_demux8 power (uW)                 239      215   214   266   263        220       272       203           279
CPU time (s)                           -        -     -     -     152        76        89        89            107
=====================================  =======  ====  ====  ====  =========  ========  ========  ============  ============

At the skewed MOS corners:

Testbench ``cmos_conv``.

=======================================  ====  ====  =======  =======
Figure                                   cold  fast  skew_sf  skew_fs
=======================================  ====  ====  =======  =======
Data delay (ps)                          450   251   360      323
Clock delay (ps)                         495   276   397      356
Data duty (%)                            52.7  46.0  50.9     48.0
Clock duty (%)                           52.8  46.0  51.6     47.5
Pattern spread (ps)                      32    55    17       42
Pair Vce, clock levels (V)               1.56  1.57  1.56     1.56
Tail Vce, data levels (V)                1.29  1.58  1.31     1.56
Pair b-c forward bias, data levels (V)   0.26  0.24  0.25     0.25
Tail b-c forward bias, clock levels (V)  0.33  0.03  0.30     0.05
CPU time (s)                             -     -     66       53
=======================================  ====  ====  =======  =======

Testbench ``cmos_demux``.

=====================================  ====  ====  =======  =======
Figure                                 cold  fast  skew_sf  skew_fs
=====================================  ====  ====  =======  =======
Errors in 48 bits                      0     0     0        0
Reads disagreeing one bit late, of 12  7     7     7        7
Latency, b0 (ns)                       8.72  7.91  8.34     8.16
cmos_demux8 power (uW)                 214   266   213      265
CPU time (s)                           -     -     85       112
=====================================  ====  ====  =======  =======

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

At slow_passive the converter's duty cycle is 67.0 percent and its pattern spread 178 ps
(``cmos_conv``, slow_passive), against 45 to 55 percent and 23 to 55 ps at the locked corners. In
a copy of the testbench with ``vbt`` from the bias block (not kept) the figures are 59.9 percent
and 106 ps, so the circuit fails by itself. At hot_high the duty cycle falls to 43.8 percent in
both versions, and at fast_passive to 41.5 percent with a spread of 99 ps (fixed ``vbt`` only).

Runs of that copy at the slow corner with only the resistors fast and with only the capacitors
fast gave 58.7 and 54.4 percent, so the resistor corner is the cause. The NMOS pair's tail is
mirrored from a 43 kohm rhigh reference on vdd, and rhigh moves by -25 to +25 percent with the
res corner, independently of the MOS process. The duty cycle moves up with fast resistors on the
slow process and down with slow resistors on the fast process. The first inverter's
skew balances the slow rising edge of the mirror output only for the pairings of the locked
corners. With the reference in rppd of the same value (a copy of the circuit, not kept), the duty
cycle was 54.0 percent at slow_passive and 48.1 percent at typical, but 36.5 percent at
hot_high, because the present duty also relies on the temperature coefficient of rhigh.

The proposed mend is a reference that tracks the PMOS mirror rather than a resistor, for example a
diode-connected PMOS of the mirror's size in series with the NMOS reference diode between vdd and
vss, so that the tail current and the mirror's rising edge move together over process, resistor
corner and temperature. A symmetric load (a second mirror that drives the falling edge of the
output node) would remove the need for the skewed inverter. Neither has been simulated.

Converter tail Vce
~~~~~~~~~~~~~~~~~~

At hot_high the data converter's tail reaches Vce = 1.70 V (1.68 V with ``vbt`` from the bias
block), above the 1.6 V limit (``cmos_conv``, hot_high). With a data-level input at vcc the pair's
emitters sit one Vbe below vcc, and at 105 C with vcc = 2.625 V that Vbe is smallest against the
highest vcc. The 1.44 kohm series resistor was sized at the locked fast corner (1.58 V). It
cannot simply grow, because the clock converter's tail sees its largest base-collector forward
bias at the other end (0.33 V at cold against 0.4 V) and a larger drop would add to it. The
proposed mend is a parameter for the series resistor, about 3.4 kohm in the data converters
(another 0.13 V of drop at 65 uA) and 1.44 kohm in the clock converters, whose inputs sit 0.75 V
lower and leave their tails that much further from the Vce limit. It has not been simulated.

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
Converter tail Vce, data levels             fast_passive  1.55 V    1.6 V   ``cmos_conv``
Converter pair base-collector forward bias  hot_high      0.29 V    0.3 V   ``cmos_conv`` with the bias block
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
- ``cmos_conv`` and ``cmos_demux`` take ``vbt`` from a fixed 250 uA, so their tail currents stay
  fixed over the res corner instead of following 1/rppd as in the slice. At slow_passive this
  accounts for about 7 points of the duty error. The copy with the bias block fails its
  operating point at cold and cold_high, as ``clk_tree`` did, so the change needs the same
  power-up start and is not made yet.
