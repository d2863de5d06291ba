* step_model: the model's step, as step_transistors.spice: model/driver.va's driver in unity gain and its SAR
* switch and capacitor (sar_track), with the parameters fitted at this corner (model/fit.py puts them in).
vsup vdd 0 {vdd}
vin  vin 0 pwl(0 0.5 20u 0.5 20.02u 1.3 30u 1.3 30.02u 0.5)
rin  vin inp 1k                            $ the SAR input's 1 kOhm source
ncore vdd 0 inp out pg itl drvcore
nout vdd 0 pg out drvout
nsar out top 0 sar
.ic v(out)=0.5 v(top)=0.5 v(pg)=%PGQ%            $ at rest: no operating point (its search fails); the
*                                               model's inner nodes settle from zero within 5 us
%MODEL%
.control
save v(top) v(out) v(pg) v(itl)
tran 10n 40u 0 10n uic
wrdata step.txt v(top)
wrdata course.txt v(out) v(pg) v(itl)
echo "20e-6 29.99e-6 30e-6 40e-6" > step.times
.endc
.end
