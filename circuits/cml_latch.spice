* cml latch, clock pair under data pair
.subckt cml_latch dp dn ckp ckn qp qn vbt vcc vss units=3

* loads
XRlp vcc qp vss rppd w={0.4u*units} l=1.28u      ; 250 mv at units x 0.25 ma, same length as the tail resistor
XRln vcc qn vss rppd w={0.4u*units} l=1.28u      ; 250 mv at units x 0.25 ma, same length as the tail resistor

* track and hold pairs
XQdp qn dp sd vss npn13G2 Nx=1                   ; up to 1 ma below peak ft density
XQdn qp dn sd vss npn13G2 Nx=1                   ; up to 1 ma below peak ft density
XQhp qn qp sh vss npn13G2 Nx=1                   ; up to 1 ma below peak ft density
XQhn qp qn sh vss npn13G2 Nx=1                   ; up to 1 ma below peak ft density

* clock pair
XQcp sd ckp st vss npn13G2 Nx=1                  ; up to 1 ma below peak ft density
XQcn sh ckn st vss npn13G2 Nx=1                  ; up to 1 ma below peak ft density

* tail
XQt st vbt et vss npn13G2 Nx=1 m={units}         ; one tail unit each
XRt et vss vss rppd w=1u l=1.28u m={units}       ; 400 ohm a unit

* wiring
XCw1 qp vss cparasitic c=4f
XCw2 qn vss cparasitic c=4f
XCw3 sd vss cparasitic c=2f
XCw4 sh vss cparasitic c=2f
XCw5 st vss cparasitic c=2f
.ends cml_latch
