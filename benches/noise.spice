* noise: input-referred noise of the driver in unity gain, for the datasheet (no row judges it)
* An ESTIMATE from a small-signal analysis: ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is .noise about the operating point with the SAR's switch held closed (track): the noise on
* the capacitor while it tracks. The switch's charge kicked onto the capacitor as it opens is not noise and is
* left out; the noise frozen on the capacitor by the sample is taken as the tracked noise's rms (vn_cap_uv).
* Wiring as the step bench's: unity gain (inn = out), the 1 kOhm source, the SAR front end with the switch closed
* and its 5 pF; the input sits at vcm (0.9 V unless the run sets it). The source resistor is noiseless (noisy=0):
* the figures are the driver's and the switch's own; the 1 kOhm source adds 4.07 nV/rtHz (27 C) in quadrature.
* Noise is taken on top, the capacitor's plate, and referred to the input source vin through the gain vin -> top.
* Figures:
* - vn_1k_nv, vn_100k_nv: input-referred density at 1 kHz (flicker over the white floor) and 100 kHz (white,
*   inside the closed loop's bandwidth), in nV/rtHz;
* - f3db_mhz: the closed-loop -3 dB bandwidth from vin to top;
* - vn_in_uv: input-referred noise integrated from 1 Hz to f3db, in uVrms: the noise within the band that the
*   driver passes, referred to its input (above f3db the input-referred density only grows as the gain falls,
*   and is no figure of the driver);
* - vn_cap_uv: the noise on the 5 pF integrated from 1 Hz to 1 GHz, in uVrms: what the SAR samples when the switch
*   opens, since a sample takes the whole band on the capacitor. It holds the driver's noise filtered by the
*   closed loop and the switch's own kT/C (28.8 uVrms for 5 pF at 27 C). At unity gain it is the input-referred
*   noise of the driver and switch together, as seen by the SAR. Most of it lies between 0.3 and 10 MHz: at tt the
*   density on top rises from 70 nV/rtHz to about 170 at 2 MHz, near the loop's crossover, so the total exceeds
*   the white input-referred density over the closed-loop bandwidth (about 100 uVrms at tt).
* The lower edge, 1 Hz: the flicker part grows by the same amount each decade lower; below about 1 Hz it is slow
* drift over a wearable's measurement, not noise between samples. It matters little: at tt the band below 1 kHz
* holds about 4 uVrms of the total on the capacitor.
* The upper edge of vn_cap_uv, 1 GHz: well past the switch's RC pole with the 5 pF (about 40 MHz at 759 Ohm),
* where the density on top has fallen below 1 nV/rtHz.
* The figures are printed only when the reference voltage and the tail current lie in their windows, as in the
* loop bench (no zero-current state).
.include ../cells/driver.spice
.include sar_front.spice
.param vcm=0.9
.param rs_w=1 rs_l=36                     $ the degeneration resistor Rs of cells/pair.spice

vsup vdd 0 {vdd}
vin  vin 0 dc {vcm} ac 1
rin  vin inp 1k noisy=0                    $ the SAR input's 1 kOhm source, noiseless: the figures are the driver's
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
  * densities at one frequency each (the current plot holds the spectra; each run makes a new plot, so each figure
  * is printed before the next run)
  noise v(top) vin lin 1 1k 1k
  let vn_1k_nv = inoise_spectrum*1e9
  echo "vn_1k_nv = $&vn_1k_nv"
  noise v(top) vin lin 1 100k 100k
  let vn_100k_nv = inoise_spectrum*1e9
  echo "vn_100k_nv = $&vn_100k_nv"
  * closed-loop bandwidth: the first fall of |v(top)/v(vin)| through -3 dB
  ac dec 40 1 1g
  meas ac f3db_hz when vdb(top)=-3.0103 fall=1
  let f3db_mhz = f3db_hz*1e-6
  echo "f3db_mhz = $&f3db_mhz"
  * integrated noise (the current plot after a swept noise run holds the totals)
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
