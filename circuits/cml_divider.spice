* cml divide by 2, master-slave loop with i and q outputs at latch clock levels
.subckt cml_divider ckp ckn ip in qp qn reset_n vbt vcc vdd vss units=2 drive=4

* master, transparent while ckp is high
XRmp vcc mp vss rppd w={0.4u*units} l=1.28u        ; 250 mv at units x 0.25 ma
XRmn vcc mn vss rppd w={0.4u*units} l=1.28u        ; 250 mv at units x 0.25 ma
XQmdp mn sn mds vss npn13G2 Nx=1                    ; loop data from the slave, inverted
XQmdn mp sp mds vss npn13G2 Nx=1                    ; loop data from the slave, inverted
XQmhp mn mp mhs vss npn13G2 Nx=1                    ; hold pair
XQmhn mp mn mhs vss npn13G2 Nx=1                    ; hold pair
XQmcp mds ckp mts vss npn13G2 Nx=1                  ; clock pair
XQmcn mhs ckn mts vss npn13G2 Nx=1                  ; clock pair
XQmrc mp vcc mrc vss npn13G2 Nx=1                   ; cascode keeps the reset device below vce_max
XQmr mrc rb mts vss npn13G2 Nx=1                    ; takes the whole tail in reset, mp low
XQmt mts vbt mte vss npn13G2 Nx=1 m={units}         ; one tail unit each
XRmt mte foot vss rppd w=1u l=1.28u m={units}       ; 400 ohm a unit

* slave, transparent while ckn is high
XRsp vcc sp vss rppd w={0.4u*units} l=1.28u        ; 250 mv at units x 0.25 ma
XRsn vcc sn vss rppd w={0.4u*units} l=1.28u        ; 250 mv at units x 0.25 ma
XQsdp sn mp sds vss npn13G2 Nx=1                    ; data from the master
XQsdn sp mn sds vss npn13G2 Nx=1                    ; data from the master
XQshp sn sp shs vss npn13G2 Nx=1                    ; hold pair
XQshn sp sn shs vss npn13G2 Nx=1                    ; hold pair
XQscp sds ckn sts vss npn13G2 Nx=1                  ; clock pair
XQscn shs ckp sts vss npn13G2 Nx=1                  ; clock pair
XQsrc sp vcc src vss npn13G2 Nx=1                   ; cascode keeps the reset device below vce_max
XQsr src rb sts vss npn13G2 Nx=1                    ; takes the whole tail in reset, sp low
XQst sts vbt ste vss npn13G2 Nx=1 m={units}         ; one tail unit each
XRst ste foot vss rppd w=1u l=1.28u m={units}       ; 400 ohm a unit

* reset base, about vcc - 0.5 v while reset_n is low
XRru vcc rb vss rppd w=0.5u l=77u                   ; 40 kohm keeps the run current at 60 ua
XRrd rb vss vss rppd w=0.5u l=250u                  ; 130 kohm sets the reset level, high enough to steer the tail, low enough for the bc limit
XMr rb reset_n vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pulls rb to vss at vdd = 1.14 v

* output tail bias, a diode-connected unit fed from a copy of one tail unit
* The output tails' base current is taken from the diode, so the copy runs a few percent low at
* -40 c. A beta helper here forms a two-pole loop with the tails' base capacitance, and a long
* mirror channel slews its gate for nanoseconds after power-up.
XRrp pr prc vss rppd w=0.5u l=0.9u                  ; 0.6 kohm drop keeps the reference unit below vce_max at high vcc
XQrf prc vbt pre vss npn13G2 Nx=1                   ; one tail unit
XRrf pre foot vss rppd w=1u l=1.28u                 ; 400 ohm
XMr1 pr pr vcc vcc sg13_hv_pmos w=48u l=0.5u as=16.32p ad=16.32p ps=96.68u pd=96.68u   ; short channel, 1.1 v at 0.25 ma and a small gate load
XMr2 tk pr vcc vcc sg13_hv_pmos w=48u l=0.5u as=16.32p ad=16.32p ps=96.68u pd=96.68u   ; copy into the diode
XRtd tk tb vss rppd w=0.5u l=3.7u                   ; 2 kohm drop brings the copy's vds near the reference's
XQtd tb tb vss vss npn13G2 Nx=1                     ; diode, undegenerated like the output tails

* foot, shared by both tails, the reference unit and the follower pull-downs
XMf foot footgate vss vss sg13_lv_nmos w={20u*(2*units+1)+33u} l=0.13u as={6.8p*(2*units+1)+11.2p} ad={6.8p*(2*units+1)+11.2p} ps={40u*(2*units+1)+66.68u} pd={40u*(2*units+1)+66.68u}  ; 20 um a unit, 33 um for the four 0.1 ma pull-downs, lifted to vdd in idle
XRfu vdd foot vss rhigh w=0.5u l=100u              ; 260 kohm
XMfin footgateb vbt vss vss sg13_lv_nmos w=1.7u l=0.13u as=0.58p ad=0.58p ps=4.08u pd=4.08u   ; vbt to a vdd-level foot gate, scaled with its load to keep the foot's turn-on
XMfip footgateb vbt vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; weak, vbt sits 0.2 to 0.4 v below vdd
XMfon footgate footgateb vss vss sg13_lv_nmos w={1u*(2*units+2.65)} l=0.13u as={0.34p*(2*units+2.65)} ad={0.34p*(2*units+2.65)} ps={2u*(2*units+2.65)+0.68u} pd={2u*(2*units+2.65)+0.68u}
XMfop footgate footgateb vdd vdd sg13_lv_pmos w={2u*(2*units+2.65)} l=0.13u as={0.68p*(2*units+2.65)} ad={0.68p*(2*units+2.65)} ps={4u*(2*units+2.65)+0.68u} pd={4u*(2*units+2.65)+0.68u}   ; turns the foot on within about 0.2 ns

* followers, low current to keep the output tails out of saturation
XQfip vcc mp fip vss npn13G2 Nx=1                   ; 0.1 ma follower
XQfin vcc mn fin vss npn13G2 Nx=1                   ; 0.1 ma follower
XQfqp vcc sp fqp vss npn13G2 Nx=1                   ; 0.1 ma follower
XQfqn vcc sn fqn vss npn13G2 Nx=1                   ; 0.1 ma follower

* follower pull-downs, one unit each on vbt, so the followers draw nothing in idle
XRfipc fip fipc vss rppd w=0.5u l=6.2u              ; 3.3 kohm drop keeps the pull-down below vce_max at high vcc
XRfinc fin finc vss rppd w=0.5u l=6.2u              ; matches XRfipc
XRfqpc fqp fqpc vss rppd w=0.5u l=6.2u              ; matches XRfipc
XRfqnc fqn fqnc vss rppd w=0.5u l=6.2u              ; matches XRfipc
XQfipt fipc vbt fipe vss npn13G2 Nx=1               ; 0.1 ma, the current of the former 15 kohm pull-down
XQfint finc vbt fine vss npn13G2 Nx=1               ; matches XQfipt
XQfqpt fqpc vbt fqpe vss npn13G2 Nx=1               ; matches XQfipt
XQfqnt fqnc vbt fqne vss npn13G2 Nx=1               ; matches XQfipt
XRfipe fipe foot vss rppd w=1u l=4.67u              ; 1.27 kohm
XRfine fine foot vss rppd w=1u l=4.67u              ; matches XRfipe
XRfqpe fqpe foot vss rppd w=1u l=4.67u              ; matches XRfipe
XRfqne fqne foot vss rppd w=1u l=4.67u              ; matches XRfipe

* i output stage, levels set by the shared resistor
XQoip in fip ois vss npn13G2 Nx=1 m=2              ; half density lowers vbe and the tail's bc bias
XQoin ip fin ois vss npn13G2 Nx=1 m=2              ; half density lowers vbe and the tail's bc bias
XQoit ois tb vss vss npn13G2 Nx=1 m={drive}         ; one unit of current each
XRois ois oisi vss rhigh w=0.5u l=61.7u             ; 200 kohm, 6 ua holds the tail below vce_max in idle, when the followers carry no current
XMois oisi footgateb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; on in idle alone
XRlip ic ip vss rppd w={0.4u*drive} l=1.28u         ; 250 mv swing
XRlin ic in vss rppd w={0.4u*drive} l=1.28u         ; 250 mv swing
XRci1 vcc ic1 vss rppd w={0.4u*drive} l=1.28u       ; three in series drop 0.75 v
XRci2 ic1 ic2 vss rppd w={0.4u*drive} l=1.28u       ; three in series drop 0.75 v
XRci3 ic2 ic vss rppd w={0.4u*drive} l=1.28u        ; three in series drop 0.75 v
XCi ic vcc cap_cmim w=10u l=10u                     ; holds the level node against common-mode kicks

* q output stage
XQoqp qn fqp oqs vss npn13G2 Nx=1 m=2              ; half density lowers vbe and the tail's bc bias
XQoqn qp fqn oqs vss npn13G2 Nx=1 m=2              ; half density lowers vbe and the tail's bc bias
XQoqt oqs tb vss vss npn13G2 Nx=1 m={drive}         ; one unit of current each
XRoqs oqs oqsi vss rhigh w=0.5u l=61.7u             ; matches XRois
XMoqs oqsi footgateb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XMois
XRlqp qc qp vss rppd w={0.4u*drive} l=1.28u         ; 250 mv swing
XRlqn qc qn vss rppd w={0.4u*drive} l=1.28u         ; 250 mv swing
XRcq1 vcc qc1 vss rppd w={0.4u*drive} l=1.28u       ; three in series drop 0.75 v
XRcq2 qc1 qc2 vss rppd w={0.4u*drive} l=1.28u       ; three in series drop 0.75 v
XRcq3 qc2 qc vss rppd w={0.4u*drive} l=1.28u        ; three in series drop 0.75 v
XCq qc vcc cap_cmim w=10u l=10u                     ; holds the level node against common-mode kicks

* wiring
XCw1 mp vss cparasitic c=5f
XCw2 mn vss cparasitic c=5f
XCw3 sp vss cparasitic c=5f
XCw4 sn vss cparasitic c=5f
XCw5 mds vss cparasitic c=2f
XCw6 mhs vss cparasitic c=2f
XCw7 mts vss cparasitic c=2f
XCw8 sds vss cparasitic c=2f
XCw9 shs vss cparasitic c=2f
XCw10 sts vss cparasitic c=2f
XCw11 fip vss cparasitic c=3f
XCw12 fin vss cparasitic c=3f
XCw13 fqp vss cparasitic c=3f
XCw14 fqn vss cparasitic c=3f
XCw15 ois vss cparasitic c=2f
XCw16 oqs vss cparasitic c=2f
XCw17 rb vss cparasitic c=5f
XCw18 tb vss cparasitic c=8f
XCw19 tk vss cparasitic c=3f
XCw22 pr vss cparasitic c=5f
XCw23 mrc vss cparasitic c=2f
XCw24 src vss cparasitic c=2f
.ends cml_divider
