* loop: open-loop gain and phase margin at quiescent bias

* The unity-gain loop is broken at inn. A large L closes it at DC, so the operating point is the one in use, and a
* large C drives inn with the AC signal. Both lie outside the IP.
.include ../cells/driver.spice
.include sar_front.spice
.param vcm=0.9
.param rs_w=1 rs_l=42                     $ Rs of cells/pair.spice

vsup vdd 0 {vdd}
vin  vin 0 {vcm}
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
xdut vdd 0 inp inn out tail driver
lbrk out inn 1e6                           $ loop closed at DC only
cbrk inn vac 1                             $ AC drive of inn
vac  vac 0 dc 0 ac 1
vsar vdd_sar 0 {vdd}
vclk clks 0 {vdd}
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
xrcal rcal 0 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
ical 0 rcal dc 1u

.control
* Switch closed, then open
op
let vref_mv = v(xdut.xref.ra)*1e3
let itail_ua = (v(xdut.xcore.xp_sa) + v(xdut.xcore.xp_sb) - 2*v(tail))/v(rcal)
echo "vref_mv = $&vref_mv"
echo "itail_ua = $&itail_ua"
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 1) & (itail_ua < 4)
  ac dec 40 10 1g
  let t = -v(out)/v(inn)
  wrdata loop_closed.txt t
else
  echo "bias off its window: vref $&vref_mv mV, tail $&itail_ua uA" >> bias.off
end
alter vclk dc = 0
op
let vref_mv = v(xdut.xref.ra)*1e3
let itail_ua = (v(xdut.xcore.xp_sa) + v(xdut.xcore.xp_sb) - 2*v(tail))/v(rcal)
echo "vref_mv = $&vref_mv"
echo "itail_ua = $&itail_ua"
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 1) & (itail_ua < 4)
  ac dec 40 10 1g
  let t = -v(out)/v(inn)
  wrdata loop_open.txt t
else
  echo "bias off its window: vref $&vref_mv mV, tail $&itail_ua uA" >> bias.off
end
.endc
.end
