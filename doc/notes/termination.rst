Termination
===========

``termination`` is the direct-coupled 100 ohm differential termination at the pads. Each input has
a fixed rsil leg to vcc, and a bank of four HV PMOS legs between ``inp`` and ``inn`` trims the
differential resistance. A trim leg carries only the differential signal, so half of its on
resistance counts on each side, and the fixed legs alone set the common-mode resistance and carry
the far-end driver's common-mode current.

The trim is written once at test and never adapted. It aims at 43 ohm a side at 27 C, because rsil
drifts by 3100 ppm/K and the leg then reads about 34 ohm at -40 C and 53.5 ohm at 105 C, which keeps
the return loss above 9 dB at both ends of the temperature range.

=================  ======  ==========================================
Port               Dir     Level
=================  ======  ==========================================
inp, inn           inout   pad, about vcc - 0.2 V
vcc                supply  termination rail
vdd                supply  level shifters' input side
vss                supply
trim0 .. trim3     in      trim code, CMOS levels, trim0 least significant
=================  ======  ==========================================

Trim code
---------

A bit that is high turns its leg on and lowers the resistance. The legs are binary weighted by
their finger count (1, 2, 4 and 8 units of 1.65 um / 0.4 um), so the code is monotonic by
construction. One unit adds about 2.3 percent of the leg conductance. The figures below are from
a schematic simulation of the block alone (testbench ``fe_termination``), driven differentially at
the pad common mode.

==================================  ==========  ==========
Figure (typical, 27 C)              Code 0      Code 15
==================================  ==========  ==========
Resistance a side (ohm)             51.4        36.2
Ratio to the 43 ohm aim             1.20        0.84
Capacitance a side at 8 GHz (fF)    12.4        21.8
==================================  ==========  ==========

The middle codes (7 and 8) read 43.0 ohm and 42.0 ohm with 17 fF a side. The capacitance budget is
20 fF a pin, which the bank meets up to code 12. The slow resistor corner needs code 14, where the
bank is about 1 fF over its share, and the return loss still holds there (see the table below).

Every HV PMOS gate is driven by its own level shifter: an LV inverter on vdd and a cross-coupled
HV PMOS latch on vcc whose HV NMOS pull-downs take the vdd-level bit and its complement. The gate
swings from vss (leg on, about -2.3 V of gate drive) to vcc (leg off). No LV device sees more than
vdd. The block draws no static current apart from the far-end driver's current through the legs.

The fixed legs are 3 um wide, a compromise between their own capacitance (about 4 fF a side) and
the common-mode current of about 4.7 mA a side. That current density must be checked against the
kit's rsil rule when the block is drawn.

Results
-------

Schematic simulation, testbench ``input``: both pads with ``pad_esd``, 15 fF of pad wiring a pin,
the termination and the ctle input (boost code 16, loaded by two summer pairs), driven from a
100 ohm differential port. The code is the one whose leg, seen at the pins at 10 MHz, is nearest
43 ohm at 27 C on the corner's process, and the return loss is the worst from 10 MHz to 8 GHz at
the corner's own temperature.

=======  ==========  ====================  ==================
Corner   Trim code   Leg at 27 C (ohm)     Return loss (dB)
=======  ==========  ====================  ==================
typical  7           42.7                  11.11
slow     14          43.0                  9.82
cold     14          43.0                  10.18
fast     1           42.9                  10.98
=======  ==========  ====================  ==================

The slow and cold corners, on the slow resistor corner, need code 14 of 15, which leaves one code of
range for mismatch.

Design notes
------------

The first cut built each trim leg as a minimum-width rsil pair around the HV PMOS, with the switch
a third of the leg. The termination probe at typical read 74 to 101 fF a pin at 8 GHz, because an
rsil leg at minimum width carries about 7 aF of perimeter capacitance an ohm. The trim legs are now
the PMOS channels alone, which brought the bank to 12 to 22 fF.
