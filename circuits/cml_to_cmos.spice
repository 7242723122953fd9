* cml_to_cmos
.subckt cml_to_cmos inp inn out vbt vcc vdd vss series=12.96u

* input pair
* The pair takes the inputs directly so that data levels and latch clock levels leave the same
* common mode at the followers. The drop across XRcommon holds the off side under 1.6 V with a
* clock-level input, and the load is kept small so that a data-level input at vcc forward biases
* the on side by less than 0.3 V.
XRcommon vcc top vss rppd w=1u l=4.79u               ; 1.3 kohm, 85 mV common drop
XRloadn top colln vss rppd w=1u l=9.46u              ; 2.5 kohm, 160 mV swing
XRloadp top collp vss rppd w=1u l=9.46u              ; 2.5 kohm, 160 mV swing
XQinp colln inp emitter vss npn13G2 Nx=1             ; smallest device, 65 uA
XQinn collp inn emitter vss npn13G2 Nx=1             ; smallest device, 65 uA
XCemitter emitter vss cap_cmim w=5u l=5u             ; 38 fF, holds the emitters through input crossings to cut the vce peak
XRseries emitter tail vss rppd w=1u l={series}      ; 3.4 kohm keeps the tail under 1.6 V at data levels, 1.44 kohm (5.33u) at clock levels
XQtail tail vbt tailemitter vss npn13G2 Nx=1         ; quarter of a tail unit
XRtail tailemitter foot vss rppd w=1u l=8.29u        ; 2.2 kohm, a quarter unit with the lower vbe at that current
XMfoot foot footgate vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 20 um a unit, lifted to vdd in idle
XRfootup vdd foot vss rhigh w=0.5u l=100u            ; 260 kohm
XMfin footgateb vbt vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; vbt to a vdd-level foot gate
XMfip footgateb vbt vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; weak, vbt sits 0.2 to 0.4 v below vdd
XMfon footgate footgateb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfop footgate footgateb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; turns the foot on within about 0.2 ns

* followers and compensated dividers
* The dividers load the followers down to vss, so the nmos gates stay under 1.32 V even with vbt
* at vss and both inputs at vcc.
XQfollowp vcc collp shiftp vss npn13G2 Nx=1          ; smallest device, about 25 uA
XQfollown vcc colln shiftn vss npn13G2 Nx=1          ; smallest device, about 25 uA
XRupperp shiftp gatep vss rhigh w=0.5u l=7.47u       ; 24.5 kohm, divider ratio 0.64
XRlowerp gatep vss vss rhigh w=0.5u l=13.34u         ; 43.5 kohm, divider ratio 0.64
XCupperp shiftp gatep cap_cmim w=3.6u l=3.6u         ; 20 fF, compensates the divider against the gate load
XRuppern shiftn gaten vss rhigh w=0.5u l=7.47u       ; 24.5 kohm, divider ratio 0.64
XRlowern gaten vss vss rhigh w=0.5u l=13.34u         ; 43.5 kohm, divider ratio 0.64
XCuppern shiftn gaten cap_cmim w=3.6u l=3.6u         ; 20 fF, compensates the divider against the gate load

* nmos pair with mirror load
* The tail is mirrored from a pmos diode of the mirror's size, 6 kohm and the nmos diode in series
* across vdd, so its current follows the mirror over process, resistor corner and temperature. A
* resistor alone set the duty cycle by the res corner (41 to 61 percent at the crossed corners).
XMpairp amp gatep source vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; switches on 100 mV
XMpairn mirror gaten source vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; switches on 100 mV
XMmirror mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; short channel keeps the mirror pole fast
XMcopy amp mirror vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; equal to the mirror
XMtail source bias vss vss sg13_lv_nmos w=4.7u l=0.5u as=1.6p ad=1.6p ps=10.08u pd=10.08u        ; about 130 uA, 9.4 times the reference
XMbias bias bias vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; reference diode
XMreference reference reference supply vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; the mirror's size
XRreference reference bias vss rppd w=1u l=23.1u                                                  ; 6 kohm, takes up part of a vdd step
XMsupply supply idle vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; reference off in idle

* idle
* With vbt at vss the inputs are equal and amp would sit mid-rail, so the NMOS tail is turned off
* and amp is pulled to vdd to hold every inverter at a rail.
XMsensep idle vbt vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u           ; weak, vbt is a slow static level
XMsensen idle vbt vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u          ; outweighs the pmos at the lowest vbt
XMoff bias idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; sinks the reference in idle
XMhold amp vbt vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u                ; leaks nanoamps with vbt up

* output inverters
* The first inverter is skewed low so that the slow rising edge of amp is caught early,
* which holds the duty cycle within 45 to 55 percent from fast to cold.
XMfirstn middle amp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; threshold below mid-rail
XMfirstp middle amp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; threshold below mid-rail
XMsecondn second middle vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u  ; taper of three
XMsecondp second middle vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; taper of three
XMlastn out second vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; drives 40 fF of clock load
XMlastp out second vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; drives 40 fF of clock load

* wire loads
XCtop top vss cparasitic c=2f
XCcolln colln vss cparasitic c=4f
XCcollp collp vss cparasitic c=4f
XCwire emitter vss cparasitic c=2f
XCtail tail vss cparasitic c=2f
XCshiftn shiftn vss cparasitic c=4f
XCshiftp shiftp vss cparasitic c=4f
XCgaten gaten vss cparasitic c=4f
XCgatep gatep vss cparasitic c=4f
XCsource source vss cparasitic c=2f
XCmirror mirror vss cparasitic c=2f
XCamp amp vss cparasitic c=2f
XCbias bias vss cparasitic c=2f
XCreference reference vss cparasitic c=2f
XCsupply supply vss cparasitic c=2f
XCmiddle middle vss cparasitic c=2f
XCsecond second vss cparasitic c=2f
XCidle idle vss cparasitic c=2f
.ends cml_to_cmos
