* noise: input-referred noise in unity gain, an estimate from .noise with the switch closed

* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is taken by .noise
* about the operating point in track. The source resistor is noiseless, so the figures are the driver's and the
* switch's own.
.include ../cells/driver.spice
.include sar_front.spice
.param vcm=0.9
.param rs_w=1 rs_l=42                     $ Rs of cells/pair.spice

vsup vdd 0 {vdd}
vin  vin 0 dc {vcm} ac 1
rin  vin inp 1k noisy=0                    $ the SAR input's 1 kOhm source, noiseless
xdut vdd 0 inp out out tail driver
vsar vdd_sar 0 {vdd}
vclk clks 0 {vdd}                          $ track: switch closed
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
xrcal rcal 0 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
ical 0 rcal dc 1u

.control
op
let vref_mv = v(xdut.xref.ra)*1e3
let itail_ua = (v(xdut.xcore.xp_sa) + v(xdut.xcore.xp_sb) - 2*v(tail))/v(rcal)
echo "vref_mv = $&vref_mv"
echo "itail_ua = $&itail_ua"
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 1) & (itail_ua < 4)
  * Densities at 1 kHz and 100 kHz
  * Each noise run makes a new plot, so each figure is printed before the next run.
  noise v(top) vin lin 1 1k 1k
  let vn_1k_nv = inoise_spectrum*1e9
  echo "vn_1k_nv = $&vn_1k_nv"
  noise v(top) vin lin 1 100k 100k
  let vn_100k_nv = inoise_spectrum*1e9
  echo "vn_100k_nv = $&vn_100k_nv"
  * Closed-loop bandwidth, vin to top
  ac dec 40 1 1g
  meas ac f3db_hz when vdb(top)=-3.0103 fall=1
  let f3db_mhz = f3db_hz*1e-6
  echo "f3db_mhz = $&f3db_mhz"
  * Integrated noise, input-referred to f3db and on the capacitor to 1 GHz
  noise v(top) vin dec 40 1 $&f3db_hz
  let vn_in_uv = inoise_total*1e6
  echo "vn_in_uv = $&vn_in_uv"
  noise v(top) vin dec 40 1 1g
  let vn_cap_uv = onoise_total*1e6
  echo "vn_cap_uv = $&vn_cap_uv"
else
  echo "bias off its window: vref $&vref_mv mV, tail $&itail_ua uA" >> bias.off
end
.endc
.end
