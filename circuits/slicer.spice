* dfe slicer: clocked cml latch with a differential difference input and reference dacs
.subckt slicer dp dn ckp ckn qp qn offset0 offset1 offset2 offset3 offset4 offset5 level0 level1 level2 level3 level4 level5 vbt vcc vdd vss

* latch loads
XRLp vcc hp vss rppd w=2u l=1.66u      ; 250 ohm, 250 mV at four tail units
XRLn vcc hn vss rppd w=2u l=1.66u      ; 250 ohm, 250 mV at four tail units

* input pairs
* Each half compares one input with its own reference, so the threshold sits at dp - dn = vrp - vrn
* however large the reference is, and both pairs are balanced there.
XQ1 hn dp emita vss npn13G2 Nx=1        ; 0.5 mA, two tail units
XQ2 hp vrp emita vss npn13G2 Nx=1       ; 0.5 mA, two tail units
XQ3 hp dn emitb vss npn13G2 Nx=1        ; 0.5 mA, two tail units
XQ4 hn vrn emitb vss npn13G2 Nx=1       ; 0.5 mA, two tail units

* regeneration pair
XQ5 hn hp emitr vss npn13G2 Nx=1        ; 1 mA while holding
XQ6 hp hn emitr vss npn13G2 Nx=1        ; 1 mA while holding

* clock pairs
XQ7 emita ckp taila vss npn13G2 Nx=1    ; 0.5 mA, two tail units
XQ8 emitr ckn taila vss npn13G2 Nx=1    ; 0.5 mA, two tail units
XQ9 emitb ckp tailb vss npn13G2 Nx=1    ; 0.5 mA, two tail units
XQ10 emitr ckn tailb vss npn13G2 Nx=1   ; 0.5 mA, two tail units

* output buffer
* The latch decides on hp and hn, which carry only the buffer's bases. The slave latch and the tap
* pair on qp and qn had tripled the latch's time constants, and the slave's data pair kicked the
* latch towards its previous decision when it opened (slicer notes).
XRop vcc qp vss rppd w=2u l=1.66u      ; 250 ohm, 250 mV at four tail units
XRon vcc qn vss rppd w=2u l=1.66u      ; 250 ohm, 250 mV at four tail units
XQop qn hp emito vss npn13G2 Nx=1       ; 1 mA fully switched
XQon qp hn emito vss npn13G2 Nx=1       ; 1 mA fully switched
XQ13 emito vbt taileo vss npn13G2 Nx=1 m=4  ; four tail units
XR13 taileo foot vss rppd w=1u l=1.28u m=4   ; 400 ohm tail unit

* tails
XQ11 taila vbt tailea vss npn13G2 Nx=1 m=2  ; two tail units
XR11 tailea foot vss rppd w=1u l=1.28u m=2   ; 400 ohm tail unit
XQ12 tailb vbt taileb vss npn13G2 Nx=1 m=2  ; two tail units
XR12 taileb foot vss rppd w=1u l=1.28u m=2   ; 400 ohm tail unit
XMf foot footgate vss vss sg13_lv_nmos w=160u l=0.13u as=54.4p ad=54.4p ps=320.68u pd=320.68u   ; foot of eight units, 20 um a unit, lifted to vdd in idle
XRfu vdd foot vss rhigh w=0.5u l=100u      ; 260 kohm
XMfin footgateb vbt vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; vbt to a vdd-level foot gate
XMfip footgateb vbt vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; weak, vbt sits 0.2 to 0.4 v below vdd
XMfon footgate footgateb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfop footgate footgateb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; turns the foot on within about 0.2 ns

* reference ladder
XRrp vcc vrp vss rhigh w=2u l=2.15u       ; 1.6 kohm, 0.2 V common-mode drop at 250 uA
XRrn vcc vrn vss rhigh w=2u l=2.15u       ; 1.6 kohm, 0.2 V common-mode drop at 250 uA
XCrp vcc vrp cap_cmim w=10u l=10u      ; 0.15 pF, holds the reference against clock kickback
XCrn vcc vrn cap_cmim w=10u l=10u      ; 0.15 pF, holds the reference against clock kickback

* ladder cascodes
* The dac cells sit below cascodes so that none of them sees more than about 1 V of Vce.
XQcp vrp cascb sinkp vss npn13G2 Nx=1   ; 40 to 210 uA
XQcn vrn cascb sinkn vss npn13G2 Nx=1   ; 40 to 210 uA
XRcb vcc cascb vss rppd w=0.5u l=46u      ; 24 kohm, cascode base 0.6 V below vcc
XRcbc cascb cbc vss rppd w=0.5u l=46u     ; 24 kohm, keeps the bias device below 1.3 V of Vce
XQcb cbc vbt cbe vss npn13G2 Nx=1         ; 25 uA
XRcbe cbe foot vss rppd w=0.5u l=12.5u    ; 6.4 kohm, 25 uA, on the tails' foot so it stays below vce_max in idle

* code inverters
XMilevel0p levelb0 level0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum inverter, static
XMilevel0n levelb0 level0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum inverter, static
XMilevel1p levelb1 level1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMilevel1n levelb1 level1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMilevel2p levelb2 level2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMilevel2n levelb2 level2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMilevel3p levelb3 level3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMilevel3n levelb3 level3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMilevel4p levelb4 level4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMilevel4n levelb4 level4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMilevel5p levelb5 level5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMilevel5n levelb5 level5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMioffset0p offsetb0 offset0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMioffset0n offsetb0 offset0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMioffset1p offsetb1 offset1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMioffset1n offsetb1 offset1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMioffset2p offsetb2 offset2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMioffset2n offsetb2 offset2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMioffset3p offsetb3 offset3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMioffset3n offsetb3 offset3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMioffset4p offsetb4 offset4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMioffset4n offsetb4 offset4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMioffset5p offsetb5 offset5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMioffset5n offsetb5 offset5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference dacs
* A unit is one emitter of npn13G2 at 1.25 uA over an rhigh emitter resistor 59.4 um long and an LV
* NMOS switch. A bit of k units is one device with k emitters (Nx, at most 10 in the kit, so bits
* of 16 and 32 units are two and four Nx=8 devices), a resistor of k times the unit's effective
* width and a switch k times as wide, so every device runs at the unit's current density and
* emitter degeneration. rhigh loses 0.08 um of its drawn width, so w = 0.42 um x k + 0.08 um.
* The ladder is rhigh too, so a step in mV is a ratio of like resistors. Every bit steers its
* current to vrn when set and to vrp when clear, which keeps the ladder current and common mode fixed.
XQlv0 sinkn vbt elv0 vss npn13G2 Nx=1       ; 1 unit, 4 mV a level step
XRlv0 elv0 slv0 vss rhigh w=0.5u l=59.4u
XMlv0 slv0 level0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQlc0 sinkp vbt elc0 vss npn13G2 Nx=1
XRlc0 elc0 slc0 vss rhigh w=0.5u l=59.4u
XMlc0 slc0 levelb0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQlv1 sinkn vbt elv1 vss npn13G2 Nx=2       ; 2 units
XRlv1 elv1 slv1 vss rhigh w=0.92u l=59.4u
XMlv1 slv1 level1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQlc1 sinkp vbt elc1 vss npn13G2 Nx=2
XRlc1 elc1 slc1 vss rhigh w=0.92u l=59.4u
XMlc1 slc1 levelb1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQlv2 sinkn vbt elv2 vss npn13G2 Nx=4       ; 4 units
XRlv2 elv2 slv2 vss rhigh w=1.76u l=59.4u
XMlv2 slv2 level2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQlc2 sinkp vbt elc2 vss npn13G2 Nx=4
XRlc2 elc2 slc2 vss rhigh w=1.76u l=59.4u
XMlc2 slc2 levelb2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQlv3 sinkn vbt elv3 vss npn13G2 Nx=8       ; 8 units
XRlv3 elv3 slv3 vss rhigh w=3.44u l=59.4u
XMlv3 slv3 level3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQlc3 sinkp vbt elc3 vss npn13G2 Nx=8
XRlc3 elc3 slc3 vss rhigh w=3.44u l=59.4u
XMlc3 slc3 levelb3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQlv4 sinkn vbt elv4 vss npn13G2 Nx=8 m=2   ; 16 units
XRlv4 elv4 slv4 vss rhigh w=6.8u l=59.4u
XMlv4 slv4 level4 vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XQlc4 sinkp vbt elc4 vss npn13G2 Nx=8 m=2
XRlc4 elc4 slc4 vss rhigh w=6.8u l=59.4u
XMlc4 slc4 levelb4 vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XQlv5 sinkn vbt elv5 vss npn13G2 Nx=8 m=4   ; 32 units
XRlv5 elv5 slv5 vss rhigh w=13.52u l=59.4u
XMlv5 slv5 level5 vss vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XQlc5 sinkp vbt elc5 vss npn13G2 Nx=8 m=4
XRlc5 elc5 slc5 vss rhigh w=13.52u l=59.4u
XMlc5 slc5 levelb5 vss vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* The quarter and half cells are unit devices with resistors long enough for a quarter and a half
* of the unit current, split into straight segments no longer than a unit resistor.
XQov0 sinkn vbt eov0 vss npn13G2 Nx=1       ; quarter cell, 2 mV an offset step
XRov0a eov0 eov0a vss rhigh w=0.5u l=25u
XRov0b eov0a eov0b vss rhigh w=0.5u l=25u
XRov0c eov0b eov0c vss rhigh w=0.5u l=25u
XRov0d eov0c eov0d vss rhigh w=0.5u l=25u
XRov0e eov0d sov0 vss rhigh w=0.5u l=25u
XMov0 sov0 offset0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQoc0 sinkp vbt eoc0 vss npn13G2 Nx=1
XRoc0a eoc0 eoc0a vss rhigh w=0.5u l=25u
XRoc0b eoc0a eoc0b vss rhigh w=0.5u l=25u
XRoc0c eoc0b eoc0c vss rhigh w=0.5u l=25u
XRoc0d eoc0c eoc0d vss rhigh w=0.5u l=25u
XRoc0e eoc0d soc0 vss rhigh w=0.5u l=25u
XMoc0 soc0 offsetb0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQov1 sinkn vbt eov1 vss npn13G2 Nx=1       ; half cell
XRov1 eov1 sov1 vss rhigh w=0.5u l=58.6u
XMov1 sov1 offset1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQoc1 sinkp vbt eoc1 vss npn13G2 Nx=1
XRoc1 eoc1 soc1 vss rhigh w=0.5u l=58.6u
XMoc1 soc1 offsetb1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQov2 sinkn vbt eov2 vss npn13G2 Nx=1
XRov2 eov2 sov2 vss rhigh w=0.5u l=27u
XMov2 sov2 offset2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQoc2 sinkp vbt eoc2 vss npn13G2 Nx=1
XRoc2 eoc2 soc2 vss rhigh w=0.5u l=27u
XMoc2 soc2 offsetb2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQov3 sinkn vbt eov3 vss npn13G2 Nx=2
XRov3 eov3 sov3 vss rhigh w=0.92u l=27u
XMov3 sov3 offset3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQoc3 sinkp vbt eoc3 vss npn13G2 Nx=2
XRoc3 eoc3 soc3 vss rhigh w=0.92u l=27u
XMoc3 soc3 offsetb3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQov4 sinkn vbt eov4 vss npn13G2 Nx=4
XRov4 eov4 sov4 vss rhigh w=1.76u l=27u
XMov4 sov4 offset4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQoc4 sinkp vbt eoc4 vss npn13G2 Nx=4
XRoc4 eoc4 soc4 vss rhigh w=1.76u l=27u
XMoc4 soc4 offsetb4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the sign bit weighs -32 steps, so it steers the other way
XQov5 sinkp vbt eov5 vss npn13G2 Nx=8
XRov5 eov5 sov5 vss rhigh w=3.44u l=27u
XMov5 sov5 offset5 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQoc5 sinkn vbt eoc5 vss npn13G2 Nx=8
XRoc5 eoc5 soc5 vss rhigh w=3.44u l=27u
XMoc5 soc5 offsetb5 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fixed ladder cells
* These balance the ladder at level 0 and offset 0, leaving half an offset step (+1 mV). They run
* at about 1.5 times the unit's current density on short resistors sized for 29 and 92 units at
* typical, so the threshold at code zero moves a little over the corners, which the offset trim
* takes up. At three times the density (one and three devices) the lane's slicer testbench found
* no operating point once the tails had their foot.
XQfp sinkp vbt efp vss npn13G2 Nx=10 m=2    ; 36 uA, sets vrp at code zero
XRfp efp sfp vss rhigh w=4.41u l=20u
XMfp sfp vdd vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XQfn sinkn vbt efn vss npn13G2 Nx=10 m=6    ; 115 uA, sets vrn at code zero
XRfn efn sfn vss rhigh w=13.945u l=20u
XMfn sfn vdd vss vss sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u

.ends slicer
