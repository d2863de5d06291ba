"""Sizing of the output stage (cells/outstage.spice): MP, MN, Cc and Rz.

    python3 sizing/outstage.py

Prints, from the kit's devices at each locked corner, what the netlist's comments quote: Vsg(MP) and gm/Id of the
candidates at the quiescent current (7.5 uA, DR-1), gm_out and p2 = gm_out/(2 pi C_L), the slewing Vsg at 35 uA,
Cc from the rest GBW, and Rz from the zero-on-p2 rule.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

CORNERS = ["tt_27C_1v80", "ss_m20C_1v62", "sf_m20C_1v62", "ff_85C_1v98"]
IQ = 7.5e-6            # quiescent current of MP and MN (DR-1)
I_PEAK = 35e-6         # slewing peak: (5 pF + Cc) at 3 to 6 V/us
C_L = 5e-12            # the SAR's sampling capacitor
GM1 = 20e-6            # first stage at rest (architecture.md)
GBW = 1.6e6            # at rest
MP = ("pfet_01v8_lvt", 56.0, 1.0)
MN = ("nfet_01v8", 24.0, 0.5)
CAP_DENSITY = 2.0e-15  # cap_mim_m3_1, F/um2 (kit-notes.md)
RSH = 325.0            # res_high_po, ohm/sq at nominal


def device(dev, w, length, corner, current):
    rows = gmid.table(dev, length, w, corner)
    return gmid.at_current(rows, current, w)


def main():
    print("MP candidates at 7.5 uA (Vsg V, gm/Id 1/V), W = 56 um per um of L:")
    for dev in ("pfet_01v8", "pfet_01v8_lvt"):
        for length in (0.5, 1.0):
            w = 56.0 * length
            cells = []
            for corner in CORNERS:
                row = device(dev, w, length, corner, IQ)
                cells.append(f"{corner[:2]} {row[0]:.3f}/{row[2]:.1f}")
            print(f"  {dev:14s} {w:5.1f}/{length:<4g} " + "  ".join(cells))
    print("  pfet_01v8 needs Vsg of 1.1 V or more cold: with Vgs(MN) 0.6 V it does not fit 1.62 V (DR-5).")
    print("  pfet_01v8_lvt at L = 0.5 um: its DIBL moved the quiescent current 3.4x over the corners (abbias); L = 1 um.")
    print()
    print("Chosen: MP pfet_01v8_lvt 56/1, MN nfet_01v8 24/0.5")
    for corner in CORNERS:
        p = device(*MP, corner, IQ)
        n = device(MN[0], MN[1], MN[2], corner, IQ)
        pk = device(*MP, corner, I_PEAK)
        nk = device(MN[0], MN[1], MN[2], corner, I_PEAK)
        gm = (p[2] + n[2]) * IQ
        p2 = gm / (2 * math.pi * C_L)
        print(f"  {corner}: Vsg(MP) {p[0]:.3f} V gm/Id {p[2]:.1f}; Vgs(MN) {n[0]:.3f} V gm/Id {n[2]:.1f}; "
              f"gm_out {gm*1e6:.0f} uS, p2 {p2/1e6:.1f} MHz; at 35 uA Vsg(MP) {pk[0]:.3f}, Vgs(MN) {nk[0]:.3f}")
    cc = GM1 / (2 * math.pi * GBW)
    side = math.sqrt(cc / CAP_DENSITY)
    print()
    print(f"Cc = gm1/(2 pi GBW) = {cc*1e12:.2f} pF: cap_mim_m3_1 of {side:.1f} um a side; drawn 32 x 32 um (2.05 pF)")
    gm_tt = (device(*MP, "tt_27C_1v80", IQ)[2] + device(MN[0], MN[1], MN[2], "tt_27C_1v80", IQ)[2]) * IQ
    rz = (C_L + 2.05e-12) / (gm_tt * 2.05e-12)
    print(f"Rz on p2: (C_L + Cc)/(gm_out Cc) = {rz/1e3:.1f} kOhm at tt; chosen 15.5 kOhm (w=0.69 l=32: "
          f"{RSH*(32+0.247)/0.69/1e3:.1f} kOhm body + 0.4 kOhm head), a little below p2, for margin boosted")


if __name__ == "__main__":
    main()
