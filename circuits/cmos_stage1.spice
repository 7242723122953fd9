* cmos_stage1
.subckt cmos_stage1 d ck q0 q1 vdd vss

* clock phases
Xfall ckfall ck vdd vss sg13g2_inv_1                    ; smallest load on a shared clock line
Xrise ckrise ckfall vdd vss sg13g2_inv_1                ; one flop clock
Xhigh high vdd vss sg13g2_tiehi                         ; holds the resets off

* rising, falling and retiming flops
Xearly early earlyn ckrise d high vdd vss sg13g2_dfrbp_1 ; drives one flop
Xlate q1 lateb ckfall d high vdd vss sg13g2_dfrbp_1     ; drives one stage input
Xretime q0 retimeb ckfall early high vdd vss sg13g2_dfrbp_1 ; drives one stage input

* wire loads
XCfall ckfall vss cparasitic c=4f
XCrise ckrise vss cparasitic c=2f
XCearly early vss cparasitic c=2f
.ends cmos_stage1
