* out_ac: small-signal figures of the output side (abbias + outstage), for the model's fit (model/fit.py). Biased by
* the reference at the corner; out held at 0.9 V by an ideal source, pg driven by another (both outside the IP) at
* pg_q, the level at which the output stage's current into out is zero.
* Prints pg_q_v, ng_q_v, iq_out_ua (MP's current there); at 100 kHz: cpg_ff (pg's capacitance to AC ground with out
* held: the Miller path Cc-Rz included), cout_ff (out's with pg held: ng's answer through the floating pair and MN
* shows in it as capacitance); ng_ratio and ng_pole_mhz (v(ng)/v(pg) at 1 kHz and where it falls by 3 dB); the
* rulers of Cc, Rz and Cn (copies of cells/outstage.spice's own, put in by model/fit.py from the netlist): cc_ff, rz_kohm, cn_ff (0 when the
* stage has no Cn); at 5 MHz, cng_ff: ng's capacitance (ng driven at ng_q, pg and out held, so Cn counts to ground),
* as a step's dive moves ng within some 100 ns, and cngo_ff, the part of it to out.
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
* copy 3: ng driven (AC) at ng_q, pg and out held
Epg3 pg3 0 q 0 1
Vng3 ng3 0 dc 0.55 ac 1
xab3 vdd 0 nb pb pg3 pg3 ng3 abbias
xout3 vdd 0 pg3 ng3 out3 outstage
Vout3 out3 0 0.9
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
alter vq dc = $&pgq
op
let iq_out_ua = i(vso) * 1e6
let ng_q_v = v(ng)
echo "iq_out_ua = $&iq_out_ua"
echo "ng_q_v = $&ng_q_v"
alter vng3 dc = $&ng_q_v
let rz_kohm = -1 / i(vrr) / 1000
echo "rz_kohm = $&rz_kohm"
ac dec 40 1k 100meg
let cpg = imag(0 - i(vpg)) / (2 * pi * frequency)
let cou = imag(0 - i(vout2)) / (2 * pi * frequency)
let ccr = imag(0 - i(vcr)) / (2 * pi * frequency)
let cnr = imag(0 - i(vcnr)) / (2 * pi * frequency)
let cngv = imag(0 - i(vng3)) / (2 * pi * frequency)
let cngov = abs(imag(i(vout3))) / (2 * pi * frequency)
let kng = db(v(ng) / v(pg))
meas ac cpg1 find cpg at = 100k
meas ac cou1 find cou at = 100k
meas ac ccr1 find ccr at = 100k
meas ac cnr1 find cnr at = 100k
meas ac cng1 find cngv at = 5meg
meas ac cngo1 find cngov at = 5meg
meas ac kng0 find kng at = 1k
let kng3 = kng0 - 3
meas ac fng when kng = kng3
let cpg_ff = cpg1 * 1e15
let cout_ff = cou1 * 1e15
let cc_ff = ccr1 * 1e15
let cn_ff = cnr1 * 1e15
let cng_ff = cng1 * 1e15
let cngo_ff = cngo1 * 1e15
let ng_ratio = 10 ^ (kng0 / 20)
let ng_pole_mhz = fng / 1e6
echo "cpg_ff = $&cpg_ff"
echo "cout_ff = $&cout_ff"
echo "cc_ff = $&cc_ff"
echo "cn_ff = $&cn_ff"
echo "cng_ff = $&cng_ff"
echo "cngo_ff = $&cngo_ff"
echo "ng_ratio = $&ng_ratio"
echo "ng_pole_mhz = $&ng_pole_mhz"
.endc
.end
