summer_tap: tap at code 63 and gain of the summer, driven and loaded as in the lane
.include circuits/bias.spice
.include benches/summer_loads.spice

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* tail bias from the bias block, loaded by the slice's tail units
Ven bias_en 0 {vdd}
Xbias bias_en vbt vcc vdd 0 bias
XQtails tails vbt tailse 0 npn13G2 Nx=1 m=120
XRtails tailse 0 0 rppd w=1u l=1.28u m=120
Vtails tails 0 {vcc-1}

* ctle output at its common mode, through the ctle's load resistors
Vdiff vdiff 0 dc 0 ac 1
Binp inps 0 V = v(vcc) - 0.3 + v(vdiff)/2
Binn inns 0 V = v(vcc) - 0.3 - v(vdiff)/2
XRsp inps inp 0 rppd w=2u l=1.27u
XRsn inns inn 0 rppd w=2u l=1.27u

* tap data from the other path's data slicer, through its load resistors, tapp high, then a
* 15 ps flip at 100 ps for the settling run
Vtapsel tapsel 0 pwl(0 1 100p 1 115p 0)
Btapp tapps 0 V = v(vcc) - 0.25 + 0.25*v(tapsel)
Btapn tapns 0 V = v(vcc) - 0.25*v(tapsel)
XRtp tapps tapp 0 rppd w=2u l=1.66u
XRtn tapns tapn 0 rppd w=2u l=1.66u

* tap elements, every enable on one source and every complement on another, code 0 first
Velements elements 0 0
Vcomplements complements 0 {vdd}

Xsum inp inn tapp tapn outp outn elements elements elements elements elements elements elements elements elements elements elements elements elements elements elements elements elements
+ complements complements complements complements complements complements complements complements complements complements complements complements complements complements complements complements complements vbt vcc vdd 0 summer

* inputs of the data and error slicers
Xdata outp outn vbt vcc 0 slicer_inputs
Xerror outp outn vbt vcc 0 slicer_inputs

.control
op
let x = 1000*(v(outp) - v(outn))
set out0 = "$&x"
alter Velements dc={vdd}
alter Vcomplements dc=0
op
let tap63_mv = $out0 - 1000*(v(outp) - v(outn))
print tap63_mv
ac dec 40 100meg 100g
let gain = abs(v(outp) - v(outn))
let gnorm = gain/gain[0]
let low_gain_db = db(gain[0])
meas ac bw_hz when gnorm=0.7071 fall=1
meas ac gnorm_peak max gnorm
let bw_ghz = bw_hz/1e9
let peaking_db = db(gnorm_peak)
print low_gain_db bw_ghz peaking_db

* tap settling at code 63
tran 0.2p 400p
let tapdiff = v(tapp) - v(tapn)
let vout = v(outp) - v(outn)
meas tran vout_before find vout at=95p
meas tran vout_after find vout at=390p
let vout_90 = vout_before + 0.9*(vout_after - vout_before)
meas tran t_tap when tapdiff=0 fall=1
meas tran t_out90 when vout=vout_90 rise=1
let tap_settle90_ps = 1e12*(t_out90 - t_tap)
print tap_settle90_ps
rusage totalcputime
.endc
.end
