* idle: quiescent supply current of the whole driver at rest

* The voltage on y, the clamp's drain under both boost outputs, estimates the detector's rest output. The clamp
* array is in triode at rest, about 2.6 kOhm at tt, so idet_rest_na is y over that.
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
vclk clks 0 {vdd}                          $ track: switch closed
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
* Rs calibration at this corner
xrcal rcal 0 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
ical 0 rcal dc 1u

.control
tran 20n 60u 0 100n
meas tran iavg avg i(vsup) from=50u to=60u
meas tran vref avg v(xdut.xref.ra) from=55u to=60u
meas tran vsa avg v(xdut.xcore.xp_sa) from=55u to=60u
meas tran vsb avg v(xdut.xcore.xp_sb) from=55u to=60u
meas tran vtl avg v(tail) from=55u to=60u
meas tran vrc avg v(rcal) from=55u to=60u
meas tran vy avg v(xdut.xcore.xd_y) from=55u to=60u
let iq_ua = -iavg*1e6
let vref_mv = vref*1e3
let itail_ua = (vsa + vsb - 2*vtl)/vrc
echo "vref_mv = $&vref_mv"
echo "itail_ua = $&itail_ua"
let vy_rest_uv = vy*1e6
let idet_rest_na = vy/2.6e3*1e9
echo "vy_rest_uv = $&vy_rest_uv"
echo "idet_rest_na = $&idet_rest_na"
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 1) & (itail_ua < 4)
  echo "iq_ua = $&iq_ua"
else
  echo "bias off its window: no figure"
end
.endc
.end
