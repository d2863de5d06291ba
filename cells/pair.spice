* pair: the first stage of the driver. nfet_01v8_lvt input pair in subthreshold with source degeneration, sense
* units for the slew detector, a pfet_01v8_lvt mirror load and the tail mirror from nb.
* Ports: vdd vss inp inn o1 s1 s2 nb tail
*   o1    drain of the inp-side device M1 (inp -> o1 inverts); the mirror's output side
*   s1 s2 drains of the sense units (one unit of M1 and one of M2: same gates, same sources), to the detector
*   nb    gate line of the reference's N unit (nfet_01v8 w=1 l=4 carries IU = 0.25 uA at tt)
*   tail  the common end of the two degeneration resistors; the detector's boost joins here; a test point
* Inner nodes the benches read: sa, sb (the two sides' sources); the tail current is
* (v(sa) + v(sb) - 2 v(tail)) / Rs. Sizes: sizing/core.py; their history: docs/failures.md.
.subckt pair vdd vss inp inn o1 s1 s2 nb tail
* M1 (gate inp, drain o1): four units of 14/3.5 um, 196 um2 a device (0.42 mV of offset sigma). W/L 4 lifts
* the sources for M1's drain headroom under pg at 1.3 V input; L 3.5 for gm/gds of 100 there.
XM1a o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M1 unit a
XM1b o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M1 unit b
XM1c o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M1 unit c
XM1d o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M1 unit d
* sense unit of M1 (DR-6): one unit beside the four, so it carries I1/4 (a fifth of the side's current)
XM1s s1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ sense unit of M1, 1:4
* M2 (gate inn, drain = the mirror's diode dm), the same four units, and its sense unit
XM2a dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M2 unit a
XM2b dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M2 unit b
XM2c dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M2 unit c
XM2d dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M2 unit d
XM2s s2 inn sb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ sense unit of M2, 1:4
* degeneration (DR-1): res_high_po w=1 l=36, 12 kOhm: gm1 grows 2.4x while the tail grows 6x (pm_boost), and the
* boosted Id Rs still leaves the tail headroom near the 0.5 V end.
XRa sa tail vss sky130_fd_pr__res_high_po w=1 l=36 $ Rs, inp side
XRb sb tail vss sky130_fd_pr__res_high_po w=1 l=36 $ Rs, inn side
* mirror load, pfet_01v8_lvt (pfet_01v8's Vsg does not fit under 1.3 V inputs at 1.62 V): four units of 15/4 um a
* side, 240 um2 for its 0.9 mV offset share; at W/L 15 its Vsg tracks Vsg(MP), so both pair drains sit alike.
XM4a dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit a
XM4b dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit b
XM4c dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit c
XM4d dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit d
XM3a o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit a
XM3b o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit b
XM3c o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit c
XM3d o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit d
* tail: eight N units from nb, 8 IU = 2.0 uA at tt (1 uA a side, of which 0.2 uA in each sense unit)
XMt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 1 of 8
XMt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 2 of 8
XMt3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 3 of 8
XMt4 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 4 of 8
XMt5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 5 of 8
XMt6 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 6 of 8
XMt7 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 7 of 8
XMt8 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 8 of 8
.ends pair
