termination and pad capacitance by trim code
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0

XTERM inp inn vcc vdd vss trim0 trim1 trim2 trim3 termination
XPAD pad vcc vss pad_esd

* trim code bits
bt0 trim0 0 v = v(vdd)*v(code0)
bt1 trim1 0 v = v(vdd)*v(code1)
bt2 trim2 0 v = v(vdd)*v(code2)
bt3 trim3 0 v = v(vdd)*v(code3)
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0

* differential drive at the pad common mode
vp inp 0 dc {vcc-0.2} ac 0.5
vn inn 0 dc {vcc-0.2} ac -0.5
vpad pad 0 dc {vcc-0.2} ac 1

.control
ac lin 1 8e9 8e9
let pad_ff = -1e15*imag(i(vpad))/(2*pi*8e9)
echo "pad_ff = $&pad_ff"
destroy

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
  ac lin 1 8e9 8e9
  let y = -2*i(vp)
  let ohm = 1/real(y)
  let ff = 1e15*imag(y)/(2*pi*8e9)
  echo "leg_ohm_$&code = $&ohm"
  echo "leg_ff_$&code = $&ff"
  destroy
  let code = code + 1
end
.endc
.end
