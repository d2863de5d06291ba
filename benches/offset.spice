* offset: untrimmed input offset in unity gain at 0.9 V, one value a mismatch sample
.include ../cells/driver.spice
.include sar_front.spice
.param vcm=0.9
.param rs_w=1 rs_l=42                     $ Rs of cells/pair.spice

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10                           $ supply source resistance
vin  vin 0 {vcm}
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
xdut vdd 0 inp out out tail driver
vsar vdd_sar 0 {vdd}
vclk clks 0 {vdd}
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
xrcal rcal 0 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
ical 0 rcal dc 1u

.control
save v(out) v(inp) v(tail) v(rcal) v(xdut.xref.ra) v(xdut.xcore.xp_sa) v(xdut.xcore.xp_sb)
tran 20n 30u 0 100n
meas tran vref avg v(xdut.xref.ra) from=25u to=30u
meas tran vsa avg v(xdut.xcore.xp_sa) from=25u to=30u
meas tran vsb avg v(xdut.xcore.xp_sb) from=25u to=30u
meas tran vtl avg v(tail) from=25u to=30u
meas tran vrc avg v(rcal) from=25u to=30u
let vref_mv = vref*1e3
let itail_ua = (vsa + vsb - 2*vtl)/vrc
echo "vref_mv = $&vref_mv"
echo "itail_ua = $&itail_ua"
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 1) & (itail_ua < 4)
  wrdata offset.txt v(out) v(inp)
else
  echo "bias off its window: vref $&vref_mv mV, tail $&itail_ua uA" >> bias.off
end
.endc
.end
