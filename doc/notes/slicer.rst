DFE slicer
==========

``slicer`` is the HBT CML latch that decides each half-rate bit at the summer output. The same cell
is the data slicer (level code 0) and the error slicer. Its input stage is a differential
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

Both tails end their emitter resistors on one LV NMOS foot of 80 um (20 um a unit), whose gate is
``vbt`` buffered to vdd level, with a 260 kohm rhigh pull-up to vdd. The cascode bias device XQcb
shares that foot. In idle the foot is off and lifted to vdd, which holds the tails and XQcb below
vce_max. The DAC and fixed
ladder cells have no foot yet, so they run about 3 percent above their former current (level
code 63 gives 260.9 mV against 254.1 mV, ``dfe_slicer``, typical), and in idle they still reach
1.8 to 2.1 V of Vce (``soa``).

Results
-------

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
cell is 447 um x 280 um (125,120 um2).

.. image:: ../layout_slicer.png

The DAC fills the lower part as a row of 27 columns, each with its HBTs at the top, its rhigh
resistor below them and its switch at the bottom. The set and clear cells of every bit stand side by
side, and the cascode bias column is at the left end. The 24 code lines, vdd and the foot gate run
in a channel under the switches, with the code inverters at its left. The tail foot (XMf, drawn as
eight 10 um fingers) and its pull-up XRfu stand left of the DAC, and the two inverters that drive
the foot gate from vbt sit left of the code inverters. XQfn stands in two columns of three devices,
and the second shares the resistor and switch of the first. The idle pull-ups of ``emita``,
``emitb`` and ``emitr`` (200 um of rhigh each, in four 50 um pieces) stand above the core. The latch
core sits above the middle of the DAC and is mirrored about its centre line, so every device of one
half has its counterpart at the same distance on the other side. Its rows are, from the top: loads,
ladder resistors and the two 0.15 pF MIM capacitors, the input and regeneration pairs (Q2 Q1 Q5 | Q6
Q3 Q4), the ladder cascodes and clock pairs (Qcp Q7 Q8 | Q10 Q9 Qcn) and the tails over their
emitter resistors. The regeneration pair is at the centre, and each input pair and each clock pair
is adjacent. The outputs ``qp`` and ``qn`` run on Metal4 in the channel above the input pairs, 3.6
um apart, and ``ckp`` and ``ckn`` run side by side under the clock pairs. The ``qn`` track lies
above the reference tracks and ``qp`` below them, so ``qn`` carries 0.6 fF more wiring. Ports are
labelled on Metal4 in the top cell. Devices connect through Metal3 verticals to Metal4 tracks, and
the bias lines of the DAC and of the core have tracks of their own, joined left of the DAC.

The kit's process specification (a PDF) was not readable as text here, so its current-density
table was not applied. Every branch is sized for at most 1 mA per um of width on Metal3 and Metal4,
which has to be checked against the kit's table. The outputs, the regeneration emitters and their
clock-pair collectors (up to 1 mA) are 1.0 um wide on Metal4 and 0.6 to 1.0 um on Metal3, the
other latch branches (0.5 mA) 0.6 um, the supplies (1.25 mA) 2.0 um, and the DAC and bias lines
(below 0.25 mA) 0.3 um.

``signoff run signoff/slicer.toml`` finds no violation of the kit's DRC deck (density and antenna
rules are not run) and an LVS match of 149 devices and 22 ports. The extraction gives 2271 fF of
wiring capacitance in all (``slicer.wiring_fF``), which replaces the estimated wire loads that the
schematic carried until it matched. Most of it is on the long DAC lines (vbt 213 fF, ``sinkp`` 133
fF, ``sinkn`` 142 fF, ``cascb`` 46 fF) and the foot (71 fF), which carry static currents. On the
latch nodes it is larger than the estimates:

======================  =========  =========
Net                     estimate   extracted
======================  =========  =========
qp, qn (fF)             4          8.0, 8.7
emita, emitb (fF)       2          7.4, 7.1
emitr (fF)              2          8.4
taila, tailb (fF)       2          4.4, 4.7
vrp, vrn (fF)           3          8.8, 8.7
======================  =========  =========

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

Limits
------

The slicer takes 1.2 mA against a plan of 0.75 mA. The 1 mA latch is needed for the output to
follow a 16 Gb/s input during the transparent phase, and the ladder takes 0.25 mA.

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

The setup is 12 to 22 ps against the 10 ps of the plan. While transparent, the slicer follows its
input through its 250 ohm loads, so a change at the input must come about two output time
constants before the closing edge for a small bit after a large bit of the other sign to be decided
right. The lane testbench subtracts 21.4 ps in its DFE loop margin, the worst figure with the
threshold at code zero near +0.5 mV. With the first version of the merged DAC cells the
untrimmed figure at slow was 22.4 ps, because its code-zero threshold sat at -2.4 mV there.

At the slow corner the held output reaches only 164 to 181 mV differential 49 ps after the closing
edge, so the slave latch and the tap pair see a slow, small decision where a small bit follows a
large bit of the other sign.

The clocked slicer keeps a memory of its previous decision. In a transient of the slicer alone at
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
