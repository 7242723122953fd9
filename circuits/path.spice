* path: one half-rate path of the dfe with its slave latches, cml 1:4, error flops and converters
.subckt path inp inn tapp tapn dqp dqn c8p c8n c4p c4n c2p c2n l0 l1 l2 l3 err
+ tap0 tap1 tap2 tap3 tap4 tap5 od0 od1 od2 od3 od4 od5 oe0 oe1 oe2 oe3 oe4 oe5 lv0 lv1 lv2 lv3 lv4 lv5 vbt vcc vdd vss
* summer and slicers
Xsum inp inn tapp tapn sp sn tap0 tap1 tap2 tap3 tap4 tap5 vbt vcc vdd vss summer
Xdata sp sn c8p c8n dqp dqn od0 od1 od2 od3 od4 od5 vss vss vss vss vss vss vbt vcc vdd vss slicer
Xerror sp sn c8p c8n eqp eqn oe0 oe1 oe2 oe3 oe4 oe5 lv0 lv1 lv2 lv3 lv4 lv5 vbt vcc vdd vss slicer

* slave latches
Xdslave dqp dqn c8n c8p fp fn vbt vcc vss cml_latch
Xeslave eqp eqn c8n c8p gp gn vbt vcc vss cml_latch

* cml 1:4 on the path's own 4 GHz and 2 GHz phases
Xdm4 fp fn c4p c4n ap an bp bn vbt vcc vss demux2
Xdm2a ap an c2p c2n aap aan abp abn vbt vcc vss demux2
Xdm2b bp bn c2p c2n bap ban bbp bbn vbt vcc vss demux2

* error subsample flops, timed as the ms branches of lane 0
Xef4m gp gn c4p c4n ef1p ef1n vbt vcc vss cml_latch
Xef4s ef1p ef1n c4n c4p ef2p ef2n vbt vcc vss cml_latch
Xef2m ef2p ef2n c2p c2n ef3p ef3n vbt vcc vss cml_latch
Xef2s ef3p ef3n c2n c2p ep en vbt vcc vss cml_latch

* converters
Xc0 aap aan l0 vbt vcc vdd vss cml_to_cmos
Xc1 abp abn l1 vbt vcc vdd vss cml_to_cmos
Xc2 bap ban l2 vbt vcc vdd vss cml_to_cmos
Xc3 bbp bbn l3 vbt vcc vdd vss cml_to_cmos
Xce ep en err vbt vcc vdd vss cml_to_cmos
.ends path
