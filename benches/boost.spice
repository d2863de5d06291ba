* boost: phase margin with the tail forced to its largest boosted current (row pm_boost; figure boost.pm_deg)
* As the loop bench, with a current forced out of the tail test point so that the pair carries its largest
* boosted tail (DR-1, DR-13). That largest tail is read in this deck from overdriven copies of the core (their own
* reference copy, o1 held at a pg level), at vcm 0.5, 0.9 and 1.3 V and both signs: the tail current of each,
* from the voltages across its two degeneration resistors, and its o1 current. The forced current is the largest
* copy's tail less the driver's own rest tail. The sources that overdrive and hold the copies are outside the IP.
.include ../cells/driver.spice
.include sar_front.spice
.param vcm=0.9
.param rs_w=1 rs_l=1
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

* Overdriven copies: the high gate at each vcm, the other 0.25 V below it.
xrefc vdd 0 nbc pbc ref
vg05 g05 0 0.5
vl05 l05 0 {0.5-vod}
vg09 g09 0 0.9
vl09 l09 0 {0.9-vod}
vg13 g13 0 1.3
vl13 l13 0 {1.3-vod}
vh1 h1 0 {vdd-0.6}
vh2 h2 0 {vdd-0.6}
vh3 h3 0 {vdd-0.6}
vh4 h4 0 {vdd-0.6}
vh5 h5 0 {vdd-0.6}
vh6 h6 0 {vdd-0.6}
xc1 vdd 0 g05 l05 h1 nbc t1 core
xc2 vdd 0 l05 g05 h2 nbc t2 core
xc3 vdd 0 g09 l09 h3 nbc t3 core
xc4 vdd 0 l09 g09 h4 nbc t4 core
xc5 vdd 0 g13 l13 h5 nbc t5 core
xc6 vdd 0 l13 g13 h6 nbc t6 core

.control
op
let rs = v(rcal)/1e-6
let itail_rest = (v(xdut.xcore.xpair.sa) + v(xdut.xcore.xpair.sb) - 2*v(tail))/rs
let k1 = (v(xc1.xpair.sa) + v(xc1.xpair.sb) - 2*v(t1))/rs
let k2 = (v(xc2.xpair.sa) + v(xc2.xpair.sb) - 2*v(t2))/rs
let k3 = (v(xc3.xpair.sa) + v(xc3.xpair.sb) - 2*v(t3))/rs
let k4 = (v(xc4.xpair.sa) + v(xc4.xpair.sb) - 2*v(t4))/rs
let k5 = (v(xc5.xpair.sa) + v(xc5.xpair.sb) - 2*v(t5))/rs
let k6 = (v(xc6.xpair.sa) + v(xc6.xpair.sb) - 2*v(t6))/rs
let itail_max = max(max(max(k1, k2), max(k3, k4)), max(k5, k6))
let io1_max = max(max(max(abs(i(vh1)), abs(i(vh2))), max(abs(i(vh3)), abs(i(vh4)))), max(abs(i(vh5)), abs(i(vh6))))
let vref_mv = (v(xdut.xref.ra) - v(xdut.xref.rb))*1e3
let itail_rest_ua = itail_rest*1e6
let itail_max_ua = itail_max*1e6
let io1_max_ua = io1_max*1e6
echo "vref_mv = $&vref_mv"
echo "itail_rest_ua = $&itail_rest_ua"
echo "itail_max_ua = $&itail_max_ua"
echo "io1_max_ua = $&io1_max_ua"
let iforce = itail_max - itail_rest
set imax = "$&itail_max_ua"
set irest = "$&itail_rest_ua"
alter ifrc dc = $&iforce
* Switch closed, then open; each state's operating point is checked (reference window, tail at its forced value).
op
let vref_mv = (v(xdut.xref.ra) - v(xdut.xref.rb))*1e3
let itail_ua = (v(xdut.xcore.xpair.sa) + v(xdut.xcore.xpair.sb) - 2*v(tail))/v(rcal)
echo "itail_ua = $&itail_ua"
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 0.9*$imax) & (itail_ua < 1.1*$imax) & ($imax > 2*$irest)
  ac dec 40 10 1g
  let t = -v(out)/v(inn)
  wrdata loop_closed.txt t
else
  echo "bias off its window: no figure"
end
alter vclk dc = 0
op
let vref_mv = (v(xdut.xref.ra) - v(xdut.xref.rb))*1e3
let itail_ua = (v(xdut.xcore.xpair.sa) + v(xdut.xcore.xpair.sb) - 2*v(tail))/v(rcal)
echo "itail_ua = $&itail_ua"
if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 0.9*$imax) & (itail_ua < 1.1*$imax) & ($imax > 2*$irest)
  ac dec 40 10 1g
  let t = -v(out)/v(inn)
  wrdata loop_open.txt t
else
  echo "bias off its window: no figure"
end
.endc
.end
