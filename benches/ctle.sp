ctle boost over the 32 codes
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccl vccl 0 {vcc}
vccb vccb 0 {vcc}
vss vss 0 0

* tail bias from the project's block, running, with the slice's wire on vbt
ven bias_en 0 {vdd}
Xbias bias_en vbt vccb vdd vss bias
Xwvbt vbt vss cparasitic c=200f

* input at the pad common mode, from the far-end 50 ohm in parallel with the 43 ohm leg
vinp srcp 0 dc {vcc-0.2} ac 0.5
vinn srcn 0 dc {vcc-0.2} ac -0.5
vdm dm 0 0
edp padp srcp dm 0 0.5
edn padn srcn dm 0 -0.5
rsp padp inp 23
rsn padn inn 23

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
bmute mute 0 v = v(vdd)*v(mutecode)
vmc mutecode 0 0

XDUT inp inn outp outn bit0 bit1 bit2 bit3 bit4 mute vbt vcc vdd vss ctle
* no operating point at the fast corner unless the feet's gate buffers start on, and with the mute
* short some codes found none unless vbt starts near its running level too
.nodeset v(xdut.footgate)={vdd} v(xdut.footgateb)=0 v(vbt)=0.95

* two summer main pairs on each output, with wire
XQs1p cs1n outp es1 vss npn13G2 Nx=1
XQs1n cs1p outn es1 vss npn13G2 Nx=1
XQs1t es1 vbt ts1 vss npn13G2 Nx=1 m=6
XRs1t ts1 fs1 vss rppd w=1u l=1.28u m=6
XMs1f fs1 vdd vss vss sg13_lv_nmos w=120u l=0.13u
XRs1u vdd fs1 vss rhigh w=0.5u l=100u
XQs2p cs2n outp es2 vss npn13G2 Nx=1
XQs2n cs2p outn es2 vss npn13G2 Nx=1
XQs2t es2 vbt ts2 vss npn13G2 Nx=1 m=6
XRs2t ts2 fs2 vss rppd w=1u l=1.28u m=6
XMs2f fs2 vdd vss vss sg13_lv_nmos w=120u l=0.13u
XRs2u vdd fs2 vss rhigh w=0.5u l=100u
XRs1a vccl cs1n vss rppd w=2u l=1.1u
XRs1b vccl cs1p vss rppd w=2u l=1.1u
XRs2a vccl cs2n vss rppd w=2u l=1.1u
XRs2b vccl cs2p vss rppd w=2u l=1.1u
XCwp outp vss cparasitic c=10f
XCwn outn vss cparasitic c=10f

.control
op
let cm = (v(outp)+v(outn))/2
let ctle_ma = -1000*i(vcc)
echo "out_cm_v = $&cm"
set quiet_cm = $&cm
echo "ctle_ma = $&ctle_ma"

* hbt operating limits, every ctle device at the quiescent point
let vce = vector(8)
let vbc = vector(8)
let vce[0] = v(xdut.midn) - v(xdut.e1p)
let vbc[0] = v(inp) - v(xdut.midn)
let vce[1] = v(xdut.midp) - v(xdut.e1n)
let vbc[1] = v(inn) - v(xdut.midp)
let vce[2] = v(xdut.e1p) - v(xdut.t1p)
let vbc[2] = v(vbt) - v(xdut.e1p)
let vce[3] = v(xdut.e1n) - v(xdut.t1n)
let vbc[3] = v(vbt) - v(xdut.e1n)
let vce[4] = v(outn) - v(xdut.e2p)
let vbc[4] = v(xdut.midp) - v(outn)
let vce[5] = v(outp) - v(xdut.e2n)
let vbc[5] = v(xdut.midn) - v(outp)
let vce[6] = v(xdut.e2p) - v(xdut.t2p)
let vbc[6] = v(vbt) - v(xdut.e2p)
let vce[7] = v(xdut.e2n) - v(xdut.t2n)
let vbc[7] = v(vbt) - v(xdut.e2n)
let vce_max_v = vecmax(vce)
let vbc_max_v = vecmax(vbc)
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"

* large signal, differential dc sweep over the 400 mvppd that the pad can reach at low frequency
dc vdm -0.2 0.2 0.005
let out = v(outp) - v(outn)
let slope = deriv(out)
let out_400_mvppd = 1000*(out[80] - out[0])
let compression_400_db = db(slope[80]/slope[40])
echo "out_400_mvppd = $&out_400_mvppd"
echo "compression_400_db = $&compression_400_db"
let swing_vce = vector(8)
let swing_vbc = vector(8)
let swing_vce[0] = vecmax(v(xdut.midn) - v(xdut.e1p))
let swing_vbc[0] = vecmax(v(inp) - v(xdut.midn))
let swing_vce[1] = vecmax(v(xdut.midp) - v(xdut.e1n))
let swing_vbc[1] = vecmax(v(inn) - v(xdut.midp))
let swing_vce[2] = vecmax(v(xdut.e1p) - v(xdut.t1p))
let swing_vbc[2] = vecmax(v(vbt) - v(xdut.e1p))
let swing_vce[3] = vecmax(v(xdut.e1n) - v(xdut.t1n))
let swing_vbc[3] = vecmax(v(vbt) - v(xdut.e1n))
let swing_vce[4] = vecmax(v(outn) - v(xdut.e2p))
let swing_vbc[4] = vecmax(v(xdut.midp) - v(outn))
let swing_vce[5] = vecmax(v(outp) - v(xdut.e2n))
let swing_vbc[5] = vecmax(v(xdut.midn) - v(outp))
let swing_vce[6] = vecmax(v(xdut.e2p) - v(xdut.t2p))
let swing_vbc[6] = vecmax(v(vbt) - v(xdut.e2p))
let swing_vce[7] = vecmax(v(xdut.e2n) - v(xdut.t2n))
let swing_vbc[7] = vecmax(v(vbt) - v(xdut.e2n))
let swing_vce_max_v = vecmax(swing_vce)
let swing_vbc_max_v = vecmax(swing_vbc)
echo "swing_vce_max_v = $&swing_vce_max_v"
echo "swing_vbc_max_v = $&swing_vbc_max_v"
destroy

* mute, the short across the inputs with both stages running
alter vmc dc = 1
op
let mute_cm = (v(outp)+v(outn))/2
let mute_cm_shift_mv = 1000*(mute_cm - $quiet_cm)
let vce = vector(8)
let vbc = vector(8)
let vce[0] = v(xdut.midn) - v(xdut.e1p)
let vbc[0] = v(inp) - v(xdut.midn)
let vce[1] = v(xdut.midp) - v(xdut.e1n)
let vbc[1] = v(inn) - v(xdut.midp)
let vce[2] = v(xdut.e1p) - v(xdut.t1p)
let vbc[2] = v(vbt) - v(xdut.e1p)
let vce[3] = v(xdut.e1n) - v(xdut.t1n)
let vbc[3] = v(vbt) - v(xdut.e1n)
let vce[4] = v(outn) - v(xdut.e2p)
let vbc[4] = v(xdut.midp) - v(outn)
let vce[5] = v(outp) - v(xdut.e2n)
let vbc[5] = v(xdut.midn) - v(outp)
let vce[6] = v(xdut.e2p) - v(xdut.t2p)
let vbc[6] = v(vbt) - v(xdut.e2p)
let vce[7] = v(xdut.e2n) - v(xdut.t2n)
let vbc[7] = v(vbt) - v(xdut.e2n)
let mute_vce_max_v = vecmax(vce)
let mute_vbc_max_v = vecmax(vbc)
echo "mute_vce_max_v = $&mute_vce_max_v"
echo "mute_vbc_max_v = $&mute_vbc_max_v"
echo "mute_cm_shift_mv = $&mute_cm_shift_mv"

* what the short leaves of the source, through the 23 ohm a side
ac lin 1 10e6 10e6
let mute_gain_db = db(mag(v(outp)-v(outn)))
echo "mute_gain_db = $&mute_gain_db"
destroy
alter vmc dc = 0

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
rusage totalcputime
.endc
.end
