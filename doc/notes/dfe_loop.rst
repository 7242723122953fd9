DFE loop
========

Each half-rate path subtracts the first post-cursor with a tap pair in its summer, driven straight
by the other path's data slicer. The odd data slicer closes on the rising ``ckp`` edge, and the even
data slicer closes one UI (62.5 ps) later. In that UI the odd slicer must regenerate, its output
must switch the tap pair of the even summer, the tap current must settle in the summer load, and
the even slicer must see the result before its setup time. The same holds with the paths swapped.

The plan's budget at the slow corner is 22 ps clock-to-output, 20 ps tap settling, 10 ps setup
and 10 ps margin. The loop testbench measures the first two together, as the time from the odd
slicer's closing edge to 90 percent of the tap step at the even summer output.

Sign conventions
----------------

===========  =================================================================
Quantity     Convention
===========  =================================================================
Decision     ``qp`` above ``qn`` is a one, for y = ``dp - dn`` above threshold
Tap          ``tapp`` above ``tapn`` (a one before) lowers ``outp - outn``
Tap code     2 mV a code, 0 to 126 mV, always subtracts h1 x d[k-1]
Level code   raises the threshold, 4 mV a code, error slicer decides y - ref
Offset code  two's complement, raises the threshold, 1 mV a code, +0.5 mV at 0
===========  =================================================================

Testbench
---------

``dfe_loop`` holds two summers, two data slicers (odd on the inverted clock), two error slicers at
level 15 (60 mV) as loads, and a ``cml_latch`` slave on every slicer output, clocked on the opposite
phase as in the path. Each data slicer output carries 10 fF of wire to the other summer. The clock
is 8 GHz at latch clock levels through 50 ohm with 15 ps edges. The input is a 16 Gb/s PRBS7 of
0.2 V differential with 15 ps edges through an 80 ps RC, at vcc - 0.3 V through 50 ohm a side. The
RC leaves h1 at about half of h0 and a long tail after it, so the eye is closed without the tap.

The deck runs the same 146 bits twice, with the tap at 0 and at 16 codes (32 mV, the h1 fitted from
the first run at the typical corner), and writes the waveforms. The script ``benches/dfe_loop.py``
then reads each data slicer's output 45 ps after its closing edge, compares 127 bits after 16
warm-up bits with the PRBS, and fits h0, h1 and h2 to the summer output at the closing edges.
Because the summer input is the same in both runs, the difference of the even summer outputs is
the tap's own share, and the loop delay is read from it at every change of the odd decision. The
script also reports the largest Vce and base-collector forward bias of the even summer, the even
data slicer and the even error slicer over both runs. The largest Vce is in the summer's splitting
pair, and the largest forward bias in the error slicer's clock pair.

Code 16 is set by the element enables of units 1 to 4 and their complements, which the logic
decodes (summer notes). The deck still probed the emitters of the binary DAC's bit 5 cells
(``de5``, ``ce5``) for the operating-area figures, nodes that the thermometer DAC no longer has. It
now probes unit 1 of each DAC (``ue1``, ``ve1``), which is on at code 16 in the tap DAC, and ran at
the crossed corner cold_high with no error in 127 bits at tap 16 (``signoff sim
benches/crossed.toml dfe_loop --corner cold_high``, schematic).

Results
-------

Schematic (transistor) simulation, testbench ``dfe_loop``.

==========================================  ==========  ==========  ==========
Figure                                      typical     slow        cold
==========================================  ==========  ==========  ==========
Bit errors in 127, tap at 16 codes          0           0           0
Bit errors in 127, tap at 0                 15          22          19
h0, h1, h2 at the summer output (mV)        67, 33, 15  62, 31, 14  67, 34, 16
Eye at the closing edges, tap on (mV)       67          56          67
Eye at the closing edges, tap at 0 (mV)     5           3           3
Odd slicer clock-to-output, worst (ps)      16.4        39.6        20.1
Closing edge to 90 percent tap, worst (ps)  25.3        56.4        29.1
Closing edge to 90 percent tap, mean (ps)   18.0        41.5        19.8
Largest Vce (V)                             1.40        1.41        1.42
Largest base-collector forward bias (V)     0.34        0.27        0.38
==========================================  ==========  ==========  ==========

At the slow and cold corners the run recorded the cascode bias device's collector above its 20 kohm
resistor, so its Vce there is taken 0.5 V lower (1.09 V at cold, which an operating point at the
cold corner confirms). The other devices are read directly.

The eye is the smallest distance of the summer output from the threshold at the closing edges,
times two. With the tap at 0 it stays barely positive at the closing edge, but the slicer's own
memory of the previous bit, which it tracks while transparent, turns the thin eye into errors.

Limits
------

At the slow corner the loop is over its budget on the worst transitions. The worst closing edge to
90 percent of the tap is 56 ps, which leaves 6 ps of the UI for the even slicer's setup against a
planned 10 ps setup and 10 ps margin. The mean over all 30 transitions is 41 ps. The slow odd
slicer's regeneration is the larger part (clock-to-output 40 ps worst, 26 ps mean, against a
planned 22 ps), and it is slowest where a small bit follows a large bit of the other sign. The loop
still decides the 127 bits without error at the slow corner, because the tap is above 80 percent
of its final value well before the even closing edge and the eye with the tap is 56 mV. A faster
slicer (more tail current in the latch, or a lighter output load) is the way to recover the margin.

The base-collector forward bias peaks at 0.38 V in the error slicer's clock pair at the cold
corner, against the 0.4 V limit, with the error slicer's reference at 60 mV.

Margin in the lane
------------------

The lane testbench reads the loop margin from its own waveforms, at every closing edge of its 127
compared bits where the tap changes sign (see the lane testbench notes for the method). It counts
from the instant at which the tap's share of the summer output has passed 90 percent of its step,
and it subtracts the slicer setup of 21.4 ps, the worst figure of the slicer testbench. The project's
row ``dfe_loop_margin`` holds the worst margin at 10 ps or more.

Schematic (transistor) simulation, testbench ``lane``, codes of ``tests/cases/lane_codes.toml`` (tap
code 3).

=================================================  ============  ============  ============  ============
Figure                                             typical       slow          cold          fast
=================================================  ============  ============  ============  ============
Margin, worse path and tap sign (ps)               41.2          27.6          22.9          44.5
Worse path and tap sign                            even, fall    even, rise    odd, fall     even, fall
Other closing edge to settled tap, worst (ps)      -0.9          12.4          18.9          -4.0
Summer output time constant, even and odd (ps)     4.8, 4.9      5.8, 5.9      5.6, 5.8      4.0, 4.1
=================================================  ============  ============  ============  ============

The slow run printed its margin with an earlier setup of 17.3 ps, and its figure above is read from
the same waveforms with 21.4 ps.

With the tail feet and idle pull-ups on the clock pairs' collectors (operating-area note, the
pull-ups since taken out) the lane read 16.2 ps at cold
(odd path, falling tap) and 23.9 ps at slow, against 22.3 and 26.6 ps in the runs before the
change (``signoff sim signoff/medrx.toml lane``, schematic, trained tap code 0 at both corners).

The margin in the lane is far larger than in this testbench. The lane's eye at the summer output is
155 to 202 mVppd, and the slicer follows its input while transparent, so the other slicer's output
has mostly crossed zero before its own closing edge, and the tap settles at most 19 ps after that
edge. This testbench's input leaves the eye nearly closed without the tap, so its worst transitions
give the slicer a small input at the closing edge. Its worst delay at the slow corner (56.4 ps)
leaves 6.1 ps, which the measured setup of 21.4 ps more than uses up, although the testbench still
decides its 127 bits without error there. The lane therefore proves the loop for its own channel
and codes, and this testbench, which ran before the later clock buffer and divider changes, remains
the harder case.
