* startup: the reference's start-up in the whole driver (row startup; figure startup.t95_us)
* The supply ramps from 0 to vdd in 10 us through 10 ohm; the input sits at 0.9 V, unity gain, switch closed. The
* reference current is read as the voltage across its resistor, v(ra) (its low end is vss); measure/startup.py gives the time
* from the start of the ramp after which it stays at 95% of its final value or more, and no figure when the final
* value is below an absolute floor (a reference left in its zero-current state, DR-8).
.include ../cells/driver.spice
.include sar_front.spice

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10                           $ supply source resistance
vin  vin 0 0.9
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
xdut vdd 0 inp out out tail driver
vsar vdd_sar 0 {vdd}
vclk clks 0 {vdd}
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front

.control
save v(xdut.xref.ra)
tran 20n 60u 0 50n uic
let vr = v(xdut.xref.ra)
wrdata startup.txt vr
.endc
.end
