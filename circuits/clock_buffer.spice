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
XRcte cte vss vss rppd w=1u l=1.28u                 ; 400 ohm
XCct ct vss cap_cmim w=25u l=25u                    ; common-mode ground for the input

* clock_en to cml, compared with the centre tap
XRbu vcc eb vss rppd w=0.5u l=77u                   ; 40 kohm
XRbd eb vss vss rppd w=0.5u l=250u                  ; 130 kohm sets eb near vcc - 0.58 v while clock_en is low
XMb eb clock_en vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pulls eb to vss at vdd = 1.14 v
XRcp vcc cvp vss rppd w=0.4u l=1.28u                ; 250 mv at one unit
XRcn vcc cvn vss rppd w=0.4u l=1.28u                ; 250 mv at one unit
XQcpc cvp vcc cpx vss npn13G2 Nx=1                  ; cascode keeps the pair below vce_max
XQcnc cvn vcc cnx vss npn13G2 Nx=1                  ; cascode keeps the pair below vce_max
XRcpb cpx vss vss rppd w=0.5u l=192u                 ; 100 kohm bleed keeps the cascode on while its pair is off
XRcnb cnx vss vss rppd w=0.5u l=192u                 ; 100 kohm bleed keeps the cascode on while its pair is off
XQcp cpx eb cvs vss npn13G2 Nx=1                    ; on while clock_en is low
XQcn cnx ct cvs vss npn13G2 Nx=1                    ; on while clock_en is high
XQcvt cvs vbt cve vss npn13G2 Nx=1                  ; one tail unit
XRcve cve vss vss rppd w=1u l=1.28u                 ; 400 ohm

* enable retiming, master open while inp is high
XRmp vcc mp vss rppd w=0.8u l=1.28u                 ; 250 mv at two units
XRmn vcc mn vss rppd w=0.8u l=1.28u                 ; 250 mv at two units
XQmdp mn cvp mds vss npn13G2 Nx=1                   ; data pair
XQmdn mp cvn mds vss npn13G2 Nx=1                   ; data pair
XQmhp mn mp mhs vss npn13G2 Nx=1                    ; hold pair
XQmhn mp mn mhs vss npn13G2 Nx=1                    ; hold pair
XQmcp mds inp mts vss npn13G2 Nx=1                  ; clock pair
XQmcn mhs inn mts vss npn13G2 Nx=1                  ; clock pair
XQmt mts vbt mte vss npn13G2 Nx=1 m=2               ; two tail units
XRmt mte vss vss rppd w=1u l=1.28u m=2              ; 400 ohm a unit

* slave open while inn is high, so the gate sees a new enable only while inp is low
XRsp vcc enp vss rppd w=0.8u l=1.28u                ; 250 mv at two units
XRsn vcc enn vss rppd w=0.8u l=1.28u                ; 250 mv at two units
XQsdp enn mp sds vss npn13G2 Nx=1                   ; data pair
XQsdn enp mn sds vss npn13G2 Nx=1                   ; data pair
XQshp enn enp shs vss npn13G2 Nx=1                  ; hold pair
XQshn enp enn shs vss npn13G2 Nx=1                  ; hold pair
XQscp sds inn sts vss npn13G2 Nx=1                  ; clock pair
XQscn shs inp sts vss npn13G2 Nx=1                  ; clock pair
XQst sts vbt ste vss npn13G2 Nx=1 m=2               ; two tail units
XRst ste vss vss rppd w=1u l=1.28u m=2              ; 400 ohm a unit

* input gate, gp stays low while the enable is off
XRgp vcc gp vss rppd w=1.6u l=1.28u                 ; 250 mv at four units
XRgn vcc gn vss rppd w=1.6u l=1.28u                 ; 250 mv at four units
XQgep gn enp gx vss npn13G2 Nx=1 m=2                ; enable steering
XQgen gp enn gx vss npn13G2 Nx=1 m=2                ; enable steering
XQgip gx inp gs vss npn13G2 Nx=1 m=2                ; input pair
XQgd gp vcc gy vss npn13G2 Nx=1 m=2                 ; stands in for the steering pair, keeps vce below vce_max
XQgin gy inn gs vss npn13G2 Nx=1 m=2                ; input pair
XQgt gs vbt ge vss npn13G2 Nx=1 m=4                 ; four tail units
XRgt ge vss vss rppd w=1u l=1.28u m=4               ; 400 ohm a unit

* followers
XQfp vcc gp fp vss npn13G2 Nx=1 m=2                 ; 0.4 ma keeps the driver's base edges fast
XQfn vcc gn fn vss npn13G2 Nx=1 m=2                 ; 0.4 ma keeps the driver's base edges fast
XRfp fp vss vss rppd w=1u l=15u                     ; 4 kohm pull-down
XRfn fn vss vss rppd w=1u l=15u                     ; 4 kohm pull-down

* driver tail bias, an undegenerated mirror of one unit, so the tail's base sits 0.1 v below vbt and meets the bc limit at -40 c
XRrp pr prc vss rppd w=0.5u l=0.9u                    ; 0.6 kohm drop keeps the reference unit below vce_max at high vcc
XQrf prc vbt pre vss npn13G2 Nx=1                   ; one tail unit
XRrf pre vss vss rppd w=1u l=1.28u                  ; 400 ohm
XMr1 pr pr vcc vcc sg13_hv_pmos w=48u l=2u as=16.32p ad=16.32p ps=96.68u pd=96.68u   ; 0.25 ma at low overdrive
XMr2 tk pr vcc vcc sg13_hv_pmos w=48u l=2u as=16.32p ad=16.32p ps=96.68u pd=96.68u   ; copy into the mirror input
XRtd tk td vss rppd w=0.5u l=5.6u                    ; 3 kohm drop puts the mirror input at the output tails' vce
XQtd td tb vss vss npn13G2 Nx=1                     ; mirror input, undegenerated like the driver tail
XQhd vcc vcc hc vss npn13G2 Nx=1                    ; keeps the helper below vce_max
XQh hc tk tb vss npn13G2 Nx=1                       ; supplies the driver tail's base current, which is large at -40 c
XRh tb vss vss rppd w=0.5u l=40u                    ; 20 kohm helper standing current

* driver at latch clock levels
XQop outn fp os vss npn13G2 Nx=1 m={drive/2}        ; 0.5 ma a device, low vbe for the tail's bc bias
XQon outp fn os vss npn13G2 Nx=1 m={drive/2}        ; 0.5 ma a device, low vbe for the tail's bc bias
XQot os tb vss vss npn13G2 Nx=1 m={drive}           ; one unit of current each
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
XCw22 td vss cparasitic c=2f
XCw23 hc vss cparasitic c=2f
XCw24 pr vss cparasitic c=5f
XCw25 gy vss cparasitic c=2f
XCw26 cpx vss cparasitic c=2f
XCw27 cnx vss cparasitic c=2f
XCw28 ctc vss cparasitic c=2f
.ends clock_buffer
