* ctle: two degenerated hbt stages with a switched emitter capacitor bank
.subckt ctle inp inn outp outn boost0 boost1 boost2 boost3 boost4 mute vbt vcc vdd vss

* input stage
XRl1p vcc midn vss rppd w=2u l=1.66u   ; 250 ohm, 0.25 v drop at 1 ma
XRl1n vcc midp vss rppd w=2u l=1.66u   ; matches XRl1p
XQ1p midn inp e1p vss npn13G2 Nx=1   ; 1 ma, small base for the input capacitance budget
XQ1n midp inn e1n vss npn13G2 Nx=1   ; matches XQ1p
XRe1 e1p e1n vss rppd w=1u l=1.277u   ; 400 ohm, low-frequency gain of the input stage

* input stage tails, four units a side
* Each unit is its own instance, because the kit draws the hbt area mismatch once an instance and
* a device written with m would carry one draw for all its units.
XQt1p0 e1p vbt t1p vss npn13G2 Nx=1   ; 0.25 ma tail unit
XQt1p1 e1p vbt t1p vss npn13G2 Nx=1   ; matches XQt1p0
XQt1p2 e1p vbt t1p vss npn13G2 Nx=1   ; matches XQt1p0
XQt1p3 e1p vbt t1p vss npn13G2 Nx=1   ; matches XQt1p0
XQt1n0 e1n vbt t1n vss npn13G2 Nx=1   ; matches XQt1p0
XQt1n1 e1n vbt t1n vss npn13G2 Nx=1   ; matches XQt1p0
XQt1n2 e1n vbt t1n vss npn13G2 Nx=1   ; matches XQt1p0
XQt1n3 e1n vbt t1n vss npn13G2 Nx=1   ; matches XQt1p0
XRt1p0 t1p foot1 vss rppd w=1u l=1.28u   ; 400 ohm tail unit resistor
XRt1p1 t1p foot1 vss rppd w=1u l=1.28u   ; matches XRt1p0
XRt1p2 t1p foot1 vss rppd w=1u l=1.28u   ; matches XRt1p0
XRt1p3 t1p foot1 vss rppd w=1u l=1.28u   ; matches XRt1p0
XRt1n0 t1n foot1 vss rppd w=1u l=1.28u   ; matches XRt1p0
XRt1n1 t1n foot1 vss rppd w=1u l=1.28u   ; matches XRt1p0
XRt1n2 t1n foot1 vss rppd w=1u l=1.28u   ; matches XRt1p0
XRt1n3 t1n foot1 vss rppd w=1u l=1.28u   ; matches XRt1p0

* mute, a differential short behind the termination
* The short is sized for return loss, not for depth. It takes only 0.2 to 0.4 db off a driver that
* keeps sending, so offset calibration needs the far-end driver idle.
XMsh inp muteg inn vcc sg13_hv_pmos w=4.5u l=0.4u ng=5 as=0.99p ad=0.99p ps=7.6u pd=7.6u   ; largest that keeps return loss within 0.1 db at every corner, 1.3 kohm on at typical, odd fingers load both pins alike
XMgn muteg muteh vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static, mute moves only around calibration
XMgp muteg muteh vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; holds the short's gate at vcc while mute is low

* output stage
XRl2p vcc outn vss rppd w=2u l=1.27u   ; 200 ohm, 0.3 v drop at 1.5 ma
XRl2n vcc outp vss rppd w=2u l=1.27u   ; matches XRl2p
XQ2p outn midp e2p vss npn13G2 Nx=1   ; 1.5 ma
XQ2n outp midn e2n vss npn13G2 Nx=1   ; matches XQ2p
XRe2 e2p e2n vss rppd w=1u l=1.664u   ; 500 ohm, low-frequency gain of the output stage

* output stage tails, six units a side
XQt2p0 e2p vbt t2p vss npn13G2 Nx=1   ; 0.25 ma tail unit
XQt2p1 e2p vbt t2p vss npn13G2 Nx=1   ; matches XQt2p0
XQt2p2 e2p vbt t2p vss npn13G2 Nx=1   ; matches XQt2p0
XQt2p3 e2p vbt t2p vss npn13G2 Nx=1   ; matches XQt2p0
XQt2p4 e2p vbt t2p vss npn13G2 Nx=1   ; matches XQt2p0
XQt2p5 e2p vbt t2p vss npn13G2 Nx=1   ; matches XQt2p0
XQt2n0 e2n vbt t2n vss npn13G2 Nx=1   ; matches XQt2p0
XQt2n1 e2n vbt t2n vss npn13G2 Nx=1   ; matches XQt2p0
XQt2n2 e2n vbt t2n vss npn13G2 Nx=1   ; matches XQt2p0
XQt2n3 e2n vbt t2n vss npn13G2 Nx=1   ; matches XQt2p0
XQt2n4 e2n vbt t2n vss npn13G2 Nx=1   ; matches XQt2p0
XQt2n5 e2n vbt t2n vss npn13G2 Nx=1   ; matches XQt2p0
XRt2p0 t2p foot2 vss rppd w=1u l=1.28u   ; 400 ohm tail unit resistor
XRt2p1 t2p foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0
XRt2p2 t2p foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0
XRt2p3 t2p foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0
XRt2p4 t2p foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0
XRt2p5 t2p foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0
XRt2n0 t2n foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0
XRt2n1 t2n foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0
XRt2n2 t2n foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0
XRt2n3 t2n foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0
XRt2n4 t2n foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0
XRt2n5 t2n foot2 vss rppd w=1u l=1.28u   ; matches XRt2p0

* tail feet, 20 um a unit, lifted to vdd while the slice is idle
XMf1 foot1 footgate vss vss sg13_lv_nmos w=160u l=0.13u as=54.4p ad=54.4p ps=320.68u pd=320.68u   ; eight units
XRf1 vdd foot1 vss rhigh w=0.5u l=100u   ; 260 kohm
XMf2 foot2 footgate vss vss sg13_lv_nmos w=240u l=0.13u as=81.6p ad=81.6p ps=480.68u pd=480.68u   ; twelve units
XRf2 vdd foot2 vss rhigh w=0.5u l=100u   ; 260 kohm

* foot gates at vdd level
XMfin footgateb vbt vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; vbt to a vdd-level foot gate
XMfip footgateb vbt vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; weak, vbt sits 0.2 to 0.4 v below vdd
XMfon footgate footgateb vss vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMfop footgate footgateb vdd vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u   ; a tenth of both feet, on within about 0.2 ns

XCmp midp vss cap_cmim w=4.3u l=4.3u   ; 28 ff, moves the peak of the top code down to about 13 ghz
XCmn midn vss cap_cmim w=4.3u l=4.3u   ; matches XCmp

* boost banks, one binary-weighted leg a bit in each stage
* Each leg is a mim pair with an hv nmos between the bottom plates, held at vss by rhigh, so the
* switch works from a vcc-level gate with its source near 0 v and only the leg's weight comes from m.
XCa10 e1p xa10 cap_cmim w=2.0u l=2.0u m=1   ; one boost unit
XCb10 e1n xb10 cap_cmim w=2.0u l=2.0u m=1   ; matches XCa10
XMs10 xa10 gate0 xb10 vss sg13_hv_nmos w=2u l=0.45u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.2 kohm on at slow, a fifth of the leg reactance at 8 ghz
XRba10 xa10 vss vss rhigh w=0.5u l=10u m=1   ; bias, scaled so the weights stay binary when off
XRbb10 xb10 vss vss rhigh w=0.5u l=10u m=1   ; matches XRba10
XCa11 e1p xa11 cap_cmim w=2.0u l=2.0u m=2   ; 2 boost units
XCb11 e1n xb11 cap_cmim w=2.0u l=2.0u m=2   ; matches XCa11
XMs11 xa11 gate1 xb11 vss sg13_hv_nmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.2 kohm on at slow, a fifth of the leg reactance at 8 ghz
XRba11 xa11 vss vss rhigh w=0.5u l=10u m=2   ; bias, scaled so the weights stay binary when off
XRbb11 xb11 vss vss rhigh w=0.5u l=10u m=2   ; matches XRba11
XCa12 e1p xa12 cap_cmim w=2.0u l=2.0u m=4   ; 4 boost units
XCb12 e1n xb12 cap_cmim w=2.0u l=2.0u m=4   ; matches XCa12
XMs12 xa12 gate2 xb12 vss sg13_hv_nmos w=2u l=0.45u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.2 kohm on at slow, a fifth of the leg reactance at 8 ghz
XRba12 xa12 vss vss rhigh w=0.5u l=10u m=4   ; bias, scaled so the weights stay binary when off
XRbb12 xb12 vss vss rhigh w=0.5u l=10u m=4   ; matches XRba12
XCa13 e1p xa13 cap_cmim w=2.0u l=2.0u m=8   ; 8 boost units
XCb13 e1n xb13 cap_cmim w=2.0u l=2.0u m=8   ; matches XCa13
XMs13 xa13 gate3 xb13 vss sg13_hv_nmos w=2u l=0.45u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.2 kohm on at slow, a fifth of the leg reactance at 8 ghz
XRba13 xa13 vss vss rhigh w=0.5u l=10u m=8   ; bias, scaled so the weights stay binary when off
XRbb13 xb13 vss vss rhigh w=0.5u l=10u m=8   ; matches XRba13
XCa14 e1p xa14 cap_cmim w=2.0u l=2.0u m=16   ; 16 boost units
XCb14 e1n xb14 cap_cmim w=2.0u l=2.0u m=16   ; matches XCa14
XMs14 xa14 gate4 xb14 vss sg13_hv_nmos w=2u l=0.45u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.2 kohm on at slow, a fifth of the leg reactance at 8 ghz
XRba14 xa14 vss vss rhigh w=0.5u l=10u m=16   ; bias, scaled so the weights stay binary when off
XRbb14 xb14 vss vss rhigh w=0.5u l=10u m=16   ; matches XRba14

XCa20 e2p xa20 cap_cmim w=2.2u l=2.2u m=1   ; one boost unit
XCb20 e2n xb20 cap_cmim w=2.2u l=2.2u m=1   ; matches XCa20
XMs20 xa20 gate0 xb20 vss sg13_hv_nmos w=2u l=0.45u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.2 kohm on at slow, a fifth of the leg reactance at 8 ghz
XRba20 xa20 vss vss rhigh w=0.5u l=10u m=1   ; bias, scaled so the weights stay binary when off
XRbb20 xb20 vss vss rhigh w=0.5u l=10u m=1   ; matches XRba20
XCa21 e2p xa21 cap_cmim w=2.2u l=2.2u m=2   ; 2 boost units
XCb21 e2n xb21 cap_cmim w=2.2u l=2.2u m=2   ; matches XCa21
XMs21 xa21 gate1 xb21 vss sg13_hv_nmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.2 kohm on at slow, a fifth of the leg reactance at 8 ghz
XRba21 xa21 vss vss rhigh w=0.5u l=10u m=2   ; bias, scaled so the weights stay binary when off
XRbb21 xb21 vss vss rhigh w=0.5u l=10u m=2   ; matches XRba21
XCa22 e2p xa22 cap_cmim w=2.2u l=2.2u m=4   ; 4 boost units
XCb22 e2n xb22 cap_cmim w=2.2u l=2.2u m=4   ; matches XCa22
XMs22 xa22 gate2 xb22 vss sg13_hv_nmos w=2u l=0.45u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.2 kohm on at slow, a fifth of the leg reactance at 8 ghz
XRba22 xa22 vss vss rhigh w=0.5u l=10u m=4   ; bias, scaled so the weights stay binary when off
XRbb22 xb22 vss vss rhigh w=0.5u l=10u m=4   ; matches XRba22
XCa23 e2p xa23 cap_cmim w=2.2u l=2.2u m=8   ; 8 boost units
XCb23 e2n xb23 cap_cmim w=2.2u l=2.2u m=8   ; matches XCa23
XMs23 xa23 gate3 xb23 vss sg13_hv_nmos w=2u l=0.45u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.2 kohm on at slow, a fifth of the leg reactance at 8 ghz
XRba23 xa23 vss vss rhigh w=0.5u l=10u m=8   ; bias, scaled so the weights stay binary when off
XRbb23 xb23 vss vss rhigh w=0.5u l=10u m=8   ; matches XRba23
XCa24 e2p xa24 cap_cmim w=2.2u l=2.2u m=16   ; 16 boost units
XCb24 e2n xb24 cap_cmim w=2.2u l=2.2u m=16   ; matches XCa24
XMs24 xa24 gate4 xb24 vss sg13_hv_nmos w=2u l=0.45u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.2 kohm on at slow, a fifth of the leg reactance at 8 ghz
XRba24 xa24 vss vss rhigh w=0.5u l=10u m=16   ; bias, scaled so the weights stay binary when off
XRbb24 xb24 vss vss rhigh w=0.5u l=10u m=16   ; matches XRba24

* level shifters and gate drivers
* Every device of a bit carries the multiplier of its leg, so each unit of switches has its own
* identical shifter and driver, and all bits of a code step move together.
* The latch pull-up is slow, so the driver's first inverter trips low and pulls up weakly, which
* delays the falling gate by about as much as the rising gate waits for the latch.
XMpib0 boost0b boost0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static inverter
XMnib0 boost0b boost0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; static inverter
XMnab0 shiftb0 boost0 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; overpowers the pull-up at 1.14 v gate drive and 105 c
XMnbb0 shift0 boost0b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matches XMnab0
XMpab0 shiftb0 shift0 vcc vcc sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; latch pull-up, weak so the pull-down wins
XMpbb0 shift0 shiftb0 vcc vcc sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; matches XMpab0
XMnd0 drive0 shift0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; low threshold for the slow rising shift
XMpd0 drive0 shift0 vcc vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak, balances the two gate edges
XMng0 gate0 drive0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; two switches and wire within about 100 ps at typical
XMpg0 gate0 drive0 vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches XMng0 in drive

XMpib1 boost1b boost1 vdd vdd sg13_lv_pmos w=1u l=0.13u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 2 units of XMpib0
XMnib1 boost1b boost1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 2 units of XMnib0
XMnab1 shiftb1 boost1 vss vss sg13_hv_nmos w=4u l=0.45u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 2 units of XMnab0
XMnbb1 shift1 boost1b vss vss sg13_hv_nmos w=4u l=0.45u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 2 units of XMnbb0
XMpab1 shiftb1 shift1 vcc vcc sg13_hv_pmos w=0.5u l=0.5u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 2 units of XMpab0
XMpbb1 shift1 shiftb1 vcc vcc sg13_hv_pmos w=0.5u l=0.5u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 2 units of XMpbb0
XMnd1 drive1 shift1 vss vss sg13_hv_nmos w=1u l=0.45u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 2 units of XMnd0
XMpd1 drive1 shift1 vcc vcc sg13_hv_pmos w=0.5u l=0.45u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 2 units of XMpd0
XMng1 gate1 drive1 vss vss sg13_hv_nmos w=1u l=0.45u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 2 units of XMng0
XMpg1 gate1 drive1 vcc vcc sg13_hv_pmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 2 units of XMpg0

XMpib2 boost2b boost2 vdd vdd sg13_lv_pmos w=1u l=0.13u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 4 units of XMpib0
XMnib2 boost2b boost2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 4 units of XMnib0
XMnab2 shiftb2 boost2 vss vss sg13_hv_nmos w=4u l=0.45u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 4 units of XMnab0
XMnbb2 shift2 boost2b vss vss sg13_hv_nmos w=4u l=0.45u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 4 units of XMnbb0
XMpab2 shiftb2 shift2 vcc vcc sg13_hv_pmos w=0.5u l=0.5u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 4 units of XMpab0
XMpbb2 shift2 shiftb2 vcc vcc sg13_hv_pmos w=0.5u l=0.5u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 4 units of XMpbb0
XMnd2 drive2 shift2 vss vss sg13_hv_nmos w=1u l=0.45u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 4 units of XMnd0
XMpd2 drive2 shift2 vcc vcc sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 4 units of XMpd0
XMng2 gate2 drive2 vss vss sg13_hv_nmos w=1u l=0.45u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 4 units of XMng0
XMpg2 gate2 drive2 vcc vcc sg13_hv_pmos w=2u l=0.45u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 4 units of XMpg0

XMpib3 boost3b boost3 vdd vdd sg13_lv_pmos w=1u l=0.13u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 8 units of XMpib0
XMnib3 boost3b boost3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 8 units of XMnib0
XMnab3 shiftb3 boost3 vss vss sg13_hv_nmos w=4u l=0.45u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 8 units of XMnab0
XMnbb3 shift3 boost3b vss vss sg13_hv_nmos w=4u l=0.45u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 8 units of XMnbb0
XMpab3 shiftb3 shift3 vcc vcc sg13_hv_pmos w=0.5u l=0.5u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 8 units of XMpab0
XMpbb3 shift3 shiftb3 vcc vcc sg13_hv_pmos w=0.5u l=0.5u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 8 units of XMpbb0
XMnd3 drive3 shift3 vss vss sg13_hv_nmos w=1u l=0.45u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 8 units of XMnd0
XMpd3 drive3 shift3 vcc vcc sg13_hv_pmos w=0.5u l=0.45u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 8 units of XMpd0
XMng3 gate3 drive3 vss vss sg13_hv_nmos w=1u l=0.45u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 8 units of XMng0
XMpg3 gate3 drive3 vcc vcc sg13_hv_pmos w=2u l=0.45u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 8 units of XMpg0

XMpib4 boost4b boost4 vdd vdd sg13_lv_pmos w=1u l=0.13u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 16 units of XMpib0
XMnib4 boost4b boost4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 16 units of XMnib0
XMnab4 shiftb4 boost4 vss vss sg13_hv_nmos w=4u l=0.45u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 16 units of XMnab0
XMnbb4 shift4 boost4b vss vss sg13_hv_nmos w=4u l=0.45u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 16 units of XMnbb0
XMpab4 shiftb4 shift4 vcc vcc sg13_hv_pmos w=0.5u l=0.5u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 16 units of XMpab0
XMpbb4 shift4 shiftb4 vcc vcc sg13_hv_pmos w=0.5u l=0.5u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 16 units of XMpbb0
XMnd4 drive4 shift4 vss vss sg13_hv_nmos w=1u l=0.45u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 16 units of XMnd0
XMpd4 drive4 shift4 vcc vcc sg13_hv_pmos w=0.5u l=0.45u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 16 units of XMpd0
XMng4 gate4 drive4 vss vss sg13_hv_nmos w=1u l=0.45u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 16 units of XMng0
XMpg4 gate4 drive4 vcc vcc sg13_hv_pmos w=2u l=0.45u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 16 units of XMpg0

* mute level shifter
XMpim muteb mute vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static inverter
XMnim muteb mute vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; static inverter
XMnam mutehn mute vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; overpowers the pull-up at 1.14 v gate drive
XMnbm muteh muteb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches XMnam
XMpam mutehn muteh vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up
XMpbm muteh mutehn vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up
XRmd muteh vss vss rhigh w=0.5u l=100u   ; 260 kohm, holds the short off while the latch has no state

* wire loads
XCwm1 midp vss cparasitic c=5f
XCwm2 midn vss cparasitic c=5f
XCwo1 outp vss cparasitic c=5f
XCwo2 outn vss cparasitic c=5f
XCwe1 e1p vss cparasitic c=2f
XCwe2 e1n vss cparasitic c=2f
XCwe3 e2p vss cparasitic c=2f
XCwe4 e2n vss cparasitic c=2f
XCwmg muteg vss cparasitic c=2f
* gate lines grow with the leg, shifter nodes with the units
XCwg0 gate0 vss cparasitic c=2.25f
XCwg1 gate1 vss cparasitic c=2.5f
XCwg2 gate2 vss cparasitic c=3f
XCwg3 gate3 vss cparasitic c=4f
XCwg4 gate4 vss cparasitic c=6f
XCws0 shift0 vss cparasitic c=0.5f
XCwsb0 shiftb0 vss cparasitic c=0.5f
XCwd0 drive0 vss cparasitic c=0.5f
XCws1 shift1 vss cparasitic c=1f
XCwsb1 shiftb1 vss cparasitic c=1f
XCwd1 drive1 vss cparasitic c=1f
XCws2 shift2 vss cparasitic c=2f
XCwsb2 shiftb2 vss cparasitic c=2f
XCwd2 drive2 vss cparasitic c=2f
XCws3 shift3 vss cparasitic c=4f
XCwsb3 shiftb3 vss cparasitic c=4f
XCwd3 drive3 vss cparasitic c=4f
XCws4 shift4 vss cparasitic c=8f
XCwsb4 shiftb4 vss cparasitic c=8f
XCwd4 drive4 vss cparasitic c=8f
.ends ctle
