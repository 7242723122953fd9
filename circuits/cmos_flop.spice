* cmos_flop
.subckt cmos_flop d ck q vdd vss

* input stage, follows d while ck is low
XMdatap pull d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; two pmos in series against one nmos
XMclockp sample ck pull vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; two pmos in series against one nmos
XMdatan sample d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; light load on d

* precharged stage, evaluates on the rising edge
XMprecharge hold ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; has the whole low phase
XMevaluate hold sample foot vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; discharges hold ahead of the output stage
XMfoot foot ck vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u       ; discharges hold ahead of the output stage

* output latch, transparent while ck is high
* latch floats while ck is low, as hold does while ck is high, so the flop keeps its state only
* while ck runs. Both phases held for 50 ns at ff and 105 C.
XMlatchp latch hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; rises as fast as the nmos pair falls
XMlatchck latch ck drain vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u ; weaker than the precharged stage, to keep the glitch on latch small
XMlatchn drain hold vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u  ; weaker than the precharged stage, to keep the glitch on latch small

* output
XMoutn q latch vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u      ; a stage input or a logic flop, and wire
XMoutp q latch vdd vdd sg13_lv_pmos w=0.64u l=0.13u as=0.218p ad=0.218p ps=1.96u pd=1.96u      ; a stage input or a logic flop, and wire

* wire loads
XCsample sample vss cparasitic c=0.5f
XChold hold vss cparasitic c=0.5f
XClatch latch vss cparasitic c=0.5f
.ends cmos_flop
