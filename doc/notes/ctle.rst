CTLE
====

``ctle`` is the continuous-time linear equalizer between the termination and the two summers. It is
two direct-coupled HBT differential stages, each with split tails and an emitter degeneration of a
resistor in parallel with a switched MIM bank. The resistor sets the low-frequency gain, and the
bank sets how far the gain rises towards 8 GHz. Both stages take the same 5-bit boost code, so their
boosts in dB add.

=================  ======  ===================================================
Port               Dir     Level
=================  ======  ===================================================
inp, inn           in      pad, common mode about vcc - 0.2 V
outp, outn         out     common mode vcc - 0.3 V, to the summers' main pairs
boost0 .. boost4   in      boost code, CMOS levels, boost0 least significant
mute               in      CMOS level, high shorts the inputs for offset calibration
vbt                in      tail bias line from ``bias``
vcc, vdd, vss      supply
=================  ======  ===================================================

Stages
------

==========================  ===============  ===============
Item                        Input stage      Output stage
==========================  ===============  ===============
Tail units a side           4 (1 mA)         6 (1.5 mA)
Load (rppd)                 250 ohm          200 ohm
Degeneration resistor       400 ohm          500 ohm
Boost unit (MIM pair)       2.0 um squares   2.2 um squares
==========================  ===============  ===============

The input stage's collectors sit 0.25 V below vcc and feed the output stage directly. A 28 fF MIM
on each of them lowers the band, so that the top code peaks near 12.6 GHz (typical) rather than at
15 GHz. The 20 tail units draw 5 mA from vcc at the nominal tail current. Each tail unit and its
400 ohm resistor are instances of their own, because the kit draws the HBT's area mismatch once an
instance, and a device written with ``m`` would carry one draw for all its units.

Boost bank
----------

Each code bit switches one leg a stage. A leg is a pair of MIM capacitors, one from each emitter,
with an HV NMOS between their bottom plates. Both bottom plates are held at vss by rhigh resistors,
so the switch has its source near 0 V and a full vcc-level gate. Weights come from the multiplier
alone (MIM, switch and bias resistors alike), so the legs stay binary in both states and the code
is monotonic by construction.

The boost of one stage rises unevenly with its emitter capacitance. It grows slowly while the
capacitance is small, fastest near the middle of its range and slowly again as it saturates at the
degeneration ratio. The bank is sized so that the code runs over the middle part, where the step
in dB changes least. The off-state capacitance of the legs (the bottom-plate nodes to vss) sets the
lowest boost. A longer or shorter bias resistor both raise it, so the bias resistors are sized at
the minimum of that curve.

Each code bit reaches the vcc domain through a level shifter (an LV inverter on vdd and a
cross-coupled HV PMOS latch with HV NMOS pull-downs), followed by two HV inverters on vcc that drive
the switch gates. Every device of a bit carries the multiplier of its leg, so each unit of switches
has a shifter and driver of its own and every bit of a code step takes the same path. The latch
pulls a node up through a weak PMOS, because its pull-downs have only a vdd-level gate. The first
inverter is therefore built with a low threshold and a weak pull-up, which delays a falling gate by
about as much as a rising gate waits for the latch. No part of the shifters draws static current.
``mute`` keeps a plain level shifter, followed by one HV inverter that drives the gate of the mute
short.

Mute
----

While ``mute`` is high, an HV PMOS (``XMsh``) shorts ``inp`` to ``inn`` behind the termination, and
both stages keep running. The offsets of both stages, the summers and the slicers therefore stay
inside the offset calibration loop. The switch's n-well is at vcc. Its gate comes from the mute
level shifter through an HV inverter on vcc, so it sits at vss with ``mute`` high, about 2.3 V below
the pads, and at vcc with ``mute`` low. A 260 kohm rhigh pull-down on ``muteh`` holds the short off
while the shifter's latch has no state.

The short is sized for return loss, not for depth. Its off-state capacitance (about 1.8 fF a pin at
8 GHz, typical) lowers the return loss, so the switch is the largest that keeps the input testbench
within about 0.1 dB of its figure before the short at every corner: 4.5 um in five fingers of
0.9 um, at the 0.4 um minimum length. An odd number of fingers gives both pins the same junction
area. Its on resistance is then more than ten times the termination, so it takes only a few tenths
of a dB off a driver that keeps sending. Offset calibration therefore needs the far-end driver idle,
with both pins at its common mode.

Schematic (transistor) simulation, testbench ``input`` (``signoff sim signoff/medrx.toml input
--corner CORNER``) at the trimmed code. The residual is the differential pad voltage with ``mute``
high over that with ``mute`` low, with the testbench's 100 ohm differential port standing for the
far-end driver. The on resistance is read from the pads' differential impedance at 10 MHz in both
states.

=========================================  ========  ========  ========  ========
Figure                                     typical   slow      cold      fast
=========================================  ========  ========  ========  ========
On resistance of the short (ohm)           1328      1999      1473      880
Residual of a sending driver, 10 MHz (dB)  -0.30     -0.22     -0.24     -0.39
Residual of a sending driver, 8 GHz (dB)   -0.28     -0.20     -0.23     -0.38
=========================================  ========  ========  ========  ========

In the ``ctle`` testbench, whose source has 23 ohm a side, the short leaves a gain of
-4.58 dB from the source to the output at 10 MHz with ``mute`` high, against -4.28 dB
unmuted (typical). The output common mode moves by less than 0.01 mV, and every HBT keeps its
quiescent Vce and base-collector bias.

The rows that the short must leave alone, before it (the replica mute) and after it, with ``mute``
low. Schematic, testbenches ``input`` and ``ctle`` (``signoff sim signoff/medrx.toml input ctle
--corner typical,slow,cold,fast``), each run in ``build/signoff/medrx.sim.input+ctle`` and
``build/signoff/medrx.sim.ctle``.

=========================  ==============  ==============  ==============  ==============
Row                        typical         slow            cold            fast
=========================  ==============  ==============  ==============  ==============
return_loss (dB)           11.11 / 11.07   9.82 / 9.73     10.18 / 10.17   10.98 / 11.00
boost_low (dB)             2.93 / 2.90     2.93 / 2.94     2.80 / 2.76     2.93 / 2.90
boost_high (dB)            13.65 / 13.65   13.28 / 13.47   14.66 / 14.64   12.89 / 12.86
ctle_step (dB)             0.44 / 0.44     0.52 / 0.53     0.56 / 0.56     0.36 / 0.36
ctle_monotonic (dB)        0.23 / 0.24     0.19 / 0.20     0.23 / 0.23     0.26 / 0.26
=========================  ==============  ==============  ==============  ==============

The trimmed codes stay 7, 14, 14 and 1. The highest code is 0.19 dB higher at slow, because the
input stage's tails now take ``vbt`` without the 8 mV (typical) that the mute pass device used to
drop, so the stage draws about 6 percent more at typical and 8 percent more at slow (vcc current
4.32 against 4.68 mA at slow). Return loss lost 0.04 dB of its 0.09 dB at slow to the replica's
5 kohm bias resistors, which had loaded the pads (9.78 dB with neither, a copy of the ``input``
testbench at the trimmed code).

The lane testbench (``signoff sim signoff/medrx.toml lane --corner typical``, schematic with the
extracted summer and slicer, 127 bits) made no error with the short in place. Its eye at the summer
output was 209.5 mVppd and 0.87 UI, the model's error 0.91 percent and the DFE loop margin 35.8 ps,
with codes boost 26, tap 0 and reference 31, against 206.8 mVppd, 0.87 UI, 1.1 percent, 35.4 ps and
the same codes in CI 7. The bench took 1,355 CPU s, 1,099 of them in the transient. The ``soa``
testbench (typical, schematic) moved only in the ctle's rows: the largest Vce fell from 1.446 to
1.439 V running and from 0.943 to 0.900 V in idle, and the input pair's base-collector forward bias
rose from 0.402 to 0.421 V with the input stage's current.

Results
-------

Schematic (transistor) simulation, testbench ``ctle``. The input comes from the pad common mode
through 23 ohm a side (the far-end 50 ohm in parallel with the termination leg), each output is
loaded by two summer main pairs with their tails and 10 fF of wire, and ``vbt`` comes from the
project's ``bias`` block with 200 fF of wire. Boost is the gain at 8 GHz over the gain at 10 MHz,
from an ac run of every code.

=======================================  ========  ========  ========  ========
Figure                                   typical   slow      cold      fast
=======================================  ========  ========  ========  ========
Boost, lowest code (dB)                  2.90      2.94      2.76      2.90
Boost, highest code (dB)                 13.65     13.47     14.64     12.86
Largest step (dB)                        0.44      0.53      0.56      0.36
Smallest step (dB)                       0.24      0.20      0.23      0.26
Gain at 10 MHz (dB)                      -4.28     -5.05     -4.40     -3.58
Output common mode (V)                   2.193     2.073     2.079     2.310
vcc current (mA)                         5.15      4.68      4.58      5.72
Output for 400 mVppd in (mVppd)          254       230       251       278
Compression at 400 mVppd (dB)            -0.09     -0.08     -0.07     -0.10
Largest Vce, quiescent (V)               1.31      1.24      1.13      1.39
Largest Vce, 400 mVppd sweep (V)         1.39      1.31      1.21      1.47
Largest Vce, muted (V)                   1.31      1.24      1.13      1.39
Largest b-c forward bias, quiescent (V)  0.06      0.06      0.05      0.06
Largest b-c forward bias, sweep (V)      0.25      0.25      0.24      0.26
Largest b-c forward bias, muted (V)      0.06      0.06      0.05      0.06
Gain from the source, muted (dB)         -4.58     -5.25     -4.67     -4.02
Output common-mode shift in mute (mV)    0.00      0.00      0.00      0.00
=======================================  ========  ========  ========  ========

The operating-limit figures are the largest Vce and the largest base-collector forward bias of
every conducting HBT, at the quiescent point, over a differential dc sweep of 400 mVppd at the
input (the most that the pad sees at low frequency), and in mute. Every HBT conducts in both
states of ``mute``.

The input capacitance at 8 GHz is 6 fF a pin at the lowest code and 9 fF at the highest (typical,
differential drive), against a budget of 25 fF. The mute short adds 1.8 fF a pin at typical and
1.9 fF at slow (a copy of the ``input`` testbench at the trimmed code, with and without the short).

Switch gate timing
------------------

Schematic (transistor) simulation, testbench ``ctle_gates``. The ctle and the termination (trim 7)
sit on a 50 ohm far end at the pad common mode, with ``vbt`` from the ``bias`` block and the
summer pairs of the ``ctle`` testbench on the outputs. The supplies rise from zero in 300 ps, and
each code bit comes from a source through 100 ohm with 50 ps edges. The code powers up at 20, then
steps to 15, to 16 and back to 15 at intervals of 40 ns. A time runs from the start of the code edge
(or of the supply ramp) until the gate has crossed 90 percent of its swing. The skew is the spread
of the five gates' mid-swing crossings within the step 15 to 16 or 16 to 15, whichever is larger.

=============================================  ========  ========  ========  ========
Figure                                         typical   slow      cold      fast
=============================================  ========  ========  ========  ========
Slowest rising gate, 15 to 16 and back (ps)    626       924       701       437
Slowest falling gate, 15 to 16 and back (ps)   602       907       700       420
Skew among the gates of one step (ps)          21.6      23.4      57.4      19.8
Gates of boost 20 after power-up (ps)          535       691       576       429
Termination trim gate after power-up (ps)      795       1111      816       590
ngspice time of the run (s)                    36        38        44        39
=============================================  ========  ========  ========  ========

In the code-step testbench (bench ``code_step``, typical, 127 bits) every gate that the code turns
on stood at 2.50 V at both boost steps. The step from 15 to 16 moved the sampled summer output by
25.9 mV and the step back by 30.4 mV, against 53.9 and 13.8 mV with the first shifters, whose
step back started from a boost that had not settled. Neither boost step made an error, and the eye
over the static bits was 183 mVppd at boost 15 and 207 mVppd at boost 16 (136 and 119 mVppd
before). The run took 582 CPU seconds. The lane testbench (bench ``lane``, typical, 127 bits), which
powers up at boost 20, made no error, and its eye at the summer outputs was 208 mVppd, against
181 mVppd in the last recorded run before the change.

The termination's trim shifters drive the gate of one HV PMOS a bit directly, and its largest gate
(trim bit 3, off at trim 7) reaches its level about 1.1 ns after power-up at the slow corner. The
trim is static after test, so those shifters were left as they are.

Open issues
-----------

Every tail ends its emitter resistors on an LV NMOS foot of 20 um a unit with a 260 kohm rhigh
pull-up to vdd: 160 um under the input stage and 240 um under the output stage. Both feet take
``vbt`` buffered to vdd level, whose output inverter is a tenth of both feet (40 um PMOS), so an
idle tail rests with its emitter at vdd. In the whole slice (``soa`` testbench, schematic, typical)
the largest ctle Vce is 1.44 V running and 0.90 V in idle, against 1.45 and 0.94 V before the
mute short (runs before and after the change, other corners not rerun).

The input pair's base-collector junction is still forward biased by 0.38 to 0.41 V in the slice
(0.42 V at typical since the mute short, against 0.40 V just before it, ``soa`` testbench),
because the pads see up to 740 mVppd at low frequency from the far-end driver, against the
400 mVppd of the sweep above. The operating-area note gives the attempts.

The linear range of 600 mVppd at the output holds at high frequency, where the boost brings the
channel's 150 mVppd up. At low frequency the output reaches 225 to 272 mVppd for the 400 mVppd that
the pad can see, so a 600 mVppd output at dc is out of reach of any input the pad delivers. No
transient check of large-signal linearity with boost has been run.

Design notes
------------

The first cut had a fixed 38 fF MIM between the output stage's emitters besides the bank. At
typical (``ctle`` bench) the boost ran from 5.4 to 16.2 dB, so the lowest code missed 4 dB. The
fixed capacitor was removed.

With larger boost units (2.6 um and 2.9 um MIM squares, 3 um switches) the boost ran from 2.4 to
15.5 dB at typical with a largest step of 0.72 dB, because the bank spanned the saturating part
of each stage's curve. The units were made smaller and the degeneration resistors larger.

With one fixed bias resistor a leg, the legs' off-state capacitance did not scale with their
weight, and the step where bit 3 turns on was 0.46 dB against 0.35 dB for its neighbours (typical).
The bias resistors now scale with the leg.

The testbench first set ``vbt`` from a current source into a diode-connected tail unit. At the slow
corner the tails' base current starved that reference and the ctle drew 4.2 mA instead of about
4.6 mA. ``vbt`` was then buffered from the reference's collector by an ideal source, and it now
comes from the ``bias`` block, whose unit current follows the rppd corner (226 to 281 uA), so the
vcc current moves with the corner while the boost figures stay within 0.12 dB of the buffered
reference.

Without the band-limiting capacitors the top code peaked at 15 GHz, 2.5 dB above its 8 GHz gain at
16 GHz (typical). The capacitors were added and the degeneration resized to keep both boost rows.

The first level shifters drove the switch gates from the latch directly, so a gate rose through
one latch PMOS of 0.5 um by 1 um and fell through an HV NMOS with a vdd-level gate. In the
``ctle_gates`` testbench the gate of bit 4 then took 15.7, 22.0, 14.7 and 11.4 ns to rise (typical,
slow, cold, fast), the slowest falling gate took 3.8, 6.8, 4.9 and 2.2 ns, and the gates of boost
20 took as long as bit 4 after power-up. A boost step therefore passed through the lowest codes
for several ns, and the lane testbench compared its first bits while the boost was still rising.
Two HV inverters were added after each latch, and every bit's shifter and driver were scaled with
its leg. A chain that scaled only its last inverters with the leg was tried first and left the
large bits behind the small ones, because the fanout of each stage differed from bit to bit. The
``ctle`` testbench gave the same figures before and after the change at every corner, to the digits
shown, and the ``input`` testbench the same trim codes and return loss. At the slow corner the
``input`` run is voided both before and after, because the operating point of other trim codes
fails at 105 C (code 3 before the change, codes 5, 7 and 11 after it), while code 14, the one that
the search chooses, converges.

The first mute steered the input stage's tail into a replica pair, whose bases sat at the input
common mode through 5 kohm from each input and whose emitters were joined without degeneration.
With the kit's 10 percent area deviation an instance, the replica's own mismatch is about 36 mV
sigma at the first stage's loads, against about 8 mV for the degenerated input pair, so offset
calibration trimmed the replica's offset, which left again when mute was released, and never saw
the input pair's. The replica, its tail, foot and foot gate and the pass devices on the tail bases
were removed, and mute became the short.

Without the replica the first stage's collectors lost the replica's collector capacitance, and the
boost rose to 3.07 and 13.83 dB at typical and 3.16 and 13.71 dB at slow (``ctle``, schematic). A
copy with the tail pass device put back drew the old 5.03 mA and still gave 3.06 dB at the lowest
code (typical), so the band had moved and not the current. The band-limiting MIMs grew from 4 to
4.3 um squares, which brings every boost row back within 0.05 dB except the highest code at slow.

A first short of 8 um (five fingers of 1.6 um, 766 ohm on and a residual of -0.51 dB at typical)
moved return loss at slow from 9.82 to 9.69 dB, because the pads had also lost the replica's bias
resistors. It was narrowed to 4.5 um.

With the 4.5 um short, no operating point converged for any of the 32 codes of the lane's
front-end characterisation at typical, nor the first of the ``ctle`` testbench at fast. The
latter converged with a 4.4 um switch, and the former with the switch gate tied to vcc or with
starting values on the mute latch, so the failure was numerical. A 260 kohm pull-down on ``muteh``
let both converge at all four corners in trial copies (front end at boost 0 and 31, the ``ctle``
operating point), and it was kept. The whole ``ctle`` testbench at fast still lost the operating
points of the dc sweep, of mute and of most codes. A 1 Tohm shunt on every node left some of them
failed, and in a trial copy with ``vbt`` started as well it found another operating point (Vce in
mute 1.47 V against 1.39 V quiescent, lowest boost 3.37 dB), so it was rejected. ``vbt`` now starts
at 0.95 V alone, as in the ``input`` testbench, and every analysis converges.
Most operating points at fast then take true gmin stepping, so the testbench took 155 s there
(ngspice's own time, against 58 s before on a quieter machine).

Without the pass device on the tail bases, the input stage draws 6 percent more at typical and 8
percent more at slow, and its base-collector forward bias at the peaks of the low-frequency swing
rose from 0.40 to 0.42 V at typical and from 0.39 to 0.44 V at slow, and to 0.408 V at cold, over
the 0.4 V of the cold row (operating-area bench, CI 9). Input tail units of 425 ohm (1.38 um) put
the current back and gave 0.408 V at typical and 0.395 V at cold, with every ``ctle`` and ``input``
row within 0.05 dB, but the code-step bench's front-end characterisation then found no operating
point at one boost code, so the 400 ohm units stay and both rows stand in ``signoff/pending``. In
the same CI run the code-step bench's transient found no operating point at its zero-supply start
either. It now starts from the zero state with ``uic``, as the lane does, whose every supply,
level and reference starts at zero.
