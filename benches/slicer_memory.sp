* slicer decision memory: clocked thresholds after a zero and after a one from a slow staircase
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
* A staircase of 0.5 mV a cycle, stepped at each opening edge, rises from -12 mV to +12 mV and
* falls back. Each level is held for one whole cycle, so every decision sees a static input.
Vypwl ypwl 0 pwl(0p -0.0120 1237.5p -0.0120 1247.5p -0.0115 1362.5p -0.0115 1372.5p -0.0110 1487.5p -0.0110
+ 1497.5p -0.0105 1612.5p -0.0105 1622.5p -0.0100 1737.5p -0.0100 1747.5p -0.0095 1862.5p -0.0095
+ 1872.5p -0.0090 1987.5p -0.0090 1997.5p -0.0085 2112.5p -0.0085 2122.5p -0.0080 2237.5p -0.0080
+ 2247.5p -0.0075 2362.5p -0.0075 2372.5p -0.0070 2487.5p -0.0070 2497.5p -0.0065 2612.5p -0.0065
+ 2622.5p -0.0060 2737.5p -0.0060 2747.5p -0.0055 2862.5p -0.0055 2872.5p -0.0050 2987.5p -0.0050
+ 2997.5p -0.0045 3112.5p -0.0045 3122.5p -0.0040 3237.5p -0.0040 3247.5p -0.0035 3362.5p -0.0035
+ 3372.5p -0.0030 3487.5p -0.0030 3497.5p -0.0025 3612.5p -0.0025 3622.5p -0.0020 3737.5p -0.0020
+ 3747.5p -0.0015 3862.5p -0.0015 3872.5p -0.0010 3987.5p -0.0010 3997.5p -0.0005 4112.5p -0.0005
+ 4122.5p 0.0000 4237.5p 0.0000 4247.5p 0.0005 4362.5p 0.0005 4372.5p 0.0010 4487.5p 0.0010
+ 4497.5p 0.0015 4612.5p 0.0015 4622.5p 0.0020 4737.5p 0.0020 4747.5p 0.0025 4862.5p 0.0025
+ 4872.5p 0.0030 4987.5p 0.0030 4997.5p 0.0035 5112.5p 0.0035 5122.5p 0.0040 5237.5p 0.0040
+ 5247.5p 0.0045 5362.5p 0.0045 5372.5p 0.0050 5487.5p 0.0050 5497.5p 0.0055 5612.5p 0.0055
+ 5622.5p 0.0060 5737.5p 0.0060 5747.5p 0.0065 5862.5p 0.0065 5872.5p 0.0070 5987.5p 0.0070
+ 5997.5p 0.0075 6112.5p 0.0075 6122.5p 0.0080 6237.5p 0.0080 6247.5p 0.0085 6362.5p 0.0085
+ 6372.5p 0.0090 6487.5p 0.0090 6497.5p 0.0095 6612.5p 0.0095 6622.5p 0.0100 6737.5p 0.0100
+ 6747.5p 0.0105 6862.5p 0.0105 6872.5p 0.0110 6987.5p 0.0110 6997.5p 0.0115 7112.5p 0.0115
+ 7122.5p 0.0120 7362.5p 0.0120 7372.5p 0.0115 7487.5p 0.0115 7497.5p 0.0110 7612.5p 0.0110
+ 7622.5p 0.0105 7737.5p 0.0105 7747.5p 0.0100 7862.5p 0.0100 7872.5p 0.0095 7987.5p 0.0095
+ 7997.5p 0.0090 8112.5p 0.0090 8122.5p 0.0085 8237.5p 0.0085 8247.5p 0.0080 8362.5p 0.0080
+ 8372.5p 0.0075 8487.5p 0.0075 8497.5p 0.0070 8612.5p 0.0070 8622.5p 0.0065 8737.5p 0.0065
+ 8747.5p 0.0060 8862.5p 0.0060 8872.5p 0.0055 8987.5p 0.0055 8997.5p 0.0050 9112.5p 0.0050
+ 9122.5p 0.0045 9237.5p 0.0045 9247.5p 0.0040 9362.5p 0.0040 9372.5p 0.0035 9487.5p 0.0035
+ 9497.5p 0.0030 9612.5p 0.0030 9622.5p 0.0025 9737.5p 0.0025 9747.5p 0.0020 9862.5p 0.0020
+ 9872.5p 0.0015 9987.5p 0.0015 9997.5p 0.0010 10112.5p 0.0010 10122.5p 0.0005 10237.5p 0.0005
+ 10247.5p 0.0000 10362.5p 0.0000 10372.5p -0.0005 10487.5p -0.0005 10497.5p -0.0010 10612.5p
+ -0.0010 10622.5p -0.0015 10737.5p -0.0015 10747.5p -0.0020 10862.5p -0.0020 10872.5p -0.0025
+ 10987.5p -0.0025 10997.5p -0.0030 11112.5p -0.0030 11122.5p -0.0035 11237.5p -0.0035 11247.5p
+ -0.0040 11362.5p -0.0040 11372.5p -0.0045 11487.5p -0.0045 11497.5p -0.0050 11612.5p -0.0050
+ 11622.5p -0.0055 11737.5p -0.0055 11747.5p -0.0060 11862.5p -0.0060 11872.5p -0.0065 11987.5p
+ -0.0065 11997.5p -0.0070 12112.5p -0.0070 12122.5p -0.0075 12237.5p -0.0075 12247.5p -0.0080
+ 12362.5p -0.0080 12372.5p -0.0085 12487.5p -0.0085 12497.5p -0.0090 12612.5p -0.0090 12622.5p
+ -0.0095 12737.5p -0.0095 12747.5p -0.0100 12862.5p -0.0100 12872.5p -0.0105 12987.5p -0.0105
+ 12997.5p -0.0110 13112.5p -0.0110 13122.5p -0.0115 13237.5p -0.0115 13247.5p -0.0120)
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
tran 1p 13.36n
let ckd = v(ckp) - v(ckn)
let qd = v(qp) - v(qn)
* decision of cycle k read 50 ps after its closing crossing
let after_zero = 1
let after_one = -1
let k = 9
while k < 58
  let tread = 105.5e-12 + 125e-12*k
  meas tran qk find qd at=$&tread
  if qk > 0
    if after_zero > 0.5
      let after_zero = -0.012 + 0.0005*(k - 9) - 0.00025
    end
  end
  let k = k + 1
end
while k < 107
  let tread = 105.5e-12 + 125e-12*k
  meas tran qk find qd at=$&tread
  if qk < 0
    if after_one < -0.5
      let after_one = 0.012 - 0.0005*(k - 58) + 0.00025
    end
  end
  let k = k + 1
end
let threshold_after_zero_mv = 1000*after_zero
let threshold_after_one_mv = 1000*after_one
let memory_spread_mv = threshold_after_zero_mv - threshold_after_one_mv
print threshold_after_zero_mv threshold_after_one_mv memory_spread_mv
rusage totalcputime
.endc

.end
