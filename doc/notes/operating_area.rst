Operating area
==============

Every HBT of the slice must keep Vce within the kit's vce_max of 1.6 V at every corner. Its
base-collector junction may be forward biased by no more than 0.3 V at 105 C and at 27 C, and by
no more than 0.4 V at -40 C. Both rules hold in operation and in idle. The ``soa`` testbench
(``python3 -m benches.soa``) measures both figures for every HBT of the CML blocks and prints, for
each block, the largest value running, the largest value in idle and the larger of the two.

Idle
----

In idle ``vbt`` is at vss and no CML stage carries current, so every CML output rests at vcc
behind its load. The emitters of each pair float up to vcc less the Vbe of a junction that
carries only leakage (0.35 V at typical, 0.5 V at cold). A foot under every tail keeps the tails
and the reference devices below these floating nodes within vce_max. The clock buffer's driver tail
and the divider output tails have no foot, and since their followers are pulled down by tail units
they carry no current in idle either. A small pull-down on each output pair's emitters, through an
HV NMOS that only the foot buffer's idle level turns on, holds those tails within vce_max (clock
buffer and divider notes).

Tail foot
---------

Every tail unit on ``vbt`` ends its 400 ohm emitter resistor on an LV NMOS foot (sg13_lv_nmos,
l = 0.13 um) instead of on vss. The foot is 20 um wide for every 0.25 mA of tail current, so a
tail of ``m`` units has a foot of ``20 um * m`` and a quarter unit (``cml_to_cmos``) one of 5 um.
One rhigh pull-up of 0.5 by 100 um (about 260 kohm) runs from each foot node to vdd. Tails that
share a block and a base line share one foot node, whose width is the sum of their units:

==============  =====================================================  ==============
Block           Foot node and its units                                Foot width
==============  =====================================================  ==============
bias            replica XQr, 1 unit                                    20 um
ctle            input stage tails, 8 units                             160 um
ctle            output stage tails, 12 units                           240 um
summer          main tails, 6 units, and the cascode bias XQcb         120 um
slicer          clock tails, 4 units, and the cascode bias XQcb        80 um
cml_latch       tail, ``units``                                        20 um * units
cml_divider     both tails, the reference unit XQrf and the follower   20 um * (2 units + 1) + 33 um
                pull-downs, 1.65 units
clock_buffer    every unit on ``vbt`` (11) with the reference XQrf     284 um
                and the follower pull-downs, 3.2 units
cml_to_cmos     quarter-unit tail                                      5 um
==============  =====================================================  ==============

Running, the foot drops about 10 mV at typical, which is a tenth of the drop across the emitter
resistor. The bias block's replica has the same foot and pull-up, so ``vbt`` rises by the foot's
drop and every unit keeps the replica's current over the corners. The gate of every foot is at
vdd while the slice runs. Each block buffers ``vbt`` through two inverters on vdd (the first has a
weak 0.3 by 1 um PMOS, because ``vbt`` sits 0.2 to 0.4 V below vdd), and the replica's foot takes
``bias_en``. A foot gate on ``vbt`` itself was tried first. The gates of about 190 units (7 pF)
then had to be charged by the bias follower, and at the cold corner ``vbt`` reached 0.83 V at
2.5 ns instead of 0.95 V and the clock buffer was still starting at 3.8 ns. The output inverter
of each buffer is a tenth of its foot's width, so the foot is on within about 0.2 ns.

In idle ``vbt`` is at vss, every foot is off and its pull-up lifts the foot node to vdd. The tail's
emitter then sits at vdd, so the tail under the floating emitters of its pair takes about vcc - vdd
and its base-emitter junction is reverse biased by vdd (1.14 to 1.26 V, below the kit's vbe_max of
1.6 V). The pull-ups carry only leakage in idle, because the foot and the emitter junction block
their path. Running, each adds about 4.5 uA to its foot, so the slice draws about 0.3 mA more
from vdd.

The ctle's two feet share one buffered gate, whose output inverter is a tenth of both (40 um),
because both stages run whenever the slice is biased. Mute no longer turns a tail off. Since the
mute short replaced the replica, the input stage's tails take ``vbt`` without a pass device's drop
and draw about 6 percent more at typical, and the input pair's running base-collector figure rose
from 0.402 to 0.421 V (``soa``, typical, schematic, the runs just before and after the change; the
other corners were not rerun).

The 1 : 8 device XQ2 of the bias core has its own foot, 40 um on ``bias_en``, with the same
pull-up, so in idle its emitter sits at vdd and its Vce at vcc - vdd. The foot drops about 0.3 mV
at 20 uA, 0.5 percent of the 54 mV across the core resistor. The reference devices that set a
level from ``vbt`` (the summer's and slicer's cascode bias XQcb, the reference units XQrf of the
divider and clock buffer) share their block's foot, which holds them below vce_max in idle in the
same way, so none of them needs a cascode or a collector resistor.

The DAC cells of the summer and the slicer (tap, complement, level, offset and fixed ladder
cells) have no foot yet. Until they do, each runs about 4 percent above its former current,
because ``vbt`` rose by the foot's drop (tap code 63 gives 132.4 mV against 127.3 mV,
``dfe_summer``, typical), and in idle each still reaches 1.79 to 2.11 V of Vce. A cell that is
given the same kind of foot must keep 20 um of foot a 0.25 mA of its current, with its gate at
vdd while the slice runs.

Idle clock pairs
----------------

In idle the clock lines rest at vcc, because the clock buffer and divider outputs carry no
current. The clock pair of every latch then has its base at vcc and its collector at the floating
emitters of the data or hold pair above it, so its base-collector junction carries the leakage
Vbe as forward bias (0.35 V at typical, 0.52 V at cold) although no current flows. The summer's
DAC cascode XQ5 sees the same below the tap pair, with its base pulled to vcc by its bias
resistor. The feet do not change this.

An rhigh pull-up of 0.5 by 200 um (about 520 kohm) from each of these nodes to vcc was tried:
``sd`` and ``sh`` in ``cml_latch``, the four clock-pair collectors of ``cml_divider``, ``emita``,
``emitb`` and ``emitr`` in ``slicer`` and ``taptail`` in ``summer``. In idle every one of these
junctions fell to 0.000 V at typical, slow and cold (``soa``). Running, it moved the data
converter's figure from 0.2997 to 0.3035 V at typical, the running slice of the ``soa`` testbench
stopped at the fast corner with a time step too small at the bias follower (4.85 ns), and the
clock-pair rows still failed on their running figures. The pull-ups were therefore taken out
again. The lane runs below were made with them.

Testbench
---------

The devices are read from the netlist that signoff supplies and from the parents in
``circuits/``. Every npn13G2 below the testbench's instances is listed with the nets on its
collector, base and emitter, and is counted in the leaf block that holds it, so a device added
to a block is measured without an edit of the testbench. A wrong node count, a missing
subcircuit or a ``.subckt`` without ``.ends`` stops the run, as does a device left without a
figure.

In operation the whole slice runs as in the lane testbench. The far-end driver sends PRBS7
through the channel, the codes are those of ``tests/cases/lane_codes.toml``, the bench clock is
500 mVppd through 50 ohm a side, the converter outputs carry the input devices of a first 1:8
stage, and ``vbt`` comes from the ``bias`` block. The supplies ramp from zero in 300 ps with the
clock held still. At 4.0 ns the dividers are released and the clock and data start, and
``clock_en`` rises at 4.2 ns. The figures are the largest over 3.8 to 5.4 ns, so they cover the
held state (dividers in reset, clock stopped), both phases of every divided clock (about one
period of the 1 GHz clock), both data polarities and the switching overshoot.

In idle no CML stage carries current, so every CML output rests at vcc behind its load. Each
part of the slice is therefore simulated on its own with its inputs tied to vcc through the
load of the stage that drives it and with the ``bias`` block disabled:

- the front end, with the pads at vterm behind the termination and the driver silent, which
  puts the input pair's base highest,
- both paths' summers, slicers and slave latches,
- the clock buffer, once with the bench clock held high and once held low, because the bench
  clock may keep running in idle,
- the four dividers and the 1 GHz converter,
- one path's CML 1:4 with its error flops and converters.

The idle state is reached by a DC sweep of vcc from 0.9 V to the corner's value with every
vcc-level source tied to it, because a plain operating point of the idle clock buffer does not
converge at the slow and cold corners. Every node has a 1 Tohm shunt to vss (``rshunt``),
without which the floating emitters of the idle pairs leave no solution. The shunt pulls those
emitters down: before the feet, the ctle's idle tail read 2.111 V with it and 2.154 V without
(typical, the ctle alone). Their level is set by junction leakage, so the idle Vce figures are estimates that may
read some tens of millivolts low.

The running transient keeps only the collector, base and emitter nets of the measured devices.
With every vector of the slice kept, finding the largest figures of its 837 devices after the run
took about 40 CPU s at typical, and with the nets alone about 1 s. The analysis is unchanged, and
the figures at typical were the same to the last printed digit. The first column below is the
bench before, with every vector kept.

==============  ===============  ========  ========  ========  ========
CPU (s)         typical, before  typical   slow      cold      fast
==============  ===============  ========  ========  ========  ========
Running deck    146              92        88        103       102
Idle parts      28               30        41        29        35
Whole bench     178              127       131       132       138
==============  ===============  ========  ========  ========  ========

The runs were made on a machine shared with other runs, at a load average of 4 to 7 on 8 cores.
The running deck is 1,255 time points of the whole slice at the 5 ps step limit, and at least 760
of them (3.8 ns at 5 ps) lie in the power-up before the saved window. The power-up stays, because the bias follower's
figure at cold (0.472 V) is read while the slice still powers up at 3.8 ns. Of the idle parts, the
paths' summers, slicers and latches take 18 to 29 s, most of it gmin stepping at the first point
of the sweep. KLU gave the same figures for that part in 11 s against 16 s at cold, but its
operating point failed at slow, so every part keeps the solver order above.

Results
-------

Schematic (transistor) simulation, testbench ``soa`` (``signoff sim signoff/medrx.toml soa
--corner CORNER``), with the feet. Each cell gives the running figure and the
idle figure.

Largest Vce (V), running / idle:

==============  =============  =============  =============  =============
Block           typical        slow           cold           fast         
==============  =============  =============  =============  =============
ctle            1.44 / 0.94    1.44 / 1.03    1.29 / 0.71    1.54 / 0.85  
summer          1.48 / 2.10    1.49 / 2.11    1.46 / 1.82    1.47 / 2.08  
slicer          1.41 / 2.07    1.31 / 2.03    1.32 / 1.79    1.35 / 2.05  
cml_latch       1.21 / 0.93    1.07 / 1.02    1.06 / 0.70    1.26 / 0.83  
cml_divider     1.24 / 1.33    1.18 / 1.40    1.29 / 1.40    1.35 / 1.39  
clock_buffer    1.23 / 1.27    1.20 / 1.32    1.27 / 1.44    1.38 / 1.43  
cml_to_cmos     1.57 / 0.93    1.44 / 1.04    1.56 / 0.82    1.66 / 0.84  
bias            1.38 / 1.30    1.04 / 1.24    1.16 / 1.24    1.61 / 1.37  
==============  =============  =============  =============  =============

Largest base-collector forward bias (V), running / idle:

==============  =============  =============  =============  =============
Block           typical        slow           cold           fast         
==============  =============  =============  =============  =============
ctle            0.41 / 0.00    0.40 / 0.00    0.38 / 0.00    0.41 / 0.00  
summer          0.32 / 0.40    0.17 / 0.26    0.29 / 0.55    0.32 / 0.55  
slicer          0.31 / 0.36    0.39 / 0.20    0.44 / 0.53    0.34 / 0.52  
cml_latch       0.35 / 0.35    0.36 / 0.20    0.48 / 0.52    0.36 / 0.51  
cml_divider     0.37 / 0.36    0.34 / 0.19    0.47 / 0.52    0.36 / 0.52  
clock_buffer    0.33 / 0.15    0.30 / 0.09    0.39 / 0.26    0.35 / 0.19  
cml_to_cmos     0.30 / 0.00    0.30 / 0.00    0.34 / 0.00    0.28 / 0.00  
bias            0.10 / 0.00    0.14 / 0.00    0.47 / 0.00    0.10 / 0.00  
==============  =============  =============  =============  =============

The Vce rows now pass at every corner except those of the summer and the slicer, whose DAC cells
have no foot yet, the 1 GHz converter at the fast corner and the bias follower at the fast corner.

Rows over their limits
----------------------

With the feet no tail and no reference device exceeds vce_max in idle. The rows that still fail:

=========================  ====================================  ==========================================
Row                        Largest figure (V)                    Device and state
=========================  ====================================  ==========================================
soa_ctle_vbc_warm          0.410 typical, 0.395 slow             input pair XQ1p, XQ2p, running
soa_ctle_vbc_cold          0.406 fast                            input pair XQ1p, running
soa_summer_vce             2.10 typical, 2.11 slow               tap and complement DAC cells, idle
soa_summer_vbc_warm        0.396 typical                         DAC cascode XQ5 idle, tap pair XQ4 0.32
soa_summer_vbc_cold        0.554 cold, 0.547 fast                DAC cascode XQ5, idle
soa_slicer_vce             2.07 typical, 2.03 slow               level and offset DAC cells, idle
soa_slicer_vbc_warm        0.363 typical, 0.386 slow             clock pair XQ8 idle, XQ7 running at slow
soa_slicer_vbc_cold        0.528 cold, 0.522 fast                clock pair XQ8 idle, tail XQ11 0.44 cold
soa_cml_latch_vbc_warm     0.354 typical, 0.358 slow             clock pair XQcp idle, XQcn running at slow
soa_cml_latch_vbc_cold     0.521 cold, 0.515 fast                clock pair XQcp idle, tail XQt 0.48 cold
soa_cml_divider_vbc_warm   0.369 typical, 0.341 slow             output pair XQoqn, clock pair XQmcp
soa_cml_divider_vbc_cold   0.522 cold, 0.516 fast                clock pair XQmcp idle, tail 0.47 cold
soa_clock_buffer_vbc_warm  0.332 typical, 0.302 slow             driver XQon, hold pair XQshp, running
soa_cml_to_cmos_vce        1.662 fast                            1 GHz converter's input pair, running
soa_bias_vce               1.611 fast                            follower XQf, power-up
soa_bias_vbc_cold          0.473 cold                            follower XQf, power-up at 3.8 ns
=========================  ====================================  ==========================================

The DAC cells of the summer and the slicer are being rebuilt as fewer and thermometer cells. They
need the same foot as the tails (20 um a 0.25 mA of cell current, its gate at vdd while running,
a 260 kohm rhigh pull-up to vdd), and their code switches cannot stand in for it, because a cell
whose code bit is high keeps its switch on in idle. Until then the cells hold both Vce rows.

Attempts at the running figures
-------------------------------

The ctle's input pair is forward biased because the pads see up to 740 mVppd at low frequency,
whose peak brings the base to within 15 mV of vcc while the first stage pulls the collector down
by its whole load drop. A low-frequency sweep of the ctle alone to 740 mVppd (sources of the
``ctle`` testbench, typical, schematic) gives 0.400 V for XQ1 and 0.350 V for XQ2.

=================================  =======================================  ======================
Change                             Result (typical)                         Verdict
=================================  =======================================  ======================
First-stage loads 250 to 200 ohm   XQ1 0.329 V, XQ2 0.344 V at 740 mVppd.   rejected, still above
                                   Gain at 10 MHz -6.01 dB against          0.3 V, and 1.6 dB of
                                   -4.38 dB, 208 against 251 mVppd out      gain lost at every
                                   for 400 mVppd in (``ctle``)              frequency
First-stage degeneration 400 to    XQ1 0.364 V, XQ2 0.290 V. Gain at        rejected, still above
560 ohm                            10 MHz -6.50 dB, lowest boost 3.88 dB    0.3 V, lowest boost
                                   against its limit of 4 dB, largest       at its limit
                                   step 0.51 dB (``ctle``)
Both together                      XQ1 0.299 V, XQ2 0.294 V at 740 mVppd,   rejected, 3.7 dB of
                                   just within 0.3 V at typical. Output     gain lost at low
                                   299 against 456 mVppd (sweep only, the   frequency
                                   ``ctle`` testbench was not run)
=================================  =======================================  ======================

The tails of the latches, dividers and slicers are forward biased at the clock crossings, where
both clock devices carry half the tail and their emitters sit a Vbe below the clock common mode.
The clock pairs are forward biased at the slow corner, when the clock's high level meets emitters
that a falling data input has just pulled down. The one lever common to both is the clock common
mode at the latches, and the two pull it in opposite directions.

=================================  =======================================  ======================
Change                             Result (``soa``, schematic)              Verdict
=================================  =======================================  ======================
Clock common mode 0.1 V higher,    At cold the largest running figure       rejected, the clock
every clock buffer and divider     moved from the tails to the clock        pairs lose more than
output (level resistors drop       pairs and rose: latch 0.514 V against    the tails gain
0.65 V instead of 0.75 V)          0.472 V, divider 0.496 V against
                                   0.458 V, slicer 0.471 V against
                                   0.440 V. At slow: latch 0.417 V
                                   against 0.358 V, divider 0.387 V
                                   against 0.341 V, slicer 0.443 V
                                   against 0.386 V. The 1 GHz
                                   converter's Vce fell from 1.56 to
                                   1.46 V at cold.
3 kohm common load resistor in     The ``soa`` run at the fast corner       not measured
the 1 GHz converter only, and a    stopped at 4.85 ns (time step too
4 kohm follower feed in ``bias``   small at the bias follower) with the
                                   idle pull-ups also in
=================================  =======================================  ======================

Together with the idle pull-ups above, two changes were simulated for the clock-pair rows. A smaller
clock swing at a higher common mode would lower both the tails' and the clock pairs' figures and is
the next step. The bias follower's figures come from the power-up surge, which pulls its collector
into the diode clamp one Vbe below vcc while its base stands a Vbe above ``vbt``. A version of the
bias block that settled within 5 ns (bias note) kept the follower out of forward bias at cold and at
1.57 V of Vce at fast, but moved the lane's DFE loop margin at cold to -8.4 ps and was not built.

Follower pull-downs and clock buffer reset
------------------------------------------

The clock buffer's and the dividers' followers are now pulled down by tail units on ``vbt``, the
output pairs under them have an idle-only pull-down, and the clock buffer's retiming latches have
reset devices (clock buffer and divider notes). Schematic, ``soa``, with the extracted summer and
slicer; before is the same bench on the netlist of the commit before the change
(``signoff sim`` on a copy of the configuration whose schematic paths point at those circuits).

Rows of the changed blocks, before / after (V):

==========================  ===============  ===============  ===============  ===============
Figure                      typical          slow             cold             fast
==========================  ===============  ===============  ===============  ===============
cml_divider Vce             1.331 / 1.302    1.401 / 1.385    1.401 / 1.393    1.393 / 1.366
cml_divider bc bias         0.356 / 0.356    0.337 / 0.339    0.522 / 0.522    0.516 / 0.516
clock_buffer Vce            1.273 / 1.249    1.323 / 1.306    1.438 / 1.436    1.428 / 1.404
clock_buffer bc bias        0.314 / 0.315    0.298 / 0.299    0.391 / 0.391    0.311 / 0.313
==========================  ===============  ===============  ===============  ===============

Every Vce figure of the two blocks fell. Several running base-collector figures rose by up to
6 mV, in the changed blocks and in blocks fed by them; all are read in the power-up part of the
running transient (3.8 to 5.4 ns), while ``vbt`` and the new units still settle:

==========================  ===============  ===========================================
Row figure                  before / after   Corner and device
==========================  ===============  ===========================================
bias bc bias                0.0515 / 0.0553  typical, follower XQf
bias bc bias                0.0983 / 0.1046  slow, follower XQf
bias bc bias                0.4695 / 0.4714  cold, follower XQf (row open)
clock_buffer bc bias        0.3144 / 0.3154  typical, driver XQon (row open)
clock_buffer bc bias        0.2977 / 0.2993  slow, hold pair XQshp
clock_buffer bc bias        0.3113 / 0.3134  fast, driver XQon
cml_divider bc bias         0.3367 / 0.3393  slow, first divider's clock pair (row open)
cml_latch bc bias           0.3533 / 0.3557  slow, error flop clock pair (row open)
cml_latch Vce               1.065 / 1.067    cold, error flop clock pair
ctle bc bias                0.4211 / 0.4216  typical, input pair (row open)
slicer bc bias              0.4914 / 0.4921  slow, odd error slicer XQ9 (row open)
cml_to_cmos bc bias         0.2945 / 0.2949  slow, converter input pair
==========================  ===============  ===========================================

With the feet's buffers on their former first stage, the first divider's clock pair reached
0.357 V at slow. With that stage 1.3 times wider it reached 0.341 V, and the clock buffer's foot
gate was still 0.81 V against 0.90 V at 2.5 ns (the ``soa`` running deck with the foot gate saved,
slow). The first stages are now 1.8 and 1.7 um wide, for 0.339 V. The rest was not resolved.

Lane
----

Schematic (transistor) simulation, testbench ``lane`` (``signoff sim signoff/medrx.toml lane
--corner CORNER``), with the feet and the idle pull-ups (commit before the pull-ups were taken out), against the runs
before the change.

==================================  ================  ================  ================  ================
Figure                              cold, before      cold, with feet   slow, before      slow, with feet
==================================  ================  ================  ================  ================
Errors in 127 bits                  0                 0                 0                 0
Eye at the summer output            191 mVppd         191 mVppd         195 mVppd         204 mVppd
Eye width (UI)                      0.85              0.85              0.87              0.86
DFE loop margin (ps)                22.3              16.2              26.6              23.9
Settle margin (ns)                  -1.28             -1.24             0.15              0.09
Decisive pairing mismatches         2                 1                 0                 0
CPU of the whole bench (s)          1035              1491              886               1253
==================================  ================  ================  ================  ================

The training set the tap code to 0 at both corners. The lane's CPU time rose because each block's
foot buffer adds four PSP transistors and each foot one more, about 300 in the slice, which cost
more than the HBTs they serve (the transient took 1190 s at cold against 924 s in the run recorded in
the lane note). One vdd-level foot enable from the bias block, in place of a buffer in every
block, would remove about 240 of them.

Design notes
------------

- Before the feet, every idle tail reached 1.84 to 2.15 V of Vce and the reference devices the
  full vcc (``soa``, schematic). Three changes were tried. A trickle on ``vbt`` lowered the ctle's
  idle tail only to 1.75, 1.68 and 1.58 V at 0.6, 3.1 and 10 uA a unit (typical), because the
  floating emitters fall by one Vbe a decade of current, and 10 uA a unit costs a quarter of the
  ctle's current. A series HV NMOS between each pair and its tail measured 758 to 1964 ohm for
  10 um and would need about 300 um for a 0.1 V drop at 1.5 mA, which loads the emitters with
  about 100 fF. An LV NMOS foot under each tail brought the latch tail to 0.70 to 1.01 V in an
  exploratory deck and was built.
- The first foot had its gate on ``vbt`` through 2 kohm of rppd in every block. The gates of
  about 190 units (7 pF) then had to be charged by the bias follower, and at the cold corner
  ``vbt`` reached 0.83 V at 2.5 ns instead of 0.95 V. At 3.8 ns the clock buffer was still
  starting, and the running base-collector figures of the latches rose from 0.47 to 0.59 V
  (``soa``, cold). The gates are now buffered to vdd level in each block.
- The first buffers drove every foot gate from a 1 um PMOS. The clock buffer's 220 um foot took
  until 5 ns to turn on fully at the cold corner, the clock buffer's output came up late, and the
  clock pairs of the latches reached 0.77 V of forward bias in the 3.8 to 5.4 ns window (``soa``,
  cold). Each output inverter is now a tenth of its foot's width.
- With the foot the idle converter of ``cmos_conv`` has no operating point, because its pair's
  emitters float once the tail's emitter sits at vdd. The testbench now gives every node a
  1 Tohm shunt (``rshunt``), as ``cmos_demux`` does.
- The clock deck of the lane's characterisation ran to 4.5 ns and takes only edges whose swing is
  within 90 percent of the last one. At the slow corner the buffer's swing still grows by about
  1 percent every 100 ps at 4.5 ns, and the main state passed with exactly three such edges
  (0.468 V at 4.5 ns). With the feet it reached 0.464 V and two edges, and the lane stopped. The
  deck now runs to 5 ns.
