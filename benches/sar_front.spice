* sar_front: the SAR's sampling front end, the load of every driver bench that has one (not part of the IP).
*
*   in      the driver's output
*   top     the sampling capacitor's plate (the SAR's comparator input)
*   clk     the SAR's sample clock, a logic signal on vdd_sar: high = track = switch closed
*   vdd_sar the SAR's own supply (clock inverters and the PMOS switch's n-well); vss is shared
*
* Transmission gate in lvt devices at their least length: DR-11 asks Ron <= 1 kOhm from 0.5 to 1.3 V at every
* corner, and at ss cold 1.62 V the middle of the range (0.8-0.95 V) leaves both devices near threshold
* (the NMOS with 0.8 V of source-bulk bias). sizing/switch.py picks the widths with the least gate area (the
* channel charge kicked onto top and in) whose worst Ron over the four locked corners is 750 Ohm: 25% under
* the limit for the crossings and the clock's rails: NMOS w=13, PMOS w=27. benches/blocks/switch_ron.spice
* measures the worst Ron over the range.
* The clock: two sky130_fd_sc_hd inverters on vdd_sar. The first (inv_2, for the PMOS's 0.1 pF of gate)
* makes pg (low in track); the second (inv_1) makes ng (high in track), so the PMOS opens one gate delay
* before the NMOS.
* Sampling capacitor: 5.0 pF of cap_mim_m3_1 as four 1.25 pF plates (24.85 um square, 25.0 um drawn plus the
* kit's edge bias), a square array of equal units.

.subckt sar_front vdd_sar vss in top clk
XSN in ng top vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ switch NMOS: sizing/switch.py
XSP in pg top vdd_sar sky130_fd_pr__pfet_01v8_lvt w=27 l=0.35 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ switch PMOS: sizing/switch.py

XCK1 clk vss vss vdd_sar vdd_sar pg sky130_fd_sc_hd__inv_2 $ pg = not clk: drives the PMOS gate (0.1 pF)
XCK2 pg vss vss vdd_sar vdd_sar ng sky130_fd_sc_hd__inv_1 $ ng = clk: drives the NMOS gate (0.02 pF)

XC1 top vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ sampling capacitor, plate 1 of 4 (1.25 pF)
XC2 top vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ sampling capacitor, plate 2 of 4
XC3 top vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ sampling capacitor, plate 3 of 4
XC4 top vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ sampling capacitor, plate 4 of 4

Cw_pg pg vss 3f $ wire-load estimate: inverter to the PMOS gate, about 30 um of metal 1
Cw_ng ng vss 2f $ wire-load estimate: inverter to the NMOS gate, about 20 um of metal 1
Cw_top top vss 5f $ wire-load estimate: switch to the capacitor array, about 50 um of metal 2
.ends sar_front
