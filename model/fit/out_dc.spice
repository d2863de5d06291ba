* out_dc: the output side's large-signal DC law, for the model's fit (model/fit.py): the floating class-AB bias
* (cells/abbias.spice) and the output stage (cells/outstage.spice), biased by the reference at the corner; pg is
* swept by an ideal source (the first stage's stand-in, outside the IP) with out held at vout. Writes out_dc.txt:
* pg, MP's current (the output stage's supply current), the current out of out into the holding source, and ng;
* then MP's current and out's with out held at 1.3 V (copy h), for MP's loss of current as its drain nears the rail.
.param vout = 0.9
Vdd vdd 0 {vdd}
xref vdd 0 nb pb ref
Vpg pg 0 {vdd - 0.6}
Vso vdd vddo 0                             $ reads MP's current
xab vdd 0 nb pb pg pg ng abbias
xout vddo 0 pg ng out outstage
Vout out 0 {vout}
Vsoh vdd vddh 0
xouth vddh 0 pg ng outh outstage
Vouth outh 0 1.3
.control
dc vpg 0.1 %VDD% 0.005
let imp = i(vso)
let iout = 0 - i(vout)
let imph = i(vsoh)
let iouth = 0 - i(vouth)
wrdata out_dc.txt imp iout v(ng) imph iouth
.endc
.end
