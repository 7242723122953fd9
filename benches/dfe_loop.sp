* dfe loop testbench: two summers and two data slicers closing the one-tap loop, error slicers as loads

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* tail bias replica
* A diode-connected tail unit carries 0.1 V over the unit resistor, so the unit current follows
* 1/rppd as the bias block makes it (0.25 mA at typical).
Vprobe probe 0 1
XRprobe probe 0 0 rppd w=1u l=1.28u
Bbias vcc vbt I = 0.1*(-i(Vprobe))
XQrep vbt vbt erep 0 npn13G2 Nx=1
XRrep erep frep 0 rppd w=1u l=1.28u
XMrep frep vdd 0 0 sg13_lv_nmos w=20u l=0.13u
XRrepu vdd frep 0 rhigh w=0.5u l=100u
Cvbt vbt 0 2p

* 8 GHz clock at latch clock levels, 15 ps edges through 50 ohm
* The even slicers close on falling ckp (70 ps + n 125 ps), the odd slicers on rising ckp.
Vckp ckps 0 pulse({vcc-1.0} {vcc-0.75} 0 15p 15p 47.5p 125p)
Vckn ckns 0 pulse({vcc-0.75} {vcc-1.0} 0 15p 15p 47.5p 125p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* 16 Gb/s PRBS7 through an 80 ps RC, 50 ohm a side at the ctle output common mode
* The RC leaves a closed eye without the tap (h1 about half of h0, and a long tail after it).
Vnrz nrzp 0 pwl(0.00p 0 0.50p 0 15.50p -0.1 375.50p -0.1 390.50p 0.1 438.00p 0.1 453.00p -0.1 750.50p -0.1
+ 765.50p 0.1 875.50p 0.1 890.50p -0.1 1125.50p -0.1 1140.50p 0.1 1188.00p 0.1 1203.00p -0.1 1250.50p -0.1
+ 1265.50p 0.1 1313.00p 0.1 1328.00p -0.1 1500.50p -0.1 1515.50p 0.1 1750.50p 0.1 1765.50p -0.1 1875.50p -0.1
+ 1890.50p 0.1 1938.00p 0.1 1953.00p -0.1 2125.50p -0.1 2140.50p 0.1 2188.00p 0.1 2203.00p -0.1 2250.50p -0.1
+ 2265.50p 0.1 2375.50p 0.1 2390.50p -0.1 2500.50p -0.1 2515.50p 0.1 2688.00p 0.1 2703.00p -0.1 2750.50p -0.1
+ 2765.50p 0.1 2813.00p 0.1 2828.00p -0.1 2875.50p -0.1 2890.50p 0.1 2938.00p 0.1 2953.00p -0.1 3063.00p -0.1
+ 3078.00p 0.1 3375.50p 0.1 3390.50p -0.1 3438.00p -0.1 3453.00p 0.1 3500.50p 0.1 3515.50p -0.1 3750.50p -0.1
+ 3765.50p 0.1 3938.00p 0.1 3953.00p -0.1 4125.50p -0.1 4140.50p 0.1 4188.00p 0.1 4203.00p -0.1 4313.00p -0.1
+ 4328.00p 0.1 4375.50p 0.1 4390.50p -0.1 4500.50p -0.1 4515.50p 0.1 4625.50p 0.1 4640.50p -0.1 4688.00p -0.1
+ 4703.00p 0.1 4813.00p 0.1 4828.00p -0.1 4875.50p -0.1 4890.50p 0.1 4938.00p 0.1 4953.00p -0.1 5000.50p -0.1
+ 5015.50p 0.1 5125.50p 0.1 5140.50p -0.1 5188.00p -0.1 5203.00p 0.1 5438.00p 0.1 5453.00p -0.1 5500.50p -0.1
+ 5515.50p 0.1 5625.50p 0.1 5640.50p -0.1 5813.00p -0.1 5828.00p 0.1 5938.00p 0.1 5953.00p -0.1 6000.50p -0.1
+ 6015.50p 0.1 6063.00p 0.1 6078.00p -0.1 6188.00p -0.1 6203.00p 0.1 6250.50p 0.1 6265.50p -0.1 6313.00p -0.1
+ 6328.00p 0.1 6500.50p 0.1 6515.50p -0.1 6563.00p -0.1 6578.00p 0.1 6750.50p 0.1 6765.50p -0.1 6875.50p -0.1
+ 6890.50p 0.1 7000.50p 0.1 7015.50p -0.1 7125.50p -0.1 7140.50p 0.1 7188.00p 0.1 7203.00p -0.1 7250.50p -0.1
+ 7265.50p 0.1 7313.00p 0.1 7328.00p -0.1 7375.50p -0.1 7390.50p 0.1 7438.00p 0.1 7453.00p -0.1 7500.50p -0.1
+ 7515.50p 0.1 7938.00p 0.1 7953.00p -0.1 8313.00p -0.1 8328.00p 0.1 8375.50p 0.1 8390.50p -0.1 8688.00p -0.1
+ 8703.00p 0.1 8813.00p 0.1 8828.00p -0.1 9063.00p -0.1 9078.00p 0.1 9133.00p 0.1)
Rrc nrzp rc 1k
Crc rc 0 80f
Binp inps 0 V = v(vcc) - 0.3 + v(rc)
Binn inns 0 V = v(vcc) - 0.3 - v(rc)
Rinp inps inp 50
Rinn inn inns 50

* codes
Vlo lo 0 0
Vhi hi 0 {vdd}
* tap elements: units 1 to 4 make code 16, every other element stays off
Vu4 u4 0 0
Vu4c u4c 0 {vdd}

* summers, each tapped by the other path's data slicer
Xse inp inn qoddp qoddn evenp evenn lo lo u4 u4 u4 u4 lo lo lo lo lo lo lo lo lo lo lo
+ hi hi u4c u4c u4c u4c hi hi hi hi hi hi hi hi hi hi hi vbt vcc vdd 0 summer
Xso inp inn qevenp qevenn oddp oddn lo lo u4 u4 u4 u4 lo lo lo lo lo lo lo lo lo lo lo
+ hi hi u4c u4c u4c u4c hi hi hi hi hi hi hi hi hi hi hi vbt vcc vdd 0 summer
XCwep evenp 0 cparasitic c=6f
XCwen evenn 0 cparasitic c=6f
XCwop oddp 0 cparasitic c=6f
XCwon oddn 0 cparasitic c=6f

* data slicers, odd on the inverted clock
Xde evenp evenn ckp ckn qevenp qevenn lo lo lo lo lo lo lo lo lo lo lo lo vbt vcc vdd 0 slicer
Xdo oddp oddn ckn ckp qoddp qoddn lo lo lo lo lo lo lo lo lo lo lo lo vbt vcc vdd 0 slicer
XCwqep qevenp 0 cparasitic c=10f
XCwqen qevenn 0 cparasitic c=10f
XCwqop qoddp 0 cparasitic c=10f
XCwqon qoddn 0 cparasitic c=10f

* error slicers as loads, reference at 15 codes (60 mV)
Xee evenp evenn ckp ckn eevenp eevenn lo lo lo lo lo lo hi hi hi hi lo lo vbt vcc vdd 0 slicer
Xeo oddp oddn ckn ckp eoddp eoddn lo lo lo lo lo lo hi hi hi hi lo lo vbt vcc vdd 0 slicer

* slave latches, clocked on the opposite phase as in the path
Xsle qevenp qevenn ckn ckp sevenp sevenn vbt vcc vdd 0 cml_latch
Xslo qoddp qoddn ckp ckn soddp soddn vbt vcc vdd 0 cml_latch
Xsre eevenp eevenn ckn ckp reevenp reevenn vbt vcc vdd 0 cml_latch
Xsro eoddp eoddn ckp ckn reoddp reoddn vbt vcc vdd 0 cml_latch

.control
* tap at 0
tran 1p 9.4n
wrdata loop_tap_off.dat v(ckp) v(ckn) v(evenp) v(evenn) v(oddp) v(oddn) v(qevenp) v(qevenn) v(qoddp) v(qoddn)
wrdata loop_soa_off.dat v(evenn) v(inp) v(xse.emitp) v(evenp) v(inn) v(xse.emitn) v(qoddp) v(xse.taptail) v(qoddn) v(xse.cascb) v(xse.dacsum) v(xse.compcm) v(vbt) v(xse.tailp) v(xse.ue1) v(xse.ve1) v(xse.cbc) v(xse.cbe) v(qevenn) v(xde.emita) v(qevenp) v(xde.vrp) v(xde.emitb) v(xde.vrn) v(xde.emitr) v(ckp) v(xde.taila) v(ckn) v(xde.tailb) v(xde.tailea) v(xde.cascb) v(xde.sinkp) v(xde.sinkn) v(xde.efn) v(eevenp) v(xee.emitb) v(eevenn) v(xee.vrn) v(xee.tailb) v(xee.cascb) v(xee.sinkn)

* tap at 16 codes (32 mV), the first post-cursor fitted from the run above
alter Vu4 dc=1.2
alter Vu4c dc=0
tran 1p 9.4n
wrdata loop_tap_on.dat v(ckp) v(ckn) v(evenp) v(evenn) v(oddp) v(oddn) v(qevenp) v(qevenn) v(qoddp) v(qoddn)
wrdata loop_soa_on.dat v(evenn) v(inp) v(xse.emitp) v(evenp) v(inn) v(xse.emitn) v(qoddp) v(xse.taptail) v(qoddn) v(xse.cascb) v(xse.dacsum) v(xse.compcm) v(vbt) v(xse.tailp) v(xse.ue1) v(xse.ve1) v(xse.cbc) v(xse.cbe) v(qevenn) v(xde.emita) v(qevenp) v(xde.vrp) v(xde.emitb) v(xde.vrn) v(xde.emitr) v(ckp) v(xde.taila) v(ckn) v(xde.tailb) v(xde.tailea) v(xde.cascb) v(xde.sinkp) v(xde.sinkn) v(xde.efn) v(eevenp) v(xee.emitb) v(eevenn) v(xee.vrn) v(xee.tailb) v(xee.cascb) v(xee.sinkn)
.endc

.end
