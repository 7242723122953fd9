Clock buffer
============

``clock_buffer`` terminates the 8 GHz bench clock, gates it with ``clock_en`` and drives the
latch clock inputs of the slicers and slave latches and the 8 to 4 GHz divider.

==========  ======  ============================================================
Port        Dir     Level
==========  ======  ============================================================
inp, inn    in      bench clock, 100 ohm differential, common mode vcc - 0.875 V
outp, outn  out     latch clock levels, vcc - 0.75 V and vcc - 1.0 V
clock_en    in      vdd-level CMOS, high runs the clock
vbt         in      tail bias line
vcc, vdd    supply
vss         supply
==========  ======  ============================================================

The bench clock is about 500 mVppd through 50 ohm a side, with its common mode at
vcc - 0.875 V, which is the latch clock common mode. The termination is two 50 ohm rppd
resistors whose centre tap is held at the same voltage by one tail unit in a 3.5 kohm rppd
string from vcc and decoupled by a 0.9 pF MIM capacitor, so a source that is AC coupled or sits
at another common mode is pulled to it. The input pair therefore works at latch clock levels
without a level shift.

Design
------

The input pair sits under an enable steering pair, as a CML AND. While the enable is off both
halves of the tail go into the gp load, so outp stays low and outn high whatever the clock does.
The steering pair only matters while inp is high, and the enable reaches it through a master-slave
flop clocked by the bench clock itself whose slave opens while inp is low. The enable therefore
changes only while the gate output is already low, and neither stopping nor starting makes a runt
pulse.

``clock_en`` is compared with the centre-tap voltage by a cascoded pair. Its other base (eb) is
held near vcc - 0.58 V by a 10 kohm and 32.5 kohm divider while ``clock_en`` is low and pulled to
vss by an HV NMOS while it is high. A 4.3 by 4.3 um MIM capacitor from eb to vcc carries eb up with
the supply, so the comparator reads the enable as low from the moment the tails start. The comparator,
the retiming latches and the gate swing 225 mV, which keeps the base-collector forward bias of
their hold pairs and cascodes at 0.3 V or less at 105 C.

Both retiming latches have a reset device beside their clock pair, as in the divider. Its base
(rb) is a tap of the enable divider 1.2 kohm below eb, about vcc - 0.68 V at typical, so while
``clock_en`` is low it lies above the bench clock's high level and takes the whole tail into the
p side: mp and enp low, which is the disabled state, whatever the clock does. A cascode with its
base at vcc keeps each reset device within vce_max while it is off. When ``clock_en`` rises, the
NMOS on eb pulls rb to vss with it, so the reset draws nothing while the clock runs. Without it,
neither latch held the enable in idle, and the slave, closed while the bench clock was held high,
resolved on its own as the bias returned (wake notes). The tap sits below eb so that the reset
devices' base-collector forward bias, with the cascode's Vbe against rb, stays near 0.3 V at
-40 C. When ``clock_en`` falls, the comparator flips before rb reaches the clock's high level, so
the enable still stops through the latches while the gate output is low. The reset devices add
capacitance on eb, and the capacitor went from 5 by 5 to 4.3 by 4.3 um, so that eb crosses the
centre tap as early as before and the clock stops as late as before.

The gate drives two 0.4 mA emitter followers, one device each for a higher Vbe, and a driver pair
of ``drive`` tail units (default 12, 3 mA). As in the divider, the driver's loads hang from a
common resistor that sets the high level at vcc - 0.75 V. The driver's static swing is 280 mV.

Each follower is pulled down by two tail units on ``vbt``, each its own device with a 560 ohm
emitter resistor on the foot, which set 0.2 mA a unit, the 0.40 mA that the former 4 kohm resistor
to vss drew at typical. A 0.9 kohm resistor in their common collector keeps them below vce_max at
the fast corner. The units are off in idle with every other tail, so the followers no longer draw
their 0.8 mA there. The driver pair's emitters then float up in idle, and a 33 kohm rhigh
pull-down through an HV NMOS, whose gate is the foot buffer's idle-high node, holds the driver
tail below vce_max. The NMOS is off while the slice runs.

The driver tail is undegenerated, because a tail unit on ``vbt`` under the follower and the pair
would see 0.48 V of base-collector forward bias at -40 C. Its base (tb) is set by a
diode-connected unit, into which an HV PMOS mirror of 48/0.5 um copies the current of one
degenerated unit on ``vbt``. tb therefore sits about 0.1 V below ``vbt``, and each tail device
carries one unit less its share of the tails' base current, which the diode also supplies. A
2 kohm resistor in series with the mirror output brings its drain voltage near that of the mirror
input. The mirror needs 1.0 to 1.1 V of gate drive across the corners, which leaves the reference
unit out of saturation, and tb follows ``vbt`` without a loop of its own.

The eleven units on ``vbt`` (centre tap, comparator, both retiming latches, input gate and the
reference XQrf) and the four follower pull-downs end their emitter resistors on one LV NMOS foot of
284 um (20 um a unit and 16 um a pull-down unit), whose gate is ``vbt`` buffered to vdd level, with
a 260 kohm rhigh pull-up to vdd. In idle the foot is off and lifted
to vdd, which holds the tails and XQrf below vce_max. The driver tail, on its own diode, has no
foot. The operating-area note gives the figures.

Results
-------

Schematic (transistor) simulation, testbench ``clk_tree``. The bench clock is an 8 GHz pulse pair
of 15 ps edges through 50 ohm a side with 30 fF of pad a side. The buffer drives eight latch clock
inputs (four on each phase, as slicers and slave latches of the two paths), the 8 to 4 divider
and 60 fF a side. Each divider output drives its next stages' clock inputs and 40 fF a side.
``reset_n`` is released at 1.53 ns with the clock running, ``clock_en`` falls at 6.55 ns and
rises at 9.55 ns. A latch clock input is modelled by its clock pair and tail.

=========================================  =========  =========  =========  =========
Figure                                     typical    slow       cold       fast
=========================================  =========  =========  =========  =========
Output swing at 8 GHz, peak to peak (mV)   292        261        none       307
High level below vcc (mV)                  763        742        none       789
Output period (ps)                         125.0      125.0      none       125.0
Last edge after clock_en falls (ns)        0.84       0.85       none       0.71
outp - outn while stopped, largest (mV)    -278       -262       none       -290
outp - outn while stopped, pk-pk (mV)      5.1        5.0        none       5.2
First edge after clock_en rises (ps)       156        288        none       150
First high phase, of half a period (%)     99.3       99.1       none       99.0
vcc current (mA)                           7.2        6.4        none       8.1
=========================================  =========  =========  =========  =========

The cold column is empty because this run started from an operating point, which does not
converge at cold with the bias block in the deck. ``clk_tree`` now ramps its supplies from zero, as
the lane does, and runs at every corner. Its cold figures (8 GHz swing 282 mV) are in the corners
note, and its typical, slow and fast figures agree with this table within a few millivolts and
picoseconds.

Start-up is checked on the analog body of the lane, with the ``lane`` bench's characterise deck of
each corner. All supplies ramp from zero in 300 ps, ``reset_n`` rises at 4.0 ns and ``clock_en``
at 4.5 ns, and the bench clock runs from t = 0 to 9.5 ns. The clocking parent and the buffer have
their own vcc sources. A settling time is the last time the value, averaged over one clock period,
lies more than 1 percent from its value at 9.5 ns. Delay is taken from the rising zero crossing of
inp - inn to that of outp - outn. The clock content while ``clock_en`` is low is twice the
amplitude of the 8 GHz component of outp - outn in any 500 ps window up to 4.5 ns.

==============================================  =========  =========  =========  =========
Figure                                          typical    slow       cold       fast
==============================================  =========  =========  =========  =========
vbt settled (ns)                                5.76       6.91       3.61       4.73
tb settled (ns)                                 2.86       4.08       3.63       2.01
Buffer vcc current (mA)                         7.18       6.38       6.42       8.08
Clocking parent vcc current settled (ns)        8.13       7.47       8.57       7.10
Output swing at 8 GHz, peak to peak (mV)        278        244        272        300
Delay from the bench clock (ps)                 23.5       31.1       26.6       17.4
Clock content while clock_en is low (mVpp)      8.3        6.0        6.7        14.6
First output pulse after clock_en (ns)          4.778      4.787      4.782      4.772
First pulse width, later pulses (ps)            55.2, 55   52.8, 53   54.1, 54   56.3, 56
==============================================  =========  =========  =========  =========

The buffer's current follows ``vbt``, which drifts by up to 2 percent between 4 and 9 ns, and
every degenerated tail on ``vbt`` moves five to six times as much. Taken relative to the current of
the buffer's reference unit, it is within 2 percent of its final value from 4.6, 5.5, 4.6 and 4.8
ns at the typical, slow, cold and fast corners, within 1 ns of ``clock_en``. The clocking parent
settles later because of the dividers, whose output tails still use a slow PMOS mirror. Their
current rises from about 6 mA at 4.5 ns to 13 mA at 9 ns at the slow and cold corners.

While ``clock_en`` is low outp - outn also steps once by the full tail current, as the driver tail
comes up with ``vbt`` between 1 and 3 ns. This step is not a clock, and its largest change within
one clock period is 64 to 157 mV.

The largest Vce and base-collector forward bias of every HBT in the buffer, in the same decks
from 4.0 ns on, are given below with the device.

===============================  ==============  ==============  ==============  ==============
Figure                           typical         slow (105 C)    cold (-40 C)    fast (-40 C)
===============================  ==============  ==============  ==============  ==============
Largest Vce (V)                  1.28 (XQct)     1.17 (XQct)     1.17 (XQfp)     1.40 (XQct)
Largest bc forward bias (V)      0.34 (XQon)     0.30 (XQshp)    0.38 (XQmt)     0.34 (XQon)
Driver tail bc forward bias (V)  0.07            0.00            0.37            0.10
===============================  ==============  ==============  ==============  ==============

During the supply ramp, before the tails carry current, the reference unit of the driver tail
sees up to 2.35 V and the centre-tap unit up to 1.76 V across collector and emitter (fast corner).
Both are below 1.6 V from 1.7 ns at every corner.

Follower pull-downs and reset
-----------------------------

Schematic, ``signoff sim benches/crossed.toml clk_tree --corner CORNER``, before / after the
followers' pull-downs became tail units and the retiming reset was added. Before is the same deck
(with the last-phase measure added) on the netlist of the commit before the change, run through a
copy of the configuration whose schematic paths point at those circuits. The deck's own Vce and
base-collector lists now include the reset devices and the pull-down units, so their last two rows
compare different device sets.

========================================  ===============  ===============  ===============  ===============
Figure                                    typical          slow             cold             fast
========================================  ===============  ===============  ===============  ===============
Output swing at 8 GHz (mV)                295 / 296        267 / 268        283 / 284        307 / 308
High level below vcc (mV)                 764 / 765        742 / 742        725 / 726        789 / 790
Output period (ps)                        125.0 / 125.0    125.0 / 125.0    125.0 / 125.0    125.0 / 125.0
Last edge after clock_en falls (ps)       842 / 843        849 / 850        846 / 846        712 / 713
Last high phase, of half a period (%)     98.5 / 98.4      98.0 / 98.1      98.8 / 98.8      99.0 / 99.0
outp - outn while stopped (mV)            -278 / -278      -261 / -262      -263 / -263      -289 / -290
outp - outn while stopped, pk-pk (mV)     5.2 / 4.4        5.1 / 3.8        5.5 / 4.7        5.2 / 4.4
First edge after clock_en rises (ps)      155.3 / 155.9    287.4 / 287.9    283.1 / 283.4    149.9 / 150.5
First high phase, of half a period (%)    100.0 / 100.4    99.8 / 100.0     100.4 / 100.6    99.6 / 99.8
vcc current (mA)                          7.19 / 7.19      6.40 / 6.45      6.30 / 6.36      8.07 / 8.03
Largest listed Vce (mV)                   1161 / 1442      1173 / 1417      1056 / 1343      1142 / 1459
Largest listed bc forward bias (mV)       166 / 218        136 / 166        383 / 382        173 / 243
========================================  ===============  ===============  ===============  ===============

The largest listed Vce after the change is the reset device's (mrc - mts) as the clock stops: while
it is off its collector floats, and rb rising with eb lifts it through the base-collector
capacitance until the device turns on, 1.34 to 1.46 V over the corners, below vce_max. The
``soa`` testbench does not stop the clock and does not see it. The pull-down units reached 1.03 to
1.28 V, and the reset devices' base-collector junctions 0.17 to 0.31 V while they held the
latches (``clk_tree`` deck on a trial copy with the same devices, schematic).

The lane, before and after at typical and after at cold (schematic, with the extracted summer and
slicer, ``signoff sim signoff/medrx.toml lane --corner CORNER``; the cold column before is the lane
row of the datasheet):

==========================================  ================  ================
Figure                                      typical           cold
==========================================  ================  ================
Errors in 127 bits, in the 1:8 words        0, 0 / 0, 0       0, 0 / 0, 0
Eye at the summer outputs (mVppd, UI)       209.5, 0.867 /    189.3, 0.86 /
                                            209.4, 0.867      191.1, 0.865
Model's eye against the transistors (%)     0.91 / 0.97       0.5 / 0.49
DFE loop margin (ps)                        35.8 / 36.3       37.8 / 38.0
Energy (pJ/bit)                             9.94 / 9.95       8.24 / 8.27
Latency, e0's compared word bits (UI)       296.1 / 296.2     318 / 318.0
vbt and vcc current settled (ns)            5.45, 7.79 /      6.00, 8.89 /
                                            5.44, 7.85        6.00, 8.93
Settling margin, row lane_settled (ns)      2.22 / 2.17       1.12 / 1.08
Clock buffer delay (ps)                     25.5 / 25.7       - / 28.5
Decisive pairing mismatches (of 22, 16)     3 / 3             - / 0
==========================================  ================  ================

The pull-down units come up with ``vbt``, where the resistors drew their current from the start,
and the vcc current settles 0.04 to 0.06 ns later. The energy at cold rose by 0.4 percent: a unit
keeps its current at -40 C, where a resistor's fell with the follower's higher Vbe (the clock
buffer's followers draw 12 percent more at cold than before, ``clk_tree`` deck on a trial copy).

Design notes
------------

- A check of every HBT against the safe-operating-area rules at the cold corner found the input
  pair's inn device and both devices of the enable comparator at Vce = 1.70 to 1.77 V, because
  their collectors went straight to a vcc-level load (``clk_tree``, cold). The inn device now has
  a stand-in for the steering pair above it, and the comparator is cascoded.
- Cascodes whose pair is off carry no current, and their emitters floated up until the
  comparator's off device reached Vce = 1.62 V (``clk_tree``, typical). Each now has a 100 kohm
  bleed to vss.
- The centre-tap unit had its collector on the centre tap and saw Vce = 1.67 V
  (``clk_tree``, fast). A 1 kohm resistor now drops its collector.
- The driver's tail on ``vbt`` reached 0.48 V of base-collector forward bias (``clk_tree``, cold).
  It is now undegenerated with its base set from a copy of a ``vbt`` unit.
- With a 250 mV static swing the output was 247 mV peak to peak at the slow corner
  (``clk_tree``, slow). The static swing is now 280 mV.
- The driver tail's current settled only 3 to 5 ns after ``vbt`` (lane characterise decks). Its
  mirror was an HV PMOS pair of 48/2 um, which needs 1.4 to 1.6 V of gate drive at 0.25 mA. The
  reference unit saturated, and the large gate slewed on the reference current, so tb was still
  426 mV at 4 ns at the cold corner and the buffer's current rose from 3.7 to 6.0 mA between 4.5
  and 9.4 ns. The mirror is now 48/0.5 um, with a quarter of the gate area and 1.0 to 1.1 V of
  gate drive, and tb settles with ``vbt`` at every corner.
- The clock reached the outputs while ``clock_en`` was low, with up to 144 mVpp of 8 GHz content
  from 3.0 to 4.5 ns at the fast corner and 62 mVpp from 3.9 ns at typical (lane characterise
  decks). The
  mirror input and the helper follower that supplied the tails' base current formed a loop with
  two poles, the second being the tail bases on tb, and it rang at the clock rate with 37 to
  75 mVpp on tb. While the gate is off all of the tail current flows in one load, so any
  change in the tail current appears as outp - outn. The helper is replaced by the diode
  connection, which has a single pole, and tb now carries 13 to 16 mVpp while the clock runs.
- During the supply ramp the same helper turned the driver tail on before ``vbt`` rose, while eb
  was still below the centre tap and the comparator read the enable as high. outp - outn then
  moved by 75 to 90 mV within one clock period near 0.3 ns at the typical, slow and fast corners
  (lane characterise decks), and now by 8 mV or less. eb now follows vcc through its capacitor, and the smaller
  divider stops the clock within 0.85 ns instead of 1.5 ns.
- While tb crept, the helper saw Vce = 2.0 V and the mirror input 0.55 V of base-collector
  forward bias at the slow corner, after 4 ns (lane characterise decks). Neither device remains.
- At 105 C the hold pair of the slave latch, the gate's steering device and its stand-in and the
  comparator's cascode reached 0.31 to 0.33 V of base-collector forward bias with 250 mV swings
  (lane characterise decks, slow). With its tail current settled, the driver pair reached 0.31 V
  with followers of two devices. The swings are now 225 mV and the followers one device each.
- The followers' 4 kohm pull-downs to vss drew 0.8 mA in idle, a quarter of the slice's idle vcc
  current (wake notes). They are now two tail units on ``vbt`` each. With its collector on the
  follower, a unit would see the follower's level less 0.1 V, about 1.6 V at the fast corner
  (estimate). Behind the 0.9 kohm collector resistor the units reached 1.19, 1.02 and 1.28 V at
  typical, cold and fast (``clk_tree`` deck on a trial copy, schematic).
- With the followers off in idle, the driver pair's emitters floated up and the driver tail reached
  1.71 V of Vce in idle (``soa``, typical). A 260 kohm rhigh pull-down on them gave 1.35 V. A foot
  under the driver tail and its diode gave 1.20 V, but its gate load delayed the foot buffer, and
  the clock buffer's output common mode at 3.8 ns was still 0.28 V high at the slow corner, which
  took the first divider's clock pair to 0.57 V of base-collector forward bias (``soa``, slow). The
  pull-down now runs through an HV NMOS of 4 um that only the idle level of the foot buffer turns
  on; with 1 um it held the tail only to 1.33 V at the slow corner. The pull-down pulls the pair's
  emitters away from its collectors, so its current is a balance: with 20 kohm the driver pair
  reached 1.45 V in idle at cold, above the 1.44 V before, and 33 kohm keeps both the tail at slow
  and the pair at cold under their former figures (``soa``).
- With the reset devices on eb and the 5 by 5 um capacitor, eb crossed the centre tap 139 ps later
  and the clock stopped one period later, 0.97 ns after ``clock_en`` fell instead of 0.84 ns
  (``clk_tree`` deck on a trial copy, typical, schematic). The capacitor is now 4.3 by 4.3 um.
- With the reset base on eb itself, the reset devices' base-collector junctions would carry the
  cascode's Vbe less 0.58 V, about 0.38 V at -40 C by estimate, close to the 0.4 V limit. With the
  tap 1.2 kohm below eb they reached 0.31 V at cold (``clk_tree`` deck on a trial copy,
  schematic), and rb sits 95 and 45 mV above the held clock's high level at cold and fast.

