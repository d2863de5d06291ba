* sessile-driver: top wiring of the unity-gain ADC driver (not a listed cell; decks .include it).
* Ports: vdd vss inp inn out tail. In use inn joins out (unity gain) and tail is left open: it is the input pair's
* common source node, a test point that only the boost bench drives.
*
* nb, pb  bias gate lines from the reference (an N and a P unit each carry IU = 0.25 uA at tt)
* o1      first-stage output: the drain of the inp-side pair device; it is the PMOS output gate pg
* ng      NMOS output gate, set from pg by the floating class-AB pair
.subckt driver vdd vss inp inn out tail
xref  vdd vss nb pb ref
xcore vdd vss inp inn o1 nb tail core
xab   vdd vss nb pb o1 o1 ng abbias
xout  vdd vss o1 ng out outstage
* Wire-load estimates of the nets between the blocks (until the driver is laid out).
Cw_nb nb vss 10f $ wire-load estimate: nb runs from the reference to the core and abbias, about 150 um of metal 1
Cw_pb pb vss 5f $ wire-load estimate: pb from the reference to abbias, about 80 um of metal 1
Cw_o1 o1 vss 8f $ wire-load estimate: o1/pg from the core to abbias and MP's gate, about 100 um of metal 2
Cw_ng ng vss 5f $ wire-load estimate: ng from abbias to MN's gate, about 60 um of metal 2
.ends driver
