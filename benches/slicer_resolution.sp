* slicer resolution of a small bit after a large bit of the other sign, and its setup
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

* input through the summer load resistance, 15 ps steps
* Cycles 1 and 2 sample +150 and -150 mV for the held swing. Cycles 3 to 6 sample +25, -25, +25
* and -25 mV, each stepped half a UI before its closing edge (90 percent point 25.3 ps before it)
* right after a bit of 150 mV of the other sign from the other path, and after an own decision
* of the other sign. From cycle 7 the same pairs come with the 90 percent point 38 ps before the
* closing edge, then 2 ps later each pair, down to 2 ps.
Vypwl ypwl 0 pwl(0p 0 16.20p 0 31.20p -0.15 78.75p -0.15 93.75p 0.15 141.20p 0.15 156.20p 0.15 203.75p 0.15
+ 218.75p -0.15 266.20p -0.15 281.20p -0.15 328.75p -0.15 343.75p -0.15 391.20p -0.15 406.20p
+ 0.025 453.75p 0.025 468.75p 0.15 516.20p 0.15 531.20p -0.025 578.75p -0.025 593.75p -0.15
+ 641.20p -0.15 656.20p 0.025 703.75p 0.025 718.75p 0.15 766.20p 0.15 781.20p -0.025 828.75p
+ -0.025 843.75p -0.15 878.50p -0.15 893.50p 0.025 953.75p 0.025 968.75p 0.15 1003.50p 0.15
+ 1018.50p -0.025 1078.75p -0.025 1093.75p -0.15 1130.50p -0.15 1145.50p 0.025 1203.75p 0.025
+ 1218.75p 0.15 1255.50p 0.15 1270.50p -0.025 1328.75p -0.025 1343.75p -0.15 1382.50p -0.15
+ 1397.50p 0.025 1453.75p 0.025 1468.75p 0.15 1507.50p 0.15 1522.50p -0.025 1578.75p -0.025
+ 1593.75p -0.15 1634.50p -0.15 1649.50p 0.025 1703.75p 0.025 1718.75p 0.15 1759.50p 0.15 1774.50p
+ -0.025 1828.75p -0.025 1843.75p -0.15 1886.50p -0.15 1901.50p 0.025 1953.75p 0.025 1968.75p 0.15
+ 2011.50p 0.15 2026.50p -0.025 2078.75p -0.025 2093.75p -0.15 2138.50p -0.15 2153.50p 0.025
+ 2203.75p 0.025 2218.75p 0.15 2263.50p 0.15 2278.50p -0.025 2328.75p -0.025 2343.75p -0.15
+ 2390.50p -0.15 2405.50p 0.025 2453.75p 0.025 2468.75p 0.15 2515.50p 0.15 2530.50p -0.025
+ 2578.75p -0.025 2593.75p -0.15 2642.50p -0.15 2657.50p 0.025 2703.75p 0.025 2718.75p 0.15
+ 2767.50p 0.15 2782.50p -0.025 2828.75p -0.025 2843.75p -0.15 2894.50p -0.15 2909.50p 0.025
+ 2953.75p 0.025 2968.75p 0.15 3019.50p 0.15 3034.50p -0.025 3078.75p -0.025 3093.75p -0.15
+ 3146.50p -0.15 3161.50p 0.025 3203.75p 0.025 3218.75p 0.15 3271.50p 0.15 3286.50p -0.025
+ 3328.75p -0.025 3343.75p -0.15 3398.50p -0.15 3413.50p 0.025 3453.75p 0.025 3468.75p 0.15
+ 3523.50p 0.15 3538.50p -0.025 3578.75p -0.025 3593.75p -0.15 3650.50p -0.15 3665.50p 0.025
+ 3703.75p 0.025 3718.75p 0.15 3775.50p 0.15 3790.50p -0.025 3828.75p -0.025 3843.75p -0.15
+ 3902.50p -0.15 3917.50p 0.025 3953.75p 0.025 3968.75p 0.15 4027.50p 0.15 4042.50p -0.025
+ 4078.75p -0.025 4093.75p -0.15 4154.50p -0.15 4169.50p 0.025 4203.75p 0.025 4218.75p 0.15
+ 4279.50p 0.15 4294.50p -0.025 4328.75p -0.025 4343.75p -0.15 4406.50p -0.15 4421.50p 0.025
+ 4453.75p 0.025 4468.75p 0.15 4531.50p 0.15 4546.50p -0.025 4578.75p -0.025 4593.75p -0.15
+ 4658.50p -0.15 4673.50p 0.025 4703.75p 0.025 4718.75p 0.15 4783.50p 0.15 4798.50p -0.025
+ 4828.75p -0.025 4843.75p -0.15 4910.50p -0.15 4925.50p 0.025 4953.75p 0.025 4968.75p 0.15
+ 5035.50p 0.15 5050.50p -0.025 5078.75p -0.025 5093.75p -0.15 5162.50p -0.15 5177.50p 0.025
+ 5203.75p 0.025 5218.75p 0.15 5287.50p 0.15 5302.50p -0.025 5328.75p -0.025 5343.75p -0.15
+ 5414.50p -0.15 5429.50p 0.025 5453.75p 0.025 5468.75p 0.15 5539.50p 0.15 5554.50p -0.025)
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
tran 0.5p 5.74n
let ckd = v(ckp) - v(ckn)
let qd = v(qp) - v(qn)
* each decision is the output 50 ps after its closing crossing
let held = 1
let worst = 10
let setup_rise = 40
let setup_fall = 40
let rise_right = 1
let fall_right = 1
let early = 38
let k = 0
while k < 45
  let fall_count = k + 1
  meas tran tcross when ckd=0 fall=$&fall_count
  let tread = tcross + 50e-12
  meas tran qread find qd at=$&tread
  if k = 1
    let held = qread
  end
  if k = 2
    if -qread < held
      let held = -qread
    end
  end
  if k > 2
    if k < 7
      let own = qread
      if k = 4
        let own = -qread
      end
      if k = 6
        let own = -qread
      end
      if own/held < worst
        let worst = own/held
      end
    end
  end
  if k > 6
    let margin = 1e12*tcross - (55 + 125*k - early)
    if k - 2*floor(k/2) = 1
      if qread > 0
        if rise_right > 0
          let setup_rise = margin
        end
      else
        let rise_right = 0
      end
    else
      if qread < 0
        if fall_right > 0
          let setup_fall = margin
        end
      else
        let fall_right = 0
      end
      let early = early - 2
    end
  end
  let k = k + 1
end
let resolution_share = worst
let held_swing_mv = 1000*held
* a setup of 40 ps means that no scanned step was decided right
let setup_rise_ps = setup_rise
let setup_fall_ps = setup_fall
print resolution_share held_swing_mv setup_rise_ps setup_fall_ps
rusage totalcputime
.endc

.end
