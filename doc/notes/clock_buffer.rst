Clock buffer
============

``clock_buffer`` terminates the 8 GHz bench clock, gates it with ``clock_en`` and drives the
latch clock inputs of the slicers and slave latches and the 8 to 4 GHz divider.

==========  =====  ============================================================
Port        Dir    Level
==========  =====  ============================================================
inp, inn    in     bench clock, 100 ohm differential, common mode vcc - 0.875 V
outp, outn  out    latch clock levels, vcc - 0.75 V and vcc - 1.0 V
clock_en    in     vdd-level CMOS, high runs the clock
vbt         in     tail bias line
vcc, vdd    supply
vss         supply
==========  =====  ============================================================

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
pulse. ``clock_en`` is compared with the centre-tap voltage by a cascoded pair whose other base an
HV NMOS and a resistor divider move between vss and about vcc - 0.58 V.

The gate drives 0.4 mA emitter followers and a driver pair of ``drive`` tail units (default 12,
3 mA). As in the divider, the driver's loads hang from a common resistor that sets the high level
at vcc - 0.75 V, and its tail is an undegenerated mirror of one unit. The driver's static swing is
280 mV, so that 250 mV peak to peak remain at 8 GHz on the full load at the slow corner.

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
Output swing at 8 GHz, peak to peak (mV)   327        none       347        335
High level below vcc (mV)                  760        none       710        738
Output period (ps)                         125.0      none       125.0      125.0
Last edge after clock_en falls (ns)        1.47       none       1.47       1.34
outp - outn while stopped, largest (mV)    -261       none       -211       -193
First edge after clock_en rises (ps)       281        none       284        149
vcc current (mA)                           7.06       none       6.24       7.86
=========================================  =========  =========  =========  =========

The slow corner gives no figures, because the operating point of ``clk_tree`` does not converge
there. The 250 mV swing at the slow corner is therefore not shown for this version. With a 250 mV
static swing an earlier version gave 247 mV there.

The stop takes 1.3 to 1.5 ns because the enable comparator's base rises through a 31 kohm
resistance. The waveforms of ``clk_tree`` show whole half periods up to the last edge.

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
  It is now an undegenerated mirror, as in the divider.
- With a 250 mV static swing the output was 247 mV peak to peak at the slow corner
  (``clk_tree``, slow). The static swing is now 280 mV.
