* abbias_iq: quiescent current of the class-AB bias and the output stage, stack headroom and Vsg(MP)
.param vcm=0.9 iu=0.25u
.include ../sar_front.spice
vsar vdd_sar 0 {vdd}                       $ the SAR's own supply
vclk clks 0 {vdd}                          $ track, switch closed
rclk clks clk 100

vsab  vdd_ab 0 {vdd}                       $ abbias supply
vsout vdd_out 0 {vdd}                      $ output stage supply
vsb   vdd_b 0 {vdd}                        $ bias stand-in supply

* Reference stand-in, an ideal IU into an N unit diode and out of a P unit diode
* IU is fixed here, while the reference moves it with the corner. Set iu to follow it.
inb vdd_b nbi {iu}
vnb nbi nb 0                               $ reads IU
xun nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipb pb 0 {iu}
xup pb pb vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

xab  vdd_ab 0 nb pb pg pg ng abbias
xout vdd_out 0 pg ng out outstage

* First-stage stand-in, closing the unity-gain loop
* Its DC current is what the first stage would have to supply at o1.
vcm cm 0 {vcm}
gst 0 pgi out cm 20u
vio1 pgi pg 0                              $ reads the first stage's current into pg
* SAR front end
xsar vdd_sar 0 out top clk sar_front
btemp tc 0 v=temper                        $ the run's temperature in C, for Ut

.control
op
let iu_ua = i(vnb)*1e6
let iq_out_ua = -i(vsout)*1e6
let iq_abbias_ua = -i(vsab)*1e6
let vsg_mp_mv = (v(vdd_out) - v(pg))*1e3
let vgs_mn_mv = v(ng)*1e3
let ut_mv = 8.617e-2*(v(tc) + 273.15)
* stack margins, 4 Ut as the Vdsat of a weak-inversion device
let hr_pstack_mv = v(xab.vbp)*1e3 - 4*ut_mv
let hr_nstack_mv = (v(vdd_ab) - v(xab.vbn))*1e3 - 4*ut_mv
let hr_float_mv = (v(pg) - v(ng))*1e3 - 4*ut_mv
let headroom_stack_mv = hr_pstack_mv
if hr_nstack_mv < headroom_stack_mv
  let headroom_stack_mv = hr_nstack_mv
end
if hr_float_mv < headroom_stack_mv
  let headroom_stack_mv = hr_float_mv
end
let io1_na = i(vio1)*1e9
let vos_share_uv = io1_na*1e-9/20e-6*1e6
let vout_mv = v(out)*1e3
echo "iu_ua = $&iu_ua"
if (iu_ua > 0.1) & (iu_ua < 0.5) & (iq_out_ua > 0.5)
  echo "iq_out_ua = $&iq_out_ua"
  echo "iq_abbias_ua = $&iq_abbias_ua"
  echo "vsg_mp_mv = $&vsg_mp_mv"
  echo "vgs_mn_mv = $&vgs_mn_mv"
  echo "hr_pstack_mv = $&hr_pstack_mv"
  echo "hr_nstack_mv = $&hr_nstack_mv"
  echo "hr_float_mv = $&hr_float_mv"
  echo "headroom_stack_mv = $&headroom_stack_mv"
  echo "io1_na = $&io1_na"
  echo "vos_share_uv = $&vos_share_uv"
  echo "vout_mv = $&vout_mv"
else
  echo "bias off its window: no figure"
end
.endc
.end
