// sessile-driver: behavioural model of the unity-gain ADC driver, and of the SAR's switch and sampling capacitor.
// Continuous time only (OpenVAF): no cross, timer, transition, idtmod or absdelay.
// Every parameter is fitted by model/fit.py from block simulations at one corner (DR-10, R3-9); the defaults are
// those of tt_27C_1v80 and serve only to make the module complete.
//
// First stage (cells/pair.spice): a degenerated pair whose tail It is the boosted tail state below. Its main
// devices carry ao1 It; with the differential input vd = v(inp) - v(inn) + vos
//     I1 = ao1 It (1 + tanh(vd / Vs)) / 2,   I2 = ao1 It (1 - tanh(vd / Vs)) / 2,   Vs = ao1 It / gm(It),
//     gm(It) = gm1 (It / itr)^beta            (degeneration: gm1 grows slower than the tail)
// I2 reaches o1 through the load mirror, a first-order lag at fm (the mirror doublet); o1 (= pg) takes
//     i_o1 = Imirror - I1 + io1r - (v(pg) - vo1h) / ro1
// (io1r: the o1 current at balance with o1 held at vo1h, ro1 the output resistance there).
//
// Boost (cells/det.spice): r is the sense units' imbalance past the dead zone, the current that charges the
// detector's rectifier node, in units of the excess that reaches the clamp's knee,
//     r = (tanh(|vd| / vsd) - tanh(vdz / vsd)) / sw  (negative inside the dead zone, bounded as the imbalance is).
// The node y charges with r and is discharged by its diode, whose current D(y) = exp((y - 1) / m) is the excess
// that the boost copies; below zero the dead-zone sink drains it until it reaches the rail (y near 0):
//     dy/dt = (r+ - D(y)) / tq + r- s(y) / tqd,
// so a boost needs r for a time near tq / r: an excursion that passes the dead zone by little, or briefly, does not
// boost. A rising higher gate lifts the tail node, and its capacitance's current through the pair adds a kick
// kk dvh/dt (vh in V, t in ns) to r: the rising step's boost starts sooner than the falling step's. At rest in DC, D = r. The tail's target grows with D and saturates at the clamp,
//     Idrive = itr (1 + lr (vh - 0.9)) + (icl - itr) h(D),  h(u) = u / (1 + u^pb)^(1/pb),
// and the tail state follows it with a first-order lag while it builds up (tupr with inp above inn, tupf below)
// and tdn while it decays. The tail node's headroom bounds what flows: It = smooth min(Ihead(vh), state), where vh
// is the higher gate and
//     Ihead = gh wh ln(1 + exp((vh - vh0) / wh)),  smooth min(a, b) = (a^-ph + b^-ph)^(-1/ph).
//
// Output side (cells/abbias.spice, cells/outstage.spice): pg and ng, the gates of MP and MN, each with its
// capacitance; the floating pair passes Ifl from pg to ng (xfp: rises with pg; xfn: rises as ng falls), a source
// isrc feeds pg and a sink isnk drains ng. Each device follows an EKV-type law from weak to strong inversion,
//     I = is ln(1 + exp((vgs - vt) / m))^2,
// MP from vdd - v(pg), MN from v(ng). Cc and Rz run from out to pg; out carries its own capacitance cout.
`include "disciplines.vams"
`include "constants.vams"

`define EKV(x, vt, m) (pow(ln(1.0 + limexp(((x) - (vt)) / (m))), 2))

module sessile_driver(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical pg, ng, z, yd, kv, ts, mi;   // yd: the detector's excess, ts: the tail state, mi: the mirrored current
                                        // (1 V stands for 1 uA)

    // first stage
    parameter real vos = 0.0;            // input offset (V): out settles at inp + vos
    parameter real gm1 = 15.2e-6;        // transconductance at the rest tail itr (S)
    parameter real itr = 1.98e-6;        // rest tail at a higher gate of 0.9 V (A)
    parameter real lr = 0.06;            // the rest tail's relative slope against the higher gate (1/V)
    parameter real beta = 0.49;          // gm1 grows as It^beta
    parameter real ao1 = 0.8;            // share of the tail in the main devices (the rest is the sense units')
    parameter real fm = 1.76e6;          // load mirror pole (Hz)
    parameter real ro1 = 5.9e6;          // output resistance at o1 (Ohm)
    parameter real vo1h = 1.2;           // o1 level at which io1r and ro1 were read (V)
    parameter real io1r = 27e-9;         // o1 current at balance there (A)
    parameter real vmsat = 0.1;          // o1's distance from vdd at which the mirror leaves saturation (V)
    // boost law
    parameter real icl = 11.8e-6;        // clamp: the largest tail with headroom (A)
    parameter real vdz = 0.022;          // dead zone in |vd| (V)
    parameter real pb = 2.0;             // sharpness of the knee
    parameter real vsd = 0.105;          // the pair's tanh scale at rest, ao1 itr / gm1 (V)
    parameter real sw = 0.05;            // the imbalance past the dead zone that reaches the clamp's knee
    parameter real tq = 500e-9;          // the rectifier node's charging time at r = 1 (s)
    parameter real kk = 400.0;           // the kick of a rising higher gate on r, per V/ns
    parameter real tqd = 50e-9;          // its discharge by the dead-zone sink, at r = -1 (s)
    parameter real m = 0.06;             // the node's diode: its slope against y
    parameter real tupr = 50e-9;         // build-up time constant, inp above inn (s)
    parameter real tupf = 90e-9;         // build-up time constant, inp below inn (s)
    parameter real tdn = 70e-9;          // decay time constant (s)
    parameter real gh = 30e-6;           // headroom: slope of the largest tail against the higher gate (A/V)
    parameter real vh0 = 0.4;            // headroom: where that line meets zero (V)
    parameter real wh = 0.03;            // headroom: rounding of that line (V)
    parameter real ph = 4.0;             // headroom: sharpness of the smooth min
    // output side
    parameter real cpg = 1.0e-12;        // pg's capacitance, Cc excluded (F)
    parameter real cng = 0.3e-12;        // ng's capacitance (F)
    parameter real cout = 0.75e-12;      // out's capacitance, Cc excluded (F)
    parameter real cc = 2.61e-12;        // Miller capacitor (F)
    parameter real rz = 19.4e3;          // nulling resistor (Ohm)
    parameter real isp = 1e-6, vtp = 0.4, mp = 0.08;      // MP: from vdd - v(pg)
    parameter real isn = 1e-6, vtn = 0.5, mn = 0.08;      // MN: from v(ng)
    parameter real isfp = 1e-7, vtfp = 1.36, mfp = 0.07;  // xfp: from v(pg)
    parameter real isfn = 1e-7, vtfn = -0.56, mfn = 0.07; // xfn: from -v(ng)
    parameter real vfsat = 0.1;          // the floating pair's pg - ng at which it leaves saturation (V)
    parameter real isrc = 0.2e-6;        // pg's source (A)
    parameter real isnk = 0.2e-6;        // ng's sink (A)

    real vd, avd, vh, r, w, dio, h, idrive, ihead, it, gm, vs, i1, i2, io1, tup, tau, ifl, imp, imn;

    analog begin
        // first stage and boost law
        vd = V(inp, vss) - V(inn, vss) + vos;
        avd = sqrt(vd * vd + 1e-8);
        vh = 0.5 * (V(inp, vss) + V(inn, vss)) + 0.5 * sqrt(pow(V(inp, inn), 2) + 1e-6);
        r = (tanh(avd / vsd) - tanh(vdz / vsd)) / sw;
        I(kv, vss) <+ V(kv, vss) - 1e-9 * ddt(vh);           // the higher gate's slope, V/ns
        r = r + kk * max(V(kv, vss), 0.0);
        w = 0.5 * (1.0 + tanh(r / 0.01));
        dio = limexp((V(yd, vss) - 1.0) / m);
        I(yd, vss) <+ 1e-9 * (dio / tq - r * (w / tq + (1.0 - w) * 0.5 * (1.0 + tanh(V(yd, vss) / 0.02)) / tqd));
        I(yd, vss) <+ 1e-9 * ddt(V(yd, vss));       // 1 nF: the node moves by (r - D) / tq
        h = dio / pow(1.0 + pow(dio, pb), 1.0 / pb);
        idrive = itr * (1.0 + lr * (vh - 0.9)) + (icl - itr) * h;
        tup = tupf + (tupr - tupf) * 0.5 * (1.0 + tanh(vd / 5e-3));
        tau = tdn + (tup - tdn) * 0.5 * (1.0 + tanh((idrive * 1e6 - V(ts, vss)) / 0.1));
        I(ts, vss) <+ 1e-9 * (V(ts, vss) - idrive * 1e6) / tau;
        I(ts, vss) <+ 1e-9 * ddt(V(ts, vss));
        ihead = gh * wh * ln(1.0 + limexp((vh - vh0) / wh)) + 1e-12;
        it = pow(pow(ihead, -ph) + pow(max(V(ts, vss), 1e-6) * 1e-6, -ph), -1.0 / ph);
        gm = gm1 * pow(it / itr, beta);
        vs = ao1 * it / gm;
        i1 = 0.5 * ao1 * it * (1.0 + tanh(vd / vs));
        i2 = 0.5 * ao1 * it * (1.0 - tanh(vd / vs));
        I(mi, vss) <+ V(mi, vss) - i2 * 1e6;
        I(mi, vss) <+ ddt(V(mi, vss)) / (`M_TWO_PI * fm);
        io1 = V(mi, vss) * 1e-6 * (1.0 - limexp(-max(V(vdd, pg), 0.0) / vmsat)) - i1 + io1r - (V(pg, vss) - vo1h) / ro1;
        I(vss, pg) <+ io1;

        // output side
        ifl = (isfp * `EKV(V(pg, vss), vtfp, mfp) + isfn * `EKV(-V(ng, vss), vtfn, mfn)) * tanh(V(pg, ng) / vfsat);
        I(pg, ng) <+ ifl;
        I(vdd, pg) <+ isrc;
        I(ng, vss) <+ isnk;
        I(pg, vss) <+ ddt(cpg * V(pg, vss));
        I(ng, vss) <+ ddt(cng * V(ng, vss));
        imp = isp * `EKV(V(vdd, pg), vtp, mp);
        imn = isn * `EKV(V(ng, vss), vtn, mn);
        I(vdd, out) <+ imp * tanh(max(V(vdd, out), 0.0) / 0.05);
        I(out, vss) <+ imn * tanh(max(V(out, vss), 0.0) / 0.05);
        I(out, vss) <+ ddt(cout * V(out, vss));
        I(out, z) <+ ddt(cc * V(out, z));
        I(z, pg) <+ V(z, pg) / rz;
    end
endmodule

// The SAR's switch and sampling capacitor (benches/sar_front.spice, in track): Ron through 0.5, 0.9 and 1.3 V of
// its input as a parabola, into cs.
module sar_track(in, top, vss);
    inout in, top, vss;
    electrical in, top, vss;
    parameter real ron050 = 83.0, ron090 = 164.0, ron130 = 227.0;   // Ohm
    parameter real cs = 5.0e-12;                                    // F
    real x, ron;
    analog begin
        x = (V(in, vss) - 0.9) / 0.4;
        ron = ron090 + 0.5 * (ron130 - ron050) * x + 0.5 * (ron130 + ron050 - 2.0 * ron090) * x * x;
        I(in, top) <+ V(in, top) / max(ron, 10.0);
        I(top, vss) <+ ddt(cs * V(top, vss));
    end
endmodule
