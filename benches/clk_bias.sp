clk_bias: tail bias wake-up and unit current

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccb vccb 0 {vcc}

* bias_en rises at 20 ns from idle
ven bias_en 0 pwl(0 0 20n 0 20.1n {vdd})

xbias bias_en vbt vccb vdd 0 bias

* about 120 tail units and their wiring
* (collectors held where a latch puts them)
xtails tc vbt te 0 npn13G2 Nx=1 m=120
xtailr te 0 0 rppd w=1u l=1.28u m=120
vtc tc 0 0.75
cwire vbt 0 1p

* one unit into a 1 kohm rppd load from a 1.05 v rail
vrail rail 0 1.05
xload rail ul 0 rppd w=0.4u l=1.28u
vunit ul uc 0
xunit uc vbt ue 0 npn13G2 Nx=1
xunitr ue 0 0 rppd w=1u l=1.28u

.tran 20p 400n
.control
run
let iu = i(vunit)
let vswing = v(rail) - v(uc)
meas tran unit_ua avg iu from=380n to=400n
meas tran vbt_v avg v(vbt) from=380n to=400n

meas tran swing_v avg vswing from=380n to=400n
meas tran bias_ma avg i(vccb) from=380n to=400n
meas tran idle_ua avg i(vccb) from=10n to=19n
let outside = abs(iu - unit_ua) gt 0.01*unit_ua
let late = time * outside
let settle_ns = (vecmax(late) - 20n) * 1e9
let unit_ua = unit_ua * 1e6
let vbt_mv = vbt_v * 1000

let swing_mv = swing_v * 1000
let bias_ma = -bias_ma * 1000
let idle_ua = -idle_ua * 1e6
print unit_ua swing_mv vbt_mv settle_ns bias_ma idle_ua
wrdata bias_wave.txt v(vbt) iu v(xbias.r) v(xbias.gp) v(xbias.gc)
.endc
.end
