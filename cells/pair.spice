* pair: the first stage of the driver. nfet_01v8_lvt input pair in subthreshold with source degeneration, sense
* units for the slew detector, a pfet_01v8_lvt mirror load and the tail mirror from nb.
* Ports: vdd vss inp inn o1 s1 s2 nb tail
*   o1    drain of the inp-side device M1 (inp -> o1 inverts); the mirror's output side
*   s1 s2 drains of the sense units (one unit of M1 and one of M2: same gates, same sources), to the detector
*   nb    gate line of the reference's N unit (nfet_01v8 w=1 l=4 carries IU = 0.25 uA at tt)
*   tail  the common end of the two degeneration resistors; the detector's boost joins here; a test point
* Internal nodes read by the benches: sa, sb (sources of the inp and inn sides). The tail current is
* (v(sa) - v(tail) + v(sb) - v(tail)) / Rs, with Rs one res_high_po w=1 l=36 (the benches' rs_w, rs_l).
* Sizes and their reasons come from sizing/core.py (second pass: gain, falling slew and offset).
.subckt pair vdd vss inp inn o1 s1 s2 nb tail
* M1 (gate inp, drain o1): four units of 14/3.5 um, 49 um2 each (196 um2 a device: 0.42 mV sigma at the input,
* sizing/core.py --offset). W/L 4, not 8: 15 mV more Vgs lifts the pair's sources, which buys M1 drain
* headroom under pg at 1.3 V input (sf_m20C_1v62: 0.17 V with the wider MP, up from 0.12); L 3.5 for gm/gds of 100 at that
* headroom (52 at L 2.5), 150-180 with room. Area kept at the first cut's: the pair's Cgs over the degenerated
* source node makes a pole (1 + gm Zs)/(Cgs Zs) near 10 MHz, and twice the area cost 7 deg of margin.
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
* degeneration (DR-1): res_high_po w=1 l=36, 12 kOhm at tt: gm Rs about 0.33 at 1 uA a side. The first cut's 18 kOhm
* (gm Rs 0.5) cost the tail its headroom at the 0.5 V end while boosted (6 uA x 18 kOhm) and slowed the falling
* edge at ss; 12 kOhm gives 1.13x gm1 at rest (gain, and the load's offset share over gm1) and lets gm grow 2.4x
* at the clamp (core_ac) instead of 2.25x: pm_boost 60 deg with Cc 2.6 pF (cells/outstage.spice).
XRa sa tail vss sky130_fd_pr__res_high_po w=1 l=36 $ Rs, inp side
XRb sb tail vss sky130_fd_pr__res_high_po w=1 l=36 $ Rs, inn side
* mirror load, pfet_01v8_lvt (pfet_01v8 needs Vsg 1.1-1.2 V at sub-uA and would not fit under 1.3 V inputs at
* 1.62 V): four units of 15/4 um a side, 240 um2. L 4 um: gm/gds 190 (95 at L 2), and at W/L 15 the load's Vsg
* comes out near Vsg(MP) at every corner (dm within 6 mV of o1 = pg), so the two pair devices see the same
* drain voltage and the systematic offset falls from 1.2 mV to under 0.1 mV. Offset share 0.9 mV (the largest,
* sizing/core.py), from 1.49 mV. Mirror pole 1.8-2.0 MHz, twice GBW at rest (its zero at twice the pole halves
* its cost); 4 x 10/4 gave 1.31 mV with 2 deg more margin.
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
Cw_sa sa vss 8f $ wire-load estimate: common-centroid source strap of five units and one resistor head
Cw_sb sb vss 8f $ wire-load estimate: common-centroid source strap of five units and one resistor head
Cw_dm dm vss 10f $ wire-load estimate: four pair drains to eight interdigitated load gates
.ends pair
