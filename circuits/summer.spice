* dfe summer: degenerated main pair plus switched tap pair with a current dac of decoded elements
.subckt summer inp inn tapp tapn outp outn bit0 bit1 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 unit15
+ bitc0 bitc1 unitc1 unitc2 unitc3 unitc4 unitc5 unitc6 unitc7 unitc8 unitc9 unitc10 unitc11 unitc12 unitc13 unitc14 unitc15 vbt vcc vdd vss

* loads
XRLp vcc outp vss rppd w=2u l=1.2u      ; 190 ohm, 0.2 V common-mode drop at 2.1 mA
XRLn vcc outn vss rppd w=2u l=1.2u      ; 190 ohm, 0.2 V common-mode drop at 2.1 mA

* main pair
XQ1 outn inp emitp vss npn13G2 Nx=1     ; 0.75 mA at balance, below peak ft density
XQ2 outp inn emitn vss npn13G2 Nx=1     ; 0.75 mA at balance, below peak ft density
XRdeg emitp emitn vss rppd w=1u l=1.40u ; 430 ohm, 600 mVppd stays within 80 percent of the tail

* main tails
XQtp emitp vbt tailp vss npn13G2 Nx=1 m=3 ; three tail units a side
XRtp tailp foot vss rppd w=1u l=1.28u m=3   ; 400 ohm tail unit
XQtn emitn vbt tailn vss npn13G2 Nx=1 m=3 ; three tail units a side
XRtn tailn foot vss rppd w=1u l=1.28u m=3   ; 400 ohm tail unit
XMf foot footgate vss vss sg13_lv_nmos w=120u l=0.13u as=40.8p ad=40.8p ps=240.68u pd=240.68u   ; foot, 20 um a unit, lifted to vdd in idle
XRfu vdd foot vss rhigh w=0.5u l=100u     ; 260 kohm
XMfin footgateb vbt vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; vbt to a vdd-level foot gate
XMfip footgateb vbt vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; weak, vbt sits 0.2 to 0.4 v below vdd
XMfon footgate footgateb vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMfop footgate footgateb vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; turns the foot on within about 0.2 ns

* tap pair
XQ3 outp tapp taptail vss npn13G2 Nx=1  ; up to 0.66 mA fully switched
XQ4 outn tapn taptail vss npn13G2 Nx=1  ; up to 0.66 mA fully switched

* dac cascode
* The cascode keeps the dac cells below 1 V of Vce and hides their collector capacitance from the
* tap pair's emitters, which otherwise overshoot as the slicer output common mode settles.
XQ5 taptail cascb dacsum vss npn13G2 Nx=1   ; up to 0.66 mA
XRcb vcc cascb vss rppd w=0.5u l=54u      ; 28 kohm, cascode base 0.7 V below vcc
XRcbc cascb cbc vss rppd w=0.5u l=38u     ; 20 kohm, keeps the bias device below 1.3 V of Vce
XQcb cbc vbt cbe vss npn13G2 Nx=1         ; 25 uA
XRcbe cbe foot vss rppd w=0.5u l=12.5u    ; 6.4 kohm, 25 uA, on the tails' foot so it stays below vce_max in idle

* tap dac
* Bits 2 to 5 switch fifteen equal 42 uA unit cells in thermometer order, so a step across a binary
* transition changes one unit and at most the two binary cells below it. Each cell has an LV NMOS
* below its emitter resistor, and a low gate lets the emitter float. Every gate is a port driven by
* its own clk250 register in the logic, which decodes the code.
XQd0 dacsum vbt de0 vss npn13G2 Nx=1        ; 10.5 uA, one 2 mV step
XRd0 de0 ds0 vss rppd w=0.5u l=32.3u        ; 17.3 kohm with the switch
XMd0 ds0 bit0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 6 percent of the cell resistor, a fifth of the unit switch
XQd1 dacsum vbt de1 vss npn13G2 Nx=1        ; 21 uA, two steps
XRd1 de1 ds1 vss rppd w=0.5u l=14.3u
XMd1 ds1 bit1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQu1 dacsum vbt ue1 vss npn13G2 Nx=1        ; 42 uA unit, four steps
XRu1 ue1 us1 vss rppd w=0.5u l=6.33u        ; 3.5 kohm with the switch
XMu1 us1 unit1 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u   ; 6 percent of the cell resistor, and a small drain recovers fast at turn-off
XQu2 dacsum vbt ue2 vss npn13G2 Nx=1
XRu2 ue2 us2 vss rppd w=0.5u l=6.33u
XMu2 us2 unit2 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu3 dacsum vbt ue3 vss npn13G2 Nx=1
XRu3 ue3 us3 vss rppd w=0.5u l=6.33u
XMu3 us3 unit3 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu4 dacsum vbt ue4 vss npn13G2 Nx=1
XRu4 ue4 us4 vss rppd w=0.5u l=6.33u
XMu4 us4 unit4 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu5 dacsum vbt ue5 vss npn13G2 Nx=1
XRu5 ue5 us5 vss rppd w=0.5u l=6.33u
XMu5 us5 unit5 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu6 dacsum vbt ue6 vss npn13G2 Nx=1
XRu6 ue6 us6 vss rppd w=0.5u l=6.33u
XMu6 us6 unit6 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu7 dacsum vbt ue7 vss npn13G2 Nx=1
XRu7 ue7 us7 vss rppd w=0.5u l=6.33u
XMu7 us7 unit7 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu8 dacsum vbt ue8 vss npn13G2 Nx=1
XRu8 ue8 us8 vss rppd w=0.5u l=6.33u
XMu8 us8 unit8 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu9 dacsum vbt ue9 vss npn13G2 Nx=1
XRu9 ue9 us9 vss rppd w=0.5u l=6.33u
XMu9 us9 unit9 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu10 dacsum vbt ue10 vss npn13G2 Nx=1
XRu10 ue10 us10 vss rppd w=0.5u l=6.33u
XMu10 us10 unit10 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu11 dacsum vbt ue11 vss npn13G2 Nx=1
XRu11 ue11 us11 vss rppd w=0.5u l=6.33u
XMu11 us11 unit11 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu12 dacsum vbt ue12 vss npn13G2 Nx=1
XRu12 ue12 us12 vss rppd w=0.5u l=6.33u
XMu12 us12 unit12 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu13 dacsum vbt ue13 vss npn13G2 Nx=1
XRu13 ue13 us13 vss rppd w=0.5u l=6.33u
XMu13 us13 unit13 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu14 dacsum vbt ue14 vss npn13G2 Nx=1
XRu14 ue14 us14 vss rppd w=0.5u l=6.33u
XMu14 us14 unit14 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQu15 dacsum vbt ue15 vss npn13G2 Nx=1
XRu15 ue15 us15 vss rppd w=0.5u l=6.33u
XMu15 us15 unit15 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u

* complement dac
* The cells that a code turns off in the tap tail are turned on here and split into both loads,
* so the load current and the output common mode do not move with the tap code.
XQs1 outp cascb compcm vss npn13G2 Nx=1   ; splits up to 0.66 mA evenly into both loads
XQs2 outn cascb compcm vss npn13G2 Nx=1   ; splits up to 0.66 mA evenly into both loads
XQc0 compcm vbt ce0 vss npn13G2 Nx=1
XRc0 ce0 cs0 vss rppd w=0.5u l=32.3u
XMc0 cs0 bitc0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQc1 compcm vbt ce1 vss npn13G2 Nx=1
XRc1 ce1 cs1 vss rppd w=0.5u l=14.3u
XMc1 cs1 bitc1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQv1 compcm vbt ve1 vss npn13G2 Nx=1
XRv1 ve1 vs1 vss rppd w=0.5u l=6.33u
XMv1 vs1 unitc1 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv2 compcm vbt ve2 vss npn13G2 Nx=1
XRv2 ve2 vs2 vss rppd w=0.5u l=6.33u
XMv2 vs2 unitc2 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv3 compcm vbt ve3 vss npn13G2 Nx=1
XRv3 ve3 vs3 vss rppd w=0.5u l=6.33u
XMv3 vs3 unitc3 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv4 compcm vbt ve4 vss npn13G2 Nx=1
XRv4 ve4 vs4 vss rppd w=0.5u l=6.33u
XMv4 vs4 unitc4 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv5 compcm vbt ve5 vss npn13G2 Nx=1
XRv5 ve5 vs5 vss rppd w=0.5u l=6.33u
XMv5 vs5 unitc5 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv6 compcm vbt ve6 vss npn13G2 Nx=1
XRv6 ve6 vs6 vss rppd w=0.5u l=6.33u
XMv6 vs6 unitc6 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv7 compcm vbt ve7 vss npn13G2 Nx=1
XRv7 ve7 vs7 vss rppd w=0.5u l=6.33u
XMv7 vs7 unitc7 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv8 compcm vbt ve8 vss npn13G2 Nx=1
XRv8 ve8 vs8 vss rppd w=0.5u l=6.33u
XMv8 vs8 unitc8 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv9 compcm vbt ve9 vss npn13G2 Nx=1
XRv9 ve9 vs9 vss rppd w=0.5u l=6.33u
XMv9 vs9 unitc9 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv10 compcm vbt ve10 vss npn13G2 Nx=1
XRv10 ve10 vs10 vss rppd w=0.5u l=6.33u
XMv10 vs10 unitc10 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv11 compcm vbt ve11 vss npn13G2 Nx=1
XRv11 ve11 vs11 vss rppd w=0.5u l=6.33u
XMv11 vs11 unitc11 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv12 compcm vbt ve12 vss npn13G2 Nx=1
XRv12 ve12 vs12 vss rppd w=0.5u l=6.33u
XMv12 vs12 unitc12 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv13 compcm vbt ve13 vss npn13G2 Nx=1
XRv13 ve13 vs13 vss rppd w=0.5u l=6.33u
XMv13 vs13 unitc13 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv14 compcm vbt ve14 vss npn13G2 Nx=1
XRv14 ve14 vs14 vss rppd w=0.5u l=6.33u
XMv14 vs14 unitc14 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XQv15 compcm vbt ve15 vss npn13G2 Nx=1
XRv15 ve15 vs15 vss rppd w=0.5u l=6.33u
XMv15 vs15 unitc15 vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u

.ends summer
