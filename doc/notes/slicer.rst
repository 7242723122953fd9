DFE slicer
==========

``slicer`` is the HBT CML latch that decides each half-rate bit at the summer output, with a CML
buffer that drives its outputs. The same cell is the data slicer (level code 0) and the error
slicer. Its input stage is a differential
difference pair, so the reference level and the offset trim are applied as a DC voltage on a second
input and the threshold is exact for any reference up to 252 mV.

==================  ======  =====================================================================
Port                Dir     Level
==================  ======  =====================================================================
dp, dn              in      summer output, common mode vcc - 0.2 V
ckp, ckn            in      latch clock, vcc - 0.75 V and vcc - 1.0 V, transparent while ckp high
qp, qn              out     CML data, vcc and vcc - 0.25 V
offset0 .. offset5  in      offset trim, two's complement, vdd CMOS levels, LSB first
level0 .. level5    in      reference level, unsigned, vdd CMOS levels, LSB first
vbt                 in      tail bias line from ``bias``
vcc, vdd, vss       supply
==================  ======  =====================================================================

Operation
---------

Two pairs of two tail units each sit on their own clock pairs. One pair compares ``dp`` with the
reference ``vrp``, the other ``dn`` with ``vrn``, and their collectors cross so that the latch
output crosses zero where ``dp - dn = vrp - vrn``. At that point both pairs are balanced, so the
slicer keeps its full sensitivity at a 252 mV reference. Injecting current at the latch output
cannot do this, because an undegenerated pair has no gain left 100 mV away from balance. The
regeneration pair takes the full 1 mA while ``ckp`` is low, and the loads are 250 ohm rppd.

The latch decides on its inner nodes ``hp`` and ``hn``, which carry nothing but the latch devices
and the bases of the output buffer. The buffer is a pair of npn13G2 on four tail units (1 mA) with
250 ohm loads, so ``qp`` and ``qn`` keep their levels (vcc and vcc - 0.25 V). The slave latch, the
summer's tap pair and the output wiring load only the buffer. The buffer's tails share the foot,
which is 160 um for its eight units.

``vrp`` and ``vrn`` hang from 1.6 kohm rhigh resistors with MIM capacitors to vcc. The DAC bits
steer their current through two cascodes into one leg or the other, so the ladder current and its
common mode stay fixed and follow the summer output's common mode. The unit is 1.25 uA in one
npn13G2 emitter over an rhigh emitter resistor 59.4 um long and an LV NMOS switch. A bit of k units
is one device with k emitters (two or four Nx=8 devices for 16 and 32 units, because the kit stops
at Nx=10), with a resistor k times the unit's effective width and a switch k times as wide. Every
device of a DAC therefore runs at the unit's current density and emitter degeneration, and the
steps are ratios of rhigh resistors. rhigh loses 0.08 um of its drawn width in the model, so a
bit's resistor is drawn 0.42 um x k + 0.08 um wide. The quarter and half offset cells are unit
devices whose resistor is cut into straight pieces no longer than the unit's. The cascodes keep
every cell near 1 V of Vce.

The threshold at the summer output is

    threshold = 4 mV x level + 2 mV x (offset + 0.5)

at the typical corner, with the offset code read as two's complement (-32 to +31). Both DACs
raise the threshold as their code rises, so the slicer decides sign(y - threshold) with y =
``dp - dn``. The offset trim moves the code up when a muted input gives more ones than zeros. The
half step at code 0 makes the offset range symmetric (-63 mV to +63 mV). The offset step is 2 mV,
twice a level cell's current a unit, because the muted offsets of the mismatch samples reached
55 mV at the summer output (offset notes). The offset cells are 27 um long, the half cell one
58.6 um piece and the quarter cell five 25 um pieces.

The cells run far below the tail unit's current density, so their current carries a PTAT share
and the steps move with temperature (about -10 percent at -40 C and +11 percent at 105 C). The
model takes the steps from the slicer testbench at each corner.

The tails end their emitter resistors on one LV NMOS foot of 160 um (20 um a unit), whose gate is
``vbt`` buffered to vdd level, with a 260 kohm rhigh pull-up to vdd. The cascode bias device XQcb
shares that foot. In idle the foot is off and lifted to vdd, which holds the tails and XQcb below
vce_max. The DAC and fixed
ladder cells have no foot yet, so they run about 3 percent above their former current (level
code 63 gives 260.9 mV against 254.1 mV, ``dfe_slicer``, typical), and in idle they still reach
1.8 to 2.1 V of Vce (``soa``).

Results
-------

The figures of the slicer with its output buffer are under Resolution and setup, Decision memory
and Limits. The rest of this section is the slicer before the buffer.

Schematic (transistor) simulation, testbench ``dfe_slicer``: 8 GHz clock through 50 ohm with 15 ps
edges, input through 190 ohm at vcc - 0.2 V, outputs loaded by a ``cml_latch``, a summer's tap pair
at code 63 and 10 fF of wire a side. The timing input puts each sampled bit at +-35 mV right after
a -+150 mV bit of the other path. Clock-to-output runs from the closing clock crossing to half the
final output swing. The loop delay runs from the closing clock crossing to 90 percent of the tap
step at the loading summer's output. Thresholds are found with the latch held transparent. Setup
is the shortest time from 90 percent of an input step at the pins (-150 mV to +35 mV with a 15 ps
edge, and its mirror image) to the closing clock crossing for which that run and every run with an
earlier step decide right, found in 1 ps steps.

The table is the final circuit (tail foot merged, fixed cells at 1.5 times the unit's density,
schematic without wire loads) at typical, 1230 CPU s. The other corners were not run again after
the last change. The figures of the first version at every corner are in the design notes.

========================================  ============
Figure                                    typical
========================================  ============
Clock-to-output, rising and falling (ps)  16.1, 15.6
Loop delay to 90 percent of the tap (ps)  19.7
Setup, rising and falling step (ps)       15.3, 14.3
Output swing, held (mV differential)      244
Threshold at codes 0 (mV)                 0.73
Level step (mV a code)                    4.14
Level code 63 (mV)                        261.4
Offset step (mV a code)                   1.03
Offset codes -32 and +31 (mV)             -32.4, 32.8
vcc current (mA)                          1.26
========================================  ============

The vdd current was leakage only (below 1 nA, and 8 nA at the fast corner) before the tail foot,
whose pull-up and gate inverters now draw 3.7 uA at typical.

Layout
------

``layout/slicer.py`` draws the cell from the kit's KLayout PCells (npn13G2, rhigh, rppd, cap_cmim,
the LV MOS devices, ptap1 and ntap1) and wires it itself. ``make layout`` runs it and writes
``build/gds/slicer.gds``, and ``layout/slicer.py --png`` also writes ``doc/layout_slicer.png``. The
cell covers 101,750 um2 (``slicer.area_um2``). The picture is of the cell before the output buffer.

.. image:: ../layout_slicer.png

The DAC fills the lower part as a row of 27 columns, each with its HBTs at the top, its rhigh
resistor below them and its switch at the bottom. The set and clear cells of every bit stand side by
side, and the cascode bias column is at the left end. The 24 code lines, vdd and the foot gate run
in a channel under the switches, with the code inverters at its left. The tail foot (XMf, drawn as
eight 20 um fingers) and its pull-up XRfu stand left of the DAC, with substrate ties on the vss
rail below the fingers and one on each side of them 12 um up, strapped to the rail. No part of a
finger is more than 11.5 um from a tie (LU.b allows 20): a reading of the drawn GDS of
``make layout`` at commit 0f41750 that sampled each finger against the ties, made once and not
kept in the project, since LU.b is a rule of the sign-off DRC. The two
inverters that drive the foot gate from vbt sit left of the code inverters. XQfn stands in two
columns of three devices, and the second shares the resistor and switch of the first. The idle
pull-ups of ``emita``,
``emitb`` and ``emitr`` (200 um of rhigh each, in four 50 um pieces) stand above the core. The latch
core sits above the middle of the DAC and is mirrored about its centre line, so every device of one
half has its counterpart at the same distance on the other side. Its rows are, from the top: loads,
ladder resistors and the two 0.15 pF MIM capacitors, the input and regeneration pairs (Q2 Q1 Q5 | Q6
Q3 Q4), the buffer pair, ladder cascodes and clock pairs (Qop Qcp Q7 Q8 | Q10 Q9 Qcn Qon) and the
tails over their emitter resistors, with the four buffer tails outside the latch tails and their
emitters joined on one Metal4 line. The regeneration pair is at the centre, and each input pair and
each clock pair is adjacent. The latch nodes ``hp`` and ``hn`` run on Metal4 in the channel above
the input pairs, 3.6 um apart, and ``ckp`` and ``ckn`` run side by side under the clock pairs. The
``hn`` track lies above the reference tracks and ``hp`` below them. The buffer's loads stand in the
top row above its collectors, so ``qn`` (left) and ``qp`` (right) are short stubs that run beside
no latch node. Ports are
labelled on Metal4 in the top cell. Devices connect through Metal3 verticals to Metal4 tracks, and
the bias lines of the DAC and of the core have tracks of their own, joined left of the DAC.

The kit's process specification (a PDF) was not readable as text here, so its current-density
table was not applied. Every branch is sized for at most 1 mA per um of width on Metal3 and Metal4,
which has to be checked against the kit's table. The outputs, the regeneration emitters and their
clock-pair collectors (up to 1 mA) are 1.0 um wide on Metal4 and 0.6 to 1.0 um on Metal3, the
other latch branches (0.5 mA) 0.6 um, the supplies (1.25 mA) 2.0 um, and the DAC and bias lines
(below 0.25 mA) 0.3 um.

``signoff run signoff/slicer.toml`` finds no violation of the kit's DRC deck (density and antenna
rules are not run) and an LVS match of 148 devices and 22 ports (149 before the buffer, whose
parallel tails merge). The extraction gives 2152 fF (2271 fF before the buffer) of
wiring capacitance in all (``slicer.wiring_fF``), which replaces the estimated wire loads that the
schematic carried until it matched. Most of it is on the long DAC lines (vbt 213 fF, ``sinkp`` 133
fF, ``sinkn`` 142 fF, ``cascb`` 46 fF) and the foot (71 fF), which carry static currents. On the
latch nodes it is larger than the estimates:

======================  =========  ===================  ===================
Net                     estimate   extracted, before    extracted, buffer
======================  =========  ===================  ===================
qp, qn (fF)             4          8.0, 8.7             3.1, 3.1
hp, hn (fF)                                             10.2, 11.2
emito, taileo (fF)                                      11.9, 12.6
emita, emitb (fF)       2          7.4, 7.1             3.8, 3.7
emitr (fF)              2          8.4                  5.4
taila, tailb (fF)       2          4.4, 4.7             5.3, 5.1
vrp, vrn (fF)           3          8.8, 8.7             9.3, 9.3
======================  =========  ===================  ===================

The buffer figures count coupling capacitance once on each of its two nets, from the netlist that
``signoff run signoff/slicer.toml`` extracted. The idle pull-ups of the emitter nodes are not in
the drawing any more, which is why ``emita``, ``emitb`` and ``emitr`` carry less than before.

The row ``slicer_clock_to_output`` of ``signoff/slicer.toml`` is the clock-to-output of the
``slicer_clk_q`` testbench: the closing clock crossing to half the held output swing for a +-35 mV
bit right after a -+150 mV bit of the other sign, the worse edge, with vbt from the ``bias`` block,
the clock through 50 ohm with 15 ps edges, the input through 190 ohm and a ``cml_latch`` and a
summer's tap pair as loads. The limit is the 22 ps share of the DFE loop in the plan.

===========================================  =======  =======  =======  =======
Clock-to-output, worse edge (ps)             typical  slow     cold     fast
===========================================  =======  =======  =======  =======
Schematic, no wire loads                     17.6     32.8     19.3     9.7
Extracted layout                             22.1     38.5     25.2     12.0
Schematic, output buffer                     11.3     20.6     11.6     -4.0
Extracted, output buffer (the built cell)    15.6     29.4     16.3     8.5
===========================================  =======  =======  =======  =======

The lane at typical, with the extracted slicer (drawn before the idle pull-ups) in all four slicer
places (a private copy of ``signoff/medrx.toml`` with the slicer's layout key, ``signoff sim ...
lane --corner typical``, 1717 CPU s for the whole bench), decided 127 bits with no error, with an
eye of 206 mVppd and 0.866 UI, a DFE loop margin of 39.6 ps and 3 decisive error-pairing mismatches.

The extracted slicer meets 22 ps only at fast and misses it at typical by 0.1 ps. The schematic
misses it only at slow. The idle pull-ups of the emitter nodes, drawn last, added 3 to 4 fF to
each of ``emita``, ``emitb`` and ``emitr`` and 0.3 ps at typical. Before the tail foot was merged, the schematic with its estimated wire
loads gave 18.1, 37.7, 22.4 and 9.7 ps and the extracted layout 21.3, 41.1, 26.6 and 11.8 ps. The
figures come from ``signoff run signoff/slicer.toml`` (extracted, 175 CPU s with DRC and LVS) and
``signoff sim signoff/slicer.toml slicer_clk_q --schematic``.

Failures met in the drawing:

- The first extraction shorted ``vbt`` to ``vss``. The via pad on the ``vbt`` track overlapped the
  2 um ``vss`` track by 5 nm, and the tracks were spaced further apart.
- DAC lines rising to a track and core lines falling to the same track met where their x
  coincided. The DAC and the core now have separate tracks for ``vbt``, ``sinkp``, ``sinkn``,
  ``cascb`` and vcc, joined by risers left of the DAC. The first risers lacked their lower via,
  which left the 27 DAC bases open.
- DRC found pSD.b (0.31 um) between the resistor row and the HBT row and between stacked HBTs
  (7.4 um pitch, now 7.5 um), Sal.b (0.42 um) between the pieces of the quarter and half cells
  (1.3 um pitch, now 1.4 um) and LU.a, a PMOS of the code inverters more than 20 um from a well tie.
  A second ntap1 at the right end of the inverters fixed the last.
- The foot fingers' drain ends lay 22.4 um or more from the ties on the vss rail, against
  LU.b's 20 um. The kit's deck passed it, since it accepts a finger of which any part is near a
  tie; a check of every part found it. A tie on each side of the fingers, 12 um up, brings them
  within 11.5 um.
- The foot driver's well first reached over a substrate tie of the code inverters (NW.c, NW.f,
  pSD.c), and the well tie at the inverters' left end gave an nBuLay notch (NBL.b). The well now
  stops at the inverters' left edge, and that tie moved into the driver's part of the well. A
  Metal3 notch (M3.b) where the driver's gate line met a via pad went once the line was drawn as
  wide as the pad.
- Resistor widths such as 13.945 um put the PCell's origin and its via pads off the 5 nm grid
  (Offgrid rules on pSD, SalBlock, EXTBlock and PolyRes), so every resistor is snapped to the grid.
- The first extracted clock-to-output was 24.4 ps at typical against 18.1 ps on the schematic.
  ``qp`` and ``qn`` ran 1.2 um wide and 0.4 um apart for 34 um and coupled 4.5 fF. Moving the
  ``vrp`` and ``vrn`` tracks between them and narrowing them to 1.0 um brought it to 21.3 ps.

Resolution and setup
--------------------

The row ``slicer_resolution`` of ``signoff/slicer.toml`` runs the deck ``slicer_resolution`` on the
extracted slicer with the loads of ``slicer_clk_q``. Cycles 1 and 2 sample +150 and -150 mV, and
the smaller of their outputs 50 ps after the closing crossing is the held swing. Cycles 3 to 6
sample +25, -25, +25 and -25 mV, each stepped half a UI before the closing edge (15 ps steps, 90
percent point 25.3 ps before it) right after 150 mV of the other sign and after an own decision of
the other sign. ``resolution_share`` is the smallest output of own sign 50 ps after the closing
crossing over the held swing, and must be at least 0.5. From cycle 7 the same pairs of steps come
with the 90 percent point 38 ps before the closing edge, then 2 ps later each pair, down to 2 ps.
The setup of each sense is the shortest time from the 90 percent point to the measured closing
crossing for which that step and every earlier one decided right; 40 ps means none did. The whole
deck is one 5.74 ns transient.

==================================  ============  ============  ============  ============
Figure                              typical       slow          cold          fast
==================================  ============  ============  ============  ============
resolution_share, extracted         1.02          0.87          1.03          1.01
resolution_share, schematic         1.01          1.00          1.01          1.01
Held swing, extracted (mV)          256           251           246           262
Setup +25 / -25 mV, extracted (ps)  17.1 / 13.1   21.2 / 17.2   19.1 / 15.1   13.0 / 11.0
Setup +25 / -25 mV, schematic (ps)  10.9 / 8.9    13.0 / 13.0   12.9 / 10.9   8.9 / 6.9
==================================  ============  ============  ============  ============

The extracted figures come from ``signoff run signoff/slicer.toml`` and the schematic ones from
``signoff sim signoff/slicer.toml slicer_resolution --corner typical,slow,cold,fast
--schematic``. Before the buffer the schematic at slow gave 0.12, with setups of 25.0 and 15.0 ps
(the same deck on a private copy of the old netlist): the +25 mV bit ended its hold phase at 30 mV
of 243 mV, and the lane's extracted slicer run at slow had ended a +35 mV bit at -17.8 mV. The
latch's outputs carried the slave latch, the tap pair and the wiring, which at slow set a track time
constant of about 18 ps and a regeneration time constant of about 15 ps, so a small bit after a
large one had barely crossed zero at the closing edge. Without those loads the old latch gave 14.6
ps of clock-to-output at slow instead of 35.6 ps (schematic). The buffer keeps them off the latch.

Bench clock and loads
---------------------

The three slicer decks of ``signoff/slicer.toml`` now run with the lane bench clock's edges (20 ps
from 20 to 80 percent, a 33.25 ps ramp) instead of 15 ps ramps, since the clock buffer delivers
22.4 ps (20 to 80 percent, 596 mV differential) at the slicers in the lane at typical (the lane's
clock run, ``signoff sim signoff/medrx.toml lane --corner typical``). The configuration also holds
the drawn summer, so the tap pair on the slicer output is the extracted one, and that summer's
outputs carry the other path's two slicer input stages, as in the lane. The faster clock had given
the slicer about 3 ps at slow. The extracted figures with the buffer, from ``signoff run
signoff/slicer.toml``:

==========================================  ========  ========  ========  ========
Figure (extracted)                          typical   slow      cold      fast
==========================================  ========  ========  ========  ========
Clock-to-output, rising / falling (ps)      16.2      28.6      17.1      8.0
                                            15.3      27.4      15.3      6.0
resolution_share                            1.02      0.89      1.02      1.01
Setup +25 / -25 mV (ps)                     15.5      19.6      17.5      11.5
                                            13.5      17.5      13.5      9.5
Held swing (mV)                             262       247       252       267
Memory, after a 0 / after a 1 (mV)          5.75      5.75      7.25      6.25
                                            -0.25     -2.25     0.75      0.25
Memory spread (mV)                          6.0       8.0       6.5       6.0
==========================================  ========  ========  ========  ========

Decision memory
---------------

The deck ``slicer_memory`` (row ``slicer_decision_memory``, at most 3 mV) drives the slicer
with the loads of ``slicer_clk_q`` and a staircase of 0.5 mV a cycle, stepped at each opening edge,
from -12 to +12 mV and back, at 8 GHz with the lane's clock levels. The clocked threshold after a
zero is the mean of the last level decided zero and the first decided one on the way up, the one
after a one the same on the way down, and the spread is the first less the second (input referred,
mV at the summer output). One run is a 13.4 ns transient of about 40 CPU s.

The node that carries the memory was found on private copies of the schematic at typical, each
with one change, in the same deck:

==================================================  ==========  ==========  ==========
Copy (schematic, typical, before the buffer)        after a 0   after a 1   spread
==================================================  ==========  ==========  ==========
Slicer as it was                                    8.75        -4.25       13.0
No self-heating in the regeneration pair            6.75        -4.25       11.0
No self-heating in the 12 latch HBTs                7.25        -3.75       11.0
vrp and vrn held by ideal sources                   7.75        -3.25       11.0
dp and dn driven through 0.01 ohm                   8.75        -3.75       12.5
Regeneration bases 0.2 V below the outputs (ideal)  9.25        -4.25       13.5
No tap pair                                         9.25        -4.75       14.0
No 10 fF output wire loads                          9.25        -4.25       13.5
No slave latch                                      4.25        0.25        4.0
No loads at all                                     4.25        0.25        4.0
Output buffer (the built circuit)                   4.25        0.25        4.0
==================================================  ==========  ==========  ==========

Only taking the slave latch off the outputs collapses the spread. The slave opens at the master's
closing edge. Its outputs still hold the previous decision and start to move as its data pair
turns on, and their step couples through the data pair's base-collector capacitance into the
master's outputs, towards the previous decision, at the instant the master decides. Self-heating of
the regeneration pair (thermal time constant about 5 ns in the model) adds about 2 mV. The output
buffer takes the slave's input off the latch nodes.

==========================================  ============  ============  ============  ============
Memory, after a 0 / after a 1, spread (mV)  typical       slow          cold          fast
==========================================  ============  ============  ============  ============
Extracted, with the buffer                  5.75 / -0.25  5.75 / -1.75  7.25 / 0.75   6.25 / 0.75
                                            6.0           7.5           6.5           5.5
Schematic, with the buffer                  4.25 / 0.25   3.25 / -1.75  5.75 / 1.75   4.75 / 0.75
                                            4.0           5.0           4.0           4.0
==========================================  ============  ============  ============  ============

The extracted figures come from ``signoff run signoff/slicer.toml`` and the schematic ones from
``signoff sim signoff/slicer.toml slicer_memory --corner typical,slow,cold,fast --schematic``. The
extraction keeps 1.5 to 2.5 mV more than the schematic, which fits the 10 to 11 fF of wiring on
``hp`` and ``hn`` if the memory that is left is the latch's lean towards its previous decision at
the closing edge, which shrinks with the latch's time constants; that was not tested. Before the
buffer the extracted cell was not run in this deck. The 3 mV target is not met.

Limits
------

The slicer takes 2.36 mA at typical (2.19 mA at slow) against 1.33 mA (1.26 mA) before the output
buffer and a plan of 0.75 mA, read as the mean vcc current of the clocked ``slicer_clk_q`` schematic
from 300 to 800 ps. The 1 mA latch is needed for the output to follow a 16 Gb/s input during the
transparent phase, the buffer takes 1 mA and the ladder 0.25 mA. At 2.375 to 2.625 V the buffer adds
about 2.5 mW a slicer, 10 mW for the four slicers of the slice.

Clock-to-output at the slow corner exceeds the 22 ps share of the loop that the plan gives it. The
loop still closes, because the tap settles faster than its 20 ps share (see the DFE loop note), and
the lane at slow on the drawn blocks keeps 16.5 ps of DFE loop margin.

Four attempts were made to meet the row at slow by speeding up the latch, each keeping the port
list, the 250 mV held swing, the threshold formula and the DACs. The figures are ``slicer_clk_q``,
worse edge, held swing read at 605 ps, with schematic runs taking 33 to 58 CPU s each:

======================================================  ========  =====  =========  ==========
Version                                                 typical   slow   swing,     vcc at
                                                        (ps)      (ps)   slow (mV)  slow (mA)
======================================================  ========  =====  =========  ==========
Four units, 250 ohm, schematic                          17.8      35.6   182        1.25
Four units, 250 ohm, extracted (the built cell)         23.8      38.7   81         1.25
1: six units, 167 ohm, schematic                        13.7      28.3   236        1.72
2: as 1, regeneration devices with two emitters         13.1      26.0   239        1.72
3: eight units, 125 ohm, as 2, schematic                10.9      21.2   248        2.18
4: ten units, 100 ohm, as 2, schematic                            19.2   249        2.64
4 drawn and extracted                                   12.4      23.5   245        2.63
5: four units, 250 ohm, four-unit buffer, schematic     11.3      20.6   253        2.19
5 drawn and extracted (the built cell)                  15.6      29.4   248        2.19
======================================================  ========  =====  =========  ==========

The drawn ten-unit latch gave 12.4, 23.5, 12.8 and 7.2 ps at typical, slow, cold and fast on its
extraction (``signoff run`` of a copy of ``signoff/slicer.toml``, DRC clean, LVS 156 devices and
22 ports, 246 CPU s), so it misses the row at slow by 1.5 ps. Its outputs carry 10.5 and 11.2 fF of
wiring against 7.5 and 8.1 fF, and that wiring costs about 3.6 ps at slow. Two emitters on the
clock pair, three or four on the regeneration pair, two on the input devices and a keep-alive
resistor on the regeneration emitters each made it slower, and two emitters on the clock pair
with six units found no operating point at slow. The ten-unit latch draws 2.85 mA at typical
against 1.26 mA, which adds about 14 mW to the slice, raises the running clock-pair base-collector
forward bias at slow from 0.29 to 0.34 V, and does not reduce the decision memory (the smallest
input that overturns a held decision of the other sign is 18 mV against 16 mV in the model bench's
slicer run at typical, and margin_voltage reads 59.8 against 61.8 mV). The four-unit latch is
therefore kept, and the row stands in ``signoff/pending`` with the ten-unit figure as the best.

The fifth attempt is the built cell: the four-unit latch with an output buffer of four units
(``signoff sim signoff/slicer.toml slicer_clk_q --schematic``, and ``signoff run
signoff/slicer.toml`` for the extraction). Its extraction gives 15.6, 29.4, 16.3 and 8.5 ps at
typical, slow, cold and fast, so the row still misses at slow by 7.4 ps. The schematic gives 11.3,
20.6, 11.6 and -4.0 ps. At fast the schematic's output passes half its swing 4 ps before the closing
crossing, because the buffer amplifies the 35 mV bit while the latch tracks, so that figure would fail
the row's lone maximum by its sign; the extraction's falling edge at fast reads 1.6 ps for the same
reason. Most of the gap at slow is the wiring on ``hp`` and ``hn``: the slow extraction with the
capacitors of those two nets removed gives 21.8 ps, and with none 20.7 ps (both on a private copy of
the run's netlist). A first drawing ran the output tracks beside ``hp`` and ``hn``, whose coupling
to the inverted output (1.1 fF) acts as a Miller capacitance across the buffer; it gave 30.9 ps at
slow, and moving the output loads above the buffer collectors brought it to 29.4 ps. Narrower
``hp`` and ``hn`` tracks where they carry no load current, and the buffer pair nearer the centre, are
the next steps.

Running base-collector forward bias in ``slicer_resolution`` at slow (schematic, largest over the
run): regeneration pair 0.26 V and hold-side clock pair 0.22 V (0.25 and 0.22 V before the buffer),
track-side clock pair 0.29 V, output buffer 0.27 V. These lie within 0.3 V, but the bench's clock
is ideal: the slice's soa bench at slow (``signoff sim signoff/medrx.toml soa --corner slow
--schematic``, before the buffer) reads the hold-side clock pairs (collector ``emitr``) at 0.34 V
and the track-side ones at up to 0.43 V with the clock of the clock buffer. The hold-side figure is
set by the clock's high level against ``emitr``, one Vbe below the latch's high level, which the
buffer does not move; it was not measured in the slice after the change.

The setup is 12 to 22 ps against the 10 ps of the plan. While transparent, the slicer follows its
input through its 250 ohm loads, so a change at the input must come about two output time
constants before the closing edge for a small bit after a large bit of the other sign to be decided
right. The lane testbench subtracts 21.4 ps in its DFE loop margin, the worst figure with the
threshold at code zero near +0.5 mV. With the first version of the merged DAC cells the
untrimmed figure at slow was 22.4 ps, because its code-zero threshold sat at -2.4 mV there.

At the slow corner the held output reaches only 164 to 181 mV differential 49 ps after the closing
edge, so the slave latch and the tap pair see a slow, small decision where a small bit follows a
large bit of the other sign.

Before the output buffer, the clocked slicer kept a memory of its previous decision (see Decision memory for the cause). In a transient of the slicer alone at
typical (static input through 190 ohm, 8 GHz clock at the lane's levels), the clocked threshold lay
4 to 5 mV above the held-transparent threshold after a zero and 5 to 6 mV below it after a one, at
level codes 0 and 30 alike. At the closing crossing the output still leans about 4 mV (differential)
towards the previous decision, and the latch then needs about 5 mV of output against that decision
to change it. The slicer also decides on its input about 4 to 6 ps before the closing clock
crossing. An error slicer mostly follows a zero, so a one that rises through the threshold just
before the crossing is read as a zero up to about 20 mV above the dc threshold (typical lane, ref
30). With a muted input and little noise, the decisions can hold over a band of about 10 mV, so the
offset calibration can stop anywhere within it. The proposed mend is a preamplifier between the
summer and each error slicer, which divides the memory by its gain and lies outside the DFE loop, so
its delay does not count.

With a large reference, the ``dn`` half of the error slicer sits lower, and its clock pair's
base-collector junction is forward biased by about 0.33 V plus half the reference at -40 C. The
loop testbench shows 0.38 V at a 60 mV reference, so a reference above about 90 mV passes the
0.4 V limit at the cold corner.

Design notes
------------

The first cut ran the latch at two tail units with 500 ohm loads. In the slicer testbench at the
typical corner, a -35 mV bit after a +150 mV bit was decided as a one, because the output, at a
25 ps time constant, had not crossed zero by the closing edge. Four tail units with 250 ohm loads
fixed it.

In the first cut the reference DAC cells hung directly from ``vrp`` and ``vrn``. The summer
testbench's operating point at the typical corner showed them at 2.1 V of Vce (collectors near
2.3 V, emitters at 0.24 V), above the 1.6 V limit. The cascodes were added for that reason.

The first cut built every DAC bit and the fixed ladder cells from unit cells in parallel (m=1 to
m=92, about 300 unit HBTs with their resistors and switches). ngspice evaluates such a line once,
but drawn and extracted it becomes m devices, and four slicers in the lane would have far exceeded
its CPU budget. Each bit is now one device of k emitters at the unit's current density (up to four
for 32 units), with its resistor and switch scaled by k as described under Operation, which gives 55
HBTs, 62 resistors and 62 MOS devices a slicer after extraction, with the tail foot and the idle
pull-ups.

The fixed cells (29 and 92 units) are two and six Nx=10 devices on 20 um rhigh resistors (4.41 um
and 13.945 um wide), sized at the typical corner for the same currents. They run at about 1.5 times
the unit's current density, so their current carries a slightly smaller PTAT share than the DAC's.
The ladder difference at codes 0 (operating point, ``vrp - vrn``) is 0.61, -0.47, 1.92 and 1.07 mV
at typical, slow, cold and fast, against 0.51, 0.55, 0.48 and 0.47 mV before, and the offset trim
takes this up. Keeping the unit density exactly would have taken 13 devices.

The first version put the fixed cells at three times the unit's density (one and three Nx=10
devices). Its threshold at codes 0 moved by -2.4 mV (slow), +3.2 mV (cold) and +2.1 mV (fast), and
once the tails had their foot, the lane's slicer testbench (the characterisation deck of
``benches.lane``) found no operating point at typical ("timestep too small" at the bias block's
XQ1), while the same deck converged with the unit cells and with the fixed cells at 1.5 times the
density. The comparison table below was made with that first version, before the tail foot was
merged. The final version differs only in the fixed cells.

The comparison below is the slicer testbench (``dfe_slicer``) before and after the first version,
on the schematic with its estimated wire loads, at each corner. The steps, the code 63 level and the
current hold within 1 percent. The clock-to-output, setup and held-swing figures of the timing
input move by up to 5 ps at the slow corner only because the code-zero threshold moved with the
fixed cells, which changes the effective +-35 mV bit. An operating-point sweep of every code
(ladder ``vrp - vrn`` against code) gives a worst step between adjacent codes of 4.03 mV (level)
and 0.995 mV (offset) at typical, every corner monotonic, with a differential nonlinearity within
-0.021 and +0.070 of a step for the offset DAC at the cold corner (-0.020 and +0.054 before).
The model bench at typical (``signoff sim signoff/medrx.toml model --corner typical``, 248 CPU s)
gives a voltage margin of 66.3 mV and a timing margin of 0.211 UI (66.3 mV and 0.211 UI before),
with 4.108 mV a level code, 1.027 mV an offset code and 0.77 mV at codes 0 (4.105, 1.026 and
0.52 before).

============================================  ===============  ===============  ===============  ===============
Figure (before / after)                       typical          slow             cold             fast
============================================  ===============  ===============  ===============  ===============
Clock-to-output, rising and falling (ps)      18.1, 17.7 /     34.6, 33.4 /     20.6, 20.1 /     9.6, 9.5 /
                                              18.0, 17.7       32.5, 38.6       22.1, 18.3       9.9, 9.1
Loop delay, rising (ps)                       21.6 / 21.5      44.6 / 42.1      24.9 / 26.6      11.3 / 11.7
Setup, rising and falling (ps)                17.3, 16.3 /     21.4, 20.4 /     20.2, 20.2 /     13.3, 13.3 /
                                              17.3, 16.3       19.4, 22.4       22.2, 18.2       14.3, 12.3
Held output swing (mV)                        243 / 243        164 / 181        238 / 237        249 / 249
Threshold at codes 0 (mV)                     0.51 / 0.43      0.54 / -2.35     0.47 / 3.24      0.47 / 2.09
Level step (mV a code)                        4.03 / 4.03      4.43 / 4.44      3.62 / 3.62      3.59 / 3.59
Level code 63 (mV)                            254.1 / 254.3    279.8 / 277.4    228.5 / 231.5    226.4 / 228.2
Offset step (mV a code)                       1.01 / 1.01      1.11 / 1.11      0.90 / 0.90      0.90 / 0.90
Offset codes -32 and +31 (mV)                 -31.7, 31.7 /    -34.9, 34.9 /    -28.5, 28.5 /    -28.2, 28.2 /
                                              -31.8, 31.6      -37.9, 32.1      -25.7, 31.3      -26.6, 29.9
vcc current (mA)                              1.25 / 1.25      1.15 / 1.15      1.08 / 1.08      1.36 / 1.36
============================================  ===============  ===============  ===============  ===============
