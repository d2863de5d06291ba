* core_dc: the core's DC laws at the corner, for the model's fit (model/fit.py). Biased by the reference
* (cells/ref.spice), o1 held at the corner's own rest level of pg (pg_q, from out_dc) by ideal sources outside the IP.
* Each law is a slow ramp over 100 us (quasi-static: a DC sweep needs gmin stepping at most points and takes 40
* times longer), one copy of the core a law:
*   xa: vd = v(inp) - v(inn) from -0.8 to 0 V over 50 us, a step to 0.8 V, then back to 0 V: the tail, the o1
*       current, the Vsg of the load mirror's diode and of the two sense diodes (core_dc_vd.txt). Coming down
*       from full overdrive the boost follows each rectifier's threshold; rising slowly from rest it fires late
*       and in bursts (and the run crawls).
*   xf: the same with 4 uA drawn from its tail pin (outside the IP): the boost that the ratio test then adds
*       against the same imbalance separates the test's gain from its ratio and dead zone.
*   xp, xn, xz: the higher gate vh from 0.3 to 1.45 V, overdriven by 0.5 V either way (the largest tail that
*       the core passes there) and at balance (the rest tail), with the tail nodes of xp and xz: core_dc_vh.txt.
*   xr, xb: o1 from pg_q to vdd at balance (0.9 V) and boosted (vd = -0.3 V): the load mirror's loss of Vsd
*       (core_dc_o1.txt), with each copy's tail.
* A tail current is (v(sa) + v(sb) - 2 v(tail)) / Rs, Rs read from a replica of the pair's (model/fit.py copies it).
Vdd vdd 0 {vdd}
xref vdd 0 nb pb ref
Vrep rep 0 1
%RS%
Vc c 0 0.9

Vx x 0 PWL(0 -1 50u 0 50.1u 1 60u 1 110u 0)
Einp inp c x 0 0.4
Einn inn c x 0 -0.4
Vo1 o1 0 %PGQ%
xa vdd 0 inp inn o1 nb ta core
Vo1f o1f 0 %PGQ%
xf vdd 0 inp inn o1f nb tf core
Iforce tf 0 dc 4u

Vh h 0 PWL(0 0.3 100u 1.45 110u 1.45)
Vl h lo 0.5
Vop o1p 0 %PGQ%
Von o1n 0 %PGQ%
Vo0 o1z 0 %PGQ%
xp vdd 0 h lo o1p nb tp core
xn vdd 0 lo h o1n nb tn core
xz vdd 0 h h o1z nb tz core

Vo o1s 0 PWL(0 %PGQ% 100u %VDD% 110u %VDD%)
Vmr o1s o1r 0
Vmb o1s o1b 0
Vgl gl 0 0.75
Vgh gh 0 1.05
xr vdd 0 c c o1r nb tr core
xb vdd 0 gl gh o1b nb tb core

.control
op
let rs = -1 / i(vrep)
let rs_kohm = rs / 1000
set rsv = "$&rs"
echo "rs_kohm = $&rs_kohm"
tran 0.2u 110u 0 0.5u
let vd = v(inp) - v(inn)
let ita = (v(xa.%P%sa) + v(xa.%P%sb) - 2 * v(ta)) / $rsv
let io1 = i(vo1)
let vsgm = v(vdd) - v(xa.%P%dm)
let u1a = v(vdd) - v(xa.s1)
let u2a = v(vdd) - v(xa.s2)
wrdata core_dc_vd.txt vd ita io1 vsgm u1a u2a
let itf = (v(xf.%P%sa) + v(xf.%P%sb) - 2 * v(tf)) / $rsv
let io1f = i(vo1f)
let u1f = v(vdd) - v(xf.s1)
let u2f = v(vdd) - v(xf.s2)
wrdata core_dc_vf.txt vd itf io1f u1f u2f
let itp = (v(xp.%P%sa) + v(xp.%P%sb) - 2 * v(tp)) / $rsv
let itn = (v(xn.%P%sa) + v(xn.%P%sb) - 2 * v(tn)) / $rsv
let itz = (v(xz.%P%sa) + v(xz.%P%sb) - 2 * v(tz)) / $rsv
wrdata core_dc_vh.txt v(h) itp itn itz v(tp) v(tz)
let ior = 0 - i(vmr)
let iob = 0 - i(vmb)
let itr = (v(xr.%P%sa) + v(xr.%P%sb) - 2 * v(tr)) / $rsv
let itb = (v(xb.%P%sa) + v(xb.%P%sb) - 2 * v(tb)) / $rsv
wrdata core_dc_o1.txt v(o1s) ior iob itr itb
.endc
.end
