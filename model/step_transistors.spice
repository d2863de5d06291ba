* step_transistors: the step bench's circuit (benches/step.spice) on transistors, the judge of the model's step.
* Unity gain; the supply ramps over the first 10 us; the input steps from 0.5 to 1.3 V at 20 us and back at 30 us
* from a 1 kOhm source with 20 ns edges; the SAR's switch stays closed. Writes v(top) (step.txt) and the edges'
* times (step.times), as the step bench does, for measure/step.py's settling.
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10                           $ supply source resistance
vin  vin 0 pwl(0 0.5 20u 0.5 20.02u 1.3 30u 1.3 30.02u 0.5)
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
xdut vdd 0 inp out out tail driver
vsar vdd_sar 0 {vdd}
vclk clks 0 {vdd}                          $ track: switch closed throughout
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
.control
save v(top)
tran 10n 40u 0 10n
wrdata step.txt v(top)
echo "20e-6 29.99e-6 30e-6 40e-6" > step.times
.endc
.end
