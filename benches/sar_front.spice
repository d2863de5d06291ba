* sar_front: the SAR's sampling front end, the load of the driver benches (not part of the IP)

* The switch is an lvt transmission gate at least length. At ss cold and 1.62 V the middle of the range leaves both
* devices near threshold, so the widths are the least gate area whose worst Ron over the corners keeps a margin
* under 1 kOhm (sizing/switch.py).
.subckt sar_front vdd_sar vss in top clk
XSN in ng top vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ switch NMOS
XSP in pg top vdd_sar sky130_fd_pr__pfet_01v8_lvt w=27 l=0.35 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ switch PMOS

* Clock, high to track, on the SAR's own supply
XCK1 clk vss vss vdd_sar vdd_sar pg sky130_fd_sc_hd__inv_2 $ inv_2 for the PMOS's 0.1 pF, opens it a gate delay first
XCK2 pg vss vss vdd_sar vdd_sar ng sky130_fd_sc_hd__inv_1 $ NMOS gate

* Sampling capacitor, 5 pF in four equal plates
XC1 top vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ plate 1 of 4, 1.25 pF
XC2 top vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ plate 2 of 4
XC3 top vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ plate 3 of 4
XC4 top vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ plate 4 of 4

* Wire loads
Cw_pg pg vss 3f $ inverter to the PMOS gate, 30 um of met1
Cw_ng ng vss 2f $ inverter to the NMOS gate, 20 um of met1
Cw_top top vss 5f $ switch to the capacitor array, 50 um of met2
.ends sar_front
