* cmos_clocks
.subckt cmos_clocks ck1g ck500 ck250 reset_n vdd vss

* input buffer
Xinput clock ck1g vdd vss sg13g2_buf_1                  ; smallest load on the converter
Xinvert clockn clock vdd vss sg13g2_inv_1               ; two flop clocks
Xhigh high vdd vss sg13g2_tiehi                         ; constant one for the release

* reset release on the falling edge
* Both flops clear at once with reset_n, and the dividers leave reset one and a half ck1g
* periods after reset_n rises, so the first ck1g rising edge that they see is never a runt.
Xsyncfirst syncfirst syncfirstn clockn high reset_n vdd vss sg13g2_dfrbp_1  ; drives one flop
Xsyncsecond release releasen clockn syncfirst reset_n vdd vss sg13g2_dfrbp_1 ; drives two resets

* dividers
Xhalf half halfn clock halfn release vdd vss sg13g2_dfrbp_1        ; drives a buffer and a flop clock
Xquarter quarter quartern half quartern release vdd vss sg13g2_dfrbp_1 ; drives one buffer

* output buffers
Xbuffer500 ck500 half vdd vss sg13g2_buf_2              ; two stage clocks and wire, 20 fF
Xbuffer250 ck250 quarter vdd vss sg13g2_buf_4           ; four stage clocks, a buffer, the logic and wire, 40 fF

* wire loads
XCclock clock vss cparasitic c=4f
XCclockn clockn vss cparasitic c=2f
XCsyncfirst syncfirst vss cparasitic c=1f
XCrelease release vss cparasitic c=2f
XChalf half vss cparasitic c=2f
XCquarter quarter vss cparasitic c=2f
.ends cmos_clocks
