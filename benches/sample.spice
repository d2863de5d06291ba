* sample: SAR cycles of hold 2.5 us and track 12.5 us, the error of each sample

* The input steps by 0.8 V every cycle. Cycles 1 and 4 step during hold, so that the switch closes onto old
* charge, and cycles 2 and 3 step at the start of track.
.include ../cells/driver.spice
.include sar_front.spice
.param rs_w=1 rs_l=42                     $ Rs of cells/pair.spice

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10                           $ supply source resistance
vin  vin 0 pwl(0 0.5 21u 0.5 21.02u 1.3 37.5u 1.3 37.52u 0.5 52.5u 0.5 52.52u 1.3 66u 1.3 66.02u 0.5)
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
xdut vdd 0 inp out out tail driver
vsar vdd_sar 0 {vdd}
* SAR clock, high to track
vclk clks 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 22.5u 0 22.501u {vdd} 35u {vdd} 35.001u 0 37.5u 0 37.501u {vdd}
+ 50u {vdd} 50.001u 0 52.5u 0 52.501u {vdd} 65u {vdd} 65.001u 0 67.5u 0 67.501u {vdd} 80u {vdd} 80.001u 0)
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
xrcal rcal 0 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
ical 0 rcal dc 1u

.control
save v(top) v(inp) v(out) v(tail) v(rcal) v(xdut.xref.ra) v(xdut.xcore.xp_sa) v(xdut.xcore.xp_sb)
tran 10n 80.5u 0 10n
meas tran vref avg v(xdut.xref.ra) from=18u to=19.9u
meas tran vsa avg v(xdut.xcore.xp_sa) from=18u to=19.9u
meas tran vsb avg v(xdut.xcore.xp_sb) from=18u to=19.9u
meas tran vtl avg v(tail) from=18u to=19.9u
meas tran vrc avg v(rcal) from=18u to=19.9u
let vref_mv = vref*1e3
let itail_ua = (vsa + vsb - 2*vtl)/vrc
echo "vref_mv = $&vref_mv"
echo "itail_ua = $&itail_ua"
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 1) & (itail_ua < 4)
  wrdata sample.txt v(top) v(inp)
  echo "22.5e-6 35e-6" > sample.times
  echo "37.5e-6 50e-6" >> sample.times
  echo "52.5e-6 65e-6" >> sample.times
  echo "67.5e-6 80e-6" >> sample.times
else
  echo "bias off its window: vref $&vref_mv mV, tail $&itail_ua uA" >> bias.off
end
.endc
.end
