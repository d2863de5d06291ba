* outstage: push-pull common-source output stage of the driver, Miller-compensated from out to pg only.
* Ports: vdd vss pg ng out.
*   pg   gate of MP; the first stage's output o1 drives it (one net in the driver)
*   ng   gate of MN; the floating class-AB pair in abbias sets it from pg
*   out  the driver's output, into the SAR's switch and 5 pF
*
* Quiescent current 7.5 uA at tt (DR-1), set by the translinear loops in abbias: gm_out = gm_MP + gm_MN
* of about 270 uS, so p2 = gm_out/(2 pi C_L) sits near 8.5 MHz against GBW_boost of 3.6 MHz (4.4 at ff).
* Cc and Rz go from out to pg only: pg is driven by the first stage's full slew current both ways, while ng's
* only pull-down is the 0.2 uA floating-current sink, so a Miller capacitor on ng would hold MN on for
* microseconds after a rising step (second review; shown by benches/blocks/outstage_step.spice).
* MP is pfet_01v8_lvt like every device of the P translinear loop (DR-4, DR-5); sizes: sizing/outstage.py.
.subckt outstage vdd vss pg ng out
* MP: pfet_01v8_lvt, L = 1 um, not 0.5: at 0.5 um the DIBL of the floating PMOS (Vsd 0.3 to 1.2 V) against the
* stack diodes (Vsd = Vsg) moved the quiescent current 3.4x over the corners; at 1 um it moves 1.3x. W = 56 um:
* 7.5 uA at gm/Id 15 (115 uS), Vsg 0.48 V at tt, 0.70 V at sf_m20C_1v62 (DR-4 headroom), 0.30 V at ff_85C_1v98
* (room for the first stage's mirror under pg); 35 uA slewing peaks at a Vsg of 0.81 V at sf cold.
* Junctions: single-finger estimate (0.29 um of diffusion each side).
xmp out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 7.5 uA, gm/Id 15
* MN: nfet_01v8 like the N stack and floating NMOS; L = 0.5 um (its DIBL is small), W = 24 um: 7.5 uA at
* gm/Id 22 (160 uS), Vgs 0.59 V at tt, 0.64 V at ss cold; sinks 35 uA peaks at a Vgs of 0.71 V (ss cold).
xmn out ng vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 7.5 uA, gm/Id 22
* Cc: cap_mim_m3_1 32 x 32 um, 2.05 pF (2.0 fF/um2): GBW = gm1/(2 pi Cc) = 1.6 MHz at gm1 = 20 uS.
xcc out cz sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ Cc 2.05 pF
* Rz: res_high_po 0.69 um wide. (C_L + Cc)/(gm_out Cc) = 13 kOhm puts the zero on p2; 15.5 kOhm puts it a little
* below, for 5 to 8 deg more margin boosted (outstage_ac: 11.8k gave 64 deg at ff, 19k 74 deg) at 0.05 us of
* settling (outstage_step: 11.8k settled in 0.82 us at ss, 19k in 0.95 us, 28k in 1.09 us).
xrz cz pg vss sky130_fd_pr__res_high_po w=0.69 l=32 $ Rz about 15.5 kOhm (325 ohm/sq, 47 squares, 0.4 kOhm head)
Cw_cz cz vss 5f $ wire-load estimate: Cc bottom-plate strap to Rz, about 40 um of met3/met1
.ends outstage
