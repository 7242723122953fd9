clk_bias: tail bias wake-up and unit current

* every supply ramps from zero in 100 ps, so the run starts from the all-zero state as in the slice
vcc vcc 0 pwl(0 0 100p {vcc})
vdd vdd 0 pwl(0 0 100p {vdd})
vccb vccb 0 pwl(0 0 100p {vcc})

* bias_en rises at 20 ns from idle
ven bias_en 0 pwl(0 0 20n 0 20.1n {vdd})

xbias bias_en vbt vccb vdd 0 bias

* about 120 tail units and their wiring, collectors held where a latch puts them
xtails tc vbt te 0 npn13G2 Nx=1 m=120
xtailr te 0 0 rppd w=1u l=1.28u m=120
vtc tc 0 pwl(0 0 100p 0.75)
cwire vbt 0 1p

* one unit into a 1 kohm rppd load from a 1.05 v rail
vrail rail 0 pwl(0 0 100p 1.05)
xload rail ul 0 rppd w=0.4u l=1.28u
vunit ul uc 0
xunit uc vbt ue 0 npn13G2 Nx=1
xunitr ue 0 0 rppd w=1u l=1.28u

* power-up from zero, vcc, vdd and bias_en ramp together in 100 ps
vccp vccp 0 pwl(0 0 100p {vcc})
vddp vddp 0 pwl(0 0 100p {vdd})
venp bias_enp 0 pwl(0 0 100p {vdd})
xbiasp bias_enp vbtp vccp vddp 0 bias

* slice load, 120 tail units with collectors at vcc - 1 v and 200 ff of wire
xtailsp tcp vbtp tep 0 npn13G2 Nx=1 m=120
xtailrp tep 0 0 rppd w=1u l=1.28u m=120
vtcp tcp 0 pwl(0 0 100p {vcc-1})
cwirep vbtp 0 200f

.tran 5p 400n uic
.control
run

* settled figures
let iu = i(vunit)
let vswing = v(rail) - v(uc)
meas tran unit_a avg iu from=380n to=400n
meas tran vbt_v avg v(vbt) from=380n to=400n
meas tran swing_v avg vswing from=380n to=400n
meas tran bias_a avg i(vccb) from=380n to=400n
meas tran idle_a avg i(vccb) from=10n to=19n

* last time outside 1 percent of the final unit current
let outside = abs(iu - unit_a) gt 0.01*unit_a
let late = time * outside
let settle_ns = (vecmax(late) - 20n) * 1e9

* last time outside 1 percent of the final vbt after power-up
meas tran vbtp_v avg v(vbtp) from=380n to=400n
let outside_p = abs(v(vbtp) - vbtp_v) gt 0.01*vbtp_v
let late_p = time * outside_p
let vbt_powerup_settle_ns = vecmax(late_p) * 1e9

let unit_ua = unit_a * 1e6
let vbt_mv = vbt_v * 1000
let swing_mv = swing_v * 1000
let bias_ma = -bias_a * 1000
let idle_ua = -idle_a * 1e6
print unit_ua swing_mv vbt_mv settle_ns vbt_powerup_settle_ns bias_ma idle_ua
.endc
.end
