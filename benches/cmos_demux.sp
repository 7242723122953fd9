cml_to_cmos, cmos_clocks and cmos_demux8 on a PRBS7 at 2 Gb/s
.include circuits/cmos_flop.spice
.include circuits/cmos_stage1.spice
.include circuits/cmos_clocks.spice
.include circuits/cmos_demux8.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
* Every supply ramps from zero in 300 ps and the run starts from the all-zero state, as the lane
* does, because ngspice finds no operating point of the bias block with the converters at several
* corners. The stimulus and every check start 6 ns later, once vbt has settled.
.param start=6n
vcc vcc 0 pwl(0 0 300p {vcc})
vdd vdd 0 pwl(0 0 300p {vdd})
vdddemux vdd vddd 0
vddclocks vdd vddc 0

* tail bias line from the bias block
xbias vdd vbt vcc vdd 0 bias

* PRBS7 from all ones, bit k centred at 0.45 ns + 0.5 ns k after the start, referred to vcc
vdatap sdp vcc pwl(0 -0.25 3.185n -0.25 3.215n 0 3.685n 0 3.715n -0.25 
+ 6.185n -0.25 6.215n 0 7.185n 0 7.215n -0.25 9.185n -0.25 9.215n 0 
+ 9.685n 0 9.715n -0.25 10.185n -0.25 10.215n 0 10.685n 0 10.715n -0.25 
+ 12.185n -0.25 12.215n 0 14.185n 0 14.215n -0.25 15.185n -0.25 15.215n 0 
+ 15.685n 0 15.715n -0.25 17.185n -0.25 17.215n 0 17.685n 0 17.715n -0.25 
+ 18.185n -0.25 18.215n 0 19.185n 0 19.215n -0.25 20.185n -0.25 20.215n 0 
+ 21.685n 0 21.715n -0.25 22.185n -0.25 22.215n 0 22.685n 0 22.715n -0.25 
+ 23.185n -0.25 23.215n 0 23.685n 0 23.715n -0.25 24.685n -0.25 24.715n 0 
+ 27.185n 0 27.215n -0.25 27.685n -0.25 27.715n 0 28.185n 0 28.215n -0.25 
+ 30.185n -0.25 30.215n 0 31.685n 0 31.715n -0.25 33.185n -0.25 33.215n 0 
+ 33.685n 0 33.715n -0.25 34.685n -0.25 34.715n 0 35.185n 0 35.215n -0.25 
+ 36.185n -0.25 36.215n 0 37.185n 0 37.215n -0.25 37.685n -0.25 37.715n 0 
+ 38.685n 0 38.715n -0.25 39.185n -0.25 39.215n 0 39.685n 0 39.715n -0.25 
+ 40.185n -0.25 40.215n 0 41.185n 0 41.215n -0.25 41.685n -0.25 41.715n 0 
+ 43.685n 0 43.715n -0.25 44.185n -0.25 44.215n 0 45.185n 0 45.215n -0.25 
+ 46.685n -0.25 46.715n 0 47.685n 0 47.715n -0.25 48.185n -0.25 48.215n 0 
+ 48.685n 0 48.715n -0.25 49.685n -0.25 49.715n 0) td={start}
vdatan sdn vcc pwl(0 0 3.185n 0 3.215n -0.25 3.685n -0.25 3.715n 0 
+ 6.185n 0 6.215n -0.25 7.185n -0.25 7.215n 0 9.185n 0 9.215n -0.25 
+ 9.685n -0.25 9.715n 0 10.185n 0 10.215n -0.25 10.685n -0.25 10.715n 0 
+ 12.185n 0 12.215n -0.25 14.185n -0.25 14.215n 0 15.185n 0 15.215n -0.25 
+ 15.685n -0.25 15.715n 0 17.185n 0 17.215n -0.25 17.685n -0.25 17.715n 0 
+ 18.185n 0 18.215n -0.25 19.185n -0.25 19.215n 0 20.185n 0 20.215n -0.25 
+ 21.685n -0.25 21.715n 0 22.185n 0 22.215n -0.25 22.685n -0.25 22.715n 0 
+ 23.185n 0 23.215n -0.25 23.685n -0.25 23.715n 0 24.685n 0 24.715n -0.25 
+ 27.185n -0.25 27.215n 0 27.685n 0 27.715n -0.25 28.185n -0.25 28.215n 0 
+ 30.185n 0 30.215n -0.25 31.685n -0.25 31.715n 0 33.185n 0 33.215n -0.25 
+ 33.685n -0.25 33.715n 0 34.685n 0 34.715n -0.25 35.185n -0.25 35.215n 0 
+ 36.185n 0 36.215n -0.25 37.185n -0.25 37.215n 0 37.685n 0 37.715n -0.25 
+ 38.685n -0.25 38.715n 0 39.185n 0 39.215n -0.25 39.685n -0.25 39.715n 0 
+ 40.185n 0 40.215n -0.25 41.185n -0.25 41.215n 0 41.685n 0 41.715n -0.25 
+ 43.685n -0.25 43.715n 0 44.185n 0 44.215n -0.25 45.185n -0.25 45.215n 0 
+ 46.685n 0 46.715n -0.25 47.685n -0.25 47.715n 0 48.185n 0 48.215n -0.25 
+ 48.685n -0.25 48.715n 0 49.685n 0 49.715n -0.25) td={start}
rdatap sdp dp 50
rdatan sdn dn 50
xdata dp dn d vbt vcc vdd 0 cml_to_cmos

* 1 GHz CML clock, rising at the centre of every even bit
vclockp scp vcc pulse(-1.0 -0.75 {start+0.435n} 30p 30p 470p 1n)
vclockn scn vcc pulse(-0.75 -1.0 {start+0.435n} 30p 30p 470p 1n)
rclockp scp cp 50
rclockn scn cn 50
xclock cp cn ck1g vbt vcc vdd 0 cml_to_cmos series=5.33u

* reset released with the CML clock edge 4.45 ns after the start
vreset reset_n 0 pwl(0 0 4.44n 0 4.46n {vdd}) td={start}

* clocks and the 1:8
xclocks ck1g ck500 ck250 reset_n vddc 0 cmos_clocks
xdemux d ck1g ck500 ck250 q0 q1 q2 q3 q4 q5 q6 q7 vddd 0 cmos_demux8

* seven more lanes on ck1g, each the clock input of a stage and what it drives
xlane1 lane1 ck1g vdd 0 sg13g2_inv_1
xlane2 lane2 ck1g vdd 0 sg13g2_inv_1
xlane3 lane3 ck1g vdd 0 sg13g2_inv_1
xlane4 lane4 ck1g vdd 0 sg13g2_inv_1
xlane5 lane5 ck1g vdd 0 sg13g2_inv_1
xlane6 lane6 ck1g vdd 0 sg13g2_inv_1
xlane7 lane7 ck1g vdd 0 sg13g2_inv_1
xclane1 lane1 0 cparasitic c=12f
xclane2 lane2 0 cparasitic c=12f
xclane3 lane3 0 cparasitic c=12f
xclane4 lane4 0 cparasitic c=12f
xclane5 lane5 0 cparasitic c=12f
xclane6 lane6 0 cparasitic c=12f
xclane7 lane7 0 cparasitic c=12f

* wires, and the logic's flop inputs on the outputs
xcd d 0 cparasitic c=10f
xcck1g ck1g 0 cparasitic c=30f
xcck500 ck500 0 cparasitic c=10f
xcck250 ck250 0 cparasitic c=20f
xcq0 q0 0 cparasitic c=6f
xcq1 q1 0 cparasitic c=6f
xcq2 q2 0 cparasitic c=6f
xcq3 q3 0 cparasitic c=6f
xcq4 q4 0 cparasitic c=6f
xcq5 q5 0 cparasitic c=6f
xcq6 q6 0 cparasitic c=6f
xcq7 q7 0 cparasitic c=6f

* At -40 C the leakage-level conductances of the flops' storage nodes slow every matrix
* factorization about sixtyfold. A 1 Tohm shunt on every node restores the speed and moves no
* node by more than picoamperes.
.option rshunt=1e12
.tran 10p {start+38n} uic

.control
run
* times from the start of the stimulus, as .param start
let start = 6e-9
let supply = vecmax(v(vdd))
let half = 0.5*supply

* latency: q0 rises with word 2, whose first bit (bit 30) is centred at 15.45 ns
let after = start + 21e-9
let from = start + 22.45e-9
let to = start + 34.45e-9
meas tran word2 when v(q0)=$&half rise=1 td=$&after
let latency_first_ns = (word2-start-15.45e-9)*1e9
let latency_last_ns = (word2-start-18.95e-9)*1e9
meas tran vdd_demux_avg avg i(vdddemux) from=$&from to=$&to
meas tran vdd_clocks_avg avg i(vddclocks) from=$&from to=$&to
let demux_uw = vdd_demux_avg*supply*1e6
let clocks_uw = vdd_clocks_avg*supply*1e6
print latency_first_ns latency_last_ns demux_uw clocks_uw

* bit check
linearize time v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* word w carries bits 14 + 8 w to 21 + 8 w, read 2.5 ns after the CML edge that updates it
compose expected values 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1
let start = 6e-9
let half = 0.5*vecmax(v(vdd))
let errors = 0
let w = 0
while w < 6
  let index = floor((start + 16.95e-9 + 4e-9*w)/(time[1]-time[0]))
  let errors = errors + abs((v(q0)[index]  gt half) - expected[8*w])
  let errors = errors + abs((v(q1)[index]  gt half) - expected[8*w+1])
  let errors = errors + abs((v(q2)[index]  gt half) - expected[8*w+2])
  let errors = errors + abs((v(q3)[index]  gt half) - expected[8*w+3])
  let errors = errors + abs((v(q4)[index]  gt half) - expected[8*w+4])
  let errors = errors + abs((v(q5)[index]  gt half) - expected[8*w+5])
  let errors = errors + abs((v(q6)[index]  gt half) - expected[8*w+6])
  let errors = errors + abs((v(q7)[index]  gt half) - expected[8*w+7])
  let w = w + 1
end
let bits = 8*w

* the same outputs against the stream one bit later, which must disagree
let misaligned = 0
let w = 0
while w < 6
  let index = floor((start + 16.95e-9 + 4e-9*w)/(time[1]-time[0]))
  let misaligned = misaligned + abs((v(q0)[index] gt half) - expected[8*w+1])
  let misaligned = misaligned + abs((v(q7)[index] gt half) - expected[8*w+8])
  let w = w + 1
end
print errors bits misaligned
.endc
.end
