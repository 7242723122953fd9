* slicer clock to output at the smallest decided input, drawn slicer with its real loads
.include circuits/bias.spice
.include circuits/cml_latch.spice
.include benches/summer_loads.spice

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vccsl vccsl 0 {vcc}

* tail bias from the bias block
Xbias vdd vbt vcc vdd 0 bias

* 8 GHz clock at latch clock levels, 20 ps edges from 20 to 80 percent as the lane bench clock, through 50 ohm, closing edges at 55 ps + n 125 ps
Vckp ckps 0 pulse({vcc-0.75} {vcc-1.0} 38.375p 33.25p 33.25p 29.25p 125p)
Vckn ckns 0 pulse({vcc-1.0} {vcc-0.75} 38.375p 33.25p 33.25p 29.25p 125p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* input through the summer load resistance
* Each sampled bit is +-35 mV, half the aimed eye, right after a -+150 mV bit of the other path.
Vypwl ypwl 0 pwl(0p 0 16.2p -0.15 31.2p 0.035 78.8p 0.035 93.8p 0.15 141.2p 0.15 156.2p -0.035
+ 203.8p -0.035 218.8p -0.15 266.2p -0.15 281.2p 0.035 328.8p 0.035 343.8p 0.15 391.2p 0.15 406.2p -0.035
+ 453.8p -0.035 468.8p -0.15 516.2p -0.15 531.2p 0.035 578.8p 0.035 593.8p 0.15 641.2p 0.15 656.2p -0.035
+ 703.8p -0.035 718.8p -0.15 766.2p -0.15 781.2p 0.035)
Bdp dps 0 V = v(vcc) - 0.2 + v(ypwl)/2
Bdn dns 0 V = v(vcc) - 0.2 - v(ypwl)/2
Rdp dps dp 190
Rdn dns dn 190

* codes at zero
Vcode code 0 0

* device under test
Xdut dp dn ckp ckn qp qn code code code code code code code code code code code code vbt vccsl vdd 0 slicer
XCwqp qp 0 cparasitic c=10f
XCwqn qn 0 cparasitic c=10f

* slave latch on the opposite phase
Xslave qp qn ckn ckp sqp sqn vbt vcc vdd 0 cml_latch

* tap pair of the other path's summer at full scale, main input at rest
Vhi hi 0 {vdd}
Bsin sin 0 V = v(vcc) - 0.3
Rsinp sin sinp 50
Rsinn sin sinn 50
Xsum sinp sinn qp qn sump sumn hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbt vcc vdd 0 summer
XCwsp sump 0 cparasitic c=6f
XCwsn sumn 0 cparasitic c=6f
* the other path's data and error slicers on the summer output
Xloadd sump sumn vbt vcc 0 slicer_inputs
Xloade sump sumn vbt vcc 0 slicer_inputs

.control
tran 0.2p 800p
let ckd = v(ckp) - v(ckn)
let qd = v(qp) - v(qn)
meas tran tc4 when ckd=0 fall=5
meas tran tc5 when ckd=0 fall=6
meas tran qswing find qd at=605p
let q50r = 0.5*qswing
let q50f = -0.5*qswing
meas tran tq4 when qd=q50r rise=1 td=530p
meas tran tq5 when qd=q50f fall=1 td=655p
let clk_q_rise_ps = 1e12*(tq4 - tc4)
let clk_q_fall_ps = 1e12*(tq5 - tc5)
let clk_to_output_ps = (clk_q_rise_ps + clk_q_fall_ps)/2 + abs(clk_q_rise_ps - clk_q_fall_ps)/2
let q_swing_mv = 1000*qswing
print clk_q_rise_ps clk_q_fall_ps clk_to_output_ps q_swing_mv
rusage totalcputime
.endc

.end
