* dfe slicer testbench: clock to output, loop delay into a summer tap, offset and level dac transfers

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vccsl vccsl 0 {vcc}
Vddsl vddsl 0 {vdd}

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
* It starts high so that the dc sweeps see a transparent latch. Closing edges fall at 55 ps + n 125 ps.
Vckp ckps 0 pulse({vcc-0.75} {vcc-1.0} 47.5p 15p 15p 47.5p 125p)
Vckn ckns 0 pulse({vcc-1.0} {vcc-0.75} 47.5p 15p 15p 47.5p 125p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* input at the summer output common mode through the summer load resistance
* The pattern has each sampled bit at +-35 mV (half the aimed eye) right after a -+150 mV bit of the
* other path, the hardest case the slicer meets in the loop.
Vydc ydc 0 0
Vypwl ypwl 0 pwl(0p 0 16.2p -0.15 31.2p 0.035 78.8p 0.035 93.8p 0.15 141.2p 0.15 156.2p -0.035
+ 203.8p -0.035 218.8p -0.15 266.2p -0.15 281.2p 0.035 328.8p 0.035 343.8p 0.15 391.2p 0.15 406.2p -0.035
+ 453.8p -0.035 468.8p -0.15 516.2p -0.15 531.2p 0.035 578.8p 0.035 593.8p 0.15 641.2p 0.15 656.2p -0.035
+ 703.8p -0.035 718.8p -0.15 766.2p -0.15 781.2p 0.035 828.8p 0.035 843.8p 0.15 891.2p 0.15 906.2p -0.035
+ 953.8p -0.035 968.8p -0.15 1016.2p -0.15 1031.2p 0.035 1078.8p 0.035)
Vuse use 0 1
Vyset yset 0 pulse(0 0 0 15p 15p 1n 2n)
Bdp dps 0 V = v(vcc) - 0.2 + (v(ydc) + v(ypwl)*v(use) + v(yset))/2
Bdn dns 0 V = v(vcc) - 0.2 - (v(ydc) + v(ypwl)*v(use) + v(yset))/2
Rdp dps dp 190
Rdn dns dn 190

* codes
Vl0 l0 0 0
Vl1 l1 0 0
Vl2 l2 0 0
Vl3 l3 0 0
Vl4 l4 0 0
Vl5 l5 0 0
Vo0 o0 0 0
Vo1 o1 0 0
Vo2 o2 0 0
Vo3 o3 0 0
Vo4 o4 0 0
Vo5 o5 0 0

* device under test
Xdut dp dn ckp ckn qp qn o0 o1 o2 o3 o4 o5 l0 l1 l2 l3 l4 l5 vbt vccsl vddsl 0 slicer
XCwqp qp 0 cparasitic c=10f
XCwqn qn 0 cparasitic c=10f

* slave latch as load, clocked on the opposite phase
Xslave qp qn ckn ckp sqp sqn vbt vcc vdd 0 cml_latch

* opposite summer as load, tap at full scale, main input at rest
Vhi hi 0 {vdd}
Bsin sin 0 V = v(vcc) - 0.3
Rsinp sin sinp 50
Rsinn sin sinn 50
Xsum sinp sinn qp qn sump sumn hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbt vcc vdd 0 summer
XCwsp sump 0 cparasitic c=6f
XCwsn sumn 0 cparasitic c=6f
XQsdp sdc sump sde 0 npn13G2 Nx=2
XQsdn sdd sumn sde 0 npn13G2 Nx=2
XRsdp vcc sdc 0 rppd w=1u l=1.67u
XRsdn vcc sdd 0 rppd w=1u l=1.67u
XQsdt sde vbt sdte 0 npn13G2 Nx=1 m=2
XRsdt sdte sdtf 0 rppd w=1u l=1.28u m=2
XMsdf sdtf vdd 0 0 sg13_lv_nmos w=40u l=0.13u
XRsdu vdd sdtf 0 rhigh w=0.5u l=100u

.control
* current with all codes low
op
let slicer_vcc_ma = -1000*i(vccsl)
let slicer_vdd_ua = -1e6*i(vddsl)
print slicer_vcc_ma slicer_vdd_ua

* threshold against code, latch held transparent
* The threshold is the differential input, at the slicer pins, where the outputs cross.
dc Vydc -0.3 0.3 0.2m
let qd = v(qp) - v(qn)
let yin = v(dp) - v(dn)
meas dc thzero find yin when qd=0
let x = 1000*thzero
set th0 = "$&x"
alter Vl0 dc=1.2
dc Vydc -0.3 0.3 0.2m
let qd = v(qp) - v(qn)
let yin = v(dp) - v(dn)
meas dc th find yin when qd=0
let x = 1000*th
set lev1 = "$&x"
alter Vl0 dc=0
alter Vl5 dc=1.2
dc Vydc -0.3 0.3 0.2m
let qd = v(qp) - v(qn)
let yin = v(dp) - v(dn)
meas dc th find yin when qd=0
let x = 1000*th
set lev32 = "$&x"
alter Vl0 dc=1.2
alter Vl1 dc=1.2
alter Vl2 dc=1.2
alter Vl3 dc=1.2
alter Vl4 dc=1.2
dc Vydc -0.3 0.3 0.2m
let qd = v(qp) - v(qn)
let yin = v(dp) - v(dn)
meas dc th find yin when qd=0
let x = 1000*th
set lev63 = "$&x"
alter Vl0 dc=0
alter Vl1 dc=0
alter Vl2 dc=0
alter Vl3 dc=0
alter Vl4 dc=0
alter Vl5 dc=0
alter Vo0 dc=1.2
dc Vydc -0.3 0.3 0.2m
let qd = v(qp) - v(qn)
let yin = v(dp) - v(dn)
meas dc th find yin when qd=0
let x = 1000*th
set off1 = "$&x"
alter Vo0 dc=1.2
alter Vo1 dc=1.2
alter Vo2 dc=1.2
alter Vo3 dc=1.2
alter Vo4 dc=1.2
dc Vydc -0.3 0.3 0.2m
let qd = v(qp) - v(qn)
let yin = v(dp) - v(dn)
meas dc th find yin when qd=0
let x = 1000*th
set off31 = "$&x"
alter Vo5 dc=1.2
dc Vydc -0.3 0.3 0.2m
let qd = v(qp) - v(qn)
let yin = v(dp) - v(dn)
meas dc th find yin when qd=0
let x = 1000*th
set offm1 = "$&x"
alter Vo0 dc=0
alter Vo1 dc=0
alter Vo2 dc=0
alter Vo3 dc=0
alter Vo4 dc=0
dc Vydc -0.3 0.3 0.2m
let qd = v(qp) - v(qn)
let yin = v(dp) - v(dn)
meas dc th find yin when qd=0
let slicer_offset_codem32_mv = 1000*th
let slicer_threshold_code0_mv = $th0
let slicer_level_code1_mv = $lev1
let slicer_level_code32_mv = $lev32
let slicer_level_code63_mv = $lev63
let slicer_level_step_mv = (slicer_level_code63_mv - slicer_threshold_code0_mv)/63
let slicer_offset_code1_mv = $off1
let slicer_offset_code31_mv = $off31
let slicer_offset_codem1_mv = $offm1
let slicer_offset_step_mv = (slicer_offset_code31_mv - slicer_offset_codem32_mv)/63
print slicer_threshold_code0_mv slicer_level_code1_mv slicer_level_code32_mv slicer_level_code63_mv
print slicer_level_step_mv
print slicer_offset_codem32_mv slicer_offset_codem1_mv slicer_offset_code1_mv slicer_offset_code31_mv
print slicer_offset_step_mv
alter Vo5 dc=0

* clock to output and loop delay
* The output already moves while the latch is transparent, so clock to output is taken from the
* closing edge to half the output swing. The loop delay runs from the closing edge to 90 percent of
* the tap step at the summer output, which the other path's slicer needs at its own closing edge
* one UI later, less its setup.
tran 0.2p 950p
let ckd = v(ckp) - v(ckn)
let qd = v(qp) - v(qn)
let sd = v(sump) - v(sumn)
meas tran tc4 when ckd=0 fall=5
meas tran tc5 when ckd=0 fall=6
meas tran qswing find qd at=605p
meas tran sswing find sd at=610p
let q50r = 0.5*qswing
let q50f = -0.5*qswing
let s90f = 0.8*sswing
let s90r = -0.8*sswing
meas tran tq4 when qd=q50r rise=1 td=530p
meas tran tq5 when qd=q50f fall=1 td=655p
meas tran ts4 when sd=s90f fall=1 td=530p
meas tran ts5 when sd=s90r rise=1 td=655p
let slicer_clk_q_rise_ps = 1e12*(tq4 - tc4)
let slicer_clk_q_fall_ps = 1e12*(tq5 - tc5)
let slicer_loop_rise_ps = 1e12*(ts4 - tc4)
let slicer_loop_fall_ps = 1e12*(ts5 - tc5)
let slicer_q_swing_mv = 1000*qswing
let slicer_tap_swing_mv = -1000*sswing
print slicer_clk_q_rise_ps slicer_clk_q_fall_ps slicer_loop_rise_ps slicer_loop_fall_ps
print slicer_q_swing_mv slicer_tap_swing_mv

* setup
* Each run holds the input at -150 mV and steps it to +35 mV with a 15 ps edge (and the mirror
* image), 1 ps later than the run before, ahead of the closing edge near 305 ps. Setup is the
* shortest time from 90 percent of the step at the pins to the closing edge for which this and
* every earlier run decide right.
alter Vuse dc=0
set setup_rise = 1
set setup_fall = 1
set open_rise = 1
set open_fall = 1
foreach d 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 -1 -2 -3 -4 -5 -6
  let td = 1e-12*(276 - $d)
  alter @vyset[pulse] = [ -0.15 0.035 $&td 15p 15p 1n 2n ]
  tran 0.2p 360p
  let ckd = v(ckp) - v(ckn)
  let qd = v(qp) - v(qn)
  let yin = v(dp) - v(dn)
  meas tran tc when ckd=0 fall=3
  meas tran t90 when yin=0.0165 rise=1
  meas tran qend find qd at=350p
  let x = tc - t90
  if qend > 0
    if $open_rise > 0
      set setup_rise = "$&x"
    end
  else
    set open_rise = 0
  end
  let td = 1e-12*(276 - $d)
  alter @vyset[pulse] = [ 0.15 -0.035 $&td 15p 15p 1n 2n ]
  tran 0.2p 360p
  let ckd = v(ckp) - v(ckn)
  let qd = v(qp) - v(qn)
  let yin = v(dp) - v(dn)
  meas tran tc when ckd=0 fall=3
  meas tran t90 when yin=-0.0165 fall=1
  meas tran qend find qd at=350p
  let x = tc - t90
  if qend < 0
    if $open_fall > 0
      set setup_fall = "$&x"
    end
  else
    set open_fall = 0
  end
end
let slicer_setup_rise_ps = 1e12*$setup_rise
let slicer_setup_fall_ps = 1e12*$setup_fall
print slicer_setup_rise_ps slicer_setup_fall_ps

.endc

.end
