// sessile-driver: behavioural model of the unity-gain ADC driver, and of the SAR's switch and sampling capacitor.
// Continuous time only (OpenVAF): no cross, timer, transition, idtmod or absdelay.
// Every parameter is fitted by model/fit.py from block simulations at one corner (DR-10, R3-9); the defaults are
// near those of tt_27C_1v80 and serve only to make the modules complete. A driver is one sessile_core and one
// sessile_out joined at o1 = pg (model/step_model.spice).
//
// First stage (cells/pair.spice): a degenerated pair whose tail It is the boosted tail state below. Its main
// devices carry ao1 It; with the differential input vd = v(inp) - v(inn) + vos
//     I1 = ao1 It (1 + f(vd / Vs)) / 2,   I2 = ao1 It (1 - f(vd / Vs)) / 2,   Vs = ao1 It / gm(It),
//     f(x) = x / (1 + |x|^pp)^(1/pp)        (degenerated: linear up to the knee, then one side cut off)
//     gm(It) = gm1 (It / itr)^beta            (degeneration: gm1 grows slower than the tail)
// and the higher gate's side also carries the tail node's charging current, ao1 ct dvh/dt.
// I2 reaches o1 through the load mirror: its diode (an EKV law from its Vsg) on the gate line's capacitance cm, which
// its own current charges and I2 drains; the output copies the diode's current. Its pole, the diode's gm over cm,
// makes the mirror doublet and moves with the current; after a slew has shut I2 off the line has floated up, and it
// must be pulled down again before the copy follows. o1 (= pg) takes
//     i_o1 = Imirror - I1 + io1r - (v(pg) - vo1h) / ro1
// (io1r: the o1 current at balance with o1 held at vo1h, ro1 the output resistance there).
//
// Boost (cells/det.spice): each rectifier (A for inp above inn, B below) takes its side's sense imbalance past the
// dead zone, the current that charges its node, in units of the excess that reaches the clamp's knee:
//     rA = ((I1 - I2) / (ao1 itr) - tanh(vdz gm1 / (ao1 itr))) / sw,  rB the same with I2 - I1,
// so it scales with the tail that flows and is negative inside the dead zone or on the other side. Each node y
// charges with r and is discharged by its diode, whose current D(y) = exp((y - 1) / m) is the excess that the boost
// copies; below zero the dead-zone sink drains it until it reaches the rail, near y = 0 (the rail's diode,
// 1e-3 exp(-y / 0.02), stops it about 0.15 under zero):
//     dy/dt = (r+ - D(y)) / tq + (r- + 1e-3 exp(-y / 0.02)) / tqd,
// so a boost needs r for a time near tq / r: an excursion that passes the dead zone by little, or briefly, does not
// boost. A moving higher gate moves the tail node, and its capacitance's current through the pair adds a kick
// kk dvh/dt (vh in V, t in ns) to that side's r: the rising step's boost starts sooner than the falling step's, whose
// higher gate (the output) falls as it slews.
// At rest in DC, D = r. The tail's target grows with DA + DB and saturates at the clamp,
//     Idrive = itr (1 + lr (vh - 0.9)) + (icl - itr) h + ko icl max(0, h - hz),  h = h(DA + DB) = u / (1 + u^pb)^(1/pb),
// where hz is h behind a lag tko: the clamp overshoots as the boost builds up (its gate line kicked, R3-1) and
// recovers with tko. The tail state follows it with a first-order lag while it builds up (tupr with inp above inn, tupf below)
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

module sessile_core(vdd, vss, inp, inn, o1);
    inout vdd, vss, inp, inn, o1;
    electrical vdd, vss, inp, inn, o1;
    electrical ya, yb, kv, hz, ts, mi;   // the rectifier nodes, the higher gate's slope, h's lag, the tail state
                                         // (1 V stands for 1 uA) and the load mirror's gate line

    parameter real vos = 0.0;            // input offset (V): out settles at inp + vos
    parameter real gm1 = 15.2e-6;        // transconductance at the rest tail itr (S)
    parameter real itr = 1.98e-6;        // rest tail at a higher gate of 0.9 V (A)
    parameter real lr = 0.06;            // the rest tail's relative slope against the higher gate (1/V)
    parameter real beta = 0.49;          // gm1 grows as It^beta
    parameter real ao1 = 0.8;            // share of the tail in the main devices (the rest is the sense units')
    parameter real pp = 4.0;             // the degenerated pair's knee: linear, then cut off
    parameter real ct = 0.1e-12;         // the tail node's capacitance to ground (F): a moving higher gate charges it
    parameter real isd = 1e-6, vtd = 0.4, md = 0.07;     // the mirror's diode: from its Vsg
    parameter real cm = 2e-12;           // its gate line's capacitance (F)
    parameter real ro1 = 5.9e6;          // output resistance at o1 (Ohm)
    parameter real vo1h = 1.2;           // o1 level at which io1r and ro1 were read (V)
    parameter real io1r = 27e-9;         // o1 current at balance there (A)
    parameter real vmsat = 0.1;          // o1's distance from vdd at which the mirror leaves saturation (V)
    parameter real icl = 11.8e-6;        // clamp: the largest tail with headroom (A)
    parameter real vdz = 0.022;          // dead zone in |vd| (V)
    parameter real pb = 2.0;             // sharpness of the knee
    parameter real sw = 0.05;            // the imbalance past the dead zone that reaches the clamp's knee
    parameter real tq = 500e-9;          // the rectifier node's charging time at r = 1 (s)
    parameter real kk = 400.0;           // the kick of a rising higher gate on r, per V/ns
    parameter real tqd = 50e-9;          // its discharge by the dead-zone sink, at r = -1 (s)
    parameter real m = 0.06;             // the node's diode: its slope against y
    parameter real ko = 0.15;            // the clamp's overshoot as the boost builds up, a share of icl
    parameter real tko = 200e-9;         // and its decay (s)
    parameter real tupr = 50e-9;         // build-up time constant, inp above inn (s)
    parameter real tupf = 90e-9;         // build-up time constant, inp below inn (s)
    parameter real tdn = 70e-9;          // decay time constant (s)
    parameter real gh = 30e-6;           // headroom: slope of the largest tail against the higher gate (A/V)
    parameter real vh0 = 0.4;            // headroom: where that line meets zero (V)
    parameter real wh = 0.03;            // headroom: rounding of that line (V)
    parameter real ph = 4.0;             // headroom: sharpness of the smooth min

    real imr, sh, ikick, vd, vh, ihead, it, gm, vs, i1, i2, kick, sa, t0, ra, rb, da, db, wa, wb, h, idrive, tup, tau, io1;

    analog begin
        // first stage: the tail that flows (the state, bounded by the tail node's headroom) and the pair's currents
        vd = V(inp, vss) - V(inn, vss) + vos;
        vh = 0.5 * (V(inp, vss) + V(inn, vss)) + 0.5 * sqrt(pow(V(inp, inn), 2) + 1e-6);
        ihead = gh * wh * ln(1.0 + limexp((vh - vh0) / wh)) + 1e-12;
        it = pow(pow(ihead, -ph) + pow(max(V(ts, vss), 1e-6) * 1e-6, -ph), -1.0 / ph);
        gm = gm1 * pow(it / itr, beta);
        vs = ao1 * it / gm;
        sh = vd / vs / pow(1.0 + pow(abs(vd / vs), pp), 1.0 / pp);
        I(kv, vss) <+ V(kv, vss) - 1e-9 * ddt(vh);           // the higher gate's slope, V/ns
        sa = 0.5 * (1.0 + tanh(vd / 5e-3));                   // 1 where inp is the higher gate
        ikick = ao1 * ct * V(kv, vss) * 1e9;                  // the tail node's charge through the higher side
        i1 = 0.5 * ao1 * it * (1.0 + sh) + ikick * sa;
        i2 = 0.5 * ao1 * it * (1.0 - sh) + ikick * (1.0 - sa);

        // detector: each rectifier's excess, its node and its diode; the boost law
        kick = kk * V(kv, vss);
        t0 = tanh(vdz * gm1 / (ao1 * itr));
        ra = ((i1 - i2) / (ao1 * itr) - t0) / sw + kick * sa;
        rb = ((i2 - i1) / (ao1 * itr) - t0) / sw + kick * (1.0 - sa);
        da = limexp((V(ya, vss) - 1.0) / m);
        db = limexp((V(yb, vss) - 1.0) / m);
        wa = 0.5 * (1.0 + tanh(ra / 0.01));
        wb = 0.5 * (1.0 + tanh(rb / 0.01));
        I(ya, vss) <+ 1e-9 * (da / tq - ra * (wa / tq + (1.0 - wa) / tqd) - 1e-3 * limexp(-V(ya, vss) / 0.02) / tqd);
        I(ya, vss) <+ 1e-9 * ddt(V(ya, vss));       // 1 nF: the node moves by (r - D) / tq
        I(yb, vss) <+ 1e-9 * (db / tq - rb * (wb / tq + (1.0 - wb) / tqd) - 1e-3 * limexp(-V(yb, vss) / 0.02) / tqd);
        I(yb, vss) <+ 1e-9 * ddt(V(yb, vss));
        h = (da + db) / pow(1.0 + pow(da + db, pb), 1.0 / pb);
        I(hz, vss) <+ 1e-9 * (V(hz, vss) - h) / tko;          // h behind a lag of tko
        I(hz, vss) <+ 1e-9 * ddt(V(hz, vss));
        idrive = itr * (1.0 + lr * (vh - 0.9)) + (icl - itr) * h + icl * ko * max(h - V(hz, vss), 0.0);
        tup = tupf + (tupr - tupf) * sa;
        tau = tdn + (tup - tdn) * 0.5 * (1.0 + tanh((idrive * 1e6 - V(ts, vss)) / 0.1));
        I(ts, vss) <+ 1e-9 * (V(ts, vss) - idrive * 1e6) / tau;
        I(ts, vss) <+ 1e-9 * ddt(V(ts, vss));
        // load mirror: its gate line (node mi: the diode's Vsg) on capacitance cm; I2 pulls the line down (Vsg up),
        // the diode's own current pulls it back; the output copies the diode's current
        imr = isd * `EKV(V(mi, vss), vtd, md);              // node mi carries the diode's Vsg
        I(mi, vss) <+ ddt(cm * V(mi, vss));
        I(mi, vss) <+ imr - i2 + 1e-12 * V(mi, vss);
        io1 = imr * (1.0 - limexp(-max(V(vdd, o1), 0.0) / vmsat)) - i1 + io1r - (V(o1, vss) - vo1h) / ro1;
        I(vss, o1) <+ io1;
    end
endmodule

// Output side (cells/abbias.spice, cells/outstage.spice) behind the first stage's output o1 = pg.
module sessile_out(vdd, vss, pg, out);
    inout vdd, vss, pg, out;
    electrical vdd, vss, pg, out;
    electrical ng, z;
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

    real ifl, imp, imn;

    analog begin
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
