* core_boost_step: build-up and decay of the tail boost after a large differential step, o1 held
.param vcm = 0.9

Vdd vdd 0 {vdd}

* Reference stand-in
* An ideal IU into the N unit diode, scaled as the beta multiplier's I0 = n Ut ln(K) / R with absolute temperature
* and with the kit's res_high_po at this corner (XRrep, which is also the replica of Rs).
Vrep rep 0 1
XRrep rep 0 0 sky130_fd_pr__res_high_po w=1 l=42 $ replica of Rs, 1 V across it reads 1/Rs
.param rs_tt = 14022 $ XRrep at tt, 27 C
Bnb 0 nb I = 0.25u * (temper + 273.15) / 300.15 * rs_tt * (-i(Vrep))
XMnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N unit of the reference

* Differential step of 0.8 V each sign, 20 ns edges, 1 kOhm sources
Vd x 0 PWL(0 0 1u 0 1.02u 1 3u 1 3.02u 0 5u 0 5.02u -1 7u -1 7.02u 0 9u 0)
Binp inps 0 V = {vcm} + v(x) * 0.4
Binn inns 0 V = {vcm} - v(x) * 0.4
Rsp inps inp 1k
Rsn inns inn 1k
* o1 held at a pg level, standing in for the second stage
Vo1 o1 0 {vdd - 0.6}

xdut vdd 0 inp inn o1 nb tail core

.control
save x v(xdut.xp.sa) v(xdut.xp.sb) v(tail) i(vrep)
tran 2n 9u
let rs = -1 / i(vrep)
let rs_kohm = rs[0] / 1000
let it = (v(xdut.xp.sa) + v(xdut.xp.sb) - 2 * v(tail)) / rs
let itu = it * 1e6
echo "rs_kohm = $&rs_kohm"
meas tran itail_rest_ua avg itu from = 0.5u to = 0.99u
meas tran iplus_ua avg itu from = 2.7u to = 2.99u
meas tran iminus_ua avg itu from = 6.7u to = 6.99u
* build-up to 90% of the plateau, decay to 10%, from the start of each edge
let hp = itail_rest_ua + 0.9 * (iplus_ua - itail_rest_ua)
let lp = itail_rest_ua + 0.1 * (iplus_ua - itail_rest_ua)
let hn = itail_rest_ua + 0.9 * (iminus_ua - itail_rest_ua)
let ln = itail_rest_ua + 0.1 * (iminus_ua - itail_rest_ua)
set hpv = "$&hp"
set lpv = "$&lp"
set hnv = "$&hn"
set lnv = "$&ln"
meas tran tbp when itu = $hpv rise = 1 from = 1u to = 3u
meas tran tdp when itu = $lpv fall = 1 from = 3u to = 5u
meas tran tbn when itu = $hnv rise = 1 from = 5u to = 7u
meas tran tdn when itu = $lnv fall = 1 from = 7u to = 9u
let t_build_pos_us = (tbp - 1u) * 1e6
let t_decay_pos_us = (tdp - 3u) * 1e6
let t_build_neg_us = (tbn - 5u) * 1e6
let t_decay_neg_us = (tdn - 7u) * 1e6
let t_build_us = max(t_build_pos_us, t_build_neg_us)
let t_decay_us = max(t_decay_pos_us, t_decay_neg_us)
let itail_clamp_ua = min(iplus_ua, iminus_ua)
if itail_rest_ua > 1 & itail_rest_ua < 4
  echo "itail_clamp_ua = $&itail_clamp_ua"
  echo "t_build_pos_us = $&t_build_pos_us"
  echo "t_build_neg_us = $&t_build_neg_us"
  echo "t_decay_pos_us = $&t_decay_pos_us"
  echo "t_decay_neg_us = $&t_decay_neg_us"
  echo "t_build_us = $&t_build_us"
  echo "t_decay_us = $&t_decay_us"
else
  echo "bias off its window (rest tail 1 to 4 uA): no figure"
end
.endc
.end
