ctle boost over the 32 codes
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccl vccl 0 {vcc}
vss vss 0 0

* tail bias, 0.25 ma into one diode-connected tail unit
ibias vcc vbt 0.25m
XQref vbt vbt eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=1u l=1.28u

* input at the pad common mode through the source and termination
vinp srcp 0 dc {vcc-0.2} ac 0.5
vinn srcn 0 dc {vcc-0.2} ac -0.5
rsp srcp inp 1m
rsn srcn inn 1m

* code bits and mute
b0 bit0 0 v = v(vdd)*v(code0)
b1 bit1 0 v = v(vdd)*v(code1)
b2 bit2 0 v = v(vdd)*v(code2)
b3 bit3 0 v = v(vdd)*v(code3)
b4 bit4 0 v = v(vdd)*v(code4)
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vmute mute 0 0

XDUT inp inn outp outn bit0 bit1 bit2 bit3 bit4 mute vbt vcc vdd vss ctle

* two summer main pairs on each output, with wire
XQs1p cs1n outp es1 vss npn13G2 Nx=1
XQs1n cs1p outn es1 vss npn13G2 Nx=1
XQs1t es1 vbt ts1 vss npn13G2 Nx=1 m=6
XRs1t ts1 vss vss rppd w=1u l=1.28u m=6
XQs2p cs2n outp es2 vss npn13G2 Nx=1
XQs2n cs2p outn es2 vss npn13G2 Nx=1
XQs2t es2 vbt ts2 vss npn13G2 Nx=1 m=6
XRs2t ts2 vss vss rppd w=1u l=1.28u m=6
XRs1a vccl cs1n vss rppd w=2u l=1.1u
XRs1b vccl cs1p vss rppd w=2u l=1.1u
XRs2a vccl cs2n vss rppd w=2u l=1.1u
XRs2b vccl cs2p vss rppd w=2u l=1.1u
XCwp outp vss cparasitic c=10f
XCwn outn vss cparasitic c=10f

.control
op
let cm = (v(outp)+v(outn))/2
let ctle_ma = -1000*i(vcc) - 0.25
echo "out_cm_v = $&cm"
echo "ctle_ma = $&ctle_ma"

setplot const
let boost = vector(32)
let gain = vector(32)
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  ac lin 1 10e6 10e6
  let h = db(mag(v(outp)-v(outn)))
  set low = $&h
  destroy
  ac lin 1 8e9 8e9
  let h = db(mag(v(outp)-v(outn)))
  set high = $&h
  destroy
  setplot const
  let gain[code] = $low
  let boost[code] = $high - $low
  let code = code + 1
end
print gain boost
let steps = boost[1,31] - boost[0,30]
let boost_min_db = boost[0]
let boost_max_db = boost[31]
let step_max_db = vecmax(steps)
let step_min_db = vecmin(steps)
let dc_gain_min_db = vecmin(gain)
let dc_gain_max_db = vecmax(gain)
echo "boost_min_db = $&boost_min_db"
echo "boost_max_db = $&boost_max_db"
echo "step_max_db = $&step_max_db"
echo "step_min_db = $&step_min_db"
echo "dc_gain_min_db = $&dc_gain_min_db"
echo "dc_gain_max_db = $&dc_gain_max_db"
.endc
.end
