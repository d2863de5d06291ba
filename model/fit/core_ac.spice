* core_ac: small-signal figures of the core at 0.9 V, for the model's fit (model/fit.py). Biased by the reference
* at the corner, o1 held at the corner's rest level of pg (pg_q); the boosted tail forced is that of a copy
* overdriven by 0.5 V (what the tail passes there).
* gm1_rest_us, gm1_boost_us: o1 short-circuit current per volt of differential input at 1 kHz, at rest and with
*   the tail forced (itail_rest_ua, itail_forced_ua beside them);
* fmirror_mhz, fmirror_boost_mhz: the load mirror's pole at rest and with the tail forced (where the transconductance
*   falls to 0.79 of its low-frequency value);
* ro1_mohm, co1_ff: the output resistance at o1 and its capacitance (at 100 kHz); vos_core_mv: the o1 current at
*   balance over gm1; ctail_ff: the tail node's capacitance (at 1 MHz).
Vdd vdd 0 {vdd}
xref vdd 0 nb pb ref
Vrep rep 0 1
%RS%

Vinp inps 0 dc 0.9 ac 0.5
Vinn inns 0 dc 0.9 ac -0.5
Rsp inps inp 1k
Rsn inns inn 1k
Vo1 o1 0 dc %PGQ% ac 0
xdut vdd 0 inp inn o1 nb tail core
Iforce tail 0 dc 0

Vovp ovp 0 0.9
Vovn ovn 0 0.4
Vo1b o1b 0 %PGQ%
xov vdd 0 ovp ovn o1b nb tailb core

.control
op
let rs = -1 / i(vrep)
let irest = (v(xdut.%P%sa) + v(xdut.%P%sb) - 2 * v(tail)) / rs
let imax = (v(xov.%P%sa) + v(xov.%P%sb) - 2 * v(tailb)) / rs
let itail_rest_ua = irest * 1e6
let itail_max_ua = imax * 1e6
let io1_rest = i(vo1)
set io1v = "$&io1_rest"
let ifo = imax - irest
set ifv = "$&ifo"
set rsv = "$&rs"
echo "itail_rest_ua = $&itail_rest_ua"
echo "itail_max_ua = $&itail_max_ua"
ac dec 40 1k 100meg
let g = abs(i(vo1))
let g0 = g[0]
let gm1_rest_us = g0 * 1e6
let thr = 0.7906 * g0
set thrv = "$&thr"
meas ac fmir when g = $thrv fall = 1
let fmirror_mhz = fmir / 1e6
echo "gm1_rest_us = $&gm1_rest_us"
echo "fmirror_mhz = $&fmirror_mhz"
let vos_core_mv = $io1v / g0 * 1000
echo "vos_core_mv = $&vos_core_mv"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vo1[acmag] = 1
ac dec 10 10 1k
let ro1_mohm = 1 / abs(i(vo1)[0]) / 1e6
echo "ro1_mohm = $&ro1_mohm"
ac lin 1 100k 100k
let co1_ff = imag(0 - i(vo1)) / (2 * pi * 100e3) * 1e15
echo "co1_ff = $&co1_ff"
* the tail node's capacitance: 1 A of AC drawn from the tail pin (Iforce), inputs and o1 at AC ground, at 1 MHz
alter @vo1[acmag] = 0
alter @iforce[acmag] = 1
ac lin 1 1meg 1meg
let yt = -1 / v(tail)
let ctail_ff = imag(yt) / (2 * pi * 1e6) * 1e15
echo "ctail_ff = $&ctail_ff"
alter @iforce[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
alter @vo1[acmag] = 0
alter iforce dc = $ifv
op
let itail_forced_ua = (v(xdut.%P%sa) + v(xdut.%P%sb) - 2 * v(tail)) / $rsv * 1e6
echo "itail_forced_ua = $&itail_forced_ua"
ac dec 40 1k 100meg
let gb = abs(i(vo1))
let gm1_boost_us = gb[0] * 1e6
echo "gm1_boost_us = $&gm1_boost_us"
let thb = 0.7906 * gb[0]
set thbv = "$&thb"
meas ac fmirb when gb = $thbv fall = 1
let fmirror_boost_mhz = fmirb / 1e6
echo "fmirror_boost_mhz = $&fmirror_boost_mhz"
.endc
.end
