* boost: phase margin with the tail forced to its largest boosted current (row pm_boost; figure boost.pm_deg)
* As the loop bench, with a current forced out of the tail test point so that the pair carries its largest
* boosted tail (DR-1, DR-13). That largest tail is read in this deck from two overdriven copies of the core (their
* own reference copy, o1 held at a pg level), one of each sign at this row's vcm: the tail current of each, from
* the voltages across its two degeneration resistors, and its o1 current. The forced current is the larger copy's
* tail less the driver's own rest tail. It is taken at the row's own vcm because the tail follows the higher gate:
* at 0.5 V the boosted tail is what the tail node's headroom lets through there, and forcing the 0.9 V figure
* would pull the tail node below vss, which no input can do. The sources that overdrive and hold the copies are
* outside the IP.
.include ../cells/driver.spice
.include sar_front.spice
.param vcm=0.9
.param rs_w=1 rs_l=36                     $ the degeneration resistor Rs of cells/pair.spice
.param vod=0.25

vsup vdd 0 {vdd}
vin  vin 0 {vcm}
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
xdut vdd 0 inp inn out tail driver
lbrk out inn 1e6                           $ loop closed at DC only
cbrk inn vac 1                             $ AC drive of inn
vac  vac 0 dc 0 ac 1
ifrc tail 0 dc 0                           $ the forced extra tail current, set below
vsar vdd_sar 0 {vdd}
vclk clks 0 {vdd}
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
xrcal rcal 0 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
ical 0 rcal dc 1u

* Overdriven copies at this vcm: the high gate at vcm, the other vod below it, each sign. The tail follows the high
* gate, so each copy carries the largest boosted tail that the core reaches at this common mode.
xrefc vdd 0 nbc pbc ref
vghi ghi 0 {vcm}
vglo glo 0 {vcm-vod}
vh1 h1 0 {vdd-0.6}
vh2 h2 0 {vdd-0.6}
xc1 vdd 0 ghi glo h1 nbc t1 core
xc2 vdd 0 glo ghi h2 nbc t2 core

.control
op
let rs = v(rcal)/1e-6
let itail_rest = (v(xdut.xcore.xp.sa) + v(xdut.xcore.xp.sb) - 2*v(tail))/rs
let k1 = (v(xc1.xp.sa) + v(xc1.xp.sb) - 2*v(t1))/rs
let k2 = (v(xc2.xp.sa) + v(xc2.xp.sb) - 2*v(t2))/rs
let itail_max = max(k1, k2)
let io1_max = max(abs(i(vh1)), abs(i(vh2)))
let vref_mv = v(xdut.xref.ra)*1e3
let itail_rest_ua = itail_rest*1e6
let itail_max_ua = itail_max*1e6
let io1_max_ua = io1_max*1e6
echo "vref_mv = $&vref_mv"
echo "itail_rest_ua = $&itail_rest_ua"
echo "itail_max_ua = $&itail_max_ua"
echo "io1_max_ua = $&io1_max_ua"
let iforce = itail_max - itail_rest
set imax = "$&itail_max_ua"
alter ifrc dc = $&iforce
* Switch closed, then open; each state's operating point is checked (reference window, tail at its forced value).
op
let vref_mv = v(xdut.xref.ra)*1e3
let itail_ua = (v(xdut.xcore.xp.sa) + v(xdut.xcore.xp.sb) - 2*v(tail))/v(rcal)
echo "itail_ua = $&itail_ua"
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 0.9*$imax) & (itail_ua < 1.1*$imax)
  ac dec 40 10 1g
  let t = -v(out)/v(inn)
  wrdata loop_closed.txt t
else
  echo "bias off its window: vref $&vref_mv mV, tail $&itail_ua uA" >> bias.off
end
alter vclk dc = 0
op
let vref_mv = v(xdut.xref.ra)*1e3
let itail_ua = (v(xdut.xcore.xp.sa) + v(xdut.xcore.xp.sb) - 2*v(tail))/v(rcal)
echo "itail_ua = $&itail_ua"
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 0.9*$imax) & (itail_ua < 1.1*$imax)
  ac dec 40 10 1g
  let t = -v(out)/v(inn)
  wrdata loop_open.txt t
else
  echo "bias off its window: vref $&vref_mv mV, tail $&itail_ua uA" >> bias.off
end
.endc
.end
