CML divider
===========

``cml_divider`` divides its clock by 2. A master and a slave latch (the same circuit as
``cml_latch``, drawn flat in this subcircuit) form a loop with one inversion. The master gives
the I output and the slave the Q output, a quarter of the output period later. Both outputs are
at latch clock levels, so they can clock latches and the next divider directly. The same cell
serves 8 to 4 GHz, 4 to 2 GHz and 2 to 1 GHz.

========  ======  ====================================================
Port      Dir     Level
========  ======  ====================================================
ckp, ckn  in      latch clock, vcc - 0.75 V and vcc - 1.0 V
ip, in    out     latch clock levels, from the master
qp, qn    out     latch clock levels, from the slave
reset_n   in      vdd-level CMOS, low holds ip below in and qp below qn
vbt       in      tail bias line
vcc, vdd  supply  vdd feeds the tails' foot and its gate buffer
vss       supply
========  ======  ====================================================

Parameters: ``units`` (default 2) is the tail of each latch, ``drive`` (default 4) the tail of
each output stage, both in tail units of 0.25 mA. The default suits the 8 to 4 GHz divider, whose
outputs each clock about nine latch clock inputs and 40 fF of wire. The 4 to 2 GHz dividers can use
``drive=3`` and the 2 to 1 GHz divider ``drive=2``.

Design
------

Each output goes through a 0.1 mA emitter follower to a differential pair whose loads hang from a
common resistor of three times the load. Each follower is pulled down by one tail unit on ``vbt``
with a 1.27 kohm emitter resistor on the foot, which sets the 0.10 mA that the former 15 kohm
resistor to vss drew at typical, through a 3.3 kohm collector resistor that keeps it below vce_max
at the fast corner. The unit is off in idle, so the sixteen followers of the four dividers no
longer draw 1.7 mA there. The output pairs' emitters then float up in idle, and a 200 kohm rhigh
pull-down on each, through an HV NMOS whose gate is the foot buffer's idle-high node, holds the
output tails below vce_max. The NMOS is off while the divider runs. The pair's full current in the common resistor sets the
high level at vcc - 0.75 V and the load sets the 250 mV swing, both tracking the rppd sheet
resistance. The output tails are an undegenerated mirror of one tail unit, fed through an HV PMOS
mirror into a diode-connected unit, because a tail on ``vbt`` under the follower and the pair would
see 0.46 V of base-collector forward bias at -40 C. The diode also supplies the tails' base current,
which costs a few percent of tail current at -40 C.

In reset each latch has one more device beside its clock pair, whose base is pulled to about
vcc - 0.58 V by a resistor divider while ``reset_n`` is low. It then takes the whole tail into the
p output, so mp and sp are low with the normal 250 mV swing and the clock has no effect. A cascode
with its base at vcc keeps this device within vce_max while it is off. When ``reset_n`` rises an
HV NMOS pulls the reset base to vss. The first master phase after the release then drives ip
high, and the first slave phase drives qp high.

Both tails, the reference unit XQrf and the four follower pull-downs end their emitter resistors
on one LV NMOS foot of 20 um a unit (``20 um * (2 units + 1) + 33 um``, the pull-downs drawing
1.65 units together), whose gate is ``vbt`` buffered to vdd level, with a 260 kohm rhigh pull-up
to vdd. The buffer's devices grew with the foot, so it turns on as fast as before. In idle the foot is off and lifted to vdd, which holds the tails
and XQrf below vce_max. The operating-area note gives the figures.

Results
-------

Schematic (transistor) simulation, testbench ``clk_tree`` (see ``clock_buffer``), with the loads
given there. Phase is the delay from the rising crossing of I to that of Q, in degrees of the
output period.

=========================================  =========  =========  =========  =========
Figure                                     typical    slow       cold       fast
=========================================  =========  =========  =========  =========
8 to 4 period (ps)                         249.9      none       250.0      250.0
8 to 4 I to Q (degrees)                    87.6       none       85.8       87.5
4 to 2 even I to Q (degrees)               85.6       none       82.7       86.8
4 to 2 odd I to Q (degrees)                87.1       none       87.5       88.2
Odd 2 GHz after even 2 GHz (ps)            57.7       none       55.3       59.5
2 to 1 period (ps)                         999.7      none       999.5      999.3
2 to 1 I to Q (degrees)                    90.0       none       89.2       89.0
4 GHz swing (mV) and high level below vcc  271, 762   none       258, 724   307, 768
ip - in in reset (mV)                      -253       none       -240       -258
First 4 GHz high phase after release (%)   99         none       97         85
8 to 4 vcc current (mA)                    4.10       none       3.62       4.55
4 to 2 vcc current, each (mA)              3.58       none       3.16       3.99
2 to 1 vcc current (mA)                    3.07       none       2.71       3.43
=========================================  =========  =========  =========  =========

The slow column is empty because this run started from an operating point, which did not
converge at the slow corner. ``clk_tree`` now ramps its supplies from zero and runs at every
corner. Its slow figures (4 GHz swing 245 mV, 8 to 4 I to Q 88.9 degrees, 2 to 1 period 1000.0 ps)
are in the corners note.

The first high phase after the release is given as a percentage of half the period. It is
shortened, but never a runt, because the release is not synchronised to the clock and the latch
regenerates whatever part of the phase is left.

Follower pull-downs
-------------------

Schematic, ``signoff sim benches/crossed.toml clk_tree --corner CORNER``, before / after the
followers' pull-downs became tail units (before as in the clock buffer note):

=================================  ===============  ===============  ===============  ===============
Figure                             typical          slow             cold             fast
=================================  ===============  ===============  ===============  ===============
8 to 4 period (ps)                 250.0 / 250.0    250.0 / 250.0    250.0 / 250.0    250.0 / 250.0
8 to 4 I to Q (degrees)            89.4 / 89.5      88.9 / 89.0      89.3 / 89.4      89.5 / 89.7
4 to 2 even I to Q (degrees)       86.1 / 86.3      85.1 / 85.3      85.3 / 85.6      86.9 / 87.0
4 to 2 odd I to Q (degrees)        87.6 / 87.6      87.0 / 87.1      87.2 / 87.2      88.1 / 88.0
Odd 2 GHz after even 2 GHz (ps)    59.8 / 60.0      58.9 / 59.0      59.3 / 59.5      60.4 / 60.6
2 to 1 period (ps)                 1000.0 / 1000.0  1000.0 / 1000.1  1000.0 / 1000.0  1000.0 / 1000.0
2 to 1 I to Q (degrees)            89.9 / 89.9      89.9 / 89.9      89.9 / 89.9      89.9 / 89.9
4 GHz swing (mV)                   266 / 266        245 / 245        254 / 254        276 / 277
4 GHz high level below vcc (mV)    764 / 765        749 / 749        725 / 726        785 / 787
1 GHz swing (mV)                   268 / 268        261 / 262        260 / 260        274 / 274
ip - in in reset, 8 to 4 (mV)      -257 / -258      -247 / -247      -247 / -247      -265 / -266
First 4 GHz high phase (%)         99 / 99          95 / 95          98 / 98          79 / 79
8 to 4 vcc current (mA)            4.07 / 4.07      3.65 / 3.68      3.56 / 3.58      4.55 / 4.52
4 to 2 vcc current, each (mA)      3.55 / 3.55      3.18 / 3.21      3.10 / 3.13      3.98 / 3.95
2 to 1 vcc current (mA)            3.04 / 3.04      2.73 / 2.75      2.66 / 2.68      3.40 / 3.38
=================================  ===============  ===============  ===============  ===============

The ``wake_order`` bench (schematic, ``signoff sim signoff/medrx.toml wake_order --corner CORNER``)
found no phase mismatch at any corner after the change. Its phases against the 8 GHz clock moved
later by one to four picoseconds (typical, before / after, the before on the netlist of the commit
before):

=========================================  ================
Figure                                     typical
=========================================  ================
c4i, c4q phase (ps)                        40.0, 99.2 /
                                           41.0, 100.3
c2e, c2o phase (ps)                        87.0, 143.8 /
                                           88.8, 145.9
ck1g phase (ps)                            478.0 / 481.6
First c8 edge after ``clock_en`` (ps)      286.6 / 287.1
Phase mismatches                           0 / 0
=========================================  ================

After the change the ck1g phase is 609.0, 612.2 and 381.1 ps at slow, cold and fast, against
605.9, 609.7 and 377.5 ps in the wake_order notes. The clock buffer's delay in the lane moved from
25.5 to 25.7 ps at typical (clock buffer notes).

Design notes
------------

- The first reset level, vcc - 0.42 V, forward biased the reset device's base-collector junction
  by 0.49 V while in reset (``clk_tree``, cold). The divider now sets about vcc - 0.58 V, still
  0.17 V above the clock's high level.
- The first reset device sat straight between the latch output and the tail node. While off it
  saw Vce = 1.78 V (``clk_tree``, cold). It now has a cascode with its base at vcc.
- The first output stages took their tails from ``vbt``. The tail's base-collector junction
  reached 0.46 V of forward bias at every clock crossing (``clk_tree``, cold). The output tails are
  now an undegenerated mirror one diode above vss.
- The first mirror for those tails had no base-current helper and a diode in the reference
  collector. The reference unit saturated at the cold corner and the output current fell to
  40 percent, and at the fast corner the base current of the tails cut the high level to
  vcc - 0.57 V (``clk_tree``, fast). The mirror now has a helper follower, a resistor in place of
  the diode and a resistor that puts the mirror input at the same Vce as the tails.
- The helper follower and the mirror input formed a loop with two poles, the second being the
  output tails' base capacitance, and the 48 by 2 um PMOS mirror needed 1.4 to 1.6 V of gate drive
  for 0.25 mA, so its gate slewed for nanoseconds after power-up. In the lane's analog body at the
  cold corner the dividers' vcc current rose from 6.3 mA at 4 ns to 12.9 mA at 9 ns, after vbt had
  settled at 4 ns, and the slice's vcc current settled only at 9.9 ns (lane testbench and its
  analog body with separate supplies, cold, schematic). The mirror now has 0.5 um channels and
  feeds a diode-connected unit through 2 kohm, as in the clock buffer, and the same current reads
  12.3 mA at 4 ns and stays within 0.6 mA of its final value from 4.5 ns on.
- In the lane at the slow corner, ck1g started inverted in one of two runs that differ only at the
  level of numerical noise (lane notes). The reset of a latch wins only while the reset base lies
  above both clock inputs, and in reset the hold side of each 4 to 2 and 2 to 1 latch has its
  clock base on the high level of the divider before it. That level hangs from the output tails,
  which follow ``vbt``, so it comes down to vcc - 0.75 V only as the bias settles. At the slow
  corner the reset base sits at vcc - 0.68 V, while the 4 to 2 dividers' clock high level is still
  at vcc - 0.55 V at 4.0 ns. With the reset held, the 8 to 4 divider takes its reset at 3.68 ns,
  the even 4 to 2 divider at 4.39 ns and the 2 to 1 divider at 4.44 ns, and at the cold corner all
  three by 3.30 ns (``wake_order`` deck cut to its first 12 ns, with the power-up release moved
  to 20 ns, slow and cold, schematic). The lane releases ``divider_reset_n`` at 4.0 ns, so at slow it releases the 4 to 2
  and 2 to 1 dividers in whatever state the supply ramp left them. In the ``wake_order`` bench,
  whose power-up release also comes at 4.0 ns, that state has c2e, c2o and ck1g high
  (``release_state_0`` = 7 at slow, 0 at the other corners), which leaves the master of the 2 to 1
  divider transparent at the release.
- The sequencer releases the dividers only after its bias wait of 40 cfg_clk cycles. Once the bias
  has settled every reset takes, and the two restarts of the ``wake_order`` bench give the same
  phase on every output at every corner. The reset base then sits about 90 mV above the clock high
  level at slow, because the base current of the two reset devices pulls it from about vcc - 0.56 V to
  vcc - 0.66 V through the 31 kohm of its divider.
- No change of the reset circuit makes the lane's release at 4.0 ns safe at slow. A reset divider
  of half the resistance (20 and 65 kohm) lifts the reset base to vcc - 0.62 V at slow, and the
  4 to 2 and 2 to 1 dividers then take their reset at 4.18 and 4.21 ns, still after 4.0 ns, for
  twice the run current. To win by 4.0 ns the reset base would have to sit near vcc - 0.46 V at
  slow, 90 mV above the clock level at that time. In reset the reset device's base-collector
  junction is forward biased by 0.12 V at slow and 0.31 V at cold, and a divider ratio that lifts
  the base by 0.2 V lifts it at every temperature, which takes the cold corner to about 0.5 V
  against its 0.4 V limit. The release must therefore follow the settling of the output tails,
  which the sequencer's bias wait provides. With the power-up release moved to 4.75 ns, every
  divider is in reset at the release at slow (the same cut deck). The lane's power-up must release the
  dividers that late, or the bias must settle sooner.
- The followers' 15 kohm pull-downs drew 0.11 mA each in idle, 1.7 mA in the four dividers (wake
  notes). They are now one tail unit on ``vbt`` each, with a 3.3 kohm collector resistor that keeps
  the unit under the block's running Vce at the fast corner.
- With the followers off in idle, the output pairs' emitters floated up and the output tails
  reached 1.73 V of Vce in idle (``soa``, typical). A 260 kohm rhigh pull-down on each gave 1.32 V
  at typical but 1.41 V at slow, above the 1.40 V of the resistor pull-downs. Each output pair now
  has a pull-down through an HV NMOS that only the idle level of the foot buffer turns on. With
  120 kohm the output pair itself reached 1.41 V in idle at cold, since the pull-down lowers its
  emitters, and 200 kohm keeps both below their former figures (``soa``).
- The wider foot and its larger output inverter delayed the foot's turn-on during the power-up,
  and the first divider's clock pair reached 0.357 V of base-collector forward bias running
  (``soa``, slow) against 0.337 V before. The buffer's first stage is now scaled with its load.

