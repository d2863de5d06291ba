* sample: the main function, SAR cycles of hold 2.5 us then track 12.5 us (rows function_tt and function;
* figure sample.err_mv)
* Unity gain, 1 kOhm source with 20 ns edges, the SAR's switch and 5 pF driven by its clock (high = track) through
* the kit's inverters. Every cycle steps the input by 0.8 V, both ways: cycles 1 and 4 during hold, so that the
* switch closes onto 0.8 V of old charge (DR-9); cycles 2 and 3 at the start of track. measure/sample.py takes each
* sample (the capacitor at 2.5 us of track) against the capacitor at the end of the track, gives no figure unless
* that end value is within 5 mV of the input and each track starts at least 0.7 V away from it, and prints the
* largest error. The files are written only when the reference voltage and the rest tail current lie in their
* windows before the first cycle.
.include ../cells/driver.spice
.include sar_front.spice
.param rs_w=1 rs_l=36                     $ the degeneration resistor Rs of cells/pair.spice

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10                           $ supply source resistance
vin  vin 0 pwl(0 0.5 21u 0.5 21.02u 1.3 37.5u 1.3 37.52u 0.5 52.5u 0.5 52.52u 1.3 66u 1.3 66.02u 0.5)
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
xdut vdd 0 inp out out tail driver
vsar vdd_sar 0 {vdd}
* The SAR's clock: track until 20 us, then four cycles of hold 2.5 us and track 12.5 us; 1 ns edges.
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
