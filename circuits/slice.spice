* slice: pads to the eight converter outputs, the full cmos 1:8 of lane e0 and the clocks
.subckt slice padp padn ck8p ck8n
+ e0 e1 e2 e3 o0 o1 o2 o3 erre erro w0 w1 w2 w3 w4 w5 w6 w7 ck1g ck250
+ trim0 trim1 trim2 trim3 boost0 boost1 boost2 boost3 boost4 mute
+ tap0 tap1 tap2 tap3 tap4 tap5 ref0 ref1 ref2 ref3 ref4 ref5
+ ode0 ode1 ode2 ode3 ode4 ode5 oee0 oee1 oee2 oee3 oee4 oee5
+ odo0 odo1 odo2 odo3 odo4 odo5 oeo0 oeo1 oeo2 oeo3 oeo4 oeo5
+ bias_en clock_en reset_n cmos_reset_n vterm vcc vdd vss
* input
Xpadp padp vcc vss pad_esd
Xpadn padn vcc vss pad_esd
Xterm padp padn vterm vdd vss trim0 trim1 trim2 trim3 termination
Xctle padp padn cp cn boost0 boost1 boost2 boost3 boost4 mute vbt vcc vdd vss ctle
Xwcp cp vss cparasitic c=15f
Xwcn cn vss cparasitic c=15f

* half-rate paths, each tap driven by the opposite data slicer
Xeven cp cn dop don dep den c8p c8n c4ip c4in c2ep c2en e0 e1 e2 e3 erre
+ tap0 tap1 tap2 tap3 tap4 tap5 ode0 ode1 ode2 ode3 ode4 ode5 oee0 oee1 oee2 oee3 oee4 oee5 ref0 ref1 ref2 ref3 ref4 ref5 vbt vcc vdd vss path
Xodd cp cn dep den dop don c8n c8p c4qp c4qn c2op c2on o0 o1 o2 o3 erro
+ tap0 tap1 tap2 tap3 tap4 tap5 odo0 odo1 odo2 odo3 odo4 odo5 oeo0 oeo1 oeo2 oeo3 oeo4 oeo5 ref0 ref1 ref2 ref3 ref4 ref5 vbt vcc vdd vss path
Xwdep dep vss cparasitic c=10f
Xwden den vss cparasitic c=10f
Xwdop dop vss cparasitic c=10f
Xwdon don vss cparasitic c=10f

* clocks
Xckbuf ck8p ck8n c8p c8n clock_en vbt vcc vdd vss clock_buffer
Xwc8p c8p vss cparasitic c=60f
Xwc8n c8n vss cparasitic c=60f
Xdiv4 c8p c8n c4ip c4in c4qp c4qn reset_n vbt vcc vdd vss cml_divider
Xdiv2e c4ip c4in c2ep c2en c2eqp c2eqn reset_n vbt vcc vdd vss cml_divider
Xdiv2o c4qp c4qn c2op c2on c2oqp c2oqn reset_n vbt vcc vdd vss cml_divider
Xdiv1 c2ep c2en c1p c1n c1qp c1qn reset_n vbt vcc vdd vss cml_divider
Xwc4ip c4ip vss cparasitic c=40f
Xwc4in c4in vss cparasitic c=40f
Xwc4qp c4qp vss cparasitic c=40f
Xwc4qn c4qn vss cparasitic c=40f
Xwc2ep c2ep vss cparasitic c=30f
Xwc2en c2en vss cparasitic c=30f
Xwc2op c2op vss cparasitic c=30f
Xwc2on c2on vss cparasitic c=30f
Xc1g c1p c1n ck1g vbt vcc vdd vss cml_to_cmos
Xcmosck ck1g ck500 ck250 cmos_reset_n vdd vss cmos_clocks

* cmos 1:8, full on lane e0, first stage as the load of every other lane
Xdemux8 e0 ck1g ck500 ck250 w0 w1 w2 w3 w4 w5 w6 w7 vdd vss cmos_demux8
Xl1 e1 ck1g load1a load1b vdd vss cmos_stage1
Xl2 e2 ck1g load2a load2b vdd vss cmos_stage1
Xl3 e3 ck1g load3a load3b vdd vss cmos_stage1
Xl4 o0 ck1g load4a load4b vdd vss cmos_stage1
Xl5 o1 ck1g load5a load5b vdd vss cmos_stage1
Xl6 o2 ck1g load6a load6b vdd vss cmos_stage1
Xl7 o3 ck1g load7a load7b vdd vss cmos_stage1
Xl8 erre ck1g load8a load8b vdd vss cmos_stage1
Xl9 erro ck1g load9a load9b vdd vss cmos_stage1

* bias
Xbias bias_en vbt vcc vdd vss bias
Xwvbt vbt vss cparasitic c=200f
.ends slice
