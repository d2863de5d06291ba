* outstage: push-pull common-source output stage of the driver, Miller-compensated from out to pg only.
* Ports: vdd vss pg ng out.
*   pg   gate of MP; the first stage's output o1 drives it (one net in the driver)
*   ng   gate of MN; the floating class-AB pair in abbias sets it from pg
*   out  the driver's output, into the SAR's switch and 5 pF
*
* Quiescent current 8.4 uA at tt (6.1 at ss and sf, 11.8 at ff), set by the translinear loops in abbias:
* gm_out = gm_MP + gm_MN of about 330 uS (270 at ss and sf), so p2 = gm_out/(2 pi C_L) sits near 10 MHz
* against a boosted unity-gain frequency of 2.0-2.9 MHz (boost bench). Second pass: the current went up 1.25x
* (from 7.5 uA) to pay the phase that the longer output devices cost, inside iq_tt (13.7 uA of 15).
* Cc and Rz go from out to pg only: pg is driven by the first stage's full slew current both ways, while ng's
* only pull-down is the 0.2 uA floating-current sink, so a Miller capacitor on ng would hold MN on for
* microseconds after a rising step (second review; shown by benches/blocks/outstage_step.spice).
* MP is pfet_01v8_lvt like every device of the P translinear loop (DR-4, DR-5); sizes: sizing/outstage.py.
.subckt outstage vdd vss pg ng out
* MP: pfet_01v8_lvt, L = 1.5 um (first cut 1 um; 0.5 um moved the quiescent current 3.4x over the corners by the
* floating PMOS's DIBL). At 1.3 V out and 1.62 V MP has 0.32 V of Vsd, and at L = 1 its gds (3.0 uS at sf cold)
* held the second stage to 33 dB and the whole loop to 69 dB there; at 1.5 um it gives 36 dB and 71.9 dB.
* W = 210 um (W/L 140, twice the first cut's 56): half the current density lowers Vsg(MP), 0.44 V at tt, 0.66 V
* at sf_m20C_1v62 (was 0.70: pg, and with it M1's drain, sits 30 mV higher, DR-4), 0.27 V at ff_85C_1v98.
* Junctions: single-finger estimate (0.29 um of diffusion each side).
xmp out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=1.5 ad=60.9 as=60.9 pd=420.58 ps=420.58 $ 8.4 uA at tt, W/L 140
* MN: nfet_01v8 like the N stack and floating NMOS; L = 0.75 um (first cut 0.5: its gds set the second stage's
* gain at 0.5 V out), W = 45 um (W/L 60, 1.25x the first cut's for the current): 185 uS at tt. L = 1 gave
* 1 dB more but its gate loads ng, whose floating-pair pole then fell toward GBW (2 deg more phase lost).
xmn out ng vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.75 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 8.4 uA at tt, W/L 60
* Cc: cap_mim_m3_1 36 x 36 um, 2.6 pF (2.0 fF/um2; first cut 32 x 32): the lower Rs raises gm1 1.13x at rest and
* its growth under the boost to 2.7x, so Cc grew 1.27x to keep pm_boost at 60 deg; unity-gain frequency 0.6
* (ss) to 1.1 MHz (ff) at rest. Slew follows 1/Cc: slew_rise 2.36 V/us at ss.
xcc out cz sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ Cc 2.6 pF
* Rz: res_high_po 0.69 um wide, l = 40: 19 kOhm. (C_L + Cc)/(gm_out Cc) = 9 kOhm puts the zero on p2; twice that
* puts it well below p2, where it also covers the ng doublet: 5 deg more margin boosted than 15.5 kOhm (l=32).
* l=48 (23 kOhm) gave 3 deg more, but with it the Miller capacitor holds pg less firmly on a falling step and MN
* drives out ahead of the first stage (an undershoot of 0.1 V at ss); 19 kOhm with Cc 2.6 pF is the choice.
xrz cz pg vss sky130_fd_pr__res_high_po w=0.69 l=40 $ Rz about 19 kOhm (325 ohm/sq, 58 squares, 0.4 kOhm head)
Cw_cz cz vss 5f $ wire-load estimate: Cc bottom-plate strap to Rz, about 40 um of met3/met1
.ends outstage
