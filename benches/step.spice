* step: the 0.8 V step on the sampling capacitor
.include ../cells/driver.spice
.include sar_front.spice
.param rs_w=1 rs_l=42                     $ the degeneration resistor Rs of cells/pair.spice

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10                           $ supply source resistance
vin  vin 0 pwl(0 0.5 20u 0.5 20.02u 1.3 30u 1.3 30.02u 0.5)
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
xdut vdd 0 inp out out tail driver
vsar vdd_sar 0 {vdd}
vclk clks 0 {vdd}                          $ track: switch closed throughout
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
xrcal rcal 0 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
ical 0 rcal dc 1u
* DC clamp: two overdriven core copies at vcm 0.9 V, one of each sign
xrefc vdd 0 nbc pbc ref
vghi ghi 0 0.9
vglo glo 0 0.65
vh1 h1 0 {vdd-0.6}
vh2 h2 0 {vdd-0.6}
xc1 vdd 0 ghi glo h1 nbc t1 core
xc2 vdd 0 glo ghi h2 nbc t2 core

.control
save v(top) v(inp) v(xdut.ng) v(xdut.nb) v(out) v(tail) v(rcal) v(xdut.xref.ra) v(xdut.xcore.xp_sa) v(xdut.xcore.xp_sb)
+ v(xc1.xp.sa) v(xc1.xp.sb) v(t1) v(xc2.xp.sa) v(xc2.xp.sb) v(t2)
tran 10n 40u 0 10n
meas tran vref avg v(xdut.xref.ra) from=18u to=19.9u
meas tran vsa avg v(xdut.xcore.xp_sa) from=18u to=19.9u
meas tran vsb avg v(xdut.xcore.xp_sb) from=18u to=19.9u
meas tran vtl avg v(tail) from=18u to=19.9u
meas tran vrc avg v(rcal) from=18u to=19.9u
let vref_mv = vref*1e3
let itail_ua = (vsa + vsb - 2*vtl)/vrc
echo "vref_mv = $&vref_mv"
echo "itail_ua = $&itail_ua"
* tail current in uA (vrc: the calibration drop at 1 uA)
let itl = (v(xdut.xcore.xp_sa) + v(xdut.xcore.xp_sb) - 2*v(tail))/vrc
let ic1 = (v(xc1.xp.sa) + v(xc1.xp.sb) - 2*v(t1))/vrc
let ic2 = (v(xc2.xp.sa) + v(xc2.xp.sb) - 2*v(t2))/vrc
* peaks after the 20 ns input edges, whose C dv/dt on the tail node runs through Rs
meas tran pkr max itl from=20.03u to=22u
meas tran pkf max itl from=30.03u to=32u
meas tran dc1 avg ic1 from=18u to=19.9u
meas tran dc2 avg ic2 from=18u to=19.9u
let tail_peak_rise_ua = pkr
let tail_peak_fall_ua = pkf
let tail_clamp_dc_ua = max(dc1, dc2)
let tail_peak_ratio = max(pkr, pkf)/tail_clamp_dc_ua
echo "tail_peak_rise_ua = $&tail_peak_rise_ua"
echo "tail_peak_fall_ua = $&tail_peak_fall_ua"
echo "tail_clamp_dc_ua = $&tail_clamp_dc_ua"
echo "tail_peak_ratio = $&tail_peak_ratio"
* waveforms only with the bias in its window
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 1) & (itail_ua < 4)
  wrdata step.txt v(top) v(inp) v(xdut.ng) itl v(xdut.nb)
  echo "20e-6 29.99e-6 30e-6 40e-6" > step.times
  echo "$&tail_clamp_dc_ua" > step.clamp
else
  echo "bias off its window: vref $&vref_mv mV, tail $&itail_ua uA" >> bias.off
end
.endc
.end
