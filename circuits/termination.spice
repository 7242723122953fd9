* termination: rsil legs to vcc with a differential trim bank
.subckt termination inp inn vcc vdd vss trim0 trim1 trim2 trim3

* fixed legs
XRp inp vcc vss rsil w=3u l=21.3u   ; 52.5 ohm, the top of the trim range at typical
XRn inn vcc vss rsil w=3u l=21.3u   ; matches XRp

* trim legs between the inputs
* Each leg is one hv pmos from inp to inn, so the switch carries only the differential signal and
* half its on resistance counts on each side. An rsil leg at minimum width would add its own perimeter
* capacitance, about 7 af an ohm, which the 20 ff budget cannot take, so the channel is the leg.
XMs0 inp g0 inn vcc sg13_hv_pmos w=1.6u l=0.4u ng=1 as=0.54p ad=0.54p ps=3.9u pd=3.9u   ; lsb, 2.3 percent of the leg conductance
XMs1 inp g1 inn vcc sg13_hv_pmos w=3.2u l=0.4u ng=2 as=1.09p ad=0.61p ps=7.76u pd=3.96u   ; two lsb fingers
XMs2 inp g2 inn vcc sg13_hv_pmos w=6.4u l=0.4u ng=4 as=1.7p ad=1.22p ps=11.72u pd=7.92u   ; four lsb fingers
XMs3 inp g3 inn vcc sg13_hv_pmos w=12.8u l=0.4u ng=8 as=2.91p ad=2.43p ps=19.64u pd=15.84u   ; eight lsb fingers

* level shifters, gate low turns a leg on
XL0 trim0 g0 vcc vdd vss term_shift
XL1 trim1 g1 vcc vdd vss term_shift
XL2 trim2 g2 vcc vdd vss term_shift
XL3 trim3 g3 vcc vdd vss term_shift

* wire loads
XCw0 g0 vss cparasitic c=2f
XCw1 g1 vss cparasitic c=2f
XCw2 g2 vss cparasitic c=2f
XCw3 g3 vss cparasitic c=2f
.ends termination

* vdd-level bit to an inverted vcc-level gate drive
.subckt term_shift bit out vcc vdd vss
XMpi bitn bit vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static inverter
XMni bitn bit vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; static inverter
XMn1 out bit vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; overpowers the pull-up at 1.14 v gate drive
XMn2 outn bitn vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches XMn1
XMp1 out outn vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up
XMp2 outn out vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up
XCw1 bitn vss cparasitic c=1f
XCw2 outn vss cparasitic c=1f
.ends term_shift
