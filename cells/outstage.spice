* outstage: push-pull common-source output stage of the driver, Miller-compensated from out to pg only.
* Ports: vdd vss pg ng out.
*   pg   gate of MP; the first stage's output o1 drives it (one net in the driver)
*   ng   gate of MN; the floating class-AB pair in abbias sets it from pg
*   out  the driver's output, into the SAR's switch and 5 pF
*
* Quiescent current 8.4 uA at tt (6.1 at ss and sf, 11.8 at ff), set by the translinear loops in abbias:
* gm_out about 330 uS puts p2 = gm_out/(2 pi C_L) near 10 MHz, above the boosted unity-gain frequency.
* Cc and Rz go from out to pg only: ng's only pull-down is the 0.2 uA floating-current sink, so a Miller capacitor
* on ng would hold MN on for microseconds after a rising step (R2-1). Sizes: sizing/outstage.py; their history:
* docs/failures.md.
.subckt outstage vdd vss pg ng out
* MP: pfet_01v8_lvt as the whole P translinear loop (DR-4, DR-5); L 1.5 for the second stage's gain at 1.3 V
* out and 1.62 V; W/L 140 for a low Vsg (0.66 V at sf_m20C_1v62), which is M1's drain headroom. Junctions:
* single-finger estimate.
xmp out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=1.5 ad=60.9 as=60.9 pd=420.58 ps=420.58 $ 8.4 uA at tt, W/L 140
* MN: nfet_01v8 as the N loop; L 0.75 for its gds at 0.5 V out without loading ng's pole; W/L 60: 185 uS at tt.
xmn out ng vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.75 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 8.4 uA at tt, W/L 60
* Cc: cap_mim_m3_1 36 x 36 um, 2.6 pF: pm_boost at the boosted gm1; unity gain 0.6 (ss) to 1.1 MHz (ff) at rest.
xcc out cz sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ Cc 2.6 pF
* Rz: res_high_po 0.69/40, 19 kOhm: twice (C_L + Cc)/(gm_out Cc), so the zero sits below p2 and covers the ng
* doublet; more lets MN drive out ahead of the first stage on falling steps.
xrz cz pg vss sky130_fd_pr__res_high_po w=0.69 l=40 $ Rz about 19 kOhm (325 ohm/sq, 58 squares, 0.4 kOhm head)
Cw_cz cz vss 5f $ wire-load estimate: Cc bottom-plate strap to Rz, about 40 um of met3/met1
.ends outstage
