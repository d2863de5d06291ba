* boost: phase margin with the tail forced to its largest boosted current

* The loop stays closed and is measured by double injection at the out-to-inn wire, as in benches/loop.spice.
.include ../cells/driver.spice
.include sar_front.spice
.param vcm=0.9
.param rs_w=1 rs_l=42                     $ Rs of cells/pair.spice
.param vod=0.25

vsup vdd 0 {vdd}
vin  vin 0 {vcm}
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
vsupa vdda 0 {vdd}                         $ the measured driver's own supply
xdut vdda 0 inp inn out tail driver
vinj inn out dc 0 ac 0                     $ voltage injection, out to inn
iinj 0 out dc 0 ac 0                       $ current injection into out
ifrc tail 0 dc 0                           $ forced extra tail current
vsar vdd_sar 0 {vdd}
vclk clks 0 {vdd}
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
xrcal rcal 0 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
ical 0 rcal dc 1u

* The sources that hold and drive the copies, the replica and the stepped driver lie outside the IP.

* Overdriven copies at this vcm, one of each sign
* The tail follows the higher gate, so at 0.5 V the copies carry only what the tail node's headroom passes.
xrefc vdd 0 nbc pbc ref
vghi ghi 0 {vcm}
vglo glo 0 {vcm-vod}
vh1 h1 0 {vdd-0.6}
vh2 h2 0 {vdd-0.6}
xc1 vdd 0 ghi glo h1 nbc t1 core
xc2 vdd 0 glo ghi h2 nbc t2 core

* Copies at vcm 0.9 V, the reference of the transient ratio
vgm gm 0 0.9
vgl gl 0 0.65
vh3 h3 0 {vdd-0.6}
vh4 h4 0 {vdd-0.6}
xc3 vdd 0 gm gl h3 nbc t3 core
xc4 vdd 0 gl gm h4 nbc t4 core

* Stepped driver, switch closed
vst vst 0 pwl(0 0.5 2u 0.5 2.02u 1.3 6u 1.3 6.02u 0.5)
rst vst inps 1k
xstp vdd 0 inps outs outs tails driver
xsars vdd_sar 0 outs tops clk sar_front

.control
tran 5n 10u
let ist = (v(xstp.xcore.xp_sa) + v(xstp.xcore.xp_sb) - 2*v(tails))/(v(rcal)/1e-6)
meas tran pkr max ist from=2.03u to=4u
meas tran pkf max ist from=6.03u to=8u

* Largest tail, DC maximum times the transient ratio
op
let rs = v(rcal)/1e-6
let itail_rest = (v(xdut.xcore.xp_sa) + v(xdut.xcore.xp_sb) - 2*v(tail))/rs
let k1 = (v(xc1.xp.sa) + v(xc1.xp.sb) - 2*v(t1))/rs
let k2 = (v(xc2.xp.sa) + v(xc2.xp.sb) - 2*v(t2))/rs
let k3 = (v(xc3.xp.sa) + v(xc3.xp.sb) - 2*v(t3))/rs
let k4 = (v(xc4.xp.sa) + v(xc4.xp.sb) - 2*v(t4))/rs
let tail_peak_ratio = max(tran1.pkr, tran1.pkf)/max(k3, k4)
let itail_dc = max(k1, k2)
let itail_max = itail_dc*tail_peak_ratio
let io1_max = max(abs(i(vh1)), abs(i(vh2)))
let vref_mv = v(xdut.xref.ra)*1e3
let itail_rest_ua = itail_rest*1e6
let itail_max_ua = itail_max*1e6
let itail_dc_ua = itail_dc*1e6
echo "itail_dc_ua = $&itail_dc_ua"
echo "tail_peak_ratio = $&tail_peak_ratio"
set ratio = "$&tail_peak_ratio"
let io1_max_ua = io1_max*1e6
echo "vref_mv = $&vref_mv"
echo "itail_rest_ua = $&itail_rest_ua"
echo "itail_max_ua = $&itail_max_ua"
echo "io1_max_ua = $&io1_max_ua"
let iforce0 = itail_max - itail_rest
set imax = "$&itail_max_ua"
set ifirst = "$&iforce0"

* Switch closed, then open
* The forced current is corrected on the pair's own current, read across Rs, so that whatever the tail mirror
* loses at the forced point's tail voltage is made up. The stepped driver's boost must have reached the clamp: a
* ratio under 0.9 means it never fired, and forcing that little would judge the loop at too small a tail.
foreach result loop_closed.txt loop_open.txt
  alter ifrc dc = $ifirst
  repeat 3
    op
    let ipair = (v(xdut.xcore.xp_sa) + v(xdut.xcore.xp_sb) - 2*v(tail))/(v(rcal)/1e-6)
    let iforce = @ifrc[dc] + $imax*1e-6 - ipair
    alter ifrc dc = $&iforce
  end
  op
  let vref_mv = v(xdut.xref.ra)*1e3
  let itail_ua = (v(xdut.xcore.xp_sa) + v(xdut.xcore.xp_sb) - 2*v(tail))/v(rcal)
  echo "itail_ua = $&itail_ua"
  if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 0.9*$imax) & (itail_ua < 1.1*$imax) & ($ratio > 0.9)
* Tv from the voltage in series, then Ti from the current into out (i(vinj) flows from inn to out)
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 10 1g
    let tv = -v(out)/v(inn)
    set vplot = $curplot
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 10 1g
    let ti = -(i(vinj) + 1)/i(vinj)
    let tv = {$vplot}.tv
    wrdata $result tv ti
  else
    echo "bias off its window: vref $&vref_mv mV, tail $&itail_ua uA, peak ratio $ratio" >> bias.off
  end
  alter vclk dc = 0
end
.endc
.end
