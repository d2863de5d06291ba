* ref: beta-multiplier current reference with a start-up that turns itself off

* Beta multiplier alone, with its resistor's high end ra brought out for the benches
.subckt ref_bm vdd vss nb pb ra

* P mirror
* There is no cascode, because XMNA keeps only about 0.35 V of Vds at 1.62 V, sf cold.
XMPA pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pb diode, one P unit
XMPB1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb feed, 4 IU for a stiff nb
XMPB2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb feed 2 of 4
XMPB3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb feed 3 of 4
XMPB4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb feed 4 of 4
* nb diode
XMNB1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N unit 1 of 4
XMNB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N unit 2 of 4
XMNB3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N unit 3 of 4
XMNB4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N unit 4 of 4
* K = 8, one instance a unit
* Each unit is its own instance, so it draws its own mismatch and keeps the unit's narrow-width Vth at every corner.
XMNA1 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 1 of 8
XMNA2 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 2 of 8
XMNA3 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 3 of 8
XMNA4 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 4 of 8
XMNA5 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 5 of 8
XMNA6 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 6 of 8
XMNA7 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 7 of 8
XMNA8 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 8 of 8
* R = 85 mV / IU, 337 kOhm at 27 C
* The N units run in moderate inversion, so v(ra) is 85 mV at tt where n Ut ln 8 alone would give 70 mV.
XR1 ra r1 vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ minimum width for the least area
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ segment 2 of 6
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ segment 3 of 6
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ segment 4 of 6
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ segment 5 of 6
XR6 r5 vss vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ segment 6 of 6, low end at vss

* Wire loads
Cw_ra ra vss 3f $ XMNA sources to the resistor head, 30 um of met1
Cw_r1 r1 vss 1f $ serpentine turn
Cw_r2 r2 vss 1f $ serpentine turn
Cw_r3 r3 vss 1f $ serpentine turn
Cw_r4 r4 vss 1f $ serpentine turn
Cw_r5 r5 vss 1f $ serpentine turn
.ends ref_bm

.subckt ref vdd vss nb pb
XBM vdd vss nb pb ra ref_bm $ v(xref.ra) reads the reference voltage

* Start-up
* With nb low the pull-up lifts x and XMS3 pulls pb down, which starts the mirror. Once running, XMS2 sinks 2 IU
* against the pull-up's few nA, so x sits near vss and XMS3 is off. The injector must not feed nb, because tying pb
* to nb holds the P and N diodes in series, which needs more than 1.62 V at ss cold.
XMS1A su1 nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, three the fewest that stay weak at 1.98 V
XMS1B su2 nb su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 2 of 3
XMS1C x nb su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 3 of 3
XMS2 x nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two N units, 2 IU, pull x low once running
XMS3 pb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injector, l=2 for low leakage

* Wire loads
Cw_x x vss 2f $ start-up node, 20 um of met1
Cw_su1 su1 vss 0.5f $ abutted series node
Cw_su2 su2 vss 0.5f $ abutted series node
.ends ref
