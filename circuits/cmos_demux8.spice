* cmos_demux8
.subckt cmos_demux8 d ck1g ck500 ck250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* 1 GHz, both edges
Xfirst d ck1g even odd vdd vss cmos_stage1

* 500 MHz, both edges
Xeven even ck500 even0 even1 vdd vss cmos_stage1
Xodd odd ck500 odd0 odd1 vdd vss cmos_stage1

* 250 MHz, both edges
Xeven0 even0 ck250 bit0 bit4 vdd vss cmos_stage1
Xodd0 odd0 ck250 bit1 bit5 vdd vss cmos_stage1
Xeven1 even1 ck250 bit2 bit6 vdd vss cmos_stage1
Xodd1 odd1 ck250 bit3 bit7 vdd vss cmos_stage1

* retiming on the rising edge of ck250
Xclock clock ck250 vdd vss sg13g2_buf_2                 ; eight flop clocks, 25 fF
Xout0 bit0 clock q0 vdd vss cmos_flop
Xout1 bit1 clock q1 vdd vss cmos_flop
Xout2 bit2 clock q2 vdd vss cmos_flop
Xout3 bit3 clock q3 vdd vss cmos_flop
Xout4 bit4 clock q4 vdd vss cmos_flop
Xout5 bit5 clock q5 vdd vss cmos_flop
Xout6 bit6 clock q6 vdd vss cmos_flop
Xout7 bit7 clock q7 vdd vss cmos_flop

* wire loads
XCeven even vss cparasitic c=4f
XCodd odd vss cparasitic c=4f
XCeven0 even0 vss cparasitic c=4f
XCeven1 even1 vss cparasitic c=4f
XCodd0 odd0 vss cparasitic c=4f
XCodd1 odd1 vss cparasitic c=4f
XCbit0 bit0 vss cparasitic c=2f
XCbit1 bit1 vss cparasitic c=2f
XCbit2 bit2 vss cparasitic c=2f
XCbit3 bit3 vss cparasitic c=2f
XCbit4 bit4 vss cparasitic c=2f
XCbit5 bit5 vss cparasitic c=2f
XCbit6 bit6 vss cparasitic c=2f
XCbit7 bit7 vss cparasitic c=2f
XCclock clock vss cparasitic c=8f
.ends cmos_demux8
