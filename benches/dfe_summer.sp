* dfe summer testbench: gain, bandwidth, tap dac transfer and sign, output common mode, tap settling

* The tap dac's off cells leave their emitters floating. The operating point then failed under
* Sparse, and at -40 C under KLU with a 1 Tohm shunt, so every node has 10 Gohm.
.option klu rshunt=1e10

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

* differential input at the ctle common mode, 50 ohm a side
Vdiff vdiff 0 dc 0 ac 1
Binp inps 0 V = v(vcc) - 0.3 + v(vdiff)/2
Binn inns 0 V = v(vcc) - 0.3 - v(vdiff)/2
Rinp inps inp 50
Rinn inns inn 50

* tap drive at cml data levels, 15 ps edges through 50 ohm
Vtapsel tapsel 0 pwl(0 1 100p 1 115p 0 300p 0 315p 1)
Btapp tapps 0 V = v(vcc) - 0.25 + 0.25*v(tapsel)
Btapn tapns 0 V = v(vcc) - 0.25*v(tapsel)
Rtapp tapps tapp 50
Rtapn tapns tapn 50

* tap elements as the logic decodes them
* One source carries the code as a number and every element follows it, so a dc sweep visits every code.
* Each unit compares against half a step below its count, because ngspice's >= took 15 >= 15 as false.
Vcode code 0 0
Bb0 b0 0 V = {vdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
Bb1 b1 0 V = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Bu1 u1 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 0.5)
Bu2 u2 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 1.5)
Bu3 u3 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 2.5)
Bu4 u4 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 3.5)
Bu5 u5 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 4.5)
Bu6 u6 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 5.5)
Bu7 u7 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 6.5)
Bu8 u8 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 7.5)
Bu9 u9 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 8.5)
Bu10 u10 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 9.5)
Bu11 u11 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 10.5)
Bu12 u12 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 11.5)
Bu13 u13 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 12.5)
Bu14 u14 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 13.5)
Bu15 u15 0 V = {vdd}*(floor((v(code) + 0.5)/4) > 14.5)
Bbc0 bc0 0 V = {vdd} - v(b0)
Bbc1 bc1 0 V = {vdd} - v(b1)
Buc1 uc1 0 V = {vdd} - v(u1)
Buc2 uc2 0 V = {vdd} - v(u2)
Buc3 uc3 0 V = {vdd} - v(u3)
Buc4 uc4 0 V = {vdd} - v(u4)
Buc5 uc5 0 V = {vdd} - v(u5)
Buc6 uc6 0 V = {vdd} - v(u6)
Buc7 uc7 0 V = {vdd} - v(u7)
Buc8 uc8 0 V = {vdd} - v(u8)
Buc9 uc9 0 V = {vdd} - v(u9)
Buc10 uc10 0 V = {vdd} - v(u10)
Buc11 uc11 0 V = {vdd} - v(u11)
Buc12 uc12 0 V = {vdd} - v(u12)
Buc13 uc13 0 V = {vdd} - v(u13)
Buc14 uc14 0 V = {vdd} - v(u14)
Buc15 uc15 0 V = {vdd} - v(u15)

* device under test
Vccsum vccsum 0 {vcc}
Vddsum vddsum 0 {vdd}
Xsum inp inn tapp tapn outp outn b0 b1 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ bc0 bc1 uc1 uc2 uc3 uc4 uc5 uc6 uc7 uc8 uc9 uc10 uc11 uc12 uc13 uc14 uc15 vbt vccsum vddsum 0 summer
XCwop outp 0 cparasitic c=6f
XCwon outn 0 cparasitic c=6f

* loads: own data slicer and error slicer, held transparent
Vckp ckp 0 {vcc-0.75}
Vckn ckn 0 {vcc-1.0}
Vlo lo 0 0
Vhi hi 0 {vdd}
Xdata outp outn ckp ckn dqp dqn lo lo lo lo lo lo lo lo lo lo lo lo vbt vcc vdd 0 slicer
Xerror outp outn ckp ckn eqp eqn lo lo lo lo lo lo lo hi lo hi lo lo vbt vcc vdd 0 slicer
XCdp dqp 0 cparasitic c=10f
XCdn dqn 0 cparasitic c=10f
XCep eqp 0 cparasitic c=10f
XCen eqn 0 cparasitic c=10f

.control
* output common mode, current and tap dac against code
* Results are kept in shell variables because every op starts a new plot.
op
let x = 1000*(v(vcc) - (v(outp) + v(outn))/2)
set cm0 = "$&x"
let x = 1000*(v(outp) - v(outn))
set tap0 = "$&x"
let x = -1000*i(vccsum)
set icc0 = "$&x"
alter Vcode dc=1
op
let x = 1000*(v(outp) - v(outn))
set tap1 = "$&x"
alter Vcode dc=32
op
let x = 1000*(v(outp) - v(outn))
set tap32 = "$&x"
alter Vcode dc=63
op
let summer_tap_code0_mv = $tap0
let summer_tap_code1_mv = $tap1
let summer_tap_code32_mv = $tap32
let summer_tap_code63_mv = 1000*(v(outp) - v(outn))
let summer_tap_step_mv = (summer_tap_code63_mv - summer_tap_code0_mv)/63
let summer_tap_dnl32_lsb = ((summer_tap_code32_mv - summer_tap_code0_mv) - 32*summer_tap_step_mv)/summer_tap_step_mv
let summer_cm_drop_code0_mv = $cm0
let summer_cm_drop_code63_mv = 1000*(v(vcc) - (v(outp) + v(outn))/2)
let summer_vcc_code0_ma = $icc0
let summer_vcc_code63_ma = -1000*i(vccsum)
let summer_vdd_ua = -1e6*i(vddsum)
print summer_tap_code0_mv summer_tap_code1_mv summer_tap_code32_mv summer_tap_code63_mv
print summer_tap_step_mv summer_tap_dnl32_lsb
print summer_cm_drop_code0_mv summer_cm_drop_code63_mv
print summer_vcc_code0_ma summer_vcc_code63_ma summer_vdd_ua

* tap dac steps over every code, in LSB of the mean step
dc Vcode 0 63 1
let tapcurve = v(outp) - v(outn)
let tapsteps = tapcurve[1,63] - tapcurve[0,62]
let tapdnl = tapsteps/mean(tapsteps) - 1
let summer_tap_dnl_max_lsb = maximum(tapdnl)
let summer_tap_dnl_min_lsb = minimum(tapdnl)
print summer_tap_dnl_max_lsb summer_tap_dnl_min_lsb
alter Vcode dc=63

* gain and bandwidth at tap code 63, tap held
ac dec 40 100meg 100g
let gain = abs(v(outp) - v(outn))
let gnorm = gain/gain[0]
let summer_gain_db = db(gain[0])
meas ac summer_bw_hz when gnorm=0.7071 fall=1
meas ac gnorm_peak max gnorm
let summer_peaking_db = db(gnorm_peak)
let summer_bw_ghz = summer_bw_hz/1e9
print summer_gain_db summer_bw_ghz summer_peaking_db

* large-signal transfer, compression at 600 mVppd
* The sweep starts next to balance, because its first operating point at -0.3 V fails at code 63.
dc Vdiff -0.01 0.3 0.01
let vout = v(outp) - v(outn)
let slope0 = (vout[2] - vout[0])/0.02
let summer_compression_300mv_pct = 100*(1 - (vout[31] - vout[1])/(0.3*slope0))
print summer_compression_300mv_pct

* tap settling at code 24: the tap flips with a 15 ps edge, input held at zero
alter Vcode dc=24
tran 0.2p 500p
let tapdiff = v(tapp) - v(tapn)
let vout = v(outp) - v(outn)
meas tran vout_before find vout at=95p
meas tran vout_after find vout at=290p
let vout_mid = (vout_before + vout_after)/2
let vout_90 = vout_before + 0.9*(vout_after - vout_before)
meas tran t_tap when tapdiff=0 fall=1
meas tran t_out50 when vout=vout_mid rise=1
meas tran t_out90 when vout=vout_90 rise=1
let summer_tap_code24_mv = 1000*(vout_after - vout_before)/2
let summer_tap_delay_ps = 1e12*(t_out50 - t_tap)
let summer_tap_settle90_ps = 1e12*(t_out90 - t_tap)
print summer_tap_code24_mv summer_tap_delay_ps summer_tap_settle90_ps
.endc

.end
