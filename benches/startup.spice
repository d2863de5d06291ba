* startup: the reference's start-up in the whole driver, on a 10 us supply ramp
.include ../cells/driver.spice
.include sar_front.spice

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10                           $ supply source resistance
vin  vin 0 0.9
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
xdut vdd 0 inp out out tail driver
vsar vdd_sar 0 {vdd}
vclk clks 0 {vdd}
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
.param rs_w=1 rs_l=42                     $ Rs of cells/pair.spice
xrcal rcal 0 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
ical 0 rcal dc 1u

.control
save v(xdut.xref.ra) v(tail) v(rcal) v(xdut.xcore.xp_sa) v(xdut.xcore.xp_sb)
tran 20n 60u 0 50n uic
* Bias at the end, printed beside the figure
meas tran vref avg v(xdut.xref.ra) from=55u to=60u
meas tran vsa avg v(xdut.xcore.xp_sa) from=55u to=60u
meas tran vsb avg v(xdut.xcore.xp_sb) from=55u to=60u
meas tran vtl avg v(tail) from=55u to=60u
meas tran vrc avg v(rcal) from=55u to=60u
let vref_mv = vref*1e3
let itail_ua = (vsa + vsb - 2*vtl)/vrc
echo "vref_mv = $&vref_mv"
echo "itail_ua = $&itail_ua"
let vr = v(xdut.xref.ra)
wrdata startup.txt vr
.endc
.end
