differential return loss of pad, termination and ctle input
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0

* tail bias from the project's block, running, with the slice's wire on vbt
ven bias_en 0 {vdd}
Xbias bias_en vbt vcc vdd vss bias
Xwvbt vbt vss cparasitic c=200f

* The operating point of some trim codes failed gmin and source stepping at -40 C on high supplies
* with the Sparse solver, and that of the first code at 105 C with KLU unless vbt starts near its
* running level.
.option klu
.nodeset v(vbt)=0.95
* no operating point at the fast corner unless the ctle's foot gate buffers start on
.nodeset v(xctle.footgate)={vdd} v(xctle.footgateb)=0

* 100 ohm differential port, dc set for the far-end driver's common mode of vcc - 0.2 v
vportp portp 0 dc {vcc-0.43} ac 0.5
vportn portn 0 dc {vcc-0.43} ac -0.5
rportp portp padp 50
rportn portn padn 50

* front end with pad wiring
XPADP padp vcc vss pad_esd
XPADN padn vcc vss pad_esd
XCwp padp vss cparasitic c=15f
XCwn padn vss cparasitic c=15f
XTERM padp padn vcc vdd vss trim0 trim1 trim2 trim3 termination
XCTLE padp padn outp outn boost0 boost1 boost2 boost3 boost4 mute vbt vcc vdd vss ctle

* ctle at mid boost
vb0 boost0 0 0
vb1 boost1 0 0
vb2 boost2 0 0
vb3 boost3 0 0
vb4 boost4 0 {vdd}
bmute mute 0 v = v(vdd)*v(mutecode)
vmc mutecode 0 0

* summer pairs on the ctle output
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
XRs1a vcc cs1n vss rppd w=2u l=1.1u
XRs1b vcc cs1p vss rppd w=2u l=1.1u
XRs2a vcc cs2n vss rppd w=2u l=1.1u
XRs2b vcc cs2p vss rppd w=2u l=1.1u
XCwop outp vss cparasitic c=10f
XCwon outn vss cparasitic c=10f

* trim code bits
bt0 trim0 0 v = v(vdd)*v(code0)
bt1 trim1 0 v = v(vdd)*v(code1)
bt2 trim2 0 v = v(vdd)*v(code2)
bt3 trim3 0 v = v(vdd)*v(code3)
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0

* the corner's temperature, read back after the trim search
bcelsius celsius 0 v = temper
rcelsius celsius 0 1k

.control
op
let corner_temp = v(celsius)
set corner_temp = $&corner_temp
destroy

* Return loss of every code is taken first at the corner's own temperature, because the
* deck cannot read that temperature back once the search below has moved it to 27 c.
setplot const
let loss = vector(16)
let leg = vector(16)
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  ac dec 20 10e6 8e9
  let zd = (v(padp) - v(padn))/((v(portp) - v(padp))/50)
  let s11 = (zd - 100)/(zd + 100)
  let rl = vecmin(-db(s11))
  set value = $&rl
  destroy
  setplot const
  let loss[code] = $value
  let code = code + 1
end

* trim search at 27 c, on the leg resistance seen at the pad
option temp=27
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  ac lin 1 10e6 10e6
  let zd = real((v(padp) - v(padn))/((v(portp) - v(padp))/50))
  set value = $&zd
  destroy
  setplot const
  let leg[code] = $value/2
  let code = code + 1
end
print leg loss

let error = abs(leg - 43)
let trim_code = 0
let code = 1
while code < 16
  if error[code] < error[trim_code]
    let trim_code = code
  end
  let code = code + 1
end
let leg_27c_ohm = leg[trim_code]
let return_loss_db = loss[trim_code]
echo "trim_code = $&trim_code"
echo "leg_27c_ohm = $&leg_27c_ohm"
echo "return_loss_db = $&return_loss_db"

* mute against a driver that keeps sending, at the trimmed code and the corner's temperature
option temp = $corner_temp
let b0 = trim_code - 2*floor(trim_code/2)
let b1 = floor(trim_code/2) - 2*floor(trim_code/4)
let b2 = floor(trim_code/4) - 2*floor(trim_code/8)
let b3 = floor(trim_code/8)
alter vc0 dc = $&b0
alter vc1 dc = $&b1
alter vc2 dc = $&b2
alter vc3 dc = $&b3
ac lin 1 10e6 10e6
let pad_low = mag(v(padp) - v(padn))
let z_open = real((v(padp) - v(padn))/((v(portp) - v(padp))/50))
set pad_low = $&pad_low
set z_open = $&z_open
destroy
ac lin 1 8e9 8e9
let pad_high = mag(v(padp) - v(padn))
set pad_high = $&pad_high
destroy
alter vmc dc = 1
ac lin 1 10e6 10e6
let mute_residual_db = db(mag(v(padp) - v(padn))/$pad_low)
let z_short = real((v(padp) - v(padn))/((v(portp) - v(padp))/50))
let mute_on_ohm = 1/(1/z_short - 1/$z_open)
echo "mute_residual_db = $&mute_residual_db"
echo "mute_on_ohm = $&mute_on_ohm"
destroy
ac lin 1 8e9 8e9
let mute_residual_8ghz_db = db(mag(v(padp) - v(padn))/$pad_high)
echo "mute_residual_8ghz_db = $&mute_residual_8ghz_db"
destroy
alter vmc dc = 0
rusage totalcputime
.endc
.end
