* cmos: clocks, full 1:8 on lane e0, first stage as the load of every other lane
.subckt cmos e0 e1 e2 e3 o0 o1 o2 o3 erre erro ck1g w0 w1 w2 w3 w4 w5 w6 w7 ck250 cmos_reset_n vdd vss
Xclocks ck1g ck500 ck250 cmos_reset_n vdd vss cmos_clocks
Xdemux8 e0 ck1g ck500 ck250 w0 w1 w2 w3 w4 w5 w6 w7 vdd vss cmos_demux8
Xle1 e1 ck1g e1_rise e1_fall vdd vss cmos_stage1
Xle2 e2 ck1g e2_rise e2_fall vdd vss cmos_stage1
Xle3 e3 ck1g e3_rise e3_fall vdd vss cmos_stage1
Xlo0 o0 ck1g o0_rise o0_fall vdd vss cmos_stage1
Xlo1 o1 ck1g o1_rise o1_fall vdd vss cmos_stage1
Xlo2 o2 ck1g o2_rise o2_fall vdd vss cmos_stage1
Xlo3 o3 ck1g o3_rise o3_fall vdd vss cmos_stage1
Xlerre erre ck1g erre_rise erre_fall vdd vss cmos_stage1
Xlerro erro ck1g erro_rise erro_fall vdd vss cmos_stage1
.ends cmos
