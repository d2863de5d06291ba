* ab_dc: the floating class-AB pair's currents against its two gates, for the model's fit (model/fit.py). The
* floating bias (cells/abbias.spice) and the output stage (cells/outstage.spice), biased by the reference at the
* corner, out held at 0.9 V. Copy A (pg driven, ng free) finds pg_q, where the output stage's current into out is
* zero, and ng_q. Copy B holds pg and ng by ideal sources (outside the IP): the current that pg's source gives is
* what the floating pair takes from pg less what the pg source of abbias gives (ifl_pg), and the current that
* ng's source takes is what the pair passes into ng less the ng sink (ifl_ng). Writes ab_dc_pg.txt (pg swept
* 0.2 V either side of pg_q, ng at ng_q) and ab_dc_ng.txt (ng swept, pg at pg_q); and MN's current against ng
* (ab_dc_mn.txt, ng swept from 0.2 V to vdd with out held at 0.9 V, copy C, and at 0.5 V, copy D). Copy E holds
* pg, ng and out at rest and drives the floating pair's gates, vbp and vbn (reached inside the abbias copy), each
* swept about its rest level (vbp_q_v, vbn_q_v) while the other is held: the current that each source gives is what
* its stack (xd1-xd2, xd3-xd4) takes less what its sink or source gives, and ng's source takes what the pair passes
* into ng less the ng sink, as the gate moves the pair's device (ab_dc_vbp.txt, ab_dc_vbn.txt: each source's current,
* then ng's).
Vdd vdd 0 {vdd}
xref vdd 0 nb pb ref
Vq q 0 dc {vdd - 0.6}
xab vdd 0 nb pb q q ng abbias
xout vdd 0 q ng out outstage
Vout out 0 0.9
Vpgb pgb 0 dc {vdd - 0.6}
Vngb ngb 0 dc 0.55
xabb vdd 0 nb pb pgb pgb ngb abbias
xoutb vdd 0 pgb ngb outb outstage
Voutb outb 0 0.9
* copy C: MN's law, pg at vdd (MP off), ng driven, out held
Vngc ngc 0 dc 0.55
Vpgc pgc 0 dc {vdd}
Vsoc vdd vddc 0
xoutc vddc 0 pgc ngc outc outstage
Voutc outc 0 0.9
Vsod vdd vddd 0
xoutd vddd 0 pgc ngc outd outstage
Voutd outd 0 0.5
* copy E: the gates' stacks
Vpge pge 0 dc {vdd - 0.6}
Vnge nge 0 dc 0.55
xabe vdd 0 nb pb pge pge nge abbias
xoute vdd 0 pge nge oute outstage
Voute oute 0 0.9
Vbpe xabe.vbp 0 0.5
Vbne xabe.vbn 0 1.1
.control
dc vq 0.2 %VDDM% 0.002
let iv = 0 - i(vout)
meas dc pgq find v(q) when iv = 0
let lo = pgq - 0.2
let hi = pgq + 0.2
set pgqv = "$&pgq"
set plo = "$&lo"
set phi = "$&hi"
alter vq dc = $pgqv
op
let ngq = v(ng)
let lo = ngq - 0.2
let hi = ngq + 0.2
set ngqv = "$&ngq"
set nlo = "$&lo"
set nhi = "$&hi"
let vbpq = v(xab.vbp)
let vbnq = v(xab.vbn)
echo "pg_q_v = $pgqv"
echo "ng_q_v = $ngqv"
echo "vbp_q_v = $&vbpq"
echo "vbn_q_v = $&vbnq"
alter vpge dc = $pgqv
alter vnge dc = $ngqv
alter vbpe dc = $&vbpq
alter vbne dc = $&vbnq
let lo = vbpq - 0.15
let hi = vbpq + 0.15
set blo = "$&lo"
set bhi = "$&hi"
let lo = vbnq - 0.15
let hi = vbnq + 0.15
set nblo = "$&lo"
set nbhi = "$&hi"
dc vbpe $blo $bhi 0.002
let ibp = i(vbpe)
let ifl_ng = 0 - i(vnge)
wrdata ab_dc_vbp.txt ibp ifl_ng
dc vbne $nblo $nbhi 0.002
let ibn = 0 - i(vbne)
let ifl_ng = 0 - i(vnge)
wrdata ab_dc_vbn.txt ibn ifl_ng
alter vpgb dc = $pgqv
alter vngb dc = $ngqv
dc vpgb $plo $phi 0.002
let ifl_pg = i(vpgb)
let ifl_ng = 0 - i(vngb)
wrdata ab_dc_pg.txt ifl_pg ifl_ng
dc vngb $nlo $nhi 0.002
let ifl_pg = i(vpgb)
let ifl_ng = 0 - i(vngb)
wrdata ab_dc_ng.txt ifl_pg ifl_ng
dc vngc 0.2 %VDD% 0.005
let imn = i(voutc) - i(vsoc)
let imnd = i(voutd) - i(vsod)
wrdata ab_dc_mn.txt imn imnd
.endc
.end
