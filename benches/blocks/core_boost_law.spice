* core_boost_law: DC boost law of the core, o1 held
.param vcm = 0.9
.param vdmax = {min(0.8, min(2*(vcm-0.1), 2*(1.4-vcm)))} $ inputs kept within 0.1 and 1.4 V

Vdd vdd 0 {vdd}

* Reference stand-in
* An ideal IU into the N unit diode, scaled as the beta multiplier's I0 = n Ut ln(K) / R with absolute temperature
* and with the kit's res_high_po at this corner (XRrep, which is also the replica of Rs).
Vrep rep 0 1
XRrep rep 0 0 sky130_fd_pr__res_high_po w=1 l=42 $ replica of Rs, 1 V across it reads 1/Rs
.param rs_tt = 14022 $ XRrep at tt, 27 C
Bnb 0 nb I = 0.25u * (temper + 273.15) / 300.15 * rs_tt * (-i(Vrep))
XMnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N unit of the reference

* Differential input, swept by x from -1 to 1
Vx x 0 0
Binp inp 0 V = {vcm} + v(x) * {vdmax} / 2
Binn inn 0 V = {vcm} - v(x) * {vdmax} / 2
* o1 held at a pg level, standing in for the second stage
Vo1 o1 0 {vdd - 0.6}

xdut vdd 0 inp inn o1 nb tail core

.control
save x vdd inp inn o1 v(xdut.xp.sa) v(xdut.xp.sb) v(tail) i(vo1) i(vrep) v(xdut.xp.dm) i(vdd)
op
let rs = -1 / i(vrep)
let rs_kohm = rs / 1000
let itr = (v(xdut.xp.sa) + v(xdut.xp.sb) - 2 * v(tail)) / rs
let itail_rest_ua = itr * 1e6
let icore_rest_ua = -i(vdd) * 1e6
let io1_rest_na = i(vo1) * 1e9
let vsg_load = v(vdd) - v(xdut.xp.dm)
let thr = itr * 1.1
set rsv = "$&rs"
set thrv = "$&thr"
echo "rs_kohm = $&rs_kohm"
echo "itail_rest_ua = $&itail_rest_ua"
echo "icore_rest_ua = $&icore_rest_ua"
echo "io1_rest_na = $&io1_rest_na"
echo "vsg_load_v = $&vsg_load"
* headroom at rest
let vds_m1_mv = (v(o1) - v(xdut.xp.sa)) * 1000
let vds_m2_mv = (v(xdut.xp.dm) - v(xdut.xp.sb)) * 1000
let vds_tail_mv = v(tail) * 1000
echo "vds_m1_rest_mv = $&vds_m1_mv"
echo "vds_m2_rest_mv = $&vds_m2_mv"
echo "vds_tail_rest_mv = $&vds_tail_mv"
* positive side, balance to full overdrive
dc vx 0 1 0.005
let itp = (v(xdut.xp.sa) + v(xdut.xp.sb) - 2 * v(tail)) / $rsv
let np = length(itp)
let vdfull_mv = (v(inp)[np - 1] - v(inn)[np - 1]) * 1000
let a = itp[np - 1] * 1e6
let b = abs(i(vo1)[np - 1]) * 1e6
set itpv = "$&a"
set io1pv = "$&b"
let c = (v(o1)[np - 1] - v(xdut.xp.sa)[np - 1]) * 1000
echo "vds_m1_slew_mv = $&c"
set vdfv = "$&vdfull_mv"
meas dc xdzp find v(x) when itp = $thrv cross = 1
let c = abs(xdzp) * vdfull_mv
set dzpv = "$&c"
* negative side
dc vx 0 -1 -0.005
let itn = (v(xdut.xp.sa) + v(xdut.xp.sb) - 2 * v(tail)) / $rsv
let nn = length(itn)
let a = itn[nn - 1] * 1e6
let b = abs(i(vo1)[nn - 1]) * 1e6
set itnv = "$&a"
set io1nv = "$&b"
let c = (v(xdut.xp.dm)[nn - 1] - v(xdut.xp.sb)[nn - 1]) * 1000
echo "vds_m2_slew_mv = $&c"
meas dc xdzn find v(x) when itn = $thrv cross = 1
let c = abs(xdzn) * $vdfv
set dznv = "$&c"
let itail_max_pos_ua = $itpv
let itail_max_neg_ua = $itnv
let itail_max_ua = max(itail_max_pos_ua, itail_max_neg_ua)
let boost_ratio = min(itail_max_pos_ua, itail_max_neg_ua) / op1.itail_rest_ua
let io1_max_ua = max($io1pv, $io1nv)
let deadzone_pos_mv = $dzpv
let deadzone_neg_mv = $dznv
let deadzone_mv = min(deadzone_pos_mv, deadzone_neg_mv)
echo "vd_full_mv = $vdfv"
if op1.itail_rest_ua > 1 & op1.itail_rest_ua < 4
  echo "itail_max_pos_ua = $&itail_max_pos_ua"
  echo "itail_max_neg_ua = $&itail_max_neg_ua"
  echo "itail_max_ua = $&itail_max_ua"
  echo "boost_ratio = $&boost_ratio"
  echo "deadzone_pos_mv = $&deadzone_pos_mv"
  echo "deadzone_neg_mv = $&deadzone_neg_mv"
  echo "deadzone_mv = $&deadzone_mv"
  echo "io1_max_ua = $&io1_max_ua"
else
  echo "bias off its window (rest tail 1 to 4 uA): no figure"
end
.endc
.end
