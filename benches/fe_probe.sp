probe
vcc vcc 0 {vcc}
vss vss 0 0
xp pad vcc vss pad_esd
vpad padb 0 dc 2.3 ac 1
rpad padb pad 1m
.control
ac dec 5 1e9 8e9
let c = -imag(i(vpad))/(2*pi*frequency)
print c
.endc
.end
