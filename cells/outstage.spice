* outstage: push-pull common-source output stage, Miller-compensated from out to pg only

* Cc and Rz go to pg. A full Miller capacitor on ng would hold MN on for microseconds after a rising step, since
* ng's only pull-down is the floating pair's sink. Cn (0.2 pF, ng to out) only damps MN against pg's kicks.
.subckt outstage vdd vss pg ng out
* Junction areas are single-finger estimates
xmp out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=1.5 ad=60.9 as=60.9 pd=420.58 ps=420.58 $ W/L 140 for a low Vsg, which is M1's headroom; L for gain at 1.62 V
xmn out ng vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.75 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ L 0.75 for gds at 0.5 V out without loading ng's pole
xcc out cz sky130_fd_pr__cap_mim_m3_1 w=34 l=33 $ Cc 2.25 pF: pm_boost at the boosted gm1 against the falling slew at ss
xrz cz pg vss sky130_fd_pr__res_high_po w=0.69 l=44 $ Rz 21 kOhm puts the zero under p2, for pm_boost at sf cold
xcn ng out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cn 0.2 pF: the boost's I Rz kick on pg no longer makes MN dive
Cw_cz cz vss 5f $ Cc to Rz strap, 40 um of met3 and met1
.ends outstage
