wake_order: clocking parent through two stops and restarts in the sequencer's order
.include circuits/clocking.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* one cfg_clk period is 8 ns and the sequencer spaces each step by four of them
* the deck spaces every step by one period, a harder case than four, because the bench clock
* runs through every wait and four-period waits made the transient 2.5 times as long
* clock_en rises half a bench clock period off the grid of its falls, which leaves the dividers
* in different states at the two stops at every corner
.param period=125p spacing=8n hold=8n late={period/2}
.param start0={8n+late} stop1={8n+20*period}
.param assert1={stop1+spacing} release1={assert1+hold} start1={release1+spacing+late} stop2={release1+spacing+21*period}
.param assert2={stop2+spacing} release2={assert2+hold} start2={release2+spacing+late} finish={start2+2.75n}
.param edge=50p

* supplies ramp from zero, the bias block is enabled throughout
vcc vcc 0 pwl(0 0 300p {vcc})
vdd vdd 0 pwl(0 0 300p {vdd})
xbias vdd vbt vcc vdd 0 bias
xwvbt vbt 0 cparasitic c=200f

* 8 ghz bench clock, 500 mvppd, 50 ohm a side, 15 ps edges, running throughout
vsp srcp 0 pulse({vcc-1.0} {vcc-0.75} 50p 15p 15p 47.5p {period})
vsn srcn 0 pulse({vcc-0.75} {vcc-1.0} 50p 15p 15p 47.5p {period})
rsp srcp ck8p 50
rsn srcn ck8n 50
cpadp ck8p 0 30f
cpadn ck8n 0 30f

* cfg_clk register outputs through kit buffers
* control corners lie on the bench clock's 2.5 ps grid, so none falls femtoseconds from a clock corner
ven en_reg 0 pwl(0 0 {start0} 0 {start0+edge} {vdd} {stop1} {vdd} {stop1+edge} 0
+ {start1} 0 {start1+edge} {vdd} {stop2} {vdd} {stop2+edge} 0 {start2} 0 {start2+edge} {vdd})
vrst rst_reg 0 pwl(0 0 4n 0 {4n+edge} {vdd} {assert1} {vdd} {assert1+edge} 0
+ {release1} 0 {release1+edge} {vdd} {assert2} {vdd} {assert2+edge} 0 {release2} 0 {release2+edge} {vdd})
xben clock_en en_reg vdd 0 sg13g2_buf_2
xbrst reset_n rst_reg vdd 0 sg13g2_buf_2
xwen clock_en 0 cparasitic c=10f
xwrst reset_n 0 cparasitic c=20f

xclk ck8p ck8n c8p c8n c4ip c4in c4qp c4qn c2ep c2en c2op c2on ck1g clock_en reset_n vbt vcc vdd 0 clocking

* clock inputs of count latches: their clock pairs and tails, collectors where the data pairs hold them
* latches on one clock line with one phase and tail are merged into one multiplied load, which is
* exact because they share every node but their tails, and those move alike
.subckt clock_load ckp ckn vbt col units=3 count=1
xqp col ckp tail 0 npn13G2 Nx=1 m={count}
xqn col ckn tail 0 npn13G2 Nx=1 m={count}
xqt tail vbt te 0 npn13G2 Nx=1 m={count*units}
xrt te 0 0 rppd w=1u l=1.28u m={count*units}
.ends clock_load
vcol col 0 pwl(0 0 300p {vcc-0.9})

* 8 ghz: four slicers of two clock pairs each and four slave latches, odd path on the inverted phase
xs8p c8p c8n vbt col clock_load units=2 count=4
xs8n c8n c8p vbt col clock_load units=2 count=4
xl8p c8p c8n vbt col clock_load count=2
xl8n c8n c8p vbt col clock_load count=2

* 4 ghz, each of i and q: first demux level and the two error flops of its path
xd4ip c4ip c4in vbt col clock_load units=2 count=2
xd4in c4in c4ip vbt col clock_load units=2 count=3
xf4ip c4ip c4in vbt col clock_load
xf4in c4in c4ip vbt col clock_load
xd4qp c4qp c4qn vbt col clock_load units=2 count=2
xd4qn c4qn c4qp vbt col clock_load units=2 count=3
xf4qp c4qp c4qn vbt col clock_load
xf4qn c4qn c4qp vbt col clock_load

* 2 ghz, each path: two second demux levels and the two error flops
xd2ep c2ep c2en vbt col clock_load units=2 count=4
xd2en c2en c2ep vbt col clock_load units=2 count=6
xf2ep c2ep c2en vbt col clock_load
xf2en c2en c2ep vbt col clock_load
xd2op c2op c2on vbt col clock_load units=2 count=4
xd2on c2on c2op vbt col clock_load units=2 count=6
xf2op c2op c2on vbt col clock_load
xf2on c2on c2op vbt col clock_load

* 1 ghz: clock inputs of the ten first 1:2 stages and the cmos divider's input buffer
xk1 ck1f ck1g vdd 0 sg13g2_inv_1 m=10
xkb ck1b ck1g vdd 0 sg13g2_buf_1

.option klu
* a 10 ps step limit lets the slow corner fail to converge on the first clock edge of a start
.tran 5p {finish} 0 5p uic
.save v(ck8p) v(ck8n) v(c8p) v(c8n) v(c4ip) v(c4in) v(c4qp) v(c4qn) v(c2ep) v(c2en) v(c2op) v(c2on)
+ v(xclk.c1p) v(xclk.c1n) v(ck1g) v(clock_en) v(reset_n) v(vbt) v(vdd)
.control
set noaskquit
run
let c8 = v(c8p) - v(c8n)
let c4i = v(c4ip) - v(c4in)
let c4q = v(c4qp) - v(c4qn)
let c2e = v(c2ep) - v(c2en)
let c2o = v(c2op) - v(c2on)
let c1 = v(xclk.c1p) - v(xclk.c1n)
let bench = v(ck8p) - v(ck8n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake_order.txt bench c8 c4i c4q c2e c2o c1 v(ck1g) v(clock_en) v(reset_n) v(vdd)
rusage all
.endc
.end
