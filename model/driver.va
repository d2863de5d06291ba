// sessile-driver: behavioural model of the unity-gain ADC driver, and of the SAR's switch and sampling capacitor.
// Continuous time only (OpenVAF): no cross, timer, transition, idtmod or absdelay.
// Every parameter is fitted by model/fit.py from block simulations at one corner; the defaults are near those of
// tt_27C_1v80 and serve only to make the modules complete. A driver is one sessile_core and one sessile_out joined
// at o1 = pg (model/step_model.spice).
//
// First stage (cells/pair.spice, cells/det.spice). With vd = v(inp) - v(inn) + vos and the tail It,
//     f = x / (1 + |x|^pp)^(1/pp),  x = vd / Vs,  Vs = ao1 It / gm,  gm = gm1 (It / itr)^beta
//     side currents IA = It (1 + f) / 2,  IB = It (1 - f) / 2
// (degenerated pair: linear, then one side cut off). The main devices carry ao1 of each side, the sense units the
// rest, as = 1 - ao1; the higher gate's side also carries ikick, the tail node's charge. The node sits kt It under
// the higher gate; as that gate moves, only its capacitance to ground ct is charged (the gate-source part moves with
// it), and as the tail changes, all of it, ctl:
//     ikick = ct dvh/dt - ctl kt dIt/dt  (behind a lag of 1 ns, so that the trapezoidal rule does not ring on it),
// so it kicks that side's main device as the higher gate rises and as the boost collapses (the node rises again);
// the sense units' share is left out, as their diodes' nodes filter it (and the detector would see its own end).
// Sense diodes: each side's node u (its Vsg) holds the gates' charge q(u), small below the diodes' threshold and
// large above it,
//     dq(u)/dt = as I - Isd(u),  q(u) = csl u + csh ms ln(1 + exp((u - vts) / ms)),
//     Isd(u) = iss ln(1 + exp((u - vts) / ms))^2,
// so the side that turns off lets its node sink fast and deep (the boost's delay), and must charge the gates again
// before its copies carry current and the boost ends. Each sense current is copied once more into an N diode
// (node w, Vgs, capacitance cw):
//     cw dw/dt = Isd(u) - Isc(w),  Isc(w) = isc ln(1 + exp((w - vtc) / mc))^2.
// Rectifiers: node xa (the Vgs of rectifier A's diode, capacitance cx) takes a Isd(u1) and gives up a ma Isc(w2) and
// the dead zone idza, the sinks letting go as xa nears vss; its diode Ix(xa) = isx ln(1 + exp((xa - vtx) / mx))^2
// carries what is left, so a small excess charges xa slowly (the boost's delay) and a large one at once (B is the
// mirror image with its own ratio mb and dead zone idzb):
//     cx dxa/dt = a Isd(u1) - (a ma Isc(w2) + idza)(1 - exp(-xa / 0.05 V)) - Ix(xa).
// The boost's target is ka Ix(xa) + kb Ix(xb), bounded by the clamp iclb (smooth min, sharpness pb),
//     bt = h iclb,  h = e / (1 + e^pb)^(1/pb),  e = (ka Ix(xa) + kb Ix(xb)) / iclb,
// plus the clamp's transient overshoot ko iclb max(h - hz, 0), hz being h behind a lag tko. The tail node's
// headroom bounds what flows:
//     It = smin(Ihead(vh), itr (1 + lr (vh - 0.9)) + bt),  Ihead = gh wh ln(1 + exp((vh - vh0) / wh)),
//     smin(a, b) = (a^-ph + b^-ph)^(-1/ph),  vh the higher gate.
// Load mirror: its diode (Isd's law with isd, vtd, md) on its gate line cm, fed by ao1 IB; the output copies the
// diode's current and loses it as o1 nears vdd, vmsat going from vmr at rest (mirror current imr0) to vmb boosted
// (imb0):
//     i_o1 = Im (1 - exp(-(vdd - v(o1)) / vmsat)) - ao1 IA + io1r - (v(o1) - vo1h) / ro1.
// The port itail carries the tail current as a voltage, 1 V a uA (a test point).
//
// Output side (cells/abbias.spice, cells/outstage.spice): pg and ng, the gates of MP and MN, each with its
// capacitance; the floating pair passes Ifl from pg to ng, a source isrc feeds pg and a sink isnk drains ng. Each
// device follows I = is ln(1 + exp((vgs - vt) / m))^2: MP from vdd - v(pg), MN from v(ng), each growing with its
// drain voltage by lmp, lmn per V from out at vo0; the floating pair from its gates, vbp and vbn, nodes of their own:
//     Ifl = (Ifp + Ifn) tanh((v(pg) - v(ng)) / vfsat).
// vbp = vdd - 2 Vsg and vbn = 2 Vgs are diode stacks fed by a sink and a source at a fraction of a uA; their gates
// hold them to pg and ng by the pair's capacitances, so at a step's speed the pair's drive does not follow the DC
// law; a gate's move counts kfp, kfn (1 / n) of its source's, the body holding the channel:
//     Ifp = isfp F(v(pg) - vbpq - kfp (v(vbp) - vbpq)),  vbpq = vdd - vsbq,
//     Ifn = isfn F(vbnq - v(ng) + kfn (v(vbn) - vbnq)),  F(x) = ln(1 + exp((x - vt) / m))^2 (each its vt, m).
// With each stack's law (Ibp = isbp F(vdd - v(vbp)), Ibn = isbn F(v(vbn)), each its vt, m) and its feed, the law's
// value at rest:
//     cbp0 d(vbp - vdd)/dt - dQp(pg - vbp)/dt + cbpng d(vbp - ng)/dt = Ibp(vdd - vbp) - Ibp(vsbq),
//     cbn0 d(vbn)/dt + cbnpg d(vbn - pg)/dt + dQn(vbn - ng)/dt = Ibn(vbnq) - Ibn(vbn),
// the gate-source charges following each device's inversion (small below its threshold, large above):
//     Qp(v) = cgpl v + cgph mcgp ln(1 + exp((v - vcgp) / mcgp)),  Qn the same with cgnl, cgnh, vcgn, mcgn.
// Cc and Rz run from out to pg, MP's gate-drain cgdp beside them; cn from ng to out (Cn and MN's gate-drain); out
// has its own capacitance cout. A MOSFET's drain charge follows its gate by more than the gate's follows the drain:
// out also takes cdn d v(ng)/dt and cdp d v(pg)/dt, MN's and MP's drain-gate beyond their gate-drain.
`include "disciplines.vams"
`include "constants.vams"

`define EKV(x, vt, m) (pow(ln(1.0 + limexp(((x) - (vt)) / (m))), 2))

module sessile_core(vdd, vss, inp, inn, o1, itail);
    inout vdd, vss, inp, inn, o1, itail;
    electrical vdd, vss, inp, inn, o1, itail;
    electrical u1, u2, w1, w2, xa, xb, hz, kv, mi;   // sense diodes' Vsg, their N copies' Vgs, the rectifiers'
                                         // nodes, h's lag, ikick (1 V a mA), the load mirror's gate line

    parameter real vos = 0.0;            // input offset (V)
    parameter real gm1 = 15e-6;          // transconductance at the rest tail itr (S)
    parameter real itr = 2e-6;           // rest tail at a higher gate of 0.9 V (A)
    parameter real lr = 0.05;            // the rest tail's relative slope against the higher gate (1/V)
    parameter real beta = 0.45;          // gm grows as It^beta
    parameter real ao1 = 0.8;            // the main devices' share of each side
    parameter real pp = 4.0;             // the pair's knee
    parameter real ct = 0.1e-12;         // the tail node's capacitance to ground (F)
    parameter real ctl = 0.6e-12;        // and in all (F)
    parameter real kt = 19e3;            // the tail node's fall per A of tail (Ohm)
    parameter real iss = 1e-6, vts = 0.4, ms = 0.07;     // sense diode
    parameter real csl = 0.02e-12, csh = 0.3e-12;        // sense nodes (F): below and above the diodes' threshold
    parameter real isc = 1e-6, vtc = 0.5, mc = 0.07;     // N copies of the sense currents (their diodes)
    parameter real cw = 0.05e-12;        // their nodes (F)
    parameter real a = 2.0;              // copies of the on side's sense current into its rectifier
    parameter real ma = 8.0, mb = 3.0;   // ratio of each rectifier's test
    parameter real idza = 0.1e-6, idzb = 0.1e-6;         // their dead zones (A)
    parameter real isx = 1e-6, vtx = 0.5, mx = 0.07;     // the rectifiers' diodes
    parameter real cx = 0.03e-12;        // their nodes (F)
    parameter real ka = 8.0, kb = 8.0;   // each boost output's gain over its rectifier's diode
    parameter real iclb = 10e-6;         // clamp: the largest boost (A)
    parameter real pb = 4.0;             // sharpness of the clamp
    parameter real ko = 0.15, tko = 100e-9;              // clamp's overshoot and its decay (s)
    parameter real gh = 30e-6, vh0 = 0.4, wh = 0.03, ph = 4.0;   // tail headroom
    parameter real isd = 1e-6, vtd = 0.4, md = 0.07;     // load mirror's diode
    parameter real cm = 2e-12;           // its gate line (F)
    parameter real vmr = 0.03, vmb = 0.05;               // loss of Vsd at rest and boosted (V)
    parameter real imr0 = 0.8e-6, imb0 = 9e-6;           // the mirror's currents where those were read (A)
    parameter real ro1 = 6e6;            // output resistance at o1 (Ohm)
    parameter real vo1h = 1.35;          // o1 level at which io1r and ro1 were read (V)
    parameter real io1r = 0.0;           // o1 current at balance there (A)

    real vd, vh, sa, ihead, it, gm, vs, x, f, ikick, ia, ib, d1, d2, e1, e2, ixa, ixb, e, h, bt, imr, vms, io1;

    analog begin
        // pair
        vd = V(inp, vss) - V(inn, vss) + vos;
        vh = 0.5 * (V(inp, vss) + V(inn, vss)) + 0.5 * sqrt(pow(V(inp, inn), 2) + 1e-6);
        sa = 0.5 * (1.0 + tanh(vd / 5e-3));
        ihead = gh * wh * ln(1.0 + limexp((vh - vh0) / wh)) + 1e-12;
        ixa = isx * `EKV(V(xa, vss), vtx, mx);
        ixb = isx * `EKV(V(xb, vss), vtx, mx);
        e = (ka * ixa + kb * ixb) / iclb;
        h = e / pow(1.0 + pow(e, pb), 1.0 / pb);
        I(hz, vss) <+ 1e-9 * (V(hz, vss) - h) / tko + 1e-9 * ddt(V(hz, vss));
        bt = iclb * (h + ko * max(h - V(hz, vss), 0.0));
        it = itr * pow(pow(ihead / itr, -ph) + pow(1.0 + lr * (vh - 0.9) + bt / itr, -ph), -1.0 / ph);
        gm = gm1 * pow(it / itr, beta);
        vs = ao1 * it / gm;
        x = vd / vs;
        f = x / pow(1.0 + pow(abs(x), pp), 1.0 / pp);
        I(kv, vss) <+ V(kv, vss) + 1e-9 * ddt(V(kv, vss)) - 1e-9 * ddt(ct * vh - ctl * kt * it) * 1e12;
        ikick = V(kv, vss) * 1e-3;
        ia = 0.5 * it * (1.0 + f);
        ib = 0.5 * it * (1.0 - f);

        // sense diodes
        d1 = iss * `EKV(V(u1, vss), vts, ms);
        d2 = iss * `EKV(V(u2, vss), vts, ms);
        I(u1, vss) <+ ddt(csl * V(u1, vss) + csh * ms * ln(1.0 + limexp((V(u1, vss) - vts) / ms))) + d1 - (1.0 - ao1) * ia + 1e-12 * V(u1, vss);
        I(u2, vss) <+ ddt(csl * V(u2, vss) + csh * ms * ln(1.0 + limexp((V(u2, vss) - vts) / ms))) + d2 - (1.0 - ao1) * ib + 1e-12 * V(u2, vss);

        // N copies: each side's sense current again through a diode node, which the other side's rectifier sinks
        e1 = isc * `EKV(V(w1, vss), vtc, mc);
        e2 = isc * `EKV(V(w2, vss), vtc, mc);
        I(w1, vss) <+ ddt(cw * V(w1, vss)) + e1 - d1 + 1e-12 * V(w1, vss);
        I(w2, vss) <+ ddt(cw * V(w2, vss)) + e2 - d2 + 1e-12 * V(w2, vss);

        // rectifiers
        I(xa, vss) <+ ddt(cx * V(xa, vss)) + ixa - a * d1 + (a * ma * e2 + idza) * (1.0 - limexp(-V(xa, vss) / 0.05));
        I(xb, vss) <+ ddt(cx * V(xb, vss)) + ixb - a * d2 + (a * mb * e1 + idzb) * (1.0 - limexp(-V(xb, vss) / 0.05));
        I(xa, vss) <+ 1e-12 * V(xa, vss);
        I(xb, vss) <+ 1e-12 * V(xb, vss);

        // load mirror
        imr = isd * `EKV(V(mi, vss), vtd, md);
        I(mi, vss) <+ ddt(cm * V(mi, vss)) + imr - ao1 * (ib + ikick * (1.0 - sa)) + 1e-12 * V(mi, vss);
        vms = vmr + (vmb - vmr) * min(max((imr - imr0) / (imb0 - imr0), 0.0), 1.0);
        io1 = imr * (1.0 - limexp(-max(V(vdd, o1), 0.0) / vms)) - ao1 * (ia + ikick * sa) + io1r - (V(o1, vss) - vo1h) / ro1;
        I(vss, o1) <+ io1;
        I(itail, vss) <+ V(itail, vss) - it * 1e6;
    end
endmodule

// Output side (cells/abbias.spice, cells/outstage.spice) behind the first stage's output o1 = pg.
module sessile_out(vdd, vss, pg, out);
    inout vdd, vss, pg, out;
    electrical vdd, vss, pg, out;
    electrical ng, z, vbp, vbn;
    parameter real cpg = 1.0e-12;        // pg's capacitance to ground, Cc excluded (F)
    parameter real cng = 0.3e-12;        // ng's capacitance to ground (F)
    parameter real cn = 0.26e-12;        // ng to out: Cn and MN's gate-drain (F)
    parameter real cout = 0.05e-12;      // out's own capacitance (F)
    parameter real cc = 2.26e-12;        // Miller capacitor (F)
    parameter real rz = 21e3;            // nulling resistor (Ohm)
    parameter real cgdp = 0.002e-12;     // MP's gate-drain, pg to out (F)
    parameter real cdn = 0.045e-12, cdp = 0.09e-12;       // out's charge against ng and pg beyond cn and cgdp (F)
    parameter real isp = 1e-6, vtp = 0.4, mp = 0.08;      // MP: from vdd - v(pg)
    parameter real isn = 1e-6, vtn = 0.5, mn = 0.08;      // MN: from v(ng)
    parameter real lmp = 0.0, lmn = 0.0;   // MP's and MN's gain of current per V of drain voltage (1/V)
    parameter real vo0 = 0.9;            // the out level at which both laws were read (V)
    parameter real isfp = 4e-7, vtfp = 0.4, mfp = 0.07;   // xfp: from its Vsg
    parameter real isfn = 4e-7, vtfn = 0.6, mfn = 0.07;   // xfn: from its Vgs
    parameter real kfp = 0.75, kfn = 0.75;               // a gate's move against its source's
    parameter real vfsat = 0.1;          // the floating pair's pg - ng at which it leaves saturation (V)
    parameter real isrc = 0.8e-6;        // pg's source (A)
    parameter real isnk = 0.8e-6;        // ng's sink (A)
    parameter real vsbq = 0.8, vbnq = 1.1;                // the stacks' voltages at rest (V)
    parameter real isbp = 1e-6, vtbp = 0.8, mbp = 0.1;    // P stack: from vdd - v(vbp)
    parameter real isbn = 1e-6, vtbn = 1.1, mbn = 0.1;    // N stack: from v(vbn)
    parameter real cbp0 = 0.9e-12, cbpng = 0.007e-12;    // vbp to vdd and ng (F)
    parameter real cbn0 = 0.07e-12, cbnpg = 0.015e-12;   // vbn to ground and pg (F)
    parameter real cgpl = 5e-15, cgph = 0.2e-12, vcgp = 0.8, mcgp = 0.06;  // xfp's gate-source charge (F, V)
    parameter real cgnl = 20e-15, cgnh = 0.2e-12, vcgn = 0.6, mcgn = 0.06; // xfn's

    real ifl, imp, imn;

    analog begin
        ifl = (isfp * `EKV(V(pg, vbp) + (1.0 - kfp) * (V(vbp, vdd) + vsbq), vtfp, mfp)
               + isfn * `EKV(V(vbn, ng) - (1.0 - kfn) * (V(vbn, vss) - vbnq), vtfn, mfn)) * tanh(V(pg, ng) / vfsat);
        I(pg, ng) <+ ifl;
        I(vdd, pg) <+ isrc;
        I(ng, vss) <+ isnk;
        I(vdd, vbp) <+ isbp * (`EKV(V(vdd, vbp), vtbp, mbp) - `EKV(vsbq, vtbp, mbp));
        I(vbn, vss) <+ isbn * (`EKV(V(vbn, vss), vtbn, mbn) - `EKV(vbnq, vtbn, mbn));
        I(vbp, vdd) <+ ddt(cbp0 * V(vbp, vdd));
        I(pg, vbp) <+ ddt(cgpl * V(pg, vbp) + cgph * mcgp * ln(1.0 + limexp((V(pg, vbp) - vcgp) / mcgp)));
        I(vbp, ng) <+ ddt(cbpng * V(vbp, ng));
        I(vbn, vss) <+ ddt(cbn0 * V(vbn, vss));
        I(vbn, pg) <+ ddt(cbnpg * V(vbn, pg));
        I(vbn, ng) <+ ddt(cgnl * V(vbn, ng) + cgnh * mcgn * ln(1.0 + limexp((V(vbn, ng) - vcgn) / mcgn)));
        I(pg, vss) <+ ddt(cpg * V(pg, vss));
        I(ng, vss) <+ ddt(cng * V(ng, vss));
        I(ng, out) <+ ddt(cn * V(ng, out));
        imp = isp * `EKV(V(vdd, pg), vtp, mp);
        imn = isn * `EKV(V(ng, vss), vtn, mn);
        I(vdd, out) <+ imp * (1.0 + lmp * (vo0 - V(out, vss))) * tanh(max(V(vdd, out), 0.0) / 0.05);
        I(out, vss) <+ imn * (1.0 + lmn * (V(out, vss) - vo0)) * tanh(max(V(out, vss), 0.0) / 0.05);
        I(out, vss) <+ ddt(cout * V(out, vss));
        I(pg, out) <+ ddt(cgdp * V(pg, out));
        I(vss, out) <+ ddt(cdn * V(ng, vss) + cdp * V(pg, vss));
        I(out, z) <+ ddt(cc * V(out, z));
        I(z, pg) <+ V(z, pg) / rz;
        // 1 pS from each node, so that the operating point's search never meets a node with nothing to hold it
        I(pg, vss) <+ 1e-12 * V(pg, vss);
        I(ng, vss) <+ 1e-12 * V(ng, vss);
        I(out, vss) <+ 1e-12 * V(out, vss);
        I(vbp, vss) <+ 1e-12 * V(vbp, vss);
        I(vbn, vss) <+ 1e-12 * V(vbn, vss);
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
