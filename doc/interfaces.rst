Block interfaces
================

Every leaf block of the slice is one SPICE subcircuit in ``circuits/``. This page fixes the levels,
ports and bias that the blocks share, so that each block can be designed and tested on its own.

Supplies
--------

=========  ======================  ========================================
Supply     Value                   Used by
=========  ======================  ========================================
vcc        2.5 V within 5 percent  HBT CML, rsil, rppd, MIM, HV MOS
vdd        1.2 V within 5 percent  codes, converters' CMOS side, CMOS 1:8
vss        0 V                     substrate and common return
=========  ======================  ========================================

In the vcc domain only HBTs (npn13G2), rsil, rppd, MIM capacitors and HV MOS devices are used.
An LV MOS device never sees more than 1.32 V between any two terminals. Every HBT keeps Vce
within 1.6 V, and its base-collector junction is forward biased by no more than 0.3 V at 105 C
and 0.4 V at -40 C.

Signal levels
-------------

=================================  ===============  ===============  ==========================
Node                               High             Low              Notes
=================================  ===============  ===============  ==========================
CML data (latch outputs)           vcc              vcc - 0.25 V     250 mV single-ended
Latch clock (every ``ck`` port)    vcc - 0.75 V     vcc - 1.0 V      250 mV single-ended
CTLE output, summer input          common mode vcc - 0.3 V           linear to 600 mVppd
---------------------------------  --------------------------------  --------------------------
Summer output, slicer input        common mode vcc - 0.2 V           eye of 70 mVppd aimed
---------------------------------  --------------------------------  --------------------------
Codes and enables                  vdd              vss              static CMOS levels
cml_to_cmos output, CMOS 1:8       vdd              vss              rail to rail
=================================  ===============  ===============  ==========================

The latch clock sits one level below the data so that a latch can stack its clock pair under its
data pair at -40 C and vcc = 2.375 V. The clock pair's base is then at most about 0.35 V above its
collector (the data pair's emitters), and its emitters stay about 0.7 V above vss, which leaves
room for the tail.

Tail bias
---------

The bias block drives one line, ``vbt``, to the base of every tail HBT in the slice. A tail unit is
an npn13G2 (Nx = 1) with a 400 ohm rppd resistor from its emitter to vss, and carries 0.25 mA at
every corner within the tracking described below. A tail of k units is k such devices in parallel
(``m=k``) or one device with the resistor scaled, and its current is set by the ratio alone.

``vbt`` is made so that the unit current follows the inverse of the rppd sheet resistance, and a
load resistor of rppd then gives the same swing at every corner. When ``bias_en`` is low the bias
block pulls ``vbt`` to vss, and every tail in the slice is off. The leaf blocks therefore take
``vbt`` in place of the ``bias_en`` port that the architecture lists for them.

Ports
-----

=============  =====================================================================
Block          Ports, in order
=============  =====================================================================
pad_esd        pad vcc vss
termination    inp inn vcc vdd vss trim0 trim1 trim2 trim3
ctle           inp inn outp outn boost0 .. boost4 mute vbt vcc vdd vss
summer         inp inn tapp tapn outp outn bit0 bit1 unit1 .. unit15 bitc0 bitc1 unitc1 .. unitc15
               vbt vcc vdd vss
slicer         dp dn ckp ckn qp qn offset0 .. offset5 level0 .. level5 vbt vcc vdd vss
cml_latch      dp dn ckp ckn qp qn vbt vcc vss
cml_divider    ckp ckn ip in qp qn reset_n vbt vcc vdd vss
clock_buffer   inp inn outp outn clock_en vbt vcc vdd vss
cml_to_cmos    inp inn out vbt vcc vdd vss
bias           bias_en vbt vcc vdd vss
=============  =====================================================================

Code bits are listed least significant first. The summer takes no tap code. Its ports are the
element enables that the logic decodes from the tap code and their complements (summer notes). A
latch is transparent while ``ckp`` is above ``ckn``. Every ``ck`` input and every ``cml_divider``
output is at latch clock levels.

Parasitics
----------

Every schematic carries the junction areas and perimeters of its MOS devices and an estimated wire
load on each internal net of more than a few micrometres, as the kit's ``cparasitic``. A drawn
block loses these estimates, because extraction replaces them.
