* out_ac: small-signal figures of the output side (abbias + outstage), for the model's fit (model/fit.py). Biased by
* the reference at the corner; out held at 0.9 V by an ideal source, pg driven by another (both outside the IP) at
* pg_q, the level at which the output stage's current into out is zero.
* Prints pg_q_v, ng_q_v, vbp_q_v, vbn_q_v (the floating pair's gates there), iq_out_ua (MP's current); the rulers of
* Cc, Rz and Cn (copies of cells/outstage.spice's own, put in by model/fit.py from the netlist): cc_ff, rz_kohm,
* cn_ff (0 when the stage has no Cn); and capacitances with every other node of the output side held (pg, ng, out,
* and the floating pair's gates vbp and vbn, reached inside the abbias copy), each node driven in turn, at 1 MHz (pg's
* and out's at 100 kHz, below Rz's zero):
* ng (copy 3): cng_ff in all, cngo_ff of it to out, cbpng_ff to vbp, cbnng_ff to vbn;
* pg (copy 4): cpgh_ff in all (the Miller path Cc-Rz included), cpgo_ff of it to out, cbppg_ff to vbp, cbnpg_ff to vbn;
* vbp (copy 5) and vbn (copy 6): cbp_ff, cbn_ff in all; out (copy 7): couth_ff in all, cono_ff of it to ng and
* copo_ff to pg. The floating pair's gate-source capacitances follow their devices' inversion: cgsp_K_ff (vbp to pg,
* copy 4) at xfp's Vsg vsgp_K_v and cgsn_K_ff (vbn to ng, copy 3) at xfn's Vgs vgsn_K_v, K = 1 to 7, pg stepped from
* 0.16 V under its rest to 0.08 V over, ng from 0.08 V under to 0.16 V over. A MOSFET's capacitances are not
* reciprocal: cngo_ff (out's charge against ng) holds MN's
* drain-gate, cono_ff (ng's charge against out) its gate-drain, small in saturation; so too cpgo_ff and copo_ff for MP.
* At 100 kHz with ng and the gates free, cout_ff (copy 2: out driven, pg held; ng's answer through the floating pair
* and MN shows in it as capacitance) and cpg_ff (copy 1: pg driven, out held); ng_ratio and ng_pole_mhz
* (v(ng)/v(pg) in copy 1 at 1 kHz and where it falls by 3 dB). These are checks of the model, not inputs of it.
Vdd vdd 0 {vdd}
xref vdd 0 nb pb ref
* copy 1: pg driven (AC), out held
Vq q 0 dc {vdd - 0.6}
Vpg pg q dc 0 ac 1
Vso vdd vddo 0
xab vdd 0 nb pb pg pg ng abbias
xout vddo 0 pg ng out outstage
Vout out 0 0.9
* copy 2: out driven (AC), pg held at the same level
Epg2 pg2 0 q 0 1
xab2 vdd 0 nb pb pg2 pg2 ng2 abbias
xout2 vdd 0 pg2 ng2 out2 outstage
Vout2 out2 0 dc 0.9 ac 1
* copy 3: ng driven (AC) at ng_q; pg, out, vbp and vbn held
Epg3 pg3 0 q 0 1
Vng3 ng3 0 dc 0.55 ac 1
xab3 vdd 0 nb pb pg3 pg3 ng3 abbias
xout3 vdd 0 pg3 ng3 out3 outstage
Vout3 out3 0 0.9
Vbp3 xab3.vbp 0 0.5
Vbn3 xab3.vbn 0 1.1
* copy 4: pg driven (AC); ng, out, vbp and vbn held
Vpg4 pg4 q dc 0 ac 1
Vng4 ng4 0 0.55
xab4 vdd 0 nb pb pg4 pg4 ng4 abbias
xout4 vdd 0 pg4 ng4 out4 outstage
Vout4 out4 0 0.9
Vbp4 xab4.vbp 0 0.5
Vbn4 xab4.vbn 0 1.1
* copy 5: vbp driven (AC); pg, ng, out and vbn held
Epg5 pg5 0 q 0 1
Vng5 ng5 0 0.55
xab5 vdd 0 nb pb pg5 pg5 ng5 abbias
xout5 vdd 0 pg5 ng5 out5 outstage
Vout5 out5 0 0.9
Vbp5 xab5.vbp 0 dc 0.5 ac 1
Vbn5 xab5.vbn 0 1.1
* copy 6: vbn driven (AC); pg, ng, out and vbp held
Epg6 pg6 0 q 0 1
Vng6 ng6 0 0.55
xab6 vdd 0 nb pb pg6 pg6 ng6 abbias
xout6 vdd 0 pg6 ng6 out6 outstage
Vout6 out6 0 0.9
Vbp6 xab6.vbp 0 0.5
Vbn6 xab6.vbn 0 dc 1.1 ac 1
* copy 7: out driven (AC); pg and ng held
Vpg7 pg7 q 0
Vng7 ng7 0 0.55
xab7 vdd 0 nb pb pg7 pg7 ng7 abbias
xout7 vdd 0 pg7 ng7 out7 outstage
Vout7 out7 0 dc 0.9 ac 1
* rulers: copies of the output stage's Cc and Rz (the lines are put in by model/fit.py)
Vcr cr 0 dc 0 ac 1
Vrr rr 0 dc 1
Vcnr cnr 0 dc 0 ac 1
%RULERS%
.control
dc vq 0.2 %VDDM% 0.002
let iv = 0 - i(vout)
meas dc pgq find v(q) when iv = 0
let pg_q_v = pgq
echo "pg_q_v = $&pg_q_v"
set pgqs = "$&pg_q_v"
alter vq dc = $&pgq
op
let iq_out_ua = i(vso) * 1e6
let ng_q_v = v(ng)
let vbp_q_v = v(xab.vbp)
let vbn_q_v = v(xab.vbn)
echo "iq_out_ua = $&iq_out_ua"
echo "ng_q_v = $&ng_q_v"
echo "vbp_q_v = $&vbp_q_v"
echo "vbn_q_v = $&vbn_q_v"
set ngqs = "$&ng_q_v"
set vbps = "$&vbp_q_v"
set vbns = "$&vbn_q_v"
alter vng3 dc = $&ng_q_v
alter vng4 dc = $&ng_q_v
alter vng5 dc = $&ng_q_v
alter vng6 dc = $&ng_q_v
alter vng7 dc = $&ng_q_v
alter vbp3 dc = $&vbp_q_v
alter vbp4 dc = $&vbp_q_v
alter vbp5 dc = $&vbp_q_v
alter vbp6 dc = $&vbp_q_v
alter vbn3 dc = $&vbn_q_v
alter vbn4 dc = $&vbn_q_v
alter vbn5 dc = $&vbn_q_v
alter vbn6 dc = $&vbn_q_v
let rz_kohm = -1 / i(vrr) / 1000
echo "rz_kohm = $&rz_kohm"
ac dec 40 1k 100meg
let w = 2 * pi * frequency
let cpg = imag(0 - i(vpg)) / w
let cou = imag(0 - i(vout2)) / w
let ccr = imag(0 - i(vcr)) / w
let cnr = imag(0 - i(vcnr)) / w
let cngv = imag(0 - i(vng3)) / w
let cngov = imag(i(vout3)) / w
let cbpngv = imag(i(vbp3)) / w
let cbnngv = imag(i(vbn3)) / w
let cpghv = imag(0 - i(vpg4)) / w
let cpgov = imag(i(vout4)) / w
let cbppgv = imag(i(vbp4)) / w
let cbnpgv = imag(i(vbn4)) / w
let cbpv = imag(0 - i(vbp5)) / w
let cbnv = imag(0 - i(vbn6)) / w
let couthv = imag(0 - i(vout7)) / w
let conov = imag(i(vng7)) / w
let copov = imag(i(vpg7)) / w
let kng = db(v(ng) / v(pg))
meas ac cpg1 find cpg at = 100k
meas ac cou1 find cou at = 100k
meas ac ccr1 find ccr at = 100k
meas ac cnr1 find cnr at = 100k
meas ac cng1 find cngv at = 1meg
meas ac cngo1 find cngov at = 1meg
meas ac cbpng1 find cbpngv at = 1meg
meas ac cbnng1 find cbnngv at = 1meg
meas ac cpgh1 find cpghv at = 100k
meas ac cpgo1 find cpgov at = 100k
meas ac cbppg1 find cbppgv at = 1meg
meas ac cbnpg1 find cbnpgv at = 1meg
meas ac cbp1 find cbpv at = 1meg
meas ac cbn1 find cbnv at = 1meg
meas ac couth1 find couthv at = 100k
meas ac cono1 find conov at = 1meg
meas ac copo1 find copov at = 100k
meas ac kng0 find kng at = 1k
let kng3 = kng0 - 3
meas ac fng when kng = kng3
let cpg_ff = cpg1 * 1e15
let cout_ff = cou1 * 1e15
let cc_ff = ccr1 * 1e15
let cn_ff = cnr1 * 1e15
let cng_ff = cng1 * 1e15
let cngo_ff = cngo1 * 1e15
let cbpng_ff = cbpng1 * 1e15
let cbnng_ff = cbnng1 * 1e15
let cpgh_ff = cpgh1 * 1e15
let cpgo_ff = cpgo1 * 1e15
let cbppg_ff = cbppg1 * 1e15
let cbnpg_ff = cbnpg1 * 1e15
let cbp_ff = cbp1 * 1e15
let cbn_ff = cbn1 * 1e15
let couth_ff = couth1 * 1e15
let cono_ff = cono1 * 1e15
let copo_ff = copo1 * 1e15
let ng_ratio = 10 ^ (kng0 / 20)
let ng_pole_mhz = fng / 1e6
echo "cpg_ff = $&cpg_ff"
echo "cout_ff = $&cout_ff"
echo "cc_ff = $&cc_ff"
echo "cn_ff = $&cn_ff"
echo "cng_ff = $&cng_ff"
echo "cngo_ff = $&cngo_ff"
echo "cbpng_ff = $&cbpng_ff"
echo "cbnng_ff = $&cbnng_ff"
echo "cpgh_ff = $&cpgh_ff"
echo "cpgo_ff = $&cpgo_ff"
echo "cbppg_ff = $&cbppg_ff"
echo "cbnpg_ff = $&cbnpg_ff"
echo "cbp_ff = $&cbp_ff"
echo "cbn_ff = $&cbn_ff"
echo "couth_ff = $&couth_ff"
echo "cono_ff = $&cono_ff"
echo "copo_ff = $&copo_ff"
echo "ng_ratio = $&ng_ratio"
echo "ng_pole_mhz = $&ng_pole_mhz"
foreach k 1 2 3 4 5 6 7
  let off = 0.04 * $k - 0.2
  alter vpg4 dc = off
  let vng = $ngqs - off - 0.08
  alter vng3 dc = vng
  let vsgp = $pgqs + off - $vbps
  let vgsn = $vbns - vng
  echo "vsgp_{$k}_v = $&vsgp"
  echo "vgsn_{$k}_v = $&vgsn"
  ac lin 1 1meg 1meg
  let cgsp = imag(i(vbp4)) / (2 * pi * frequency) * 1e15
  let cgsn = imag(i(vbn3)) / (2 * pi * frequency) * 1e15
  echo "cgsp_{$k}_ff = $&cgsp"
  echo "cgsn_{$k}_ff = $&cgsn"
  destroy all
end
.endc
.end
