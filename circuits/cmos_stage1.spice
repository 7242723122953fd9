* cmos_stage1
.subckt cmos_stage1 d ck q0 q1 vdd vss

* clock phases
Xfall ckfall ck vdd vss sg13g2_inv_1                    ; smallest load on a shared clock line
Xrise ckrise ckfall vdd vss sg13g2_inv_1                ; one flop clock

* data delay
* The data passes two inverters to match the clock's two. Without them the flops see the clock
* late against the data, and at the slow and cold corners the rising-edge sample fell inside
* the flop's hold time.
XMinvertn inverted d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; light load on the converter
XMinvertp inverted d vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; light load on the converter
XMrestoren data inverted vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two flop inputs
XMrestorep data inverted vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; two flop inputs

* rising, falling and retiming flops
Xearly data ckrise early vdd vss cmos_flop
Xlate data ckfall q1 vdd vss cmos_flop
Xretime early ckfall q0 vdd vss cmos_flop

* wire loads
XCfall ckfall vss cparasitic c=4f
XCrise ckrise vss cparasitic c=2f
XCinverted inverted vss cparasitic c=1f
XCdata data vss cparasitic c=2f
XCearly early vss cparasitic c=2f
.ends cmos_stage1
