* input devices of one first 1:2 stage of the cmos 1:8, the load of a converter output that
* carries no full 1:8 in the lane testbench
.subckt stage1_inputs d ck vdd vss

* data input inverter
XMn vss d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMp vdd d vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* clock inverter input
XMnc vss ck vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
XMpc vdd ck vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
.ends stage1_inputs
