* termination: rsil legs to vcc with a differential trim bank
.subckt termination inp inn vcc vdd vss trim0 trim1 trim2 trim3

* fixed legs
XRp inp vcc vss rsil w=3u l=20.9u   ; 51.6 ohm, the top of the trim range at typical
XRn inn vcc vss rsil w=3u l=20.9u   ; matches XRp

* trim legs between the inputs
* Each leg is one hv pmos from inp to inn, so the switch carries only the differential signal and
* half its on resistance counts on each side. An rsil leg at minimum width would add its own perimeter
* capacitance, about 7 af an ohm, which the 20 ff budget cannot take, so the channel is the leg.
XMs0 inp g0 inn vcc sg13_hv_pmos w=1.65u l=0.4u ng=1 as=0.56p ad=0.56p ps=3.98u pd=3.98u   ; lsb, 2.3 percent of the leg conductance
XMs1 inp g1 inn vcc sg13_hv_pmos w=3.3u l=0.4u ng=2 as=1.12p ad=0.63p ps=7.96u pd=4.06u   ; two lsb fingers
XMs2 inp g2 inn vcc sg13_hv_pmos w=6.6u l=0.4u ng=4 as=1.75p ad=1.25p ps=12.02u pd=8.12u   ; four lsb fingers
XMs3 inp g3 inn vcc sg13_hv_pmos w=13.2u l=0.4u ng=8 as=3.0p ad=2.51p ps=20.14u pd=16.24u   ; eight lsb fingers

* level shifters, gate low turns a leg on
XMpi0 trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static inverter
XMni0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; static inverter
XMna0 g0 trim0 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; overpowers the pull-up at 1.14 v gate drive
XMnb0 gb0 trimb0 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches XMna0
XMpa0 g0 gb0 vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up
XMpb0 gb0 g0 vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up

XMpi1 trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static inverter
XMni1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; static inverter
XMna1 g1 trim1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; overpowers the pull-up at 1.14 v gate drive
XMnb1 gb1 trimb1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches XMna1
XMpa1 g1 gb1 vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up
XMpb1 gb1 g1 vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up

XMpi2 trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static inverter
XMni2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; static inverter
XMna2 g2 trim2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; overpowers the pull-up at 1.14 v gate drive
XMnb2 gb2 trimb2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches XMna2
XMpa2 g2 gb2 vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up
XMpb2 gb2 g2 vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up

XMpi3 trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static inverter
XMni3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; static inverter
XMna3 g3 trim3 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; overpowers the pull-up at 1.14 v gate drive
XMnb3 gb3 trimb3 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches XMna3
XMpa3 g3 gb3 vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up
XMpb3 gb3 g3 vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch pull-up

* wire loads
XCw0 g0 vss cparasitic c=2f
XCw1 g1 vss cparasitic c=2f
XCw2 g2 vss cparasitic c=2f
XCw3 g3 vss cparasitic c=2f
XCwb0 gb0 vss cparasitic c=1f
XCwb1 gb1 vss cparasitic c=1f
XCwb2 gb2 vss cparasitic c=1f
XCwb3 gb3 vss cparasitic c=1f
.ends termination
