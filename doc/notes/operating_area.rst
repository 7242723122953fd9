Operating area
==============

Every HBT of the slice must keep Vce within the kit's vce_max of 1.6 V at every corner. Its
base-collector junction may be forward biased by no more than 0.3 V at 105 C and at 27 C, and by
no more than 0.4 V at -40 C. Both rules hold in operation and in idle. The ``soa`` testbench
(``python3 -m medrx.soa``) measures both figures for every HBT of the CML blocks and prints, for
each block, the largest value running, the largest value in idle and the larger of the two.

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
emitters down: the ctle's idle tail reads 2.111 V with it and 2.154 V without (typical, the ctle
alone). Their level is set by junction leakage, so the idle Vce figures are estimates that may
read some tens of millivolts low.

A run takes 112 to 153 CPU s a corner on a loaded machine, of which the running transient takes
89 to 133 s.

Results
-------

Schematic (transistor) simulation, testbench ``soa``, each corner. Each cell gives the running
figure and the idle figure.

Largest Vce (V), running / idle:

==============  =============  =============  =============  =============
Block           typical        slow           cold           fast
==============  =============  =============  =============  =============
ctle            1.69 / 2.14    1.64 / 2.14    1.47 / 1.85    1.76 / 2.11
summer          1.48 / 2.50    1.49 / 2.38    1.46 / 2.38    1.47 / 2.62
slicer          1.41 / 2.50    1.31 / 2.38    1.32 / 2.38    1.35 / 2.62
cml_latch       1.21 / 2.12    1.08 / 2.15    1.06 / 1.84    1.25 / 2.09
cml_divider     1.23 / 2.38    1.18 / 2.36    1.28 / 2.01    1.35 / 2.37
clock_buffer    1.24 / 2.38    1.20 / 2.36    1.24 / 2.01    1.38 / 2.37
cml_to_cmos     1.57 / 2.13    1.44 / 2.18    1.56 / 1.84    1.66 / 2.10
bias            1.40 / 2.50    1.03 / 2.38    1.16 / 2.38    1.62 / 2.62
==============  =============  =============  =============  =============

Largest base-collector forward bias (V), running / idle:

==============  =============  =============  =============  =============
Block           typical        slow           cold           fast
==============  =============  =============  =============  =============
ctle            0.41 / 0.00    0.40 / 0.00    0.38 / 0.00    0.41 / 0.00
summer          0.18 / 0.40    0.17 / 0.26    0.36 / 0.55    0.32 / 0.55
slicer          0.31 / 0.36    0.37 / 0.20    0.43 / 0.53    0.33 / 0.52
cml_latch       0.34 / 0.35    0.35 / 0.20    0.47 / 0.52    0.35 / 0.51
cml_divider     0.37 / 0.36    0.34 / 0.19    0.46 / 0.52    0.36 / 0.52
clock_buffer    0.33 / 0.15    0.30 / 0.09    0.38 / 0.26    0.35 / 0.19
cml_to_cmos     0.29 / 0.00    0.29 / 0.00    0.33 / 0.00    0.28 / 0.00
bias            0.09 / 0.00    0.13 / 0.00    0.46 / 0.00    0.10 / 0.00
==============  =============  =============  =============  =============

The devices that set these figures:

==============  ==========================================  =========================================
Block           Running                                     Idle
==============  ==========================================  =========================================
ctle            Vce: mute replica tail XQtr, off.           Vce: XQtr and the tails.
                bc: input pair XQ1p, XQ2p at slow           bc: none
summer          Vce: XQs1. bc: tap pair XQ3, XQ4,           Vce: cascode bias XQcb, base at vss.
                dac cascode XQ5 at cold                     bc: dac cascode XQ5
slicer          Vce: clock pairs. bc: hold and clock        Vce: cascode bias XQcb.
                pairs (XQ5, XQ7), tails (XQ11) at cold      bc: clock pair XQ8
cml_latch       Vce: clock pairs. bc: tail XQt at the       Vce: tail XQt.
                clock crossings, clock pair XQcn at slow    bc: clock pair XQcp
cml_divider     Vce: reset device, reference unit XQrf.     Vce: reference unit XQrf.
                bc: output pairs (XQoqn, XQoqp), latch      bc: clock pair XQmcp
                tail XQst at cold
clock_buffer    Vce: centre-tap unit XQct.                  Vce: reference unit XQrf.
                bc: driver XQon, hold pair XQshp at slow,   bc: clock pair XQcp
                comparator cascode XQcvt at cold
cml_to_cmos     Vce: input pair at clock levels, tail.      Vce: tail XQtail.
                bc: input pair at data levels, tail at      bc: none
                cold
bias            Vce: follower XQf, 1 : 8 device XQ2.        Vce: 1 : 8 device XQ2, base at vss.
                bc: follower XQf at cold                    bc: none
==============  ==========================================  =========================================

In operation the Vce rule is broken by the ctle's mute replica tail, which is off whenever the
ctle is not muted and sits under the replica pair's floating emitters (1.64 to 1.76 V, a bleed
that was tried on it is described in the ctle note), by the
1 GHz converter at the fast corner (1.66 V) and by the bias block's follower at the fast corner
(1.62 V). The base-collector rule is broken at every corner. The ctle's input pair reaches 0.38
to 0.41 V because at low frequency the pads see up to 740 mVppd (16 mA of driver current into
50 ohm in parallel with the 43 ohm termination), not the 400 mVppd of the ctle testbench. The
latch tails and clock pairs reach 0.34 to 0.35 V at typical and 0.47 V at cold at the clock
crossings. The bias follower reaches 0.46 V at cold within the 3.8 to 5.4 ns window, later than the
power-up window of the ``clk_bias`` testbench.

Idle
----

With ``vbt`` at vss every tail is off. The bases of each stage sit at vcc, because the stage
before it carries no current, and its emitters float up to vcc less the Vbe of a junction that
carries only leakage (0.35 V at typical, 0.5 V at cold, in the ``soa`` idle runs). The tail
below, with its base at vss and its emitter at vss through its resistor, takes all of the rest,
which is 1.84 to 2.15 V. Devices that set a reference from ``vbt`` (the summer's and slicer's
cascode bias, the reference units of the divider and clock buffer mirrors, the 1 : 8 device of
the bias core) have their collectors pulled to vcc and reach the full supply. In the clock pairs
of every latch the base rests at vcc and the collector at the data pair's floating emitters, so
the base-collector junction carries that same leakage Vbe as forward bias (0.35 V at typical,
0.52 V at cold), although no current flows.

A fix has to lower the pair's emitter node or split the voltage across it. Three changes were
tried.

=====================================  ==========================================  =====================
Change                                 Result                                      Verdict
=====================================  ==========================================  =====================
Hold ``vbt`` at an idle level that     Idle tail Vce of the ctle output stage      rejected, idle power
keeps a trickle in every tail          1.75, 1.68 and 1.58 V at 0.6, 3.1 and       far above 4 mW
                                       10 uA a unit (typical), and 1.78 V at
                                       1.4 uA a unit (fast). The emitter node
                                       falls only by one Vbe per decade of
                                       current, and 10 uA a unit already costs
                                       a quarter of the ctle's current.
Series HV NMOS between each pair and   sg13_hv_nmos of 10 um with its gate at      rejected, the switch
its tail, off in idle                  vcc and its source at 1.2 V: 758, 1964      loads the emitters
                                       and 1757 ohm at typical, slow and cold.     with about 100 fF
                                       A 0.1 V drop at the ctle's 1.5 mA needs
                                       about 300 um.
LV NMOS foot under each tail's         cml_latch tail idle Vce 0.93, 1.01, 0.70    works in idle, but
emitter resistor, gated by ``vbt``,    and 0.83 V against 2.12, 2.15, 1.84 and     needs the same foot
with an rhigh pull-up (0.5 by 100 um)  2.09 V today (typical, slow, cold, fast).   in the bias replica
from the foot node to vdd              Running, a 10 um foot a unit drops 18 to    and in every tail on
                                       27 mV and lowers the unit current by 14     ``vbt`` at once
                                       to 18 percent (typical, slow, fast; the
                                       cold deck found no operating point).
=====================================  ==========================================  =====================

The trickle and the foot runs are exploratory decks with the ``bias`` block (foot) or a fixed
``vbt`` (trickle), not testbenches. In the foot, the emitter sits at vdd in idle, so the tail's
base-emitter junction is reverse biased by vdd (1.14 to 1.26 V), below the kit's vbe_max of
1.6 V.

The foot is the chosen direction. Because the tail current is set by only 0.1 V across the
emitter resistor, a foot that the bias replica lacks moves every unit current by the foot's
drop, so the replica in ``bias`` and every tail unit on ``vbt`` (ctle, summer, slicer,
cml_latch, cml_divider, clock_buffer, cml_to_cmos) must take the same foot in one change, and
cml_latch must get a vdd port for the pull-up. The reference devices that reach the full supply
need a cascode or a resistor in their collector as well. None of this is built yet, so the idle
figures above stand. In idle the pull-ups carry only leakage, because the foot and the
reverse-biased emitter junction block their path, so the foot adds almost nothing to the idle
power. Running, each pull-up adds about 4.5 uA to its tail, which the replica must see as well.
