* pair: input pair, sense units, degeneration, mirror load and tail of the first stage

.subckt pair vdd vss inp inn o1 s1 s2 nb tail
* M1, four units
* W/L 4 lifts the sources for M1's drain headroom under pg at 1.3 V input; 196 um2 a device for offset.
XM1a o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M1 unit a
XM1b o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M1 unit b
XM1c o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M1 unit c
XM1d o1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M1 unit d
* sense unit of M1, a fifth of the side's current
XM1s s1 inp sa vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ sense unit of M1, 1:4
* M2 and its sense unit
XM2a dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M2 unit a
XM2b dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M2 unit b
XM2c dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M2 unit c
XM2d dm inn sb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ M2 unit d
XM2s s2 inn sb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ sense unit of M2, 1:4
* degeneration
* 14 kOhm bounds gm1 at the boosted tail for pm_boost; more would cost gain at 1.3 V and the tail's headroom at 0.5 V.
XRa sa tail vss sky130_fd_pr__res_high_po w=1 l=42 $ Rs, inp side, 14 kOhm
XRb sb tail vss sky130_fd_pr__res_high_po w=1 l=42 $ Rs, inn side
* mirror load
* pfet_01v8_lvt, since pfet_01v8's Vsg does not fit under 1.3 V inputs at 1.62 V. At W/L 15 its Vsg tracks
* Vsg(MP), so both pair drains sit alike.
XM4a dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit a
XM4b dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit b
XM4c dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit c
XM4d dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load diode unit d
XM3a o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit a
XM3b o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit b
XM3c o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit c
XM3d o1 dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ load output unit d
* tail, eight N units on a local line nt
* The local diode XMtd sits at the tail's own Vds through XMtr, which follows inp, so the tail keeps its current at
* 0.5 V input, where the units are in triode at ss. The tail node's kick lands on nt rather than on the shared nb.
XMtf ptl nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IU from nb
XMtp ptl ptl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P diode of IU; lvt for headroom at 1.62 V
XMtc nt ptl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IU into the local diode
XMtr nt inp rt vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ rt within 5 mV of the tail; small, for little charge on nt
XMtd rt nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local diode, a tail unit at the tail's Vds
XMt1 tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 1 of 8: 2.0 uA at tt
XMt2 tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 2 of 8
XMt3 tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 3 of 8
XMt4 tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 4 of 8
XMt5 tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 5 of 8
XMt6 tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 6 of 8
XMt7 tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 7 of 8
XMt8 tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 8 of 8
.ends pair
