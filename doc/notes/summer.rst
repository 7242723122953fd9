DFE summer
==========

``summer`` adds the first-tap feedback to the CTLE output in front of each path's data and error
slicers. A degenerated main pair carries the CTLE signal, and a tap pair, fully switched by the
other path's data slicer, subtracts a current set by a 6-bit DAC. Both pairs share the rppd loads,
so the tap appears at the output in mV with no further gain.

=================  ======  =============================================================
Port               Dir     Level
=================  ======  =============================================================
inp, inn           in      CTLE output, common mode vcc - 0.3 V, linear to 600 mVppd
tapp, tapn         in      CML data from the other path's data slicer (``qp``, ``qn``)
outp, outn         out     common mode vcc - 0.2 V, to the path's data and error slicers
bit0, bit1         in      enables of the bit 0 and bit 1 cells of the tap DAC, vdd levels
unit1 .. unit15    in      enables of the 15 unit cells, vdd levels, thermometer order
bitc0, bitc1       in      enables of the same cells of the complement DAC
unitc1 .. unitc15  in      enables of the complement DAC's unit cells
vbt                in      tail bias line from ``bias``
vcc, vdd, vss      supply
=================  ======  =============================================================

Each enable drives one switch gate and comes straight from a clk250 register of the logic
(``tap_enable`` and ``tap_complement``, logic notes). From ``rst_n`` until clk250 has run, every
enable and complement is low and both DACs are off. In the slice and the DFE parent the ports
carry the prefix ``tap`` (``tapbit0``, ``tapunitc15``), and ``medrx.characterise.tap_levels`` gives
their levels for a tap code in every testbench.

Operation
---------

The main pair (Nx = 1) has a split tail of three units a side and a 430 ohm rppd between its
emitters, so it has no DC drop across the degeneration and stays within 80 percent of its tail at
600 mVppd. The loads are 190 ohm rppd.

With ``tapp`` above ``tapn`` the tap lowers ``outp - outn`` by the tap value, so the tap subtracts
h1 after a one and adds it after a zero. The tap value is 2 mV a code, 0 to 126 mV.

The DAC cells are npn13G2 devices on ``vbt`` with a rppd emitter resistor and an LV NMOS between
that resistor and vss. A low gate lets the emitter float, which turns the cell off with no LV device
above about 0.6 V. Bits 0 and 1 are one cell each at 10.5 uA and 21 uA. Bits 2 to 5 switch fifteen
equal unit cells of 42 uA (4 steps each) in thermometer order, so a step across a binary transition
turns one unit on or off and at most the two binary cells below it. The DAC sits below a cascode
whose base is 0.7 V below vcc, which keeps every cell within about 1.25 V of Vce in operation and
hides the DAC's collector capacitance from the tap pair's emitters.

A second, equal DAC driven by the complements of the enables feeds a common-base pair, biased like the cascode,
that splits its current evenly into both loads. The load current is therefore the same at every code,
and the output common mode does not move with the tap.

The cells run at 1/24 to 1/6 of the tail unit's current density, so their current follows the
unit's 0.1 V over the emitter resistor plus a share of the Vbe difference, which is PTAT. The tap
step therefore moves by about 7 percent between -40 C and 105 C. The LMS adapts the code, and
the model takes the step from the summer testbench at each corner.

Tap elements
------------

The summer holds no logic for the tap code. Unit k is on when bits 5 to 2 of the code, read as a
number, are at least k, and bits 0 and 1 switch their own cells. The complement DAC takes the
inverse of every enable. Both are decoded in the logic and leave one flop each, so a code step
switches every element on one clk250 edge, and no gate of the summer stands between a register and
a switch.

=========================  ===============  ==============================================
Switches                   Width (um)       Reason
=========================  ===============  ==============================================
unit cells, both DACs      5, l = 0.13 um   about 6 percent of the 3.5 kohm cell, and a
                                            small drain that recovers fast at turn-off
bit 0 and bit 1 cells      1 and 2          in proportion to the cell current, so every
                                            cell turns off at the same rate
=========================  ===============  ==============================================

Each enable port therefore loads its register with one switch gate (5 um of width for a unit, 1 or
2 um for the binary cells) and the wire to it. The summer's vdd current is now that of the foot's
pull-up and gate drive, 2.7 uA (``dfe_summer`` at the crossed corner cold_high, schematic).

Tail foot
---------

The main tails end their emitter resistors on one LV NMOS foot of 120 um (20 um a unit), whose gate
is ``vbt`` buffered to vdd level, with a 260 kohm rhigh pull-up to vdd. The cascode bias device
XQcb shares that foot. In idle the foot is off and lifted to vdd, which holds the tails and XQcb
below vce_max. The DAC cells have no foot yet, so they
run about 4 percent above their former current, because ``vbt`` rose by the foot's drop (tap code
63 gives 132.4 mV against 127.3 mV, ``dfe_summer``, typical), and in idle they still reach 1.8 to
2.1 V of Vce (``soa``).

Results
-------

Schematic (transistor) simulation, testbench ``dfe_summer`` (``signoff sim`` with the bench, one run
a corner): inputs through 50 ohm a side, tap driven at CML levels through 50 ohm with 15 ps edges,
outputs loaded by a data slicer and an error slicer held transparent and 6 fF of wire a side. A dc
sweep visits all 64 codes for the step errors.

==========================================  =======  ======  ======  ======
Figure                                      typical  slow    cold    fast
==========================================  =======  ======  ======  ======
Tap step (mV a code, tapp high)             2.02     2.03    1.91    1.96
Tap at code 63 (mV)                         -127.4   -128.1  -120.5  -123.7
Tap at code 32 less 32 steps (LSB)          -0.07    -0.06   -0.04   -0.07
Largest step less the mean step (LSB)       0.02     0.04    0.04    0.03
Smallest step less the mean step (LSB)      -0.04    -0.10   -0.03   -0.03
Gain, differential (dB)                     -3.6     -4.2    -3.6    -3.2
Bandwidth, -3 dB (GHz)                      38       32      32      45
Compression at 600 mVppd (percent)          3.0      3.6     2.5     2.7
Output common mode below vcc, code 0 (mV)   205      199     201     206
Output common mode below vcc, code 63 (mV)  205      198     201     206
Tap delay, 50 percent (ps)                  4.7      6.0     5.2     3.6
Tap settling, 90 percent (ps)               9.9      12.4    11.4    8.1
vcc current (mA)                            2.18     1.96    1.97    2.37
==========================================  =======  ======  ======  ======

Every step lies within 0.1 LSB of the mean, so the DAC is monotonic at every corner. The tap delays
are measured from the crossing of ``tapp`` and ``tapn`` at code 24. The vdd current was the
decoder's leakage, 13 to 33 nA. These figures were taken while the schematic still carried its
estimated wire loads, which the extraction has since replaced (see Layout), and while the decoder
stood inside the summer. The decoder takes no part in any of them but the vdd current.

Design notes
------------

The first cut hung 63 DAC cells (one per 2 mV step) directly on the tap pair's emitters. That node
carried about 100 fF, and when the slicer's output common mode rose at the end of regeneration the
node's charging current flowed through the tap pair into the load. The slicer testbench at the
typical corner showed the tap step at the summer output overshoot to 0.2 V against 0.125 V and
take more than 40 ps to settle. Fewer, larger cells cut the overshoot to about 25 percent, and the
cascode under the tap pair removed the rest.

The binary DAC of the previous version glitched towards code 63 at a tap step across its major
transition (31 to 32 and back). A cell whose bit rises conducts almost at once. A cell whose bit
falls first conducts more, because the falling gate pulls the drain of its switch below vss through
the gate-drain capacitance, and then goes on conducting until its own current has charged that
drain back up. For a moment the old cells and the new one conducted together. At code 31 the tap
already over-cancels h1, so the bits that repeat the bit before them set an eye of only 63 mVppd,
and the glitch moved the sampled summer output by 56 to 60 mV. The code-step testbench (typical)
made one error at each of its two tap steps, on such a bit, while every static bit at tap 31 and 32
was decided correctly.

Bits 2 to 5 therefore became thermometer units. A step across 31 to 32 now exchanges one unit for
the two binary cells, and what is left of the glitch comes from the same turn-off and from the
relative timing of the elements. The switches are half the width of the binary version's (6 percent
of the cell resistor rather than 3), because a smaller drain is pulled less far below vss and
recovers sooner.

The first thermometer version decoded the code inside the summer, so that its ports did not change.
It had two static CMOS stages on vdd (NOR, inverter and NAND of each bit pair, then one o21ai an
element with a pull-up weaker than its pull-down) and an inverter for every complement cell, 160
LV MOS devices a summer. Every transistor run of the slice evaluated them at every time step, and in
the drawn summer they stood in a row beside the DAC, which made the block 564 um wide and the
element gate wires up to 400 um long. The decoder and the complement drive were therefore moved
into the logic (logic notes), which registers every enable and complement on clk250, and the
summer's code ports became the element enables.

The code-step notes give the disturbance that remains. A trial that also pulled each off cell's
switch drain up to vdd less a threshold (an LV NMOS gated by the element's complement) left the
disturbance where it was and did not help the operating point below, so it was not kept.

The decoders inside the summers cost simulation time. With both of them the code-step transient
took 862 CPU s against 562 s with the binary DAC, and the lane testbench (typical, ``signoff sim``
with the lane bench) took 1470 CPU s in all, of which 966 s for the transient, with 0 errors in 127
bits, an eye of 206 mVppd and 0.87 UI, the trained tap at 0 and a DFE loop margin of 44.5 ps.

The off cells' emitters float, as in the binary DAC, but there are now 34 of them instead of 12.
The ``dfe_summer`` operating points failed under Sparse at typical, and under KLU with a 1 Tohm
shunt at cold, so the testbench runs with KLU and a 10 Gohm shunt on every node, and starts its
compression sweep next to balance. The slicer timing deck of the model, which loads the slicer with
a summer at code 63, failed its operating point under Sparse as well, so it takes a 1 Tohm shunt.
The model's dfe dc deck converges without one (54 CPU s at typical), and a shunt there slowed its
code sweep to more than 8 minutes.

In idle, with ``vbt`` at vss, the DAC cells whose switches are on have their emitters at vss and
their collectors near vcc. The ``soa`` testbench (typical, ``signoff sim signoff/medrx.toml soa
--corner typical``) reads 2.05 V of Vce on the tap cells and 2.08 V on the complement cells, against
1.6 V. The intended fix is the tails' foot (operating-area notes): one LV NMOS foot under all 34
switches, gated by ``vbt``, with an rhigh pull-up to vdd. Because the tap and complement cells share
it, its current and drop do not move with the code. A trial with a 100 um foot lowered every cell
current by 3.4 percent (tap step 1.95 mV at typical) and made the ``dfe_summer`` operating points
fail again. The foot's drop must also equal that of the foot in the bias replica, which is not built
yet, so the DAC foot is left out of this version.

Layout
------

The summer is drawn by ``layout/summer.py`` with the kit's KLayout PCells (npn13G2, rppd, rhigh,
sg13_lv_nmos and sg13_lv_pmos, ptap1 and ntap1), placed and wired by the script. ``make layout``
writes ``build/gds/summer.gds`` and ``make layout-plot`` copies its picture to
``doc/layout_summer.png``. Each device of the schematic, with every ``m`` counted, is one drawn
device (48 HBTs, 46 rppd, one rhigh and 44 MOS). The foot ``XMf`` is drawn as six 20 um
transistors, one under each tail unit, so the layout holds 139 devices where the schematic has 126
lines.

.. image:: ../layout_summer.png

Floorplan
~~~~~~~~~

The block is 187 um wide and 245 um tall (45,977 um\ :sup:`2`). It is built in rows, from the top:

#. vcc track, the two loads and the cascode's base resistors (54 um and 38 um, standing at the
   left edge),
#. the pair row: complement, main and tap transistors, with the degeneration resistor between the
   tap pair,
#. the tail row: six tail units, each with its emitter resistor and its 20 um foot transistor, the
   DAC cascode in the middle and the cascode's bias device with its emitter resistor on the right,
   and below them the foot's 100 um rhigh pull-up,
#. the tap DAC row, 17 columns of HBT, emitter resistor and switch,
#. the gate channel,
#. the complement DAC row, mirrored about the gate channel.

The foot's gate drive (two PMOS and two NMOS) stands to the right of the DAC rows, its PMOS above
the gate channel and its NMOS below, with an ntap and a ptap beside it. Every element gate runs on
its own level of the gate channel from its switch to the right edge, where it is labelled as a
port, so the logic's registers reach all 34 switches from one side.

Metal3 tracks run across the channels between the rows. A connection from the row below a channel
rises to its track on Metal2 and one from the row above drops on Metal4, so the stubs of the two
rows never meet. Metal5 trunks at the left edge (``compcm``, ``cascb``, ``cbc``) and the right
edge (``vbt``, ``vss``, ``vdd``, ``footgate``) join the tracks of one net in different channels.
In the gate channel, nets whose spans do not overlap share a level. Every port is labelled on its
Metal3 track.

Matching
~~~~~~~~

The pair row is mirrored about the centre line: ``XQs1 XQ1 XQ3 | XQ4 XQ2 XQs2``, with the pin lanes
mirrored too. The tap pair sits next to the centre, so its inputs, its emitter node ``taptail``
and the cascode below it are short and equal on both sides. The six tail units are placed in the
order p n n (cascode) p p n, which puts both sides' centroids on the centre line.

The 15 thermometer units are placed from the centre outwards, unit 1 in the middle and the next
ones alternately left and right (15 13 11 9 7 5 3 1 2 4 6 8 10 12 14), so every code's units have
their centroid near the array centre. The bit 0 and bit 1 cells, with their longer resistors,
stand at the two ends. The complement DAC repeats the order, and every cell's switch has its own
gate wire.

Current density
~~~~~~~~~~~~~~~

Wires are sized for the average current with the DC limits of the kit's technology LEF: 1 mA per
um of width on Metal1, 2 mA per um on Metal2 to Metal5 and 0.4 mA a cut on Via1 to Via4.

=====================================  ===========  ==========================================
Branch                                 Average      Drawn
=====================================  ===========  ==========================================
vcc track                              2.2 mA       Metal3, 1.6 um
load to output track                   1.1 mA       Metal1 and Metal4, 1.96 um, 4 cuts a via
collectors of the main pair            0.75 mA      Metal1 1.85 um, Metal2 1.85 um, 4 cuts
main pair emitters                     0.75 mA      Metal2 0.78 um, 2 cuts, Metal3 0.8 um
tail unit and its foot                 0.25 mA      Metal2 0.78 um, 2 cuts, Metal1 0.26 to 0.32 um
vss tracks and trunk                   2.2 mA       Metal3 1.2 um, Metal5 1.6 um
DAC cell                               42 uA        Metal1 0.16 um (switch drain)
=====================================  ===========  ==========================================

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The schematic no longer carries estimated wire loads. The extraction (Magic, capacitance only)
supplies them, 992 fF in all (``summer.wiring_fF``, ``signoff run signoff/summer.toml``), against
4.19 pF while the decoder stood beside the DAC. The nets that carried an estimate:

=====================  ===========  ========================  ==================
Net                    Estimate     Extracted, with decoder   Extracted
=====================  ===========  ========================  ==================
outp, outn             4 fF         8.9, 8.2 fF               8.9, 8.2 fF
emitp, emitn           3 fF         16.9, 15.1 fF             16.9, 15.1 fF
taptail                3 fF         9.5 fF                    9.5 fF
dacsum                 3 fF         53.0 fF                   53.0 fF
cascb                  2 fF         40.6 fF                   40.6 fF
compcm                 3 fF         64.5 fF                   64.5 fF
unit1 to unit15        2 fF         66 to 115 fF              13.9 to 21.7 fF
unitc1 to unitc15      2 fF         46 to 78 fF               9.0 to 25.7 fF
bit0, bitc0            2 fF         62.5, 48.6 fF             24.5, 25.0 fF
bit1, bitc1            2 fF                                   12.9, 7.3 fF
=====================  ===========  ========================  ==================

The emitter tracks run across all six tail units. The DAC nodes ``dacsum`` and ``compcm`` span
the 120 um arrays, and ``compcm`` also runs down the left edge to the complement row. Both sit
below a common-base stage, which hides them from the outputs (``dacsum`` with the cascode's
1/gm gives about 2 ps). Of the output's extracted load, 2.0 fF lies between ``outp`` and ``outn``.

The element gates carry what the register outputs in the logic must drive inside the block: one
switch and a Metal3 level of 35 to 160 um to the right edge, 7 to 26 fF. With the decoder beside
the DAC rows they carried 30 to 60 times the estimate, because every gate wire ran from its o21ai
to its column, up to 400 um. The code-step testbench with that extracted summer (``signoff sim`` of
bench ``code_step`` with the summer's layout added to the project's configuration, typical, 127
bits, 1,053 CPU s) made no error, while the summer's disturbance grew from 6.6 to 9.9 mV at the tap
step 31 to 32 and from 14.2 to 20.1 mV at 32 to 31, and the static eyes at tap 31 and 32 fell from
64 and 83 mVppd to 60 and 73 mVppd. The code-step notes give the figures with the enables driven
from registers.

Checks
~~~~~~

``signoff run signoff/summer.toml`` passes every check. The kit's KLayout deck finds no DRC
violation (antenna and density rules are not run). LVS matches 126 devices (parallel devices
merged) and 44 ports. The project's row holds the tap at code 63 to 101 to 151 mV (63 steps of
2 mV within 20 percent) on the extracted summer at every corner.

Testbench ``summer_tap``: inputs at the CTLE's common mode through the CTLE's load resistors,
``tapp`` high through the slicer's load resistors, outputs loaded by the input devices of a data
and an error slicer, ``vbt`` from the bias block loaded by 120 tail units. Command
``signoff sim signoff/summer.toml summer_tap --corner CORNER`` (with ``--schematic`` for the
schematic columns). The bandwidth is of the differential gain at code 63.

=========  ============  ============  ============  ============  ============  ============
Corner     Tap, sch.     Tap, ext.     BW, sch.      BW, ext.      Settle, sch.  Settle, ext.
=========  ============  ============  ============  ============  ============  ============
typical    136.7 mV      136.7 mV      48.0 GHz      59.4 GHz      9.0 ps        11.2 ps
slow       140.5 mV      140.5 mV      37.5 GHz      43.6 GHz      11.7 ps       14.3 ps
cold       125.8 mV      125.8 mV      40.8 GHz      51.4 GHz      10.1 ps       12.1 ps
fast       133.3 mV      133.3 mV      61.2 GHz      81.1 GHz      7.1 ps        8.8 ps
=========  ============  ============  ============  ============  ============  ============

The columns give the schematic (sch.) without wire loads and the extracted layout (ext.). Settle
is the time from the crossing of ``tapp`` and ``tapn`` (15 ps edges) to 90 percent of the output
step at code 63. Both columns are those of the summer without its decoder (``signoff run
signoff/summer.toml``, and the command above with ``--schematic`` at the four corners), and they
equal the figures of the summer with it to the digits shown.

The tap is a DC figure and does not move. The bandwidth rises after extraction because the
emitter capacitance of the degenerated main pair lifts the gain at high frequency more than the
added output load lowers it (peaking stays below 0.02 dB). The tap settles about 2 ps later, from
the extra load on ``taptail`` and on the outputs.

In the lane at the typical corner, with the extracted summer (decoder still inside) in both paths
and the codes trained on the model (boost 26, tap 0, ref 30), the 127 PRBS7 bits had no error, the
worse path's eye was 208 mVppd and 0.87 UI and the DFE loop margin was 42.2 ps (``signoff sim`` of
the lane bench with the summer's layout added to the project's configuration, corner typical). The
run took 2,010 CPU s, 1,212 s of them in the transient, on a machine loaded with other runs: the
clocking characterisation, which holds no summer, took 125 s against 56 s in an earlier run.

The ``dfe_summer`` testbench derives each unit's enable from its code source with a B source. A
first version compared with ``>=``, which ngspice took as false for 15 >= 15, so unit 15 never
turned on and the sweep showed a step of -4.2 LSB at code 60 (cold_high). The units now compare
against half a step below their count, and every step lies within 0.05 LSB of the mean there.

The tap testbench first named the source of every enable ``Ven``, which the bias enable already
used, and ngspice stopped at every corner. The sources are now ``Velements`` and ``Vcomplements``.

The planted layout fault ``layout_summer_tap_crossed`` wires ``tapn`` to the tap transistor on
``outp`` and ``tapp`` to the one on ``outn``. LVS refuses it (``signoff run signoff/summer.toml``,
faults).

Drawing failures
~~~~~~~~~~~~~~~~

=========================================  ===================================================
Failure                                    Cause and fix
=========================================  ===================================================
640 Via1 and 224 Via2/Via3 off grid        Via arrays were centred in their pads; the array
                                           origin is now snapped to the 5 nm grid.
M2.c1 at every DAC and tail emitter        The emitter lane stopped above its vias into the
                                           resistor head; it now runs to the head.
V2.b, V3.b in the inverters                At 3.6 um pitch a drain pad met the next column's
                                           source pad; the pitch is 4.2 um.
LU.a on the first inverter PMOS            One ntap at the group's end was 21 um away; ntaps
                                           now stand every eight columns.
LU.b on 32 switch transistors              The unit switches lay up to 24 um from the ptaps in
                                           the gate channel; each switch has a ptap beside it,
                                           tied to its source.
LVS, 48 HBTs against 22 merged             Each DAC cell and tail unit had its own emitter node,
                                           where the binary schematic's ``m`` shared one; joining
                                           tracks were added, and left out again for the
                                           thermometer units.
``taptail`` at 14.9 fF                     The tap pair stood at the row's ends and the cascode
                                           30 um off centre; both now sit at the centre
                                           (9.5 fF).
Element gates at 154 to 180 fF             The complement inverters stood at the far end of the
                                           logic row; each then stood beside its o21ai, and the
                                           channel's levels are narrower and further apart
                                           (66 to 115 fF). With the decoder in the logic they
                                           carry 7 to 26 fF.
=========================================  ===================================================
