* pair: the first stage of the driver. nfet_01v8_lvt input pair in subthreshold with source degeneration, sense
* units for the slew detector, a pfet_01v8_lvt mirror load and the tail mirror from nb.
* Ports: vdd vss inp inn o1 s1 s2 nb tail
*   o1    drain of the inp-side device M1 (inp -> o1 inverts); the mirror's output side
*   s1 s2 drains of the sense units (one unit of M1 and one of M2: same gates, same sources), to the detector
*   nb    gate line of the reference's N unit (nfet_01v8 w=1 l=4 carries IU = 0.25 uA at tt)
*   tail  the common end of the two degeneration resistors; the detector's boost joins here; a test point
* Internal nodes read by the benches: sa, sb (sources of the inp and inn sides). The tail current is
* (v(sa) - v(tail) + v(sb) - v(tail)) / Rs, with Rs one res_high_po w=1 l=54 (sizing/core.py).
* Sizes and their reasons come from sizing/core.py.
.subckt pair vdd vss inp inn o1 s1 s2 nb tail
* M1 (gate inp, drain o1): four units of 20/2.5 um, 200 um2 a device: offset 0.55 mV (kit: 5.46 mV um a device,
* sqrt 2 for the pair); L 2.5 um for gm/gds over 100; W/L 8 a unit lowers Vgs for the 0.5 V end at ss cold (the
* tail keeps about 80 mV there) and keeps the boosted Vgs (6 uA a side) near 0.5 V.
XM1a o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M1 unit a
XM1b o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M1 unit b
XM1c o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M1 unit c
XM1d o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M1 unit d
* sense unit of M1 (DR-6): one unit beside the four, so it carries I1/4 (a fifth of the side's current)
XM1s s1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sense unit of M1, 1:4
* M2 (gate inn, drain = the mirror's diode dm), the same four units, and its sense unit
XM2a dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M2 unit a
XM2b dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M2 unit b
XM2c dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M2 unit c
XM2d dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M2 unit d
XM2s s2 inn sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sense unit of M2, 1:4
* degeneration (DR-1): gm Rs about 0.5 at 1 uA a side (gm/Id 27 /V at tt), so that the side's gm grows only about
* 2.25x while the boost raises the tail 6x. res_high_po w=1 l=54: 325 ohm/sq body plus its heads, 18 kOhm at tt.
XRa sa tail vss sky130_fd_pr__res_high_po w=1 l=54 $ Rs, inp side
XRb sb tail vss sky130_fd_pr__res_high_po w=1 l=54 $ Rs, inn side
* mirror load, pfet_01v8_lvt (pfet_01v8 needs Vsg 1.1-1.2 V at sub-uA and would not fit under 1.3 V inputs at
* 1.62 V): four units of 15/2 um a side, 120 um2, set by the mirror pole (4.5 MHz at tt, 4 GBW; DR-3); its offset
* share is the largest, 1.45 mV (sizing/core.py): the open point of this cut. L 2 um: gm/gds about 95; 0.8 uA over
* W/L 30 keeps Vsg at 0.64 V at sf cold.
XM4a dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit a
XM4b dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit b
XM4c dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit c
XM4d dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit d
XM3a o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit a
XM3b o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit b
XM3c o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit c
XM3d o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit d
* tail: eight N units from nb, 8 IU = 2.0 uA at tt (1 uA a side, of which 0.2 uA in each sense unit)
XMt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 1 of 8
XMt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 2 of 8
XMt3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 3 of 8
XMt4 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 4 of 8
XMt5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 5 of 8
XMt6 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 6 of 8
XMt7 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 7 of 8
XMt8 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 8 of 8
Cw_sa sa vss 8f $ wire-load estimate: common-centroid source strap of five units and one resistor head
Cw_sb sb vss 8f $ wire-load estimate: common-centroid source strap of five units and one resistor head
Cw_dm dm vss 10f $ wire-load estimate: four pair drains to eight interdigitated load gates
.ends pair
