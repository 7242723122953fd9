* 8 ghz clock input, enable gate and distribution driver
.subckt clock_buffer inp inn outp outn clock_en vbt vcc vdd vss drive=12

* termination, centre tap held at the latch clock common mode vcc - 0.875 v
XRtp inp ct vss rppd w=8u l=1.28u                   ; 50 ohm
XRtn inn ct vss rppd w=8u l=1.28u                   ; 50 ohm
XRct1 vcc ct1 vss rppd w=0.4u l=1.28u               ; 3.5 kohm in all, drops 0.875 v at one unit
XRct2 ct1 ct2 vss rppd w=0.4u l=1.28u               ; 3.5 kohm in all, drops 0.875 v at one unit
XRct3 ct2 ct3 vss rppd w=0.4u l=1.28u               ; 3.5 kohm in all, drops 0.875 v at one unit
XRct4 ct3 ct vss rppd w=0.8u l=1.28u                ; 3.5 kohm in all, drops 0.875 v at one unit
XRcc ct ctc vss rppd w=0.4u l=1.28u                 ; 1 kohm keeps the unit below vce_max at high vcc
XQct ctc vbt cte vss npn13G2 Nx=1                   ; one tail unit
XRcte cte foot vss rppd w=1u l=1.28u                ; 400 ohm
XCct ct vss cap_cmim w=25u l=25u                    ; common-mode ground for the input

* clock_en to cml, compared with the centre tap
XRbu vcc eb vss rppd w=0.5u l=19.2u                 ; 10 kohm stops the clock within 0.9 ns of clock_en falling
XRbd eb rb vss rppd w=0.5u l=2.09u                  ; 32.5 kohm in all sets eb near vcc - 0.58 v while clock_en is low
XRbr rb vss vss rppd w=0.5u l=60.13u                ; rb, the retiming reset, sits 1.2 kohm below eb for the reset devices' bc limit at -40 c
XCeb eb vcc cap_cmim w=4.3u l=4.3u                  ; carries eb up with vcc, so the gate stays shut while the supplies ramp; 4.3 um keeps eb's rise with the reset devices on it
XMb eb clock_en vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; pulls eb well below the centre tap at vdd = 1.14 v
XRcp vcc cvp vss rppd w=0.44u l=1.28u               ; 225 mv at one unit holds the cascode's bc bias under 0.3 v at 105 c
XRcn vcc cvn vss rppd w=0.44u l=1.28u               ; 225 mv at one unit holds the cascode's bc bias under 0.3 v at 105 c
XQcpc cvp vcc cpx vss npn13G2 Nx=1                  ; cascode keeps the pair below vce_max
XQcnc cvn vcc cnx vss npn13G2 Nx=1                  ; cascode keeps the pair below vce_max
XRcpb cpx vss vss rppd w=0.5u l=192u                 ; 100 kohm bleed keeps the cascode on while its pair is off
XRcnb cnx vss vss rppd w=0.5u l=192u                 ; 100 kohm bleed keeps the cascode on while its pair is off
XQcp cpx eb cvs vss npn13G2 Nx=1                    ; on while clock_en is low
XQcn cnx ct cvs vss npn13G2 Nx=1                    ; on while clock_en is high
XQcvt cvs vbt cve vss npn13G2 Nx=1                  ; one tail unit
XRcve cve foot vss rppd w=1u l=1.28u                ; 400 ohm

* enable retiming, master open while inp is high
XRmp vcc mp vss rppd w=0.88u l=1.28u                ; 225 mv at two units for the bc limit at 105 c
XRmn vcc mn vss rppd w=0.88u l=1.28u                ; 225 mv at two units for the bc limit at 105 c
XQmdp mn cvp mds vss npn13G2 Nx=1                   ; data pair
XQmdn mp cvn mds vss npn13G2 Nx=1                   ; data pair
XQmhp mn mp mhs vss npn13G2 Nx=1                    ; hold pair
XQmhn mp mn mhs vss npn13G2 Nx=1                    ; hold pair
XQmcp mds inp mts vss npn13G2 Nx=1                  ; clock pair
XQmcn mhs inn mts vss npn13G2 Nx=1                  ; clock pair
XQmrc mp vcc mrc vss npn13G2 Nx=1                   ; cascode keeps the reset device below vce_max
XQmr mrc rb mts vss npn13G2 Nx=1                    ; takes the whole tail while clock_en is low, mp low
XQmt mts vbt mte vss npn13G2 Nx=1 m=2               ; two tail units
XRmt mte foot vss rppd w=1u l=1.28u m=2             ; 400 ohm a unit

* slave open while inn is high, so the gate sees a new enable only while inp is low
XRsp vcc enp vss rppd w=0.88u l=1.28u               ; 225 mv at two units for the bc limit at 105 c
XRsn vcc enn vss rppd w=0.88u l=1.28u               ; 225 mv at two units for the bc limit at 105 c
XQsdp enn mp sds vss npn13G2 Nx=1                   ; data pair
XQsdn enp mn sds vss npn13G2 Nx=1                   ; data pair
XQshp enn enp shs vss npn13G2 Nx=1                  ; hold pair
XQshn enp enn shs vss npn13G2 Nx=1                  ; hold pair
XQscp sds inn sts vss npn13G2 Nx=1                  ; clock pair
XQscn shs inp sts vss npn13G2 Nx=1                  ; clock pair
XQsrc enp vcc src vss npn13G2 Nx=1                  ; cascode keeps the reset device below vce_max
XQsr src rb sts vss npn13G2 Nx=1                    ; takes the whole tail while clock_en is low, enp low
XQst sts vbt ste vss npn13G2 Nx=1 m=2               ; two tail units
XRst ste foot vss rppd w=1u l=1.28u m=2             ; 400 ohm a unit

* input gate, gp stays low while the enable is off
XRgp vcc gp vss rppd w=1.76u l=1.28u                ; 225 mv at four units for the bc limit at 105 c
XRgn vcc gn vss rppd w=1.76u l=1.28u                ; 225 mv at four units for the bc limit at 105 c
XQgep gn enp gx vss npn13G2 Nx=1 m=2                ; enable steering
XQgen gp enn gx vss npn13G2 Nx=1 m=2                ; enable steering
XQgip gx inp gs vss npn13G2 Nx=1 m=2                ; input pair
XQgd gp vcc gy vss npn13G2 Nx=1 m=2                 ; stands in for the steering pair, keeps vce below vce_max
XQgin gy inn gs vss npn13G2 Nx=1 m=2                ; input pair
XQgt gs vbt ge vss npn13G2 Nx=1 m=4                 ; four tail units
XRgt ge foot vss rppd w=1u l=1.28u m=4              ; 400 ohm a unit

* foot, shared by the eleven units on vbt and the follower pull-downs
XMf foot footgate vss vss sg13_lv_nmos w=284u l=0.13u as=96.56p ad=96.56p ps=568.68u pd=568.68u  ; 20 um a unit, 16 um a pull-down unit, lifted to vdd in idle
XRfu vdd foot vss rhigh w=0.5u l=100u              ; 260 kohm
XMfin footgateb vbt vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u   ; vbt to a vdd-level foot gate, scaled with its load to keep the foot's turn-on
XMfip footgateb vbt vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; weak, vbt sits 0.2 to 0.4 v below vdd
XMfon footgate footgateb vss vss sg13_lv_nmos w=14.2u l=0.13u as=4.83p ad=4.83p ps=29.08u pd=29.08u
XMfop footgate footgateb vdd vdd sg13_lv_pmos w=28.4u l=0.13u as=9.66p ad=9.66p ps=57.48u pd=57.48u   ; a tenth of the foot, on within about 0.2 ns

* followers
XQfp vcc gp fp vss npn13G2 Nx=1                     ; 0.4 ma in one device, its higher vbe holds the driver's bc bias under 0.3 v at 105 c
XQfn vcc gn fn vss npn13G2 Nx=1                     ; 0.4 ma in one device, its higher vbe holds the driver's bc bias under 0.3 v at 105 c

* follower pull-downs, two units each on vbt, so the followers draw nothing in idle
XRfpc fp fpc vss rppd w=0.8u l=2.54u                ; 0.9 kohm drop keeps the pull-down below vce_max at high vcc
XRfnc fn fnc vss rppd w=0.8u l=2.54u                ; matches XRfpc
XQfp0 fpc vbt fpe0 vss npn13G2 Nx=1                 ; 0.2 ma, half the current of the former 4 kohm pull-down
XQfp1 fpc vbt fpe1 vss npn13G2 Nx=1                 ; matches XQfp0
XQfn0 fnc vbt fne0 vss npn13G2 Nx=1                 ; matches XQfp0
XQfn1 fnc vbt fne1 vss npn13G2 Nx=1                 ; matches XQfp0
XRfp0 fpe0 foot vss rppd w=1u l=1.9u                ; 560 ohm
XRfp1 fpe1 foot vss rppd w=1u l=1.9u                ; matches XRfp0
XRfn0 fne0 foot vss rppd w=1u l=1.9u                ; matches XRfp0
XRfn1 fne1 foot vss rppd w=1u l=1.9u                ; matches XRfp0

* driver tail bias, a diode of one unit fed with a copy of one vbt unit, so the tail's base sits 0.1 v below vbt and meets the bc limit at -40 c
* no beta helper on tb, because with the tails' base capacitance it rings at the clock rate.
* the diode supplies the tails' base current instead, a few percent of the tail current at -40 c.
XRrp pr prc vss rppd w=0.5u l=0.9u                  ; 0.6 kohm drop keeps the reference unit below vce_max at high vcc
XQrf prc vbt pre vss npn13G2 Nx=1                   ; one tail unit
XRrf pre foot vss rppd w=1u l=1.28u                 ; 400 ohm
XMr1 pr pr vcc vcc sg13_hv_pmos w=48u l=0.5u as=16.32p ad=16.32p ps=96.68u pd=96.68u   ; short channel for a small gate load, 1.1 v at 0.25 ma
XMr2 tk pr vcc vcc sg13_hv_pmos w=48u l=0.5u as=16.32p ad=16.32p ps=96.68u pd=96.68u   ; copy into the diode
XRtd tk tb vss rppd w=0.5u l=3.7u                   ; 2 kohm drop brings the copy's vds near the reference's
XQtd tb tb vss vss npn13G2 Nx=1                     ; diode, undegenerated like the driver tail

* driver at latch clock levels
XQop outn fp os vss npn13G2 Nx=1 m={drive/2}        ; 0.5 ma a device, low vbe for the tail's bc bias
XQon outp fn os vss npn13G2 Nx=1 m={drive/2}        ; 0.5 ma a device, low vbe for the tail's bc bias
XQot os tb vss vss npn13G2 Nx=1 m={drive}           ; one unit of current each
XRos os osi vss rhigh w=0.5u l=10.1u                ; 33 kohm, 35 ua holds the tail below vce_max in idle, when the followers carry no current
XMos osi footgateb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; on in idle alone
XRlp oc outp vss rppd w={0.36u*drive} l=1.28u       ; 280 mv static swing leaves 250 mv at 8 ghz on the full load
XRln oc outn vss rppd w={0.36u*drive} l=1.28u       ; 280 mv static swing leaves 250 mv at 8 ghz on the full load
XRc1 vcc oc1 vss rppd w={0.4u*drive} l=1.28u        ; three in series drop 0.75 v
XRc2 oc1 oc2 vss rppd w={0.4u*drive} l=1.28u        ; three in series drop 0.75 v
XRc3 oc2 oc vss rppd w={0.4u*drive} l=1.28u         ; three in series drop 0.75 v
XCoc oc vcc cap_cmim w=15u l=15u                    ; holds the level node against common-mode kicks

* wiring
XCw1 ct vss cparasitic c=5f
XCw2 cvp vss cparasitic c=3f
XCw3 cvn vss cparasitic c=3f
XCw4 mp vss cparasitic c=3f
XCw5 mn vss cparasitic c=3f
XCw6 enp vss cparasitic c=4f
XCw7 enn vss cparasitic c=4f
XCw8 gp vss cparasitic c=5f
XCw9 gn vss cparasitic c=5f
XCw10 fp vss cparasitic c=4f
XCw11 fn vss cparasitic c=4f
XCw12 gx vss cparasitic c=2f
XCw13 gs vss cparasitic c=2f
XCw14 os vss cparasitic c=3f
XCw15 eb vss cparasitic c=3f
XCw16 mds vss cparasitic c=2f
XCw17 mhs vss cparasitic c=2f
XCw18 sds vss cparasitic c=2f
XCw19 shs vss cparasitic c=2f
XCw20 tb vss cparasitic c=8f
XCw21 tk vss cparasitic c=3f
XCw24 pr vss cparasitic c=5f
XCw25 gy vss cparasitic c=2f
XCw26 cpx vss cparasitic c=2f
XCw27 cnx vss cparasitic c=2f
XCw28 ctc vss cparasitic c=2f
XCw29 rb vss cparasitic c=3f
XCw30 mrc vss cparasitic c=2f
XCw31 src vss cparasitic c=2f
.ends clock_buffer
