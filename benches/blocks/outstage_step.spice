* outstage_step: the 0.8 V step through the output side in unity gain, and the recovery of ng

* The first stage is an ideal slew-limited stand-in, Imax tanh(gm1 (vout - vin) / Imax) into pg. It draws no
* input current, so vin needs no source resistance.
.param vcm=0.9 iu=0.25u imax=6u gm1=20u
.include ../sar_front.spice
vsar vdd_sar 0 {vdd}                       $ the SAR's own supply
vclk clks 0 {vdd}                          $ track, switch closed
rclk clks clk 100

* Bench-only variant with Cc split between pg and ng, at the first output stage's sizes
.subckt outstage_split vdd vss pg ng out
xmp out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
xmn out ng vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xccp out czp sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xrzp czp pg vss sky130_fd_pr__res_high_po w=0.69 l=24
xccn out czn sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xrzn czn ng vss sky130_fd_pr__res_high_po w=0.69 l=24
Cw_czp czp vss 5f
Cw_czn czn vss 5f
.ends outstage_split

vsup vdd 0 {vdd}
* Reference stand-in, an ideal IU into an N unit diode and out of a P unit diode
inb vdd nbi {iu}
vnb nbi nb 0                               $ reads IU
xun nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipb pb 0 {iu}
xup pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin vin 0 pwl(0 0.5 5u 0.5 5.02u 1.3 10u 1.3 10.02u 0.5)

* The design, Cc and Rz to pg only
vso1 vdd vdd1 0                            $ reads the output stage's current
xab1 vdd 0 nb pb pg1 pg1 ng1 abbias
xout1 vdd1 0 pg1 ng1 out1 outstage
b1 0 pg1 i = {imax}*tanh({gm1}*(v(out1) - v(vin))/{imax})
r1 pg1 pa1 50meg                           $ first-stage output resistance
ca1 pa1 0 1n
xsar1 vdd_sar 0 out1 top1 clk sar_front

* Cc split between pg and ng
xab2 vdd 0 nb pb pg2 pg2 ng2 abbias
xout2 vdd 0 pg2 ng2 out2 outstage_split
b2 0 pg2 i = {imax}*tanh({gm1}*(v(out2) - v(vin))/{imax})
r2 pg2 pa2 50meg
ca2 pa2 0 1n
xsar2 vdd_sar 0 out2 top2 clk sar_front

.control
save v(top1) v(top2) v(ng1) v(ng2) v(out1) v(pg1) v(vin) i(vnb) i(vso1)
tran 2n 15u 0 2n
meas tran iu avg i(vnb) from=4u to=4.9u
meas tran iq avg i(vso1) from=4u to=4.9u
let iu_ua = iu*1e6
let iq_out_ua = iq*1e6
echo "iu_ua = $&iu_ua"
echo "iq_out_ua = $&iq_out_ua"
* final values
meas tran vr1 avg v(top1) from=9.5u to=9.98u
meas tran vf1 avg v(top1) from=14.5u to=14.98u
meas tran gr1 avg v(ng1) from=9.5u to=9.98u
meas tran gf1 avg v(ng1) from=14.5u to=14.98u
meas tran vr2 avg v(top2) from=9.5u to=9.98u
meas tran vf2 avg v(top2) from=14.5u to=14.98u
meas tran gr2 avg v(ng2) from=9.5u to=9.98u
meas tran gf2 avg v(ng2) from=14.5u to=14.98u
let er1 = abs(v(top1) - vr1)
let ef1 = abs(v(top1) - vf1)
let nr1 = abs(v(ng1) - gr1)
let nf1 = abs(v(ng1) - gf1)
let er2 = abs(v(top2) - vr2)
let ef2 = abs(v(top2) - vf2)
let nr2 = abs(v(ng2) - gr2)
let nf2 = abs(v(ng2) - gf2)
* settling to 1 mV and ng's recovery to 10 mV
* Where the error never leaves its band, the time is that of the edge, because a crossing search would fail.
meas tran mx_tsr1 max er1 from=5u to=9.98u
if mx_tsr1 > 1e-3
  meas tran tsr1 when er1=1m cross=last from=5u to=9.98u
else
  let tsr1 = 5e-6
end
meas tran mx_tsf1 max ef1 from=10u to=14.98u
if mx_tsf1 > 1e-3
  meas tran tsf1 when ef1=1m cross=last from=10u to=14.98u
else
  let tsf1 = 10e-6
end
meas tran mx_tnr1 max nr1 from=5u to=9.98u
if mx_tnr1 > 10e-3
  meas tran tnr1 when nr1=10m cross=last from=5u to=9.98u
else
  let tnr1 = 5e-6
end
meas tran mx_tnf1 max nf1 from=10u to=14.98u
if mx_tnf1 > 10e-3
  meas tran tnf1 when nf1=10m cross=last from=10u to=14.98u
else
  let tnf1 = 10e-6
end
meas tran mx_tsr2 max er2 from=5u to=9.98u
if mx_tsr2 > 1e-3
  meas tran tsr2 when er2=1m cross=last from=5u to=9.98u
else
  let tsr2 = 5e-6
end
meas tran mx_tsf2 max ef2 from=10u to=14.98u
if mx_tsf2 > 1e-3
  meas tran tsf2 when ef2=1m cross=last from=10u to=14.98u
else
  let tsf2 = 10e-6
end
meas tran mx_tnr2 max nr2 from=5u to=9.98u
if mx_tnr2 > 10e-3
  meas tran tnr2 when nr2=10m cross=last from=5u to=9.98u
else
  let tnr2 = 5e-6
end
meas tran mx_tnf2 max nf2 from=10u to=14.98u
if mx_tnf2 > 10e-3
  meas tran tnf2 when nf2=10m cross=last from=10u to=14.98u
else
  let tnf2 = 10e-6
end
meas tran ngmax1 max v(ng1) from=5u to=9.98u
meas tran ngmax2 max v(ng2) from=5u to=9.98u
let settle_rise_us = (tsr1 - 5u)*1e6
let settle_fall_us = (tsf1 - 10u)*1e6
let ng_recover_us = (tnr1 - 5u)*1e6
let ng_recover_fall_us = (tnf1 - 10u)*1e6
let settle_rise_split_us = (tsr2 - 5u)*1e6
let settle_fall_split_us = (tsf2 - 10u)*1e6
let ng_recover_split_us = (tnr2 - 5u)*1e6
let ng_recover_fall_split_us = (tnf2 - 10u)*1e6
if (iu_ua > 0.1) & (iu_ua < 0.5) & (iq_out_ua > 2) & (iq_out_ua < 30)
  echo "settle_rise_us = $&settle_rise_us"
  echo "settle_fall_us = $&settle_fall_us"
  echo "ng_recover_us = $&ng_recover_us"
  echo "ng_recover_fall_us = $&ng_recover_fall_us"
  echo "settle_rise_split_us = $&settle_rise_split_us"
  echo "settle_fall_split_us = $&settle_fall_split_us"
  echo "ng_recover_split_us = $&ng_recover_split_us"
  echo "ng_recover_fall_split_us = $&ng_recover_fall_split_us"
else
  echo "bias off its window: no figure"
end
wrdata outstage_step.txt v(top1) v(ng1) v(pg1) v(top2) v(ng2)
.endc
.end
