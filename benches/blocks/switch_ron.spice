* switch_ron: the SAR switch's resistance over the input range, and the charge it kicks at opening

.include ../sar_front.spice

Vsar vdd_sar 0 {vdd}

* Ron, track, 1 uA pushed into top
Vck1 ck1 0 {vdd}
Rck1 ck1 clk1 100
Vin1 in1 0 0.9
Itest 0 top1 1u
X1 vdd_sar 0 in1 top1 clk1 sar_front

* Charge kick, clk falls at 200 ns with a 200 ps edge
Vck2 ck2 0 PWL(0 {vdd} 200n {vdd} 200.2n 0)
Rck2 ck2 clk2 100
Vin05 in05 0 0.5
Vin09 in09 0 0.9
Vin13 in13 0 1.3
X05 vdd_sar 0 in05 top05 clk2 sar_front
X09 vdd_sar 0 in09 top09 clk2 sar_front
X13 vdd_sar 0 in13 top13 clk2 sar_front

* One plate charged by 1 uA for 100 ns, the capacitance at this corner
Icr 0 cr PWL(0 0 10n 0 10.01n 1u 110n 1u 110.01n 0)
XCR cr 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
Rcr cr 0 1G

.control
save v(top1) v(in1) v(top05) v(top09) v(top13) v(cr) i(vin05) i(vin09) i(vin13)
dc vin1 0.5 1.3 0.01
let ron = (v(top1) - v(in1)) / 1e-6
let ron_max_ohm = vecmax(ron)
meas dc ron_mid_ohm find ron at=0.9
let atmax = ron ge ron_max_ohm
let ron_at_v = vecmax(atmax * v(in1))
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_at_v = $&ron_at_v"
tran 50p 400n 0 1n
meas tran vcr find v(cr) at=150n
let cs = 4 * 1e-6 * 100e-9 / vcr
let cs_pf = cs * 1e12
echo "cs_pf = $&cs_pf"
meas tran t05a find v(top05) at=199n
meas tran t05b find v(top05) at=300n
meas tran t09a find v(top09) at=199n
meas tran t09b find v(top09) at=300n
meas tran t13a find v(top13) at=199n
meas tran t13b find v(top13) at=300n
let qkick050_fc = (t05b - t05a) * cs * 1e15
let qkick090_fc = (t09b - t09a) * cs * 1e15
let qkick130_fc = (t13b - t13a) * cs * 1e15
echo "qkick050_fc = $&qkick050_fc"
echo "qkick090_fc = $&qkick090_fc"
echo "qkick130_fc = $&qkick130_fc"
* charge pushed into the sources on in
meas tran q05 integ i(vin05) from=199n to=300n
meas tran q09 integ i(vin09) from=199n to=300n
meas tran q13 integ i(vin13) from=199n to=300n
let qin050_fc = q05 * 1e15
let qin090_fc = q09 * 1e15
let qin130_fc = q13 * 1e15
echo "qin050_fc = $&qin050_fc"
echo "qin090_fc = $&qin090_fc"
echo "qin130_fc = $&qin130_fc"
.endc
.end
