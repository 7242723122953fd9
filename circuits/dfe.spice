* dfe: both half-rate paths' summers, slicers and slave latches
.subckt dfe cp cn c8p c8n dep den eep een dop don eop eon
+ tapbit0 tapbit1 tapunit1 tapunit2 tapunit3 tapunit4 tapunit5 tapunit6 tapunit7 tapunit8 tapunit9 tapunit10 tapunit11 tapunit12 tapunit13 tapunit14 tapunit15
+ tapbitc0 tapbitc1 tapunitc1 tapunitc2 tapunitc3 tapunitc4 tapunitc5 tapunitc6 tapunitc7 tapunitc8 tapunitc9 tapunitc10 tapunitc11 tapunitc12 tapunitc13 tapunitc14 tapunitc15
+ ref0 ref1 ref2 ref3 ref4 ref5 ode0 ode1 ode2 ode3 ode4 ode5 oee0 oee1 oee2 oee3 oee4 oee5
+ odo0 odo1 odo2 odo3 odo4 odo5 oeo0 oeo1 oeo2 oeo3 oeo4 oeo5 vbt vcc vdd vss
* even path, samples while c8 falls, tap from the odd data slicer
Xsume cp cn qop qon sep sen
+ tapbit0 tapbit1 tapunit1 tapunit2 tapunit3 tapunit4 tapunit5 tapunit6 tapunit7 tapunit8 tapunit9 tapunit10 tapunit11 tapunit12 tapunit13 tapunit14 tapunit15
+ tapbitc0 tapbitc1 tapunitc1 tapunitc2 tapunitc3 tapunitc4 tapunitc5 tapunitc6 tapunitc7 tapunitc8 tapunitc9 tapunitc10 tapunitc11 tapunitc12 tapunitc13 tapunitc14 tapunitc15 vbt vcc vdd vss summer
Xdatae sep sen c8p c8n qep qen ode0 ode1 ode2 ode3 ode4 ode5 vss vss vss vss vss vss vbt vcc vdd vss slicer
Xerrore sep sen c8p c8n rep ren oee0 oee1 oee2 oee3 oee4 oee5 ref0 ref1 ref2 ref3 ref4 ref5 vbt vcc vdd vss slicer
Xslavede qep qen c8n c8p dep den vbt vcc vdd vss cml_latch
Xslavee rep ren c8n c8p eep een vbt vcc vdd vss cml_latch

* odd path, samples while c8 rises, tap from the even data slicer
Xsumo cp cn qep qen sop son
+ tapbit0 tapbit1 tapunit1 tapunit2 tapunit3 tapunit4 tapunit5 tapunit6 tapunit7 tapunit8 tapunit9 tapunit10 tapunit11 tapunit12 tapunit13 tapunit14 tapunit15
+ tapbitc0 tapbitc1 tapunitc1 tapunitc2 tapunitc3 tapunitc4 tapunitc5 tapunitc6 tapunitc7 tapunitc8 tapunitc9 tapunitc10 tapunitc11 tapunitc12 tapunitc13 tapunitc14 tapunitc15 vbt vcc vdd vss summer
Xdatao sop son c8n c8p qop qon odo0 odo1 odo2 odo3 odo4 odo5 vss vss vss vss vss vss vbt vcc vdd vss slicer
Xerroro sop son c8n c8p rop ron oeo0 oeo1 oeo2 oeo3 oeo4 oeo5 ref0 ref1 ref2 ref3 ref4 ref5 vbt vcc vdd vss slicer
Xslavedo qop qon c8p c8n dop don vbt vcc vdd vss cml_latch
Xslaveo rop ron c8p c8n eop eon vbt vcc vdd vss cml_latch

* tap feedback between the paths
Xwqep qep vss cparasitic c=10f
Xwqen qen vss cparasitic c=10f
Xwqop qop vss cparasitic c=10f
Xwqon qon vss cparasitic c=10f
.ends dfe
