* behavioural stand-ins of the leaf blocks, for bring-up of the lane testbench only

.subckt pad_esd pad vcc vss
Cpad pad vss 200f
.ends pad_esd

.subckt termination inp inn vcc vdd vss trim0 trim1 trim2 trim3
Rp inp vcc 43
Rn inn vcc 43
.ends termination

* peaking filter: x + k (x - lowpass(x)), normalised to a high-frequency gain of 1.6
.subckt ctle inp inn outp outn boost0 boost1 boost2 boost3 boost4 mute vbt vcc vdd vss
Bcode c 0 V = (v(boost0) > 0.6) + 2 * (v(boost1) > 0.6) + 4 * (v(boost2) > 0.6) + 8 * (v(boost3) > 0.6) + 16 * (v(boost4) > 0.6)
Bk k 0 V = pow(10, (2.5 + 0.39 * v(c)) / 20) - 1
Bx x 0 V = (v(inp) - v(inn)) * (v(mute) < 0.6)
Rl x lp 1k
Cl lp 0 80f
By y 0 V = 1.6 * (v(x) + v(k) * (v(x) - v(lp))) / (1 + v(k))
Rp y e 100
Cp e 0 130f
Bop outp 0 V = v(vcc) - 0.3 + v(e) / 2
Bon outn 0 V = v(vcc) - 0.3 - v(e) / 2
.ends ctle

.subckt summer inp inn tapp tapn outp outn bit0 bit1 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 unit15
+ bitc0 bitc1 unitc1 unitc2 unitc3 unitc4 unitc5 unitc6 unitc7 unitc8 unitc9 unitc10 unitc11 unitc12 unitc13 unitc14 unitc15 vbt vcc vdd vss
Bunits u 0 V = (v(unit1) > 0.6) + (v(unit2) > 0.6) + (v(unit3) > 0.6) + (v(unit4) > 0.6) + (v(unit5) > 0.6) + (v(unit6) > 0.6) + (v(unit7) > 0.6) + (v(unit8) > 0.6) + (v(unit9) > 0.6) + (v(unit10) > 0.6) + (v(unit11) > 0.6) + (v(unit12) > 0.6) + (v(unit13) > 0.6) + (v(unit14) > 0.6) + (v(unit15) > 0.6)
Btap t 0 V = 0.002 * ((v(bit0) > 0.6) + 2 * (v(bit1) > 0.6) + 4 * v(u))
Bsum a 0 V = 1.0 * (v(inp) - v(inn)) - v(t) * tanh(20 * (v(tapp) - v(tapn)))
Rp a b 100
Cp b 0 80f
Bop outp 0 V = v(vcc) - 0.2 + v(b) / 2
Bon outn 0 V = v(vcc) - 0.2 - v(b) / 2
.ends summer

* latch: state s tracks the input while ckp is above ckn and regenerates while it is below
.subckt cml_latch dp dn ckp ckn qp qn vbt vcc vdd vss units=3
Bw w 0 V = 0.5 * (1 + tanh(40 * (v(ckp) - v(ckn))))
Bs 0 s I = 0.2m * (v(w) * (0.25 * tanh(20 * (v(dp) - v(dn))) - v(s)) + (1 - v(w)) * (0.25 * tanh(8 * v(s)) - v(s)))
Cs s 0 1f
Bqp qp 0 V = v(vcc) - 0.125 + v(s) / 2
Bqn qn 0 V = v(vcc) - 0.125 - v(s) / 2
.ends cml_latch

.subckt slicer dp dn ckp ckn qp qn offset0 offset1 offset2 offset3 offset4 offset5 level0 level1 level2 level3 level4 level5 vbt vcc vdd vss
Boff o 0 V = 0.001 * ((v(offset0) > 0.6) + 2 * (v(offset1) > 0.6) + 4 * (v(offset2) > 0.6) + 8 * (v(offset3) > 0.6) + 16 * (v(offset4) > 0.6) - 32 * (v(offset5) > 0.6))
Blev l 0 V = 0.004 * ((v(level0) > 0.6) + 2 * (v(level1) > 0.6) + 4 * (v(level2) > 0.6) + 8 * (v(level3) > 0.6) + 16 * (v(level4) > 0.6) + 32 * (v(level5) > 0.6))
Bw w 0 V = 0.5 * (1 + tanh(40 * (v(ckp) - v(ckn))))
Bs 0 s I = 0.2m * (v(w) * (0.25 * tanh(40 * (v(dp) - v(dn) + v(o) - v(l))) - v(s)) + (1 - v(w)) * (0.25 * tanh(8 * v(s)) - v(s)))
Cs s 0 1f
Bqp qp 0 V = v(vcc) - 0.125 + v(s) / 2
Bqn qn 0 V = v(vcc) - 0.125 - v(s) / 2
.ends slicer

* divider: master and slave states in a loop, held while reset_n is low
.subckt cml_divider ckp ckn ip in qp qn reset_n vbt vcc vdd vss
Bw w 0 V = 0.5 * (1 + tanh(40 * (v(ckp) - v(ckn))))
Br r 0 V = (v(reset_n) > 0.6)
Bm 0 m I = 0.2m * v(r) * (v(w) * (-0.25 * tanh(20 * v(s)) - v(m)) + (1 - v(w)) * (0.25 * tanh(8 * v(m)) - v(m))) + 1m * (1 - v(r)) * (-0.25 - v(m))
Bsl 0 s I = 0.2m * v(r) * ((1 - v(w)) * (0.25 * tanh(20 * v(m)) - v(s)) + v(w) * (0.25 * tanh(8 * v(s)) - v(s))) + 1m * (1 - v(r)) * (-0.25 - v(s))
Cm m 0 1f
Cs s 0 1f
Bip ip 0 V = v(vcc) - 0.875 + v(m) / 2
Bin in 0 V = v(vcc) - 0.875 - v(m) / 2
Bqp qp 0 V = v(vcc) - 0.875 + v(s) / 2
Bqn qn 0 V = v(vcc) - 0.875 - v(s) / 2
.ends cml_divider

.subckt clock_buffer inp inn outp outn clock_en vbt vcc vdd vss
Rt inp inn 100
Ba a 0 V = 0.125 * tanh(10 * (v(inp) - v(inn))) * (v(clock_en) > 0.6) - 0.125 * (v(clock_en) < 0.6)
Rp a b 100
Cp b 0 50f
Bop outp 0 V = v(vcc) - 0.875 + v(b)
Bon outn 0 V = v(vcc) - 0.875 - v(b)
.ends clock_buffer

.subckt cml_to_cmos inp inn out vbt vcc vdd vss
Ba a 0 V = v(vdd) * 0.5 * (1 + tanh(40 * (v(inp) - v(inn))))
Rp a b 1k
Cp b 0 30f
Bo out 0 V = v(vdd) * 0.5 * (1 + tanh(20 * (v(b) - v(vdd) / 2)))
.ends cml_to_cmos

.subckt bias bias_en vbt vcc vdd vss
Bv vbt 0 V = 0.9 * (v(bias_en) > 0.6)
.ends bias
