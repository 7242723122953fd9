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
XRrep erep 0 0 rppd w=1u l=1.28u
Cvbt vbt 0 2p

* 8 GHz clock at latch clock levels, 15 ps edges through 50 ohm
* The even slicers close on falling ckp (70 ps + n 125 ps), the odd slicers on rising ckp.
Vckp ckps 0 pulse({vcc-1.0} {vcc-0.75} 0 15p 15p 47.5p 125p)
Vckn ckns 0 pulse({vcc-0.75} {vcc-1.0} 0 15p 15p 47.5p 125p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* 16 Gb/s PRBS7 through an 80 ps RC, 50 ohm a side at the ctle output common mode
* The RC leaves a closed eye without the tap (h1 about 0.55 h0, and a long tail after it).
Vnrz nrzp 0 pwl(0.00p 0 32.50p 0 47.50p -0.1 407.50p -0.1 422.50p 0.1 470.00p 0.1 485.00p -0.1 782.50p -0.1
+ 797.50p 0.1 907.50p 0.1 922.50p -0.1 1157.50p -0.1 1172.50p 0.1 1220.00p 0.1 1235.00p -0.1 1282.50p -0.1
+ 1297.50p 0.1 1345.00p 0.1 1360.00p -0.1 1532.50p -0.1 1547.50p 0.1 1782.50p 0.1 1797.50p -0.1 1907.50p -0.1
+ 1922.50p 0.1 1970.00p 0.1 1985.00p -0.1 2157.50p -0.1 2172.50p 0.1 2220.00p 0.1 2235.00p -0.1 2282.50p -0.1
+ 2297.50p 0.1 2407.50p 0.1 2422.50p -0.1 2532.50p -0.1 2547.50p 0.1 2720.00p 0.1 2735.00p -0.1 2782.50p -0.1
+ 2797.50p 0.1 2845.00p 0.1 2860.00p -0.1 2907.50p -0.1 2922.50p 0.1 2970.00p 0.1 2985.00p -0.1 3095.00p -0.1
+ 3110.00p 0.1 3407.50p 0.1 3422.50p -0.1 3470.00p -0.1 3485.00p 0.1 3532.50p 0.1 3547.50p -0.1 3782.50p -0.1
+ 3797.50p 0.1 3970.00p 0.1 3985.00p -0.1 4157.50p -0.1 4172.50p 0.1 4220.00p 0.1 4235.00p -0.1 4345.00p -0.1
+ 4360.00p 0.1 4407.50p 0.1 4422.50p -0.1 4532.50p -0.1 4547.50p 0.1 4657.50p 0.1 4672.50p -0.1 4720.00p -0.1
+ 4735.00p 0.1 4845.00p 0.1 4860.00p -0.1 4907.50p -0.1 4922.50p 0.1 4970.00p 0.1 4985.00p -0.1 5032.50p -0.1
+ 5047.50p 0.1 5157.50p 0.1 5172.50p -0.1 5220.00p -0.1 5235.00p 0.1 5470.00p 0.1 5485.00p -0.1 5532.50p -0.1
+ 5547.50p 0.1 5657.50p 0.1 5672.50p -0.1 5845.00p -0.1 5860.00p 0.1 5970.00p 0.1 5985.00p -0.1 6032.50p -0.1
+ 6047.50p 0.1 6095.00p 0.1 6110.00p -0.1 6220.00p -0.1 6235.00p 0.1 6282.50p 0.1 6297.50p -0.1 6345.00p -0.1
+ 6360.00p 0.1 6532.50p 0.1 6547.50p -0.1 6595.00p -0.1 6610.00p 0.1 6782.50p 0.1 6797.50p -0.1 6907.50p -0.1
+ 6922.50p 0.1 7032.50p 0.1 7047.50p -0.1 7157.50p -0.1 7172.50p 0.1 7220.00p 0.1 7235.00p -0.1 7282.50p -0.1
+ 7297.50p 0.1 7345.00p 0.1 7360.00p -0.1 7407.50p -0.1 7422.50p 0.1 7470.00p 0.1 7485.00p -0.1 7532.50p -0.1
+ 7547.50p 0.1 7970.00p 0.1 7985.00p -0.1 8345.00p -0.1 8360.00p 0.1 8407.50p 0.1 8422.50p -0.1 8720.00p -0.1
+ 8735.00p 0.1 8845.00p 0.1 8860.00p -0.1 9095.00p -0.1 9110.00p 0.1 9165.00p 0.1)
Rrc nrzp rc 1k
Crc rc 0 80f
Binp inps 0 V = v(vcc) - 0.3 + v(rc)
Binn inns 0 V = v(vcc) - 0.3 - v(rc)
Rinp inps inp 50
Rinn inn inns 50

* codes
Vlo lo 0 0
Vhi hi 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0

* summers, each tapped by the other path's data slicer
Xse inp inn qoddp qoddn evenp evenn t0 t1 t2 t3 t4 t5 vbt vcc vdd 0 summer
Xso inp inn qevenp qevenn oddp oddn t0 t1 t2 t3 t4 t5 vbt vcc vdd 0 summer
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

* slave latch data pairs as loads on every slicer output
XQl1p l1c qevenp l1t 0 npn13G2 Nx=1
XQl1n l1d qevenn l1t 0 npn13G2 Nx=1
XRl1p vcc l1c 0 rppd w=1u l=1.67u
XRl1n vcc l1d 0 rppd w=1u l=1.67u
XQl1t l1t vbt l1e 0 npn13G2 Nx=1
XRl1t l1e 0 0 rppd w=1u l=1.28u
XQl2p l2c qoddp l2t 0 npn13G2 Nx=1
XQl2n l2d qoddn l2t 0 npn13G2 Nx=1
XRl2p vcc l2c 0 rppd w=1u l=1.67u
XRl2n vcc l2d 0 rppd w=1u l=1.67u
XQl2t l2t vbt l2e 0 npn13G2 Nx=1
XRl2t l2e 0 0 rppd w=1u l=1.28u
XQl3p l3c eevenp l3t 0 npn13G2 Nx=1
XQl3n l3d eevenn l3t 0 npn13G2 Nx=1
XRl3p vcc l3c 0 rppd w=1u l=1.67u
XRl3n vcc l3d 0 rppd w=1u l=1.67u
XQl3t l3t vbt l3e 0 npn13G2 Nx=1
XRl3t l3e 0 0 rppd w=1u l=1.28u
XQl4p l4c eoddp l4t 0 npn13G2 Nx=1
XQl4n l4d eoddn l4t 0 npn13G2 Nx=1
XRl4p vcc l4c 0 rppd w=1u l=1.67u
XRl4n vcc l4d 0 rppd w=1u l=1.67u
XQl4t l4t vbt l4e 0 npn13G2 Nx=1
XRl4t l4e 0 0 rppd w=1u l=1.28u

.control
* tap at 0
tran 0.25p 9.4n
wrdata loop_tap_off.dat v(ckp) v(ckn) v(evenp) v(evenn) v(oddp) v(oddn) v(qevenp) v(qevenn) v(qoddp) v(qoddn)
wrdata loop_soa_off.dat v(xse.outn) v(inp) v(xse.emitp) v(xse.outp) v(inn) v(xse.emitn) v(qoddp) v(xse.taptail) v(qoddn) v(xse.cascb) v(xse.dacsum) v(xse.compcm) v(vbt) v(xse.tailp) v(xse.de5) v(xse.ce5) v(xse.cbe) v(xde.qn) v(evenp) v(xde.emita) v(xde.qp) v(xde.vrp) v(evenn) v(xde.emitb) v(xde.vrn) v(xde.emitr) v(ckp) v(xde.taila) v(ckn) v(xde.tailb) v(xde.tailea) v(xde.cascb) v(xde.sinkp) v(xde.sinkn) v(xde.efn) v(xee.qp) v(xee.emitb) v(xee.qn) v(xee.vrn) v(xee.tailb) v(xee.cascb) v(xee.sinkn)

* tap set to the fitted first post-cursor
alter Vt0 dc=1.2
alter Vt1 dc=0
alter Vt2 dc=0
alter Vt3 dc=0
alter Vt4 dc=1.2
alter Vt5 dc=0
tran 0.25p 9.4n
wrdata loop_tap_on.dat v(ckp) v(ckn) v(evenp) v(evenn) v(oddp) v(oddn) v(qevenp) v(qevenn) v(qoddp) v(qoddn)
wrdata loop_soa_on.dat v(xse.outn) v(inp) v(xse.emitp) v(xse.outp) v(inn) v(xse.emitn) v(qoddp) v(xse.taptail) v(qoddn) v(xse.cascb) v(xse.dacsum) v(xse.compcm) v(vbt) v(xse.tailp) v(xse.de5) v(xse.ce5) v(xse.cbe) v(xde.qn) v(evenp) v(xde.emita) v(xde.qp) v(xde.vrp) v(evenn) v(xde.emitb) v(xde.vrn) v(xde.emitr) v(ckp) v(xde.taila) v(ckn) v(xde.tailb) v(xde.tailea) v(xde.cascb) v(xde.sinkp) v(xde.sinkn) v(xde.efn) v(xee.qp) v(xee.emitb) v(xee.qn) v(xee.vrn) v(xee.tailb) v(xee.cascb) v(xee.sinkn)
.endc

.end
