* outstage_ac: loop gain of the output side in unity gain, at rest and boosted

* The first stage is an ideal transconductor standing in for the core, at gm1 of the core at rest and boosted (tt).
.param vcm=0.9 iu=0.25u
.include ../sar_front.spice
vsar vdd_sar 0 {vdd}                       $ the SAR's own supply
vclk clks 0 {vdd}                          $ track, switch closed
rclk clks clk 100

vsup vdd 0 {vdd}
* Reference stand-in, an ideal IU into an N unit diode and out of a P unit diode
inb vdd nbi {iu}
vnb nbi nb 0                               $ reads IU
xun nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipb pb 0 {iu}
xup pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm inp 0 {vcm}

* Loop 1, at rest
vso1 vdd vdd1 0                            $ reads the output stage's current
xab1 vdd 0 nb pb pg1 pg1 ng1 abbias
xout1 vdd1 0 pg1 ng1 out1 outstage
g1 0 pg1 inn1 inp 15u                      $ first-stage stand-in, inn up pulls pg up
r1 pg1 pa1 50meg                           $ its output resistance, to an AC ground at pg's level
ca1 pa1 0 1
lb1 out1 inn1 1g                           $ loop break, closed at DC
cb1 inn1 ac1 1
vac1 ac1 0 dc 0 ac 1
xsar1 vdd_sar 0 out1 top1 clk sar_front

* Loop 2, boosted
vso2 vdd vdd2 0
xab2 vdd 0 nb pb pg2 pg2 ng2 abbias
xout2 vdd2 0 pg2 ng2 out2 outstage
g2 0 pg2 inn2 inp 36u
r2 pg2 pa2 50meg
ca2 pa2 0 1
lb2 out2 inn2 1g
cb2 inn2 ac2 1
vac2 ac2 0 dc 0 ac 1
xsar2 vdd_sar 0 out2 top2 clk sar_front

* Copy 3 for gm_out, pg driven and out held at loop 1's levels
e3 pg3x 0 pg1 0 1
vac3 pg3 pg3x dc 0 ac 1
xab3 vdd 0 nb pb pg3 pg3 ng3 abbias
xout3 vdd 0 pg3 ng3 out3 outstage
e4 out3x 0 out1 0 1
vo3 out3 out3x dc 0                        $ reads the output current
* C_L at this corner, 5 pF of cap_mim_m3_1
xcl4 c4 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vc4 c4 0 dc 0 ac 1

.control
op
let iu_ua = i(vnb)*1e6
let iq_out_ua = i(vso1)*1e6
let iq_out_boost_ua = i(vso2)*1e6
let vout_mv = v(out1)*1e3
echo "iu_ua = $&iu_ua"
echo "iq_out_ua = $&iq_out_ua"
ac dec 50 1k 1g
let t1 = -v(out1)/v(inn1)
let t2 = -v(out2)/v(inn2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let kng = v(ng1)/v(pg1)
let kngdb = db(kng)
meas ac a0 find t1db at=1k
meas ac gbw1 when t1db=0
meas ac ph1 find t1ph when t1db=0
meas ac gbw2 when t2db=0
meas ac ph2 find t2ph when t2db=0
let gmo = abs(i(vo3))
let clo = abs(i(vc4))/(2*pi*frequency)
meas ac gm_out find gmo at=1k
meas ac c_l find clo at=1k
meas ac kng0 find kngdb at=1k
let kng3 = kng0 - 3
meas ac fng when kngdb=kng3
let pm_deg = 180 + ph1
let gbw_mhz = gbw1/1e6
let p2_mhz = gm_out/(2*pi*c_l)/1e6
let gm_out_us = gm_out*1e6
let ng_ratio = 10^(kng0/20)
let pm_boost_deg = 180 + ph2
let gbw_boost_mhz = gbw2/1e6
let ng_pole_mhz = fng/1e6
if (op1.iu_ua > 0.1) & (op1.iu_ua < 0.5) & (op1.iq_out_ua > 2) & (op1.iq_out_ua < 30) & (op1.vout_mv > 850) & (op1.vout_mv < 950)
  let a0_db = a0
  echo "a0_db = $&a0_db"
  echo "pm_deg = $&pm_deg"
  echo "gbw_mhz = $&gbw_mhz"
  echo "p2_mhz = $&p2_mhz"
  echo "pm_boost_deg = $&pm_boost_deg"
  echo "gbw_boost_mhz = $&gbw_boost_mhz"
  echo "gm_out_us = $&gm_out_us"
  echo "ng_ratio = $&ng_ratio"
  echo "ng_pole_mhz = $&ng_pole_mhz"
else
  echo "bias off its window: no figure"
end
.endc
.end
