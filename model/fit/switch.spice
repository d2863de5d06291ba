* switch: the SAR front end's switch resistance and the sampling capacitance at the corner, for the model's fit
* (model/fit.py). The front end (benches/sar_front.spice) in track (clk high), its `in` held at 0.5, 0.9 and
* 1.3 V by ideal sources (outside the IP), 1 uA pushed into top: Ron = (v(top) - v(in)) / 1 uA. A second front
* end in hold (clk low) gives the capacitance at top (at 100 kHz).
Vsar vdd_sar 0 {vdd}
Vck ck 0 {vdd}
Rck ck clk 100
Vin in 0 0.9
Itest 0 top 1u
X1 vdd_sar 0 in top clk sar_front
Vckl ckl 0 0
Rckl ckl clkl 100
Vin2 in2 0 0.9
Vtop2 top2 0 dc 0.9 ac 1
X2 vdd_sar 0 in2 top2 clkl sar_front
.control
dc vin 0.5 1.3 0.4
let ron = (v(top) - v(in)) / 1e-6
let ron050_ohm = ron[0]
let ron090_ohm = ron[1]
let ron130_ohm = ron[2]
echo "ron050_ohm = $&ron050_ohm"
echo "ron090_ohm = $&ron090_ohm"
echo "ron130_ohm = $&ron130_ohm"
ac lin 1 100k 100k
let cs_pf = imag(-i(vtop2)) / (2 * pi * 100e3) * 1e12
echo "cs_pf = $&cs_pf"
.endc
.end
