Pad and ESD
===========

``pad_esd`` is the input pin's capacitance and protection. It holds the kit's 2 kV clamps
(``diodevdd_2kv`` from the pad to vcc and ``diodevss_2kv`` from vss to the pad) and a MIM plate from
the pad to vss. The clamps come from ``sg13g2_esd.lib``, which the diode corner library
(``cornerDIO.lib``) includes at every corner, so the block needs no include of its own. The kit's
``bondpad`` subcircuit is empty, so the pad's own capacitance is modelled by the 10 um x 10 um MIM
plate, which brings the pin to the 200 fF that the specification gives the channel model.

=====  ======  ===============================
Port   Dir     Level
=====  ======  ===============================
pad    inout   input pin, about vcc - 0.2 V
vcc    supply  clamp rail
vss    supply  substrate and clamp return
=====  ======  ===============================

The block draws no current. The clamps stay reverse biased for every pad voltage between vss and
vcc, and their junction capacitance (about 50 fF at vcc - 0.2 V) falls slowly as the pad rises.

Results
-------

Schematic simulation, testbench ``fe_termination``, capacitance from the pad to ac ground at 8 GHz
with the pad at vcc - 0.2 V.

=======  =========
Corner   Pin (fF)
=======  =========
typical  200.6
slow     218.0
cold     213.5
fast     183.0
=======  =========
