"""Sizing of the output stage (cells/outstage.spice): MP, MN, Cc and Rz.

    python3 sizing/outstage.py

Prints, from the kit's devices at each locked corner, what the netlist's comments quote: Vsg(MP) and gm/Id at the
quiescent current (8.4 uA at tt, set by cells/abbias.spice), gm/gds of MP at the 0.32 V of Vsd that it keeps
with 1.3 V out at 1.62 V (and of MN at 0.5 V out) for the first cut's lengths and this cut's, gm_out and
p2 = gm_out/(2 pi C_L), Cc from the rest GBW, and Rz from the zero-on-p2 rule.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

CORNERS = ["tt_27C_1v80", "ss_m20C_1v62", "sf_m20C_1v62", "ff_85C_1v98"]
IQ = {"tt_27C_1v80": 8.4e-6, "ss_m20C_1v62": 6.1e-6, "sf_m20C_1v62": 6.1e-6, "ff_85C_1v98": 11.8e-6}  # driver at rest
C_L = 5e-12            # the SAR's sampling capacitor
GM1 = 15e-6            # first stage at rest (core_ac: 15.1 uS at tt)
MP = ("pfet_01v8_lvt", 210.0, 1.5)
MN = ("nfet_01v8", 45.0, 0.75)
MP_FIRST = ("pfet_01v8_lvt", 56.0, 1.0)
MN_FIRST = ("nfet_01v8", 24.0, 0.5)
CC_SIDE = 36.0         # um, cap_mim_m3_1
CAP_DENSITY = 2.0e-15  # cap_mim_m3_1, F/um2 (kit-notes.md)
RSH = 325.0            # res_high_po, ohm/sq at nominal
RZ_W, RZ_L = 0.69, 40.0


def device(dev, w, length, corner, current, vds=0.5):
    return gmid.at_current(gmid.table(dev, length, w, corner, vds=vds), current, w)


def main():
    print("Second-stage gain at the ends of the range, sf_m20C_1v62 (the corner where the loop had 62-69 dB):")
    c = "sf_m20C_1v62"
    for name, d, i in (("MP first cut", MP_FIRST, 4.9e-6), ("MP 112/1", ("pfet_01v8_lvt", 112.0, 1.0), 6.1e-6),
                       ("MP this cut", MP, IQ[c])):
        r = device(*d, c, i, vds=0.32)
        print(f"  {name:13s} {d[1]:g}/{d[2]:g} at {i*1e6:.1f} uA, Vsd 0.32 V (1.3 V out): Vsg {r[0]:.3f} V, "
              f"gm/gds {r[4]:.0f}")
    for name, d in (("MN first cut", MN_FIRST), ("MN this cut", MN)):
        r = device(*d, c, IQ[c], vds=0.5)
        print(f"  {name:13s} {d[1]:g}/{d[2]:g} at {IQ[c]*1e6:.1f} uA, Vds 0.5 V (0.5 V out): gm/gds {r[4]:.0f}")
    print("  MP's gds sets the gain at 1.3 V out (MN has 1.3 V there), MN's at 0.5 V out. The P loop's devices take")
    print("  MP's length (cells/abbias.spice). MP twice as wide per um of length: 30 mV less Vsg at sf cold, which")
    print("  is the headroom of the first stage's o1-side device at 1.3 V input (DR-4).")
    print()
    print(f"Chosen: MP {MP[0]} {MP[1]:g}/{MP[2]:g}, MN {MN[0]} {MN[1]:g}/{MN[2]:g}")
    for corner in CORNERS:
        p = device(*MP, corner, IQ[corner])
        n = device(*MN, corner, IQ[corner])
        gm = (p[2] + n[2]) * IQ[corner]
        p2 = gm / (2 * math.pi * C_L)
        print(f"  {corner}: {IQ[corner]*1e6:.1f} uA, Vsg(MP) {p[0]:.3f} V gm/Id {p[2]:.1f}; Vgs(MN) {n[0]:.3f} V "
              f"gm/Id {n[2]:.1f}; gm_out {gm*1e6:.0f} uS, p2 {p2/1e6:.1f} MHz")
    cc = CC_SIDE**2 * CAP_DENSITY
    print()
    print(f"Cc: cap_mim_m3_1 {CC_SIDE:g} x {CC_SIDE:g} um = {cc*1e12:.2f} pF; GBW = gm1/(2 pi Cc) = "
          f"{GM1/(2*math.pi*cc)/1e6:.2f} MHz at tt (loop bench: 0.89 MHz). Cc grew from 2.05 pF with gm1's growth")
    print("  under the boost (Rs 12 kOhm): 33 x 33 gave pm_boost 53 deg at sf (with MP at L 1.5), 36 x 36 gives 60 deg.")
    p = device(*MP, "tt_27C_1v80", IQ["tt_27C_1v80"])
    n = device(*MN, "tt_27C_1v80", IQ["tt_27C_1v80"])
    gm_tt = (p[2] + n[2]) * IQ["tt_27C_1v80"]
    rz = (C_L + cc) / (gm_tt * cc)
    body = RSH * RZ_L / RZ_W
    print(f"Rz on p2: (C_L + Cc)/(gm_out Cc) = {rz/1e3:.1f} kOhm at tt; chosen w={RZ_W} l={RZ_L:g}: "
          f"{body/1e3:.1f} kOhm body + 0.4 kOhm head, about twice that: the zero below p2 also covers the ng doublet")
    print("  (1.0-2.4 MHz, outstage_ac) that the longer loop devices brought down; l=32 (15.5 kOhm) gave 5 deg less")
    print("  boosted, l=48 (23 kOhm) 3 deg more but let MN run out ahead of the Miller loop on a falling step.")


if __name__ == "__main__":
    main()
