"""Sizing of the floating class-AB bias (cells/abbias.spice).

    python3 sizing/abbias.py

Prints what the netlist's comments quote:
- the translinear loops: the weak-inversion estimate of the quiescent current from the device ratios, and the
  current that the kit's devices give with the cells as drawn, at each locked corner (ideal IU stand-in);
- DR-7: the floating sources' imbalance at o1 and its share of the input offset, from the kit's matching constants
  (models_global.spice: sigma(dVt) of a pair = A sqrt(2/(W L)), A in V um) and gm/Id at 0.2 uA;
- the quiescent current's sensitivity to that imbalance (a small current added at ng, then at pg).
"""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt_27C_1v80", "ss_m20C_1v62", "sf_m20C_1v62", "ff_85C_1v98"]
IU = 0.25e-6
I_F = 0.2e-6            # floating current, both devices together (DR-7: 0.2 uA or less)
GM1 = 15e-6             # first stage at rest (core_ac: gm1_rest 15.1 uS at tt)
# matching constants of the kit (models_global.spice), V um
A_VT = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3, "pfet_01v8_lvt": 10.89e-3}
# the loops as drawn: (W, L)
P_LOOP = {"MP": (210, 1.5), "xfp": (90, 1.5), "xd1": (30, 1.5), "xd2": (30, 1.5)}
N_LOOP = {"MN": (45, 0.75), "xfn": (15, 0.75), "xd3": (6, 0.75), "xd4": (6, 0.75)}


def weak_inversion_estimate():
    """I_MP I_FP / (S_MP S_FP) = I_S^2 / (S_D1 S_D2), S = W/L, at I_FP = I_F/2."""
    s = {k: w / l for k, (w, l) in P_LOOP.items()}
    i_p = IU**2 / (I_F / 2) * s["MP"] * s["xfp"] / (s["xd1"] * s["xd2"])
    s = {k: w / l for k, (w, l) in N_LOOP.items()}
    i_n = IU**2 / (I_F / 2) * s["MN"] * s["xfn"] / (s["xd3"] * s["xd4"])
    print("Translinear loops, weak-inversion estimate at I_S = 0.25 uA, I_F/2 = 0.1 uA:")
    print(f"  P loop (MP 210/1.5, xfp 90/1.5, xd1 = xd2 30/1.5): {i_p*1e6:.1f} uA")
    print(f"  N loop (MN 45/0.75, xfn 15/0.75, xd3 = xd4 6/0.75): {i_n*1e6:.1f} uA")
    print("  MP and MN sit in moderate inversion, which lowers both to about 8.4 uA at tt; the ratios keep the first")
    print("  cut's W/L (MP and MN 1.25x for the current; the P loop at L 1.5 um, the N loop at 0.75 um), checked by")
    print("  simulating the whole block (below).")


def bench(corner, extra=""):
    head, _ = kit.corner_header(corner)
    return f"""* abbias quiescent point
{head}
.include {ROOT}/cells/abbias.spice
.include {ROOT}/cells/outstage.spice
vsab vdd_ab 0 {{vdd}}
vsout vdd_out 0 {{vdd}}
vsb vdd_b 0 {{vdd}}
inb vdd_b nb {IU}
xun nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipb pb 0 {IU}
xup pb pb vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xab vdd_ab 0 nb pb pg pg ng abbias
xout vdd_out 0 pg ng out outstage
vcm cm 0 0.9
gst 0 pgi out cm 20u
vio1 pgi pg 0
{extra}
.control
op
let iq = -i(vsout)*1e6
let iab = -i(vsab)*1e6
let io1 = i(vio1)*1e9
let vsg = (v(vdd_out) - v(pg))*1e3
print iq iab io1 vsg
.endc
.end
"""


def run(corner, extra=""):
    out, _ = kit.run(bench(corner, extra))
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-\d.e+]+)", out, re.M)}


def loops_as_drawn():
    print("\nAs drawn (ideal IU = 0.25 uA stand-in; the reference moves IU about 0.76x at ss and 1.3x at ff):")
    for corner in CORNERS:
        v = run(corner)
        print(f"  {corner}: I_q {v['iq']:.2f} uA, abbias {v['iab']:.2f} uA, Vsg(MP) {v['vsg']:.0f} mV, "
              f"systematic imbalance at o1 {v['io1']:.2f} nA ({v['io1']*1e-9/GM1*1e6:.0f} uV at the input)")


def offset_share():
    print("\nDR-7: imbalance of the floating sources at o1 (tt):")
    # the two 6-deep chains of nfet_01v8 4/4 (96 um2 each), and the pfet_01v8 10/20 pair (200 um2 each)
    # a chain of six 4/4 devices acts as one 4/24 device; the kit has no bin at L = 24 um, so gm/Id is read from a
    # 4/4 device at a sixth of the current (the same inversion level)
    gn = gmid.at_current(gmid.table("nfet_01v8", 4, 4), I_F / 6, 4)[2]
    gp = gmid.at_current(gmid.table("pfet_01v8", 20, 10), I_F, 10)[2]
    dvn = A_VT["nfet_01v8"] * math.sqrt(2 / (4 * 24))
    dvp = A_VT["pfet_01v8"] * math.sqrt(2 / (10 * 20))
    en, ep = gn * dvn, gp * dvp
    sig = I_F * math.hypot(en, ep)
    print(f"  N chains (ng sink vs local sink), 96 um2 each: sigma dVt {dvn*1e3:.2f} mV x gm/Id {gn:.1f} = {en*100:.2f} %")
    print(f"  P pair (xps vs xpl), pfet_01v8 10/20, 200 um2 each: sigma dVt {dvp*1e3:.2f} mV x gm/Id {gp:.1f} = {ep*100:.2f} %")
    print(f"  imbalance sigma {sig*1e9:.2f} nA at I_F = 0.2 uA; over gm1 = 15 uS: {sig/GM1*1e3:.3f} mV at the input")
    print("  (the 40-sample mismatch run of benches/blocks/abbias_iq.spice gave 2.64 nA: 0.18 mV at gm1 15 uS)")
    return sig


def iq_sensitivity(sig):
    print("\nQuiescent current against the floating sources' imbalance (tt):")
    base = run("tt_27C_1v80")["iq"]
    for node in ("ng", "pg"):
        for sign in (1, -1):
            d = sign * sig
            # a current d out of the node (ng: a larger sink; pg: a smaller source)
            v = run("tt_27C_1v80", f"idelta {node} 0 {d}")
            print(f"  {d*1e9:+.1f} nA out of {node}: I_q {v['iq']:.3f} uA ({(v['iq']-base)/base*100:+.2f} %), "
                  f"o1 supplies {v['io1']:.2f} nA")
    print("  The loop holding out puts the imbalance into o1; the floating pair's split, and so I_q, barely moves.")


def main():
    weak_inversion_estimate()
    loops_as_drawn()
    sig = offset_share()
    iq_sensitivity(sig)


if __name__ == "__main__":
    main()
