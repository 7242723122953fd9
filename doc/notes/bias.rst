Tail bias
=========

``bias`` drives ``vbt``, the base line of every tail unit in the slice (an npn13G2 with Nx = 1 and
a 400 ohm rppd emitter resistor, 0.25 mA at typical). The unit current is made proportional to the
inverse of the rppd sheet resistance, so a load of rppd gives the same swing at every corner.

========  =====  ==========================================================
Port      Dir    Function
========  =====  ==========================================================
bias_en   in     vdd-level CMOS, high runs the slice, low pulls ``vbt`` to vss
vbt       out    tail base line, about 0.86 to 0.98 V
vcc       supply 2.5 V
vdd       supply 1.2 V, enable inverter only
vss       supply
========  =====  ==========================================================

Design
------

A self-biased ΔVbe core (1 : 8 emitter ratio, 2.8 kohm rppd) gives a PTAT current of about
20 uA. A copy of it biases a Vbe-over-R loop (17 kohm rppd, about 44 uA), whose follower is an HV
NMOS so that no junction in the loop is forward biased at -40 C. Four copies of each current,
from HV PMOS mirrors (w = 6 um, l = 0.5 um), are summed into a replica tail unit of the same
geometry as the units in the slice. The weights were set in simulation so that the current times
an rppd resistance is flat over temperature. The reference resistors are long, so the current
follows the rppd sheet resistance rather than the contact resistance. The mirrors use a short
channel so that their gates load the core with little charge at power-up.

An emitter follower closes the replica loop and drives ``vbt``, which carries the base current
of about 120 tail units and 0.2 to 1 pF of wiring. The dominant pole is a 150 fF MIM capacitor
(10 by 10 um) at the replica collector, and the Vbe loop has a 24 fF MIM capacitor (4 by 4 um).
A diode in the replica's collector and a resistor in the follower's keep both within the HBT's
vce_max at the fast corner.

The core is started by a kick. While the core is off, a copy of its current in 150 kohm leaves
node ``s`` low, an HV inverter drives ``kick`` high, and an HV NMOS pulls the mirror gate line down
so that every mirror conducts strongly. Once the copy lifts ``s``, the inverter releases the gate
line and the core settles from slightly above its final current. The kick is gated by the enable,
so it never runs in idle. ``bias_en`` is shifted to vcc by a cross-coupled HV pair whose pull-down
devices are sized to flip within 0.2 ns of a supply ramp.

While ``bias_en`` is low the mirrors are switched off at their gates, the replica collector, the
follower and ``vbt`` are pulled to vss, and the kick is held low, so the block draws only leakage.
The cascode emitter in the Vbe loop and the replica collector each have a resistor to the node
above them (200 kohm and 100 kohm), so neither floats when its devices are off. Their currents
still reach the device below, so they do not change the bias. Note that in idle the 1 : 8 device
of the core is off with its base at vss and its collector at vcc, so its Vce exceeds vce_max in
that state (not in operation).

Decks that start the slice from its DC operating point give the bias loops a ``.nodeset`` and
``.option rshunt=1e12``, without which the cold operating point of the divider tree does not
converge. The ``clk_bias`` testbench instead ramps every supply from zero and starts the transient
from the all-zero state (``uic``).

Results
-------

Schematic (transistor) simulation, testbench ``clk_bias``. Every supply ramps from zero in
100 ps at t = 0. In the wake case ``vbt`` is loaded by 120 tail units with their collectors at
0.75 V and 1 pF, and ``bias_en`` rises at 20 ns from idle. The swing figure is the unit current
in a 1 kohm rppd load of the latch geometry (w = 0.4 um, l = 1.28 um). Wake settling is the time
after ``bias_en`` rises until the unit current stays within 1 percent of its final value. In the
power-up case a second bias block sees vcc, vdd and ``bias_en`` ramp together, with the slice load
on ``vbt`` (120 tail units with their collectors at vcc - 1 V and 200 fF). Power-up settling is
the time from t = 0 until ``vbt`` stays within 1 percent of its final value. The idle current is
averaged from 10 to 19 ns, after the supply ramp.

=============================  =========  =========  =========  =========
Figure                         typical    slow       cold       fast
=============================  =========  =========  =========  =========
Unit current (uA)              254        230        226        281
Swing in 1 kohm (mV)           249        245        241        255
vbt (mV)                       921        855        980        977
Wake settling to 1 % (ns)      8.5        9.5        9.6        7.7
Power-up settling to 1 % (ns)  4.7        5.6        4.7        4.0
vcc current (mA)               0.50       0.52       0.45       0.52
Idle vcc current (uA)          1.3        2.3        1.0        0.8
=============================  =========  =========  =========  =========

Over the four corners the swing spreads by -3.4 to +2.1 percent about typical (241 to 255 mV),
while the unit current itself follows the sheet resistance (226 to 281 uA). Power-up settling
misses the 2 ns aim at every corner. ``vbt`` is within 10 percent after about 1.5 ns, and the
remainder is the core settling from the overshoot of its kick with a time constant of about
2 ns.

A 20 uA load step on ``vbt`` with the slice load dips it by 2.7 mV, and it recovers within 1 ns
with a single overshoot of 0.3 mV at the typical, slow and cold corners, so the smaller replica
loop capacitor leaves the loop well damped.

Design notes
------------

- The first testbench held the 120 tail collectors at vcc. Their Vce of 2.1 V put them in
  avalanche, the negative base current pushed ``vbt`` up and the unit current read 0.9 mA
  (``clk_bias``, typical). The testbench now holds the collectors at 0.75 V, where a latch puts
  them.
- The Vbe-over-R loop kept running in idle on the leakage of its mirror and drew 31 uA
  (``clk_bias``, typical). Its gain node is now pulled to vss in idle.
- With 8 um wide mirrors the output PMOS went into triode at the cold corner (about 0.5 V across
  it), and the swing fell to 225 mV against 256 mV at typical (``clk_bias``, cold). The mirrors
  are now 24 um wide.
- The first weights held too much PTAT current and the swing rose by 9 mV from cold to slow
  (``clk_bias``). The Vbe share was raised from 60 to 70 percent.
- A check of every HBT against the safe-operating-area rules at the cold corner showed the
  replica at Vce = 1.76 V, the Vbe loop's HBT follower at 0.52 V of base-collector forward bias,
  its Vbe device at Vce = 1.66 V and the start-up sense device saturated (``clk_tree``, cold).
  The replica now has a diode in its collector, the follower is an HV NMOS, the Vbe device has a
  cascode and the start-up senses with a PMOS copy.
- The operating point of the running divider tree did not converge at the slow and cold corners
  (``clk_tree``), with or without a ``.nodeset``. A fixed 1 uA start-up leak in place of the
  switched start-up made it worse and broke the transient at the slow corner (``clk_latch``).
  A testbench that starts from idle and wakes the bias fails instead when the clocks start, at
  every corner. The switched start-up stays, the testbenches give the bias a ``.nodeset`` and
  ``.option rshunt=1e12``, which bring in the cold corner, and the slow corner stays open.
- From a 100 ps ramp of vcc, vdd and ``bias_en`` together, ``vbt`` took 74 ns to settle to
  1 percent (``clk_bias`` power-up case, typical), and 130 ns after a wake. The start-up injected
  a few microamperes into the core, which had to charge about 1 pF of 24 by 2 um mirror gates,
  and the replica loop had a 2.4 pF pole. The mirrors now have 0.5 um channels, the kick pulls
  the mirror gates down directly, the compensation capacitors are 150 fF and 24 fF, and the
  level shift flips within 0.2 ns. Power-up settling fell to 4.0 to 5.6 ns over the corners.
- The first short-channel version kept 2 um channels in the summing mirrors, so they no longer
  matched the core mirrors, and the unit current read 179 uA at the slow corner (``clk_bias``).
  Every mirror now has the same geometry.
- A kick twice as strong as the present one pulled the mirror gates to 0.66 V and the core
  took 5.2 ns to recover (``clk_bias`` power-up case, typical). It was halved, and its release
  device made four times as strong.
- With the power-up case added, the operating point of ``clk_bias`` did not converge at the
  typical and fast corners. The testbench now ramps every supply from zero and starts from the
  all-zero state.
