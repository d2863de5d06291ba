* core_dc: the core's DC boost law, for the model's fit (model/fit.py). Biased by the reference (cells/ref.spice)
* at the corner, o1 held at a pg level (vdd - 0.6 V, a stand-in for the second stage, outside the IP).
* Sweep 1 (vx): a differential input vd = 0.8 v(x) about 0.9 V (inputs 0.5 to 1.3 V): the tail and the o1 current
*   against vd, and the load mirror diode's Vsg (core_dc_vd.txt: vd, tail, o1 current, Vsg).
* Sweep 2 (vh): two copies overdriven by 0.25 V, one of each sign, their higher gate at vh (the tail follows the
*   higher gate, so this is the largest tail that the core passes there), and one copy at balance with both gates
*   at vh (the rest tail): core_dc_vh.txt (vh, tail of the + copy, of the - copy, at balance, o1 current of +).
* The tail current of each copy is (v(sa) + v(sb) - 2 v(tail)) / Rs, Rs read from a replica res_high_po.
Vdd vdd 0 {vdd}
xref vdd 0 nb pb ref
Vrep rep 0 1
XRrep rep 0 0 sky130_fd_pr__res_high_po w=1 l=36 $ replica of Rs (cells/pair.spice)
Vo1 o1 0 {vdd - 0.6}

Vx x 0 0
Binp inp 0 V = 0.9 + v(x) * 0.4
Binn inn 0 V = 0.9 - v(x) * 0.4
xa vdd 0 inp inn o1 nb ta core

Vh h 0 0.9
Bl l 0 V = v(h) - 0.25
Vop o1p 0 {vdd - 0.6}
Von o1n 0 {vdd - 0.6}
Vo0 o1z 0 {vdd - 0.6}
xp vdd 0 h l o1p nb tp core
xn vdd 0 l h o1n nb tn core
xz vdd 0 h h o1z nb tz core

.control
op
let rs = -1 / i(vrep)
let rs_kohm = rs / 1000
set rsv = "$&rs"
echo "rs_kohm = $&rs_kohm"
dc vx -1 1 0.0025
let vd = v(inp) - v(inn)
let ita = (v(xa.%P%sa) + v(xa.%P%sb) - 2 * v(ta)) / $rsv
let io1 = i(vo1)
let vsgm = v(vdd) - v(xa.%P%dm)
wrdata core_dc_vd.txt vd ita io1 vsgm
dc vh 0.3 1.45 0.01
let itp = (v(xp.%P%sa) + v(xp.%P%sb) - 2 * v(tp)) / $rsv
let itn = (v(xn.%P%sa) + v(xn.%P%sb) - 2 * v(tn)) / $rsv
let itz = (v(xz.%P%sa) + v(xz.%P%sb) - 2 * v(tz)) / $rsv
let iop = i(vop)
wrdata core_dc_vh.txt itp itn itz iop
.endc
.end
