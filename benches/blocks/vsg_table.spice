* vsg_table: Vsg of the P candidates for the class-AB loop at their operating currents

* The currents are the typical ones at every corner. abbias_iq gives Vsg(MP) at the corner's own currents.

vsup vdd 0 {vdd}
* P candidates, MP at 7.5 uA and a stack diode at one unit
x1 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
i1 g1 0 7.5u
x2 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
i2 g2 0 0.25u
x3 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6
i3 g3 0 7.5u
x4 g4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
i4 g4 0 0.25u
x5 g5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=2 ad=32.48 as=32.48 pd=224.6 ps=224.6
i5 g5 0 7.5u
x6 g6 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
i6 g6 0 0.25u
x7 g7 g7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
i7 g7 0 7.5u
x8 g8 g8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
i8 g8 0 0.25u
x9 g9 g9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6
i9 g9 0 7.5u
x10 g10 g10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
i10 g10 0 0.25u
x11 g11 g11 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=224.6 ps=224.6
i11 g11 0 7.5u
x12 g12 g12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
i12 g12 0 0.25u
* N candidates, MN and a stack diode
xn1 gn1 gn1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
in1 vdd gn1 7.5u
xn2 gn2 gn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
in2 vdd gn2 0.25u

.control
op
let vsg_pfet_01v8_l0p5_mv = (v(vdd) - v(g1))*1e3
echo "vsg_pfet_01v8_l0p5_mv = $&vsg_pfet_01v8_l0p5_mv"
let vsgd_pfet_01v8_l0p5_mv = (v(vdd) - v(g2))*1e3
echo "vsgd_pfet_01v8_l0p5_mv = $&vsgd_pfet_01v8_l0p5_mv"
let vsg_pfet_01v8_l1_mv = (v(vdd) - v(g3))*1e3
echo "vsg_pfet_01v8_l1_mv = $&vsg_pfet_01v8_l1_mv"
let vsgd_pfet_01v8_l1_mv = (v(vdd) - v(g4))*1e3
echo "vsgd_pfet_01v8_l1_mv = $&vsgd_pfet_01v8_l1_mv"
let vsg_pfet_01v8_l2_mv = (v(vdd) - v(g5))*1e3
echo "vsg_pfet_01v8_l2_mv = $&vsg_pfet_01v8_l2_mv"
let vsgd_pfet_01v8_l2_mv = (v(vdd) - v(g6))*1e3
echo "vsgd_pfet_01v8_l2_mv = $&vsgd_pfet_01v8_l2_mv"
let vsg_pfet_01v8_lvt_l0p5_mv = (v(vdd) - v(g7))*1e3
echo "vsg_pfet_01v8_lvt_l0p5_mv = $&vsg_pfet_01v8_lvt_l0p5_mv"
let vsgd_pfet_01v8_lvt_l0p5_mv = (v(vdd) - v(g8))*1e3
echo "vsgd_pfet_01v8_lvt_l0p5_mv = $&vsgd_pfet_01v8_lvt_l0p5_mv"
let vsg_pfet_01v8_lvt_l1_mv = (v(vdd) - v(g9))*1e3
echo "vsg_pfet_01v8_lvt_l1_mv = $&vsg_pfet_01v8_lvt_l1_mv"
let vsgd_pfet_01v8_lvt_l1_mv = (v(vdd) - v(g10))*1e3
echo "vsgd_pfet_01v8_lvt_l1_mv = $&vsgd_pfet_01v8_lvt_l1_mv"
let vsg_pfet_01v8_lvt_l2_mv = (v(vdd) - v(g11))*1e3
echo "vsg_pfet_01v8_lvt_l2_mv = $&vsg_pfet_01v8_lvt_l2_mv"
let vsgd_pfet_01v8_lvt_l2_mv = (v(vdd) - v(g12))*1e3
echo "vsgd_pfet_01v8_lvt_l2_mv = $&vsgd_pfet_01v8_lvt_l2_mv"
let vgs_nfet_01v8_l0p5_mv = v(gn1)*1e3
echo "vgs_nfet_01v8_l0p5_mv = $&vgs_nfet_01v8_l0p5_mv"
let vgsd_nfet_01v8_l0p5_mv = v(gn2)*1e3
echo "vgsd_nfet_01v8_l0p5_mv = $&vgsd_nfet_01v8_l0p5_mv"
.endc
.end
