* clocking: 8 GHz buffer, cml dividers and the 1 GHz converter
.subckt clocking ck8p ck8n c8p c8n c4ip c4in c4qp c4qn c2ep c2en c2op c2on ck1g clock_en reset_n vbt vcc vdd vss
Xckbuf ck8p ck8n c8p c8n clock_en vbt vcc vdd vss clock_buffer
Xwc8p c8p vss cparasitic c=60f
Xwc8n c8n vss cparasitic c=60f

* 8 to 4, 4 to 2 for each path, 2 to 1 from the even path
Xdiv4 c8p c8n c4ip c4in c4qp c4qn reset_n vbt vcc vdd vss cml_divider
Xdiv2e c4ip c4in c2ep c2en c2eqp c2eqn reset_n vbt vcc vdd vss cml_divider drive=3
Xdiv2o c4qp c4qn c2op c2on c2oqp c2oqn reset_n vbt vcc vdd vss cml_divider drive=3
Xdiv1 c2ep c2en c1p c1n c1qp c1qn reset_n vbt vcc vdd vss cml_divider drive=2
Xwc4ip c4ip vss cparasitic c=40f
Xwc4in c4in vss cparasitic c=40f
Xwc4qp c4qp vss cparasitic c=40f
Xwc4qn c4qn vss cparasitic c=40f
Xwc2ep c2ep vss cparasitic c=30f
Xwc2en c2en vss cparasitic c=30f
Xwc2op c2op vss cparasitic c=30f
Xwc2on c2on vss cparasitic c=30f

* 1 GHz to cmos through the data converter cell, so clock and data track
Xc1g c1p c1n ck1g vbt vcc vdd vss cml_to_cmos series=5.33u   ; 1.44 kohm, clock levels sit 0.75 V lower
.ends clocking
