* abbias_iq: quiescent current of the class-AB bias and the output stage, stack headroom, Vsg(MP)
* abbias + outstage, out held at {vcm} by a unity-gain loop. Each block has its own supply source, so its current
* is read directly. Prints iq_out_ua (MP/MN), iq_abbias_ua, vsg_mp_mv, the stack margins and their smallest,
* headroom_stack_mv, and the current that the first stage would have to supply at o1 (the floating sources'
* imbalance) with its share of the input offset. Run at all four corners.
.param vcm=0.9 iu=0.25u
.include ../sar_front.spice
vsar vdd_sar 0 {vdd}                       $ the SAR's own supply
vclk clks 0 {vdd}                          $ track: switch closed throughout
rclk clks clk 100

vsab  vdd_ab 0 {vdd}                       $ abbias supply
vsout vdd_out 0 {vdd}                      $ output stage supply
vsb   vdd_b 0 {vdd}                        $ bias stand-in supply

* Stand-in for the reference (ideal, bench only): IU into an N unit diode gives nb, IU out of a P unit diode
* gives pb, the interface's unit devices. IU is fixed here; the reference moves it about 0.76x at ss_m20C_1v62 and
* 1.3x at ff_85C_1v98 (use --at or .param iu to follow it).
inb vdd_b nbi {iu}
vnb nbi nb 0                               $ reads IU
xun nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipb pb 0 {iu}
xup pb pb vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

xab  vdd_ab 0 nb pb pg pg ng abbias
xout vdd_out 0 pg ng out outstage

* Stand-in for the first stage (ideal, bench only): a transconductor of gm1 = 20 uS from out - vcm into pg (o1),
* which closes a unity-gain loop through the output stage; its DC current is what o1 must supply.
vcm cm 0 {vcm}
gst 0 pgi out cm 20u
vio1 pgi pg 0                              $ reads the first stage's current into pg
* Load: the SAR's front end (benches/sar_front.spice), switch closed (at DC it carries nothing).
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
* stack margins, each with 4 Ut as the Vdsat of a weak-inversion device:
*   P stack: vdd - 2 Vsg - Vdsat of its sink; N stack: vdd - 2 Vgs - Vdsat of its source;
*   floating pair: vdd - Vsg(MP) - Vgs(MN) - Vdsat (its Vds is pg - ng)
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
