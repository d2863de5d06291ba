* core_ac: small-signal figures of the core's first stage, o1 held (AC short) at a realistic pg level (vdd - 0.6 V)
* gm1_rest_us: o1 short-circuit current per volt of differential input at 1 kHz, at rest.
* gm1_boost_us: the same with the tail forced to its largest boosted current through the tail pin: an overdriven
*   copy of the core in this deck (inputs at vcm +- 0.4 V, its o1 held) gives that current from its Rs voltages
*   (DR-13), and Iforce draws the difference to the rest tail from the DUT's tail pin.
* fmirror_mhz: the load mirror's pole, where the short-circuit transconductance falls to 0.79 of its low-frequency
*   value (a single mirror pole p in one half of the signal: |1 + 1/(1 + j f/p)| / 2 = 0.79 at f = p).
* vos_core_mv: the o1 current at balance over gm1 (input-referred; with o1 held, so its systematic part depends
*   on the held level; under --samples its spread is the core's random offset).
* ro1_mohm: the first stage's output resistance at o1 (AC volt on the held o1 over its current, inputs at rest).
* Each with the tail current it ran at (from the Rs voltages, over a replica res_high_po); no figure off the window
* (rest tail 1 to 4 uA; forced tail within 10% of the copy's).
.param vcm = 0.9

Vdd vdd 0 {vdd}

* Stand-in for the reference (cells/ref.spice not yet in the project): an ideal current IU into the diode N unit
* that makes nb. IU = 0.25 uA at 27 C scaled as the beta multiplier's I0 = n Ut ln(K) / R: with absolute
* temperature, and against the kit's res_high_po read at this corner (XRrep, which is also the replica of Rs).
Vrep rep 0 1
XRrep rep 0 0 sky130_fd_pr__res_high_po w=1 l=36 $ replica of Rs (cells/pair.spice): 1 V across it gives 1/Rs at this corner
.param rs_tt = 12073 $ XRrep at tt, 27 C (printed as rs_kohm)
Bnb 0 nb I = 0.25u * (temper + 273.15) / 300.15 * rs_tt * (-i(Vrep))
XMnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the reference's N unit

* DUT: differential AC input through 1 kOhm sources, o1 held by Vo1 (stand-in for the second stage)
Vinp inps 0 dc {vcm} ac 0.5
Vinn inns 0 dc {vcm} ac -0.5
Rsp inps inp 1k
Rsn inns inn 1k
Vo1 o1 0 dc {vdd - 0.6} ac 0
xdut vdd 0 inp inn o1 nb tail core
* the forcing source on the tail pin (0 at rest; set from the overdriven copy below)
Iforce tail 0 dc 0

* overdriven copy (DR-13): inputs at vcm +- 0.4 V, o1 held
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
* at rest: gm1 and the mirror pole
ac dec 40 1k 100meg
let g = abs(i(vo1))
let g0 = g[0]
let gm1_rest_us = g0 * 1e6
let thr = 0.7906 * g0
set thrv = "$&thr"
meas ac fmir when g = $thrv fall = 1
let fmirror_mhz = fmir / 1e6
set gmrv = "$&gm1_rest_us"
* input-referred offset of the core with o1 held at vdd - 0.6 V (systematic part included: it depends on o1's level)
let vos_core_mv = $io1v / g0 * 1000
set vosv = "$&vos_core_mv"
set fmv = "$&fmirror_mhz"
* at rest: ro1 (inputs at AC ground, 1 V on o1)
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vo1[acmag] = 1
ac dec 10 10 1k
let ro = 1 / abs(i(vo1)[0])
let ro1_mohm = ro / 1e6
set rov = "$&ro1_mohm"
* boosted: force the tail to the overdriven copy's current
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
