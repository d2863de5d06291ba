* abbias: floating class-AB bias of the output stage

* o1 is a port only so that the driver can join it to pg. No device here uses it.
.subckt abbias vdd vss nb pb o1 pg ng

* Each loop keeps one device type and one length, so that its devices share their short-channel shifts. The P loop
* (MP, xfp, xd1, xd2) is pfet_01v8_lvt at L 1.5 um and the N loop (MN, xfn, xd3, xd4) nfet_01v8 at L 0.75 um.

* P stack, vbp = vdd - 2 Vsg
xd1 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ W/L 20 against MP's 140 sets the output current
xd2 vbp vbp x1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 45 um2 for 1.6 mV of Vt sigma
* The sink carries 0.24 uA rather than the 0.2 uA of its W/L, because the kit's l=4 devices do not scale with W.
xsp1 vbp nb sp1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P stack sink, 80 um2 for a 1% error
xsp2 sp1 nb sp2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P stack sink 2 of 5
xsp3 sp2 nb sp3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P stack sink 3 of 5
xsp4 sp3 nb sp4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P stack sink 4 of 5
xsp5 sp4 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P stack sink 5 of 5

* N stack, vbn = 2 Vgs
xd3 x3 x3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W/L against MN and xfn sets the output current
xd4 vbn vbn x3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small, since nfet_01v8 matches at 3.4 mV um
* The source is 2 x 2 P units, one unit's current, since a wider pfet_01v8 at l=4 carries far less than its share.
xsn1 sn1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N stack source, upper a
xsn2 sn1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N stack source, upper b
xsn3 vbn pb sn1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N stack source, lower a
xsn4 vbn pb sn1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N stack source, lower b

* Floating pair, pg to ng
* Four units a side carry 0.8 uA in all, so that ng follows pg well above the boosted unity-gain frequency.
xfpa ng vbp pg vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 0.1 uA a unit, source on pg as xd2 on x1 for the same body effect
xfpb ng vbp pg vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ floating PMOS
xfpc ng vbp pg vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ floating PMOS
xfpd ng vbp pg vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ floating PMOS
xfna pg vbn ng vss sky130_fd_pr__nfet_01v8 w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.1 uA a unit
xfnb pg vbn ng vss sky130_fd_pr__nfet_01v8 w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ floating NMOS
xfnc pg vbn ng vss sky130_fd_pr__nfet_01v8 w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ floating NMOS
xfnd pg vbn ng vss sky130_fd_pr__nfet_01v8 w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ floating NMOS

* Floating current, ng sink and its twin
* The current into pg and the current out of ng must match, since their difference is drawn from o1 and shows as
* offset. The pg source is therefore mirrored from a local P diode fed by a twin of the ng sink, so that the
* reference's own unit errors cancel, and both are large. Each sink is six levels of four parallel units.
xsg1a ng nb sg1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ng sink, 0.8 uA, 384 um2
xsg1b ng nb sg1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 1 of 6
xsg1c ng nb sg1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 1 of 6
xsg1d ng nb sg1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 1 of 6
xsg2a sg1 nb sg2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 2 of 6
xsg2b sg1 nb sg2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 2 of 6
xsg2c sg1 nb sg2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 2 of 6
xsg2d sg1 nb sg2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 2 of 6
xsg3a sg2 nb sg3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 3 of 6
xsg3b sg2 nb sg3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 3 of 6
xsg3c sg2 nb sg3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 3 of 6
xsg3d sg2 nb sg3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 3 of 6
xsg4a sg3 nb sg4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 4 of 6
xsg4b sg3 nb sg4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 4 of 6
xsg4c sg3 nb sg4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 4 of 6
xsg4d sg3 nb sg4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 4 of 6
xsg5a sg4 nb sg5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 5 of 6
xsg5b sg4 nb sg5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 5 of 6
xsg5c sg4 nb sg5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 5 of 6
xsg5d sg4 nb sg5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 5 of 6
xsg6a sg5 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 6 of 6
xsg6b sg5 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 6 of 6
xsg6c sg5 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 6 of 6
xsg6d sg5 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 6 of 6
xsl1a pl nb sl1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of the ng sink
xsl1b pl nb sl1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 1 of 6
xsl1c pl nb sl1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 1 of 6
xsl1d pl nb sl1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 1 of 6
xsl2a sl1 nb sl2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 2 of 6
xsl2b sl1 nb sl2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 2 of 6
xsl2c sl1 nb sl2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 2 of 6
xsl2d sl1 nb sl2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 2 of 6
xsl3a sl2 nb sl3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 3 of 6
xsl3b sl2 nb sl3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 3 of 6
xsl3c sl2 nb sl3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 3 of 6
xsl3d sl2 nb sl3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 3 of 6
xsl4a sl3 nb sl4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 4 of 6
xsl4b sl3 nb sl4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 4 of 6
xsl4c sl3 nb sl4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 4 of 6
xsl4d sl3 nb sl4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 4 of 6
xsl5a sl4 nb sl5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 5 of 6
xsl5b sl4 nb sl5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 5 of 6
xsl5c sl4 nb sl5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 5 of 6
xsl5d sl4 nb sl5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 5 of 6
xsl6a sl5 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 6 of 6
xsl6b sl5 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 6 of 6
xsl6c sl5 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 6 of 6
xsl6d sl5 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 6 of 6
* Local P reference and pg source
* xlv lifts xpl's drain so that its Vsd is near Vsg(MP), as the pg source's is. A plain diode left a systematic
* imbalance at o1.
xpla pld pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ local P diode, 800 um2 for matching
xplb pld pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ local P diode
xplc pld pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ local P diode
xpld pld pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ local P diode
xlva pl pl pld vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drain shift for xpl
xlvb pl pl pld vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drain shift for xpl
xlvc pl pl pld vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drain shift for xpl
xlvd pl pl pld vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drain shift for xpl
xpsa pg pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pg source, 800 um2 for matching
xpsb pg pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pg source
xpsc pg pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pg source
xpsd pg pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pg source

* Wire loads
Cw_x1 x1 vss 1f $ stack diode joint, 10 um of met1
Cw_vbp vbp vss 2f $ P stack to xfp gate and the sink, 20 um of met1
Cw_sp1 sp1 vss 0.5f $ series joint in the sink, abutted
Cw_sp2 sp2 vss 0.5f $ series joint in the sink, abutted
Cw_sp3 sp3 vss 0.5f $ series joint in the sink, abutted
Cw_sp4 sp4 vss 0.5f $ series joint in the sink, abutted
Cw_x3 x3 vss 1f $ stack diode joint, 10 um of met1
Cw_vbn vbn vss 2f $ N stack to xfn gate and the source, 20 um of met1
Cw_sn1 sn1 vss 1f $ joint of the 2 x 2 source, 10 um of met1
Cw_sg1 sg1 vss 1f $ series joint of the ng sink, four units
Cw_sg2 sg2 vss 1f $ series joint of the ng sink, four units
Cw_sg3 sg3 vss 1f $ series joint of the ng sink, four units
Cw_sg4 sg4 vss 1f $ series joint of the ng sink, four units
Cw_sg5 sg5 vss 1f $ series joint of the ng sink, four units
Cw_sl1 sl1 vss 1f $ series joint of the twin sink, four units
Cw_sl2 sl2 vss 1f $ series joint of the twin sink, four units
Cw_sl3 sl3 vss 1f $ series joint of the twin sink, four units
Cw_sl4 sl4 vss 1f $ series joint of the twin sink, four units
Cw_sl5 sl5 vss 1f $ series joint of the twin sink, four units
Cw_pl pl vss 6f $ xpl and xps gates, xlv and the local sink, 60 um of met1
Cw_pld pld vss 3f $ xpl drains to xlv sources, 30 um of met1
.ends abbias
