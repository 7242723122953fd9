* slice: pads to the ten converter outputs and the 1 GHz clock, cml and converters only
.subckt slice padp padn ck8p ck8n e0 e1 e2 e3 o0 o1 o2 o3 erre erro ck1g
+ trim0 trim1 trim2 trim3 boost0 boost1 boost2 boost3 boost4 mute
+ tapbit0 tapbit1 tapunit1 tapunit2 tapunit3 tapunit4 tapunit5 tapunit6 tapunit7 tapunit8 tapunit9 tapunit10 tapunit11 tapunit12 tapunit13 tapunit14 tapunit15
+ tapbitc0 tapbitc1 tapunitc1 tapunitc2 tapunitc3 tapunitc4 tapunitc5 tapunitc6 tapunitc7 tapunitc8 tapunitc9 tapunitc10 tapunitc11 tapunitc12 tapunitc13 tapunitc14 tapunitc15
+ ref0 ref1 ref2 ref3 ref4 ref5
+ ode0 ode1 ode2 ode3 ode4 ode5 oee0 oee1 oee2 oee3 oee4 oee5 odo0 odo1 odo2 odo3 odo4 odo5 oeo0 oeo1 oeo2 oeo3 oeo4 oeo5
+ bias_en clock_en reset_n vterm vcc vdd vss
Xfrontend padp padn cp cn trim0 trim1 trim2 trim3 boost0 boost1 boost2 boost3 boost4 mute vbt vterm vcc vdd vss frontend
Xdfe cp cn c8p c8n dep den eep een dop don eop eon
+ tapbit0 tapbit1 tapunit1 tapunit2 tapunit3 tapunit4 tapunit5 tapunit6 tapunit7 tapunit8 tapunit9 tapunit10 tapunit11 tapunit12 tapunit13 tapunit14 tapunit15
+ tapbitc0 tapbitc1 tapunitc1 tapunitc2 tapunitc3 tapunitc4 tapunitc5 tapunitc6 tapunitc7 tapunitc8 tapunitc9 tapunitc10 tapunitc11 tapunitc12 tapunitc13 tapunitc14 tapunitc15
+ ref0 ref1 ref2 ref3 ref4 ref5 ode0 ode1 ode2 ode3 ode4 ode5 oee0 oee1 oee2 oee3 oee4 oee5
+ odo0 odo1 odo2 odo3 odo4 odo5 oeo0 oeo1 oeo2 oeo3 oeo4 oeo5 vbt vcc vdd vss dfe
Xclocking ck8p ck8n c8p c8n c4ip c4in c4qp c4qn c2ep c2en c2op c2on ck1g clock_en reset_n vbt vcc vdd vss clocking

* even path on 4 GHz I, odd path on 4 GHz Q
Xdemuxe dep den eep een c4ip c4in c2ep c2en e0 e1 e2 e3 erre vbt vcc vdd vss demux4
Xdemuxo dop don eop eon c4qp c4qn c2op c2on o0 o1 o2 o3 erro vbt vcc vdd vss demux4

Xbias bias_en vbt vcc vdd vss bias
Xwvbt vbt vss cparasitic c=200f
.ends slice
