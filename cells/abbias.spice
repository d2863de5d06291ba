* abbias: floating translinear (Monticelli) class-AB bias of the driver's output stage.
* Ports: vdd vss nb pb o1 pg ng.
*   nb, pb  bias gate lines (N unit nfet_01v8 w=1 l=4, P unit pfet_01v8 w=2 l=4, IU = 0.25 uA at tt)
*   o1      the first stage's output; it joins pg outside this cell (the driver wires both ports to one net),
*           no device here uses it
*   pg, ng  gates of the output stage's MP and MN
*
* A floating PMOS (xfp) and NMOS (xfn) in parallel carry the floating current I_F from pg to ng; their gates sit
* on two diode stacks, so the loops vdd-MP-xfp-xd2-xd1 and vss-MN-xfn-xd4-xd3 fix the quiescent current of MP
* and MN (8.4 uA at tt) while either gate swings. Signal current into pg passes the floating pair into ng.
* Budget 1.0 uA (architecture.md): stacks 0.24 + 0.25, floating current 0.2, its local P reference 0.2: 0.88 uA
* at tt (0.83 to 0.94 uA over the corners at a fixed IU).
*
* Offset (DR-7): the current into pg (xps) and out of ng (the ng sink) must match, since their difference is
* drawn from o1 and divided by gm1 = 15 uS at the input. xps is mirrored from a local P diode (xpl) that the
* local sink (matched to the ng sink, both from nb) feeds, so the reference's own unit errors cancel; the two
* pairs are large (N: 96 um2 a side; P: pfet_01v8 200 um2 a side): 2.8 nA sigma, 0.19 mV at the input
* (sizing/abbias.py, from the kit's matching constants in models_global.spice; the whole driver's sensitivity
* run in sizing/core.py gives 0.15 mV). A 1-sigma imbalance moves the quiescent current by 0.9 %.
* Device types (DR-4, DR-5): the P loop (MP, xfp, xd1, xd2) is all pfet_01v8_lvt at L = 1.5 um; the N loop (MN,
* xfn, xd3, xd4) all nfet_01v8 at L = 0.75 um. Each loop keeps one length so that its devices share their
* short-channel shifts; the lengths follow the output devices (cells/outstage.spice). Sizes: sizing/abbias.py;
* their history: docs/failures.md.
.subckt abbias vdd vss nb pb o1 pg ng

* --- P stack: vbp = vdd - 2 Vsg; 0.24 uA sunk by a chain of five nfet_01v8 4/4 on nb -----------------------------
* xd1, xd2: pfet_01v8_lvt 30/1.5 (W/L 20): against MP (210/1.5, W/L 140) and xfp (90/1.5) they give 8.4 uA at tt,
* 6.1 at ss and sf, 11.8 at ff (driver at rest, vcm 0.9); 45 um2 each for 1.6 mV sigma of Vt (lvt: 10.9 mV um).
xd1 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ P stack diode, 0.24 uA
xd2 vbp vbp x1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ P stack diode, 0.24 uA
* sink: 5 x nfet_01v8 4/4 in series (80 um2, so its error stays near 1%): 0.24 uA as simulated, not the 0.2 uA
* of its W/L (4/20 against the unit's 1/4), since the kit's l=4 devices do not scale with W (a 4/4 carries 1.38
* times its four units' share at tt, 1.51 at ss, 1.26 at ff).
xsp1 vbp nb sp1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P stack sink 1 of 5
xsp2 sp1 nb sp2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P stack sink 2 of 5
xsp3 sp2 nb sp3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P stack sink 3 of 5
xsp4 sp3 nb sp4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P stack sink 4 of 5
xsp5 sp4 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P stack sink 5 of 5

* --- N stack: vbn = 2 Vgs; 0.25 uA sourced by four P units, 2 x 2 -----------------------------------------------------
* xd3, xd4: nfet_01v8 6/0.75: their W/L against MN (45/0.75) and xfn (15/0.75 at 0.1 uA) sets the output current.
* Small (4.5 um2, 1.6 mV sigma) because the nfet_01v8 constant is 3.4 mV um.
xd3 x3 x3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ N stack diode, 0.25 uA
xd4 vbn vbn x3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ N stack diode, 0.25 uA
* source: 2 x 2 P units (pfet_01v8 2/4), two in parallel twice in series: one unit, 0.25 uA, 32 um2. Unit widths,
* because a wider pfet_01v8 at l=4 carries far less than its share (an 8/4 gives 0.59 of its four units at tt).
xsn1 sn1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N stack source, upper a
xsn2 sn1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N stack source, upper b
xsn3 vbn pb sn1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N stack source, lower a
xsn4 vbn pb sn1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N stack source, lower b

* --- floating pair, pg to ng, 0.2 uA in all (0.1 uA each at rest) ------------------------------------------------
* xfp: pfet_01v8_lvt 90/1.5, its source on pg, like xd2 on x1 (same body effect); xfn: nfet_01v8 15/0.75.
* Together about 5 uS from pg to ng against MN's gate and xfp's drain: ng follows pg at 0.59 to 0.95 of its swing,
* with a pole at 1.0 (ff) to 2.4 MHz (ss), 1.7 MHz at tt (outstage_ac): a doublet near the unity-gain frequency,
* which the Rz zero (19 kOhm) covers.
xfp ng vbp pg vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ floating PMOS, 0.1 uA
xfn pg vbn ng vss sky130_fd_pr__nfet_01v8 w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ floating NMOS, 0.1 uA

* --- floating current: sink out of ng and its matched twin feeding the local P reference --------------------------
* Each: 6 x nfet_01v8 4/4 in series: 0.2 uA at tt (DR-7: 0.2 uA or less), 96 um2 a side; the two chains are
* twins, with their drains at ng (0.53 to 0.64 V) and at pl (0.66 to 0.75 V).
xsg1 ng nb sg1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ng sink 1 of 6
xsg2 sg1 nb sg2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ng sink 2 of 6
xsg3 sg2 nb sg3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ng sink 3 of 6
xsg4 sg3 nb sg4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ng sink 4 of 6
xsg5 sg4 nb sg5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ng sink 5 of 6
xsg6 sg5 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ng sink 6 of 6
xsl1 pl nb sl1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ local sink (twin of the ng sink) 1 of 6
xsl2 sl1 nb sl2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ local sink (twin of the ng sink) 2 of 6
xsl3 sl2 nb sl3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ local sink (twin of the ng sink) 3 of 6
xsl4 sl3 nb sl4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ local sink (twin of the ng sink) 4 of 6
xsl5 sl4 nb sl5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ local sink (twin of the ng sink) 5 of 6
xsl6 sl5 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ local sink (twin of the ng sink) 6 of 6
* local P reference (xpl, xlv) and the pg source (xps): pfet_01v8 10/20, 200 um2 each (5.9 mV um: 0.59 mV of dVt a pair), weak
* inversion at 0.2 uA. The source's drain sits at pg (Vsd = Vsg(MP), 0.3 to 0.7 V); a plain diode sat at its Vsg
* (0.8 to 1.1 V) and the 0.6 V difference cost 5 nA of systematic imbalance (0.26 mV at the input) even at
* L = 20 um. xlv (pfet_01v8_lvt, diode) lifts xpl's drain a Vsg(lvt) above its gate, so xpl's Vsd is near
* Vsg(MP): the imbalance falls to 2 nA or less at every corner.
xpl pld pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ local P reference, 0.2 uA
xlv pl pl pld vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drain shift for xpl, 0.2 uA
xps pg pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pg source, 0.2 uA

* --- wire loads of the internal nets ----------------------------------------------------------------------------
Cw_x1 x1 vss 1f $ wire-load estimate: stack diode joint, 10 um of met1
Cw_vbp vbp vss 2f $ wire-load estimate: P stack to xfp gate and the sink, 20 um of met1
Cw_sp1 sp1 vss 0.5f $ wire-load estimate: series joint in the sink, abutted
Cw_sp2 sp2 vss 0.5f $ wire-load estimate: series joint in the sink, abutted
Cw_sp3 sp3 vss 0.5f $ wire-load estimate: series joint in the sink, abutted
Cw_sp4 sp4 vss 0.5f $ wire-load estimate: series joint in the sink, abutted
Cw_x3 x3 vss 1f $ wire-load estimate: stack diode joint, 10 um of met1
Cw_vbn vbn vss 2f $ wire-load estimate: N stack to xfn gate and the source, 20 um of met1
Cw_sn1 sn1 vss 1f $ wire-load estimate: joint of the 2 x 2 source, 10 um of met1
Cw_sg1 sg1 vss 0.5f $ wire-load estimate: series joint in the ng sink, abutted
Cw_sg2 sg2 vss 0.5f $ wire-load estimate: series joint in the ng sink, abutted
Cw_sg3 sg3 vss 0.5f $ wire-load estimate: series joint in the ng sink, abutted
Cw_sg4 sg4 vss 0.5f $ wire-load estimate: series joint in the ng sink, abutted
Cw_sg5 sg5 vss 0.5f $ wire-load estimate: series joint in the ng sink, abutted
Cw_sl1 sl1 vss 0.5f $ wire-load estimate: series joint in the local sink, abutted
Cw_sl2 sl2 vss 0.5f $ wire-load estimate: series joint in the local sink, abutted
Cw_sl3 sl3 vss 0.5f $ wire-load estimate: series joint in the local sink, abutted
Cw_sl4 sl4 vss 0.5f $ wire-load estimate: series joint in the local sink, abutted
Cw_sl5 sl5 vss 0.5f $ wire-load estimate: series joint in the local sink, abutted
Cw_pl pl vss 3f $ wire-load estimate: xpl and xps gates, xlv and the local sink, 30 um of met1
Cw_pld pld vss 1f $ wire-load estimate: xpl drain to xlv source, 10 um of met1
.ends abbias
