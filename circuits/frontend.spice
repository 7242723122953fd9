* frontend: pads, termination and ctle
.subckt frontend padp padn cp cn trim0 trim1 trim2 trim3 boost0 boost1 boost2 boost3 boost4 mute vbt vterm vcc vdd vss
Xpadp padp vcc vss pad_esd
Xpadn padn vcc vss pad_esd
Xterm padp padn vterm vdd vss trim0 trim1 trim2 trim3 termination
Xctle padp padn cp cn boost0 boost1 boost2 boost3 boost4 mute vbt vcc vdd vss ctle

* summer inputs of both paths
Xwcp cp vss cparasitic c=15f
Xwcn cn vss cparasitic c=15f
.ends frontend
