* loop: open-loop gain and phase margin at quiescent bias

* The loop stays closed and is measured by double injection at the out-to-inn wire, so out carries inn's gate as it
* does in use. vinj and iinj are zero at DC and lie outside the IP.
.include ../cells/driver.spice
.include sar_front.spice
.param vcm=0.9
.param rs_w=1 rs_l=42                     $ Rs of cells/pair.spice

vsup vdd 0 {vdd}
vin  vin 0 {vcm}
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
xdut vdd 0 inp inn out tail driver
vinj inn out dc 0 ac 0                     $ voltage injection, out to inn
iinj 0 out dc 0 ac 0                       $ current injection into out
vsar vdd_sar 0 {vdd}
vclk clks 0 {vdd}
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
xrcal rcal 0 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
ical 0 rcal dc 1u

.control
* Switch closed, then open
foreach result loop_closed.txt loop_open.txt
  op
  let vref_mv = v(xdut.xref.ra)*1e3
  let itail_ua = (v(xdut.xcore.xp_sa) + v(xdut.xcore.xp_sb) - 2*v(tail))/v(rcal)
  echo "vref_mv = $&vref_mv"
  echo "itail_ua = $&itail_ua"
  if (vref_mv > 20) & (vref_mv < 200) & (itail_ua > 1) & (itail_ua < 4)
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
    echo "bias off its window: vref $&vref_mv mV, tail $&itail_ua uA" >> bias.off
  end
  alter vclk dc = 0
end
.endc
.end
