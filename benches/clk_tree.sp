clk_tree: clock buffer and divider tree, reset released with the clock running

.param ckh={vcc-0.75} ckl={vcc-1.0}
.param srch={vcc-0.75} srcl={vcc-1.0}

* every supply ramps from zero in 300 ps and the run starts from the all-zero state
* ngspice finds no operating point of the bias block together with the tree at -40 C, although
* each converges alone, so the bench powers up as the lane does and starts its checks 6 ns later.
vcc vcc 0 pwl(0 0 300p {vcc})
vdd vdd 0 pwl(0 0 300p {vdd})
vccb vccb 0 pwl(0 0 300p {vcc})
vcc8 vcc8 0 pwl(0 0 300p {vcc})
vcc4 vcc4 0 pwl(0 0 300p {vcc})
vcc2 vcc2 0 pwl(0 0 300p {vcc})
xbias vdd vbt vcc vdd 0 bias

* clock input of one latch: its clock pair and tail, collectors where the data pairs hold them
.subckt clock_load ckp ckn vbt col vdd units=3
xqp col ckp tail 0 npn13G2 Nx=1
xqn col ckn tail 0 npn13G2 Nx=1
xqt tail vbt te 0 npn13G2 Nx=1 m={units}
xrt te tf 0 rppd w=1u l=1.28u m={units}
xmt tf vdd 0 0 sg13_lv_nmos w={20u*units} l=0.13u
.ends clock_load
vcol col 0 pwl(0 0 300p {vcc-0.9})

* 8 ghz bench clock, 500 mvppd, 50 ohm a side, 15 ps edges
vsp srcp 0 pulse({srcl} {srch} 50p 15p 15p 47.5p 125p)
vsn srcn 0 pulse({srch} {srcl} 50p 15p 15p 47.5p 125p)
rsp srcp inp 50
rsn srcn inn 50
cpadp inp 0 30f
cpadn inn 0 30f

* reset_n is released at 7.53 ns, clock_en drops at 12.5 ns and returns at 15.5 ns
ven clock_en 0 pwl(0 0 300p {vdd} 12.5n {vdd} 12.55n 0 15.5n 0 15.55n {vdd})
vrst reset_n 0 pwl(0 0 7.53n 0 7.58n {vdd})

xbuf inp inn ck8p ck8n clock_en vbt vccb vdd 0 clock_buffer

* 8 ghz loads: four slicers and four slaves (odd on the inverted phase) and 60 ff a side
xl8a ck8p ck8n vbt col vdd clock_load
xl8b ck8p ck8n vbt col vdd clock_load
xl8c ck8p ck8n vbt col vdd clock_load
xl8d ck8p ck8n vbt col vdd clock_load
xl8e ck8n ck8p vbt col vdd clock_load
xl8f ck8n ck8p vbt col vdd clock_load
xl8g ck8n ck8p vbt col vdd clock_load
xl8h ck8n ck8p vbt col vdd clock_load
xc8p ck8p 0 cparasitic c=60f
xc8n ck8n 0 cparasitic c=60f

* 8 -> 4
xd84 ck8p ck8n i4p i4n q4p q4n reset_n vbt vcc8 vdd 0 cml_divider

* 4 ghz loads on each of i and q: five demux and two error-flop latches, the next divider, 40 ff a side
xl4i1 i4p i4n vbt col vdd clock_load units=2
xl4i2 i4n i4p vbt col vdd clock_load units=2
xl4i3 i4p i4n vbt col vdd clock_load units=2
xl4i4 i4n i4p vbt col vdd clock_load units=2
xl4i5 i4p i4n vbt col vdd clock_load units=2
xl4i6 i4p i4n vbt col vdd clock_load units=2
xl4i7 i4n i4p vbt col vdd clock_load units=2
xc4ip i4p 0 cparasitic c=40f
xc4in i4n 0 cparasitic c=40f
xl4q1 q4p q4n vbt col vdd clock_load units=2
xl4q2 q4n q4p vbt col vdd clock_load units=2
xl4q3 q4p q4n vbt col vdd clock_load units=2
xl4q4 q4n q4p vbt col vdd clock_load units=2
xl4q5 q4p q4n vbt col vdd clock_load units=2
xl4q6 q4p q4n vbt col vdd clock_load units=2
xl4q7 q4n q4p vbt col vdd clock_load units=2
xc4qp q4p 0 cparasitic c=40f
xc4qn q4n 0 cparasitic c=40f

* 4 -> 2, even from i and odd from q
xd42e i4p i4n i2ep i2en q2ep q2en reset_n vbt vcc4 vdd 0 cml_divider drive=3
xd42o q4p q4n i2op i2on q2op q2on reset_n vbt vcc4 vdd 0 cml_divider drive=3

* 2 ghz loads: second demux level and error flops, 40 ff a side
xl2e1 i2ep i2en vbt col vdd clock_load units=1
xl2e2 i2en i2ep vbt col vdd clock_load units=1
xl2e3 i2ep i2en vbt col vdd clock_load units=1
xl2e4 i2en i2ep vbt col vdd clock_load units=1
xl2e5 i2ep i2en vbt col vdd clock_load units=1
xc2ep i2ep 0 cparasitic c=40f
xc2en i2en 0 cparasitic c=40f
xl2f1 q2ep q2en vbt col vdd clock_load units=1
xl2f2 q2en q2ep vbt col vdd clock_load units=1
xc2fp q2ep 0 cparasitic c=40f
xc2fn q2en 0 cparasitic c=40f
xl2o1 i2op i2on vbt col vdd clock_load units=1
xl2o2 i2on i2op vbt col vdd clock_load units=1
xl2o3 i2op i2on vbt col vdd clock_load units=1
xl2o4 i2on i2op vbt col vdd clock_load units=1
xl2o5 i2op i2on vbt col vdd clock_load units=1
xc2op i2op 0 cparasitic c=40f
xc2on i2on 0 cparasitic c=40f
xl2g1 q2op q2on vbt col vdd clock_load units=1
xl2g2 q2on q2op vbt col vdd clock_load units=1
xc2gp q2op 0 cparasitic c=40f
xc2gn q2on 0 cparasitic c=40f

* 2 -> 1 from even, loaded like a converter input and 40 ff a side
xd21 i2ep i2en i1p i1n q1p q1n reset_n vbt vcc2 vdd 0 cml_divider drive=2
xl1a i1p i1n vbt col vdd clock_load units=1
xl1b q1p q1n vbt col vdd clock_load units=1
xc1ip i1p 0 cparasitic c=40f
xc1in i1n 0 cparasitic c=40f
xc1qp q1p 0 cparasitic c=40f
xc1qn q1n 0 cparasitic c=40f

.tran 2p 16.5n uic
.control
set noaskquit
run
let d8 = v(ck8p) - v(ck8n)
let d4i = v(i4p) - v(i4n)
let d4q = v(q4p) - v(q4n)
let d2ei = v(i2ep) - v(i2en)
let d2eq = v(q2ep) - v(q2en)
let d2oi = v(i2op) - v(i2on)
let d2oq = v(q2op) - v(q2on)
let d1i = v(i1p) - v(i1n)
let d1q = v(q1p) - v(q1n)

* reset state
meas tran rst_i4 avg d4i from=7.2n to=7.5n
meas tran rst_q4 avg d4q from=7.2n to=7.5n
meas tran rst_i1 avg d1i from=7.2n to=7.5n
meas tran rst_q1 avg d1q from=7.2n to=7.5n

* periods and phases in the window 9.5 to 12.5 ns
meas tran a8 when d8=0 rise=1 td=9.5n
meas tran b8 when d8=0 rise=9 td=9.5n
meas tran a4i when d4i=0 rise=1 td=9.5n
meas tran b4i when d4i=0 rise=5 td=9.5n
meas tran a4q when d4q=0 rise=1 td=9.5n
meas tran b4q when d4q=0 rise=5 td=9.5n
meas tran a2ei when d2ei=0 rise=1 td=9.5n
meas tran b2ei when d2ei=0 rise=3 td=9.5n
meas tran a2eq when d2eq=0 rise=1 td=9.5n
meas tran a2oi when d2oi=0 rise=1 td=9.5n
meas tran b2oi when d2oi=0 rise=3 td=9.5n
meas tran a2oq when d2oq=0 rise=1 td=9.5n
meas tran a1i when d1i=0 rise=1 td=9.5n
meas tran b1i when d1i=0 rise=2 td=9.5n
meas tran a1q when d1q=0 rise=1 td=9.5n
let period8_ps = (b8 - a8) / 8 * 1e12
let period4_ps = (b4i - a4i) / 4 * 1e12
let period4q_ps = (b4q - a4q) / 4 * 1e12
let period2e_ps = (b2ei - a2ei) / 2 * 1e12
let period2o_ps = (b2oi - a2oi) / 2 * 1e12
let period1_ps = (b1i - a1i) * 1e12
let lag4 = a4q - a4i
let lag2e = a2eq - a2ei
let lag2o = a2oq - a2oi
let lag1 = a1q - a1i
let lag2oe = a2oi - a2ei
let phase4_deg = (lag4 - period4_ps * 1e-12 * floor(lag4 / (period4_ps * 1e-12))) / (period4_ps * 1e-12) * 360
let phase2e_deg = (lag2e - period2e_ps * 1e-12 * floor(lag2e / (period2e_ps * 1e-12))) / (period2e_ps * 1e-12) * 360
let phase2o_deg = (lag2o - period2o_ps * 1e-12 * floor(lag2o / (period2o_ps * 1e-12))) / (period2o_ps * 1e-12) * 360
let phase1_deg = (lag1 - period1_ps * 1e-12 * floor(lag1 / (period1_ps * 1e-12))) / (period1_ps * 1e-12) * 360
let odd_lag_ps = (lag2oe - period2e_ps * 1e-12 * floor(lag2oe / (period2e_ps * 1e-12))) * 1e12

* swings at the 8 and 4 ghz outputs
meas tran ck8_max max v(ck8p) from=9.5n to=12.5n
meas tran ck8_min min v(ck8p) from=9.5n to=12.5n
meas tran i4_max max v(i4p) from=9.5n to=12.5n
meas tran i4_min min v(i4p) from=9.5n to=12.5n
meas tran i1_max max v(i1p) from=9.5n to=12.5n
meas tran i1_min min v(i1p) from=9.5n to=12.5n
let vsupply = v(vcc)
let vccv = vsupply[length(vsupply) - 1]
let ck8_swing_mv = (ck8_max - ck8_min) * 1000
let ck8_high_below_vcc_mv = (vccv - ck8_max) * 1000
let i4_swing_mv = (i4_max - i4_min) * 1000
let i4_high_below_vcc_mv = (vccv - i4_max) * 1000
let i1_swing_mv = (i1_max - i1_min) * 1000

* first pulses after the release: width of the first high phase against half the period
meas tran f4r when d4i=0 rise=1 td=7.55n
meas tran f4f when d4i=0 fall=1 td=7.55n
meas tran f1r when d1i=0 rise=1 td=7.55n
meas tran f1f when d1i=0 fall=1 td=7.55n
meas tran f4pk max d4i from=7.55n to=8.2n
let first4_width_pct = (f4f - f4r) / (period4_ps * 0.5e-12) * 100
let first1_width_pct = (f1f - f1r) / (period1_ps * 0.5e-12) * 100
let first4_peak_mv = f4pk * 1000

* clock_en low from 12.55 ns: outp must stay low and the tree stop
meas tran stop_max max d8 from=14.5n to=15.5n
meas tran stop_last when d8=0 fall=last from=12n to=15.5n
meas tran stop_rise when d8=0 rise=last from=12n to=15.5n
meas tran restart when d8=0 rise=1 td=15.55n
meas tran stop_pp pp d8 from=14.5n to=15.5n
meas tran first_fall when d8=0 fall=1 td=15.55n
let stop_max_mv = stop_max * 1000
let stop_after_ps = (stop_last - 12.55n) * 1e12
let restart_ps = (restart - 15.55n) * 1e12
let stop_swing_mv = stop_pp * 1000
let first8_width_pct = (first_fall - restart) / (period8_ps * 0.5e-12) * 100
let last8_width_pct = (stop_last - stop_rise) / (period8_ps * 0.5e-12) * 100

* largest base-collector forward bias and vce of the tails, reset and gate devices and follower pull-downs
let bc1w = v(vbt) - v(xd84.mts)
meas tran bc1 max bc1w from=6.3n to=16.5n
let bc2w = v(xd84.tb) - v(xd84.ois)
meas tran bc2 max bc2w from=6.3n to=16.5n
let bc3w = v(xd84.tb) - v(xd84.oqs)
meas tran bc3 max bc3w from=6.3n to=16.5n
let bc4w = v(xbuf.tb) - v(xbuf.os)
meas tran bc4 max bc4w from=6.3n to=16.5n
let bc5w = v(vbt) - v(xbuf.gs)
meas tran bc5 max bc5w from=6.3n to=16.5n
let bc6w = v(xd21.tb) - v(xd21.ois)
meas tran bc6 max bc6w from=6.3n to=16.5n
let bc7w = v(ck8p) - v(xd84.mds)
meas tran bc7 max bc7w from=6.3n to=16.5n
let bc8w = v(xbuf.rb) - v(xbuf.mrc)
meas tran bc8 max bc8w from=6.3n to=16.5n
let bc9w = v(vbt) - v(xbuf.fpc)
meas tran bc9 max bc9w from=6.3n to=16.5n
let bc10w = v(vbt) - v(xd84.fipc)
meas tran bc10 max bc10w from=6.3n to=16.5n
let soa_bc_mv = bc1 * 1000
if bc2 > soa_bc_mv / 1000
  let soa_bc_mv = bc2 * 1000
end
if bc3 > soa_bc_mv / 1000
  let soa_bc_mv = bc3 * 1000
end
if bc4 > soa_bc_mv / 1000
  let soa_bc_mv = bc4 * 1000
end
if bc5 > soa_bc_mv / 1000
  let soa_bc_mv = bc5 * 1000
end
if bc6 > soa_bc_mv / 1000
  let soa_bc_mv = bc6 * 1000
end
if bc7 > soa_bc_mv / 1000
  let soa_bc_mv = bc7 * 1000
end
if bc8 > soa_bc_mv / 1000
  let soa_bc_mv = bc8 * 1000
end
if bc9 > soa_bc_mv / 1000
  let soa_bc_mv = bc9 * 1000
end
if bc10 > soa_bc_mv / 1000
  let soa_bc_mv = bc10 * 1000
end
let ce1w = v(xd84.mrc) - v(xd84.mts)
meas tran ce1 max ce1w from=6.3n to=16.5n
let ce2w = v(xbuf.gy) - v(xbuf.gs)
meas tran ce2 max ce2w from=6.3n to=16.5n
let ce3w = v(xbuf.cpx) - v(xbuf.cvs)
meas tran ce3 max ce3w from=6.3n to=16.5n
let ce4w = v(xd84.ois) - 0
meas tran ce4 max ce4w from=6.3n to=16.5n
let ce5w = v(xbuf.mrc) - v(xbuf.mts)
meas tran ce5 max ce5w from=6.3n to=16.5n
let ce6w = v(xbuf.fpc) - v(xbuf.fpe0)
meas tran ce6 max ce6w from=6.3n to=16.5n
let ce7w = v(xd84.fipc) - v(xd84.fipe)
meas tran ce7 max ce7w from=6.3n to=16.5n
let soa_vce_mv = ce1 * 1000
if ce2 > soa_vce_mv / 1000
  let soa_vce_mv = ce2 * 1000
end
if ce3 > soa_vce_mv / 1000
  let soa_vce_mv = ce3 * 1000
end
if ce4 > soa_vce_mv / 1000
  let soa_vce_mv = ce4 * 1000
end
if ce5 > soa_vce_mv / 1000
  let soa_vce_mv = ce5 * 1000
end
if ce6 > soa_vce_mv / 1000
  let soa_vce_mv = ce6 * 1000
end
if ce7 > soa_vce_mv / 1000
  let soa_vce_mv = ce7 * 1000
end

* supply currents
meas tran ibuf avg i(vccb) from=9.5n to=12.5n
meas tran i8 avg i(vcc8) from=9.5n to=12.5n
meas tran i4 avg i(vcc4) from=9.5n to=12.5n
meas tran i2 avg i(vcc2) from=9.5n to=12.5n
let buffer_ma = -ibuf * 1000
let div84_ma = -i8 * 1000
let div42_ma = -i4 * 500
let div21_ma = -i2 * 1000

print period8_ps period4_ps period4q_ps period2e_ps period2o_ps period1_ps
print phase4_deg phase2e_deg phase2o_deg phase1_deg odd_lag_ps
print ck8_swing_mv ck8_high_below_vcc_mv i4_swing_mv i4_high_below_vcc_mv i1_swing_mv
print rst_i4 rst_q4 rst_i1 rst_q1 first4_width_pct first1_width_pct first4_peak_mv
print stop_max_mv stop_swing_mv stop_after_ps last8_width_pct restart_ps first8_width_pct
print buffer_ma div84_ma div42_ma div21_ma soa_bc_mv soa_vce_mv
wrdata tree_wave.txt d8 d4i d4q d2ei d2eq d2oi d2oq d1i d1q
.endc
.end
