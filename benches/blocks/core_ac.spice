* core_ac: small-signal figures of the core's first stage, o1 held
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

* DUT, differential AC input through 1 kOhm, o1 held at a pg level
Vinp inps 0 dc {vcm} ac 0.5
Vinn inns 0 dc {vcm} ac -0.5
Rsp inps inp 1k
Rsn inns inn 1k
Vo1 o1 0 dc {vdd - 0.6} ac 0
xdut vdd 0 inp inn o1 nb tail core
* tail forcing, 0 at rest
Iforce tail 0 dc 0

* Overdriven copy, the largest boosted tail
Vovp ovp 0 {vcm + 0.4}
Vovn ovn 0 {vcm - 0.4}
Vo1b o1b 0 {vdd - 0.6}
xov vdd 0 ovp ovn o1b nb tailb core

.control
save i(vo1) i(vrep) v(xdut.xp.sa) v(xdut.xp.sb) v(tail) v(xov.xp.sa) v(xov.xp.sb) v(tailb)
op
let rs = -1 / i(vrep)
let rs_kohm = rs / 1000
let irest = (v(xdut.xp.sa) + v(xdut.xp.sb) - 2 * v(tail)) / rs
let imax = (v(xov.xp.sa) + v(xov.xp.sb) - 2 * v(tailb)) / rs
let itail_rest_ua = irest * 1e6
let io1_rest = i(vo1)
set io1v = "$&io1_rest"
let itail_max_ua = imax * 1e6
let ifo = imax - irest
set ifv = "$&ifo"
set rsv = "$&rs"
echo "rs_kohm = $&rs_kohm"
echo "itail_rest_ua = $&itail_rest_ua"
echo "itail_max_ua = $&itail_max_ua"
* gm1 and the mirror pole at rest
* The mirror pole p sits in one half of the signal, so the short-circuit transconductance falls to 0.79 of its
* low-frequency value at f = p.
ac dec 40 1k 100meg
let g = abs(i(vo1))
let g0 = g[0]
let gm1_rest_us = g0 * 1e6
let thr = 0.7906 * g0
set thrv = "$&thr"
meas ac fmir when g = $thrv fall = 1
let fmirror_mhz = fmir / 1e6
set gmrv = "$&gm1_rest_us"
* offset at balance
* Its systematic part depends on the level at which o1 is held.
let vos_core_mv = $io1v / g0 * 1000
set vosv = "$&vos_core_mv"
set fmv = "$&fmirror_mhz"
* ro1 at rest, 1 V on o1
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vo1[acmag] = 1
ac dec 10 10 1k
let ro = 1 / abs(i(vo1)[0])
let ro1_mohm = ro / 1e6
set rov = "$&ro1_mohm"
* gm1 with the tail forced to the copy's current
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
alter @vo1[acmag] = 0
alter iforce dc = $ifv
op
let iforced = (v(xdut.xp.sa) + v(xdut.xp.sb) - 2 * v(tail)) / $rsv
let itail_forced_ua = iforced * 1e6
echo "itail_forced_ua = $&itail_forced_ua"
ac dec 40 1k 100meg
let gb = abs(i(vo1))
let gm1_boost_us = gb[0] * 1e6
let gm1_growth = gm1_boost_us / $gmrv
if op1.itail_rest_ua > 1 & op1.itail_rest_ua < 4
  echo "gm1_rest_us = $gmrv"
  echo "fmirror_mhz = $fmv"
  echo "ro1_mohm = $rov"
  echo "vos_core_mv = $vosv"
  if abs(op2.itail_forced_ua / op1.itail_max_ua - 1) < 0.1
    echo "gm1_boost_us = $&gm1_boost_us"
    echo "gm1_growth = $&gm1_growth"
  else
    echo "forced tail off its window: no boosted figure"
  end
else
  echo "bias off its window (rest tail 1 to 4 uA): no figure"
end
.endc
.end
