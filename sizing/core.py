"""Sizing of the core (cells/pair.spice, cells/det.spice): the figures that the netlists' comments quote.

    python3 sizing/core.py

Reads gm/Id tables of the kit's devices (sizing/gmid.py) at the corners that bound each choice and prints the
sizes with their reasons. Budgets are architecture.md's: tail 2.0 uA (8 N units of IU = 0.25 uA), 1 uA a side of
which a fifth in the sense unit, gm Rs about 0.5 (DR-1), boosted tail 6x rest (DR-2), mirror pole 3 GBW (DR-3),
headroom 4 Ut at 0.5 and 1.3 V input at 1.62 V (DR-4), offset shares (DR-7).
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

IU = 0.25e-6
TAIL_UNITS = 8
SENSE_RATIO = 4          # M1 = 4 units, sense = 1 unit of the same device
PAIR_W, PAIR_L = 20.0, 2.5
LOAD_W, LOAD_L, LOAD_UNITS = 15.0, 2.0, 4
CC = 2.0e-12             # architecture.md's Miller capacitor
# kit mismatch coefficients (models_global.spice, sw_mm_vth0_*: a device's sigma is A/sqrt(W L), so a pair's
# difference is sqrt(2) A/sqrt(W L))
A_VT = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 10.89e-3, "pfet_01v8": 5.856e-3}
UT = {"tt_27C_1v80": 0.02587, "ss_m20C_1v62": 0.02181, "sf_m20C_1v62": 0.02181}


def pair():
    itail = TAIL_UNITS * IU
    side = itail / 2
    w = PAIR_W * (SENSE_RATIO + 1)
    row = gmid.at_current(gmid.table("nfet_01v8_lvt", PAIR_L, w, "tt_27C_1v80"), side, w)
    gm_side = row[2] * side
    rs = 0.5 / gm_side
    gm_main = gm_side * SENSE_RATIO / (SENSE_RATIO + 1)
    gm1 = gm_main / (1 + gm_side * rs)
    print(f"pair: unit nfet_01v8_lvt {PAIR_W}/{PAIR_L} um, M1 = M2 = {SENSE_RATIO} units + 1 sense unit a side")
    print(f"  tail {itail*1e6:.1f} uA ({TAIL_UNITS} N units), {side*1e6:.1f} uA a side, sense {side/(SENSE_RATIO+1)*1e6:.2f} uA")
    print(f"  gm/Id at 1 uA a side (tt): {row[2]:.1f} /V, gm of the side {gm_side*1e6:.1f} uS, gm/gds {row[4]:.0f}")
    print(f"  Rs for gm Rs = 0.5: {rs/1e3:.1f} kOhm -> res_high_po w=1 l=54 (325 ohm/sq body + heads: 17.9 kOhm at tt)")
    print(f"  gm1 (main units, degenerated) about {gm1*1e6:.1f} uS; GBW with Cc 2 pF {gm1/(2*math.pi*CC)/1e6:.2f} MHz")
    boost = 6
    g_b = boost * gm_side / (1 + boost * gm_side * rs)
    print(f"  at 6x tail (weak inversion): gm of the side grows {g_b/(gm_side/(1+gm_side*rs)):.2f}x (DR-1 asks 2.25x or less)")
    sig = math.sqrt(2) * A_VT["nfet_01v8_lvt"] / math.sqrt(PAIR_W * PAIR_L * SENSE_RATIO)
    print(f"  offset share of the pair ({PAIR_W*PAIR_L*SENSE_RATIO:.0f} um2 a device): {sig*1e3:.2f} mV")
    # headroom at the 0.5 V end (ss cold): the tail keeps 4 Ut after Vgs and Id Rs
    for corner in ("ss_m20C_1v62",):
        r = gmid.at_current(gmid.table("nfet_01v8_lvt", PAIR_L, w, corner, vds=0.3), side * 0.76, w)
        vt = 0.5 - r[0] - side * 0.76 * rs * 1.1
        print(f"  0.5 V input at {corner}: Vgs {r[0]:.3f} V (no body effect), tail node about {vt*1e3:.0f} mV "
              f"(4 Ut = {4*UT[corner]*1e3:.0f} mV)")
    return gm_side, gm1, rs


def load(gm_side, gm1):
    imain = TAIL_UNITS * IU / 2 * SENSE_RATIO / (SENSE_RATIO + 1)
    w = LOAD_W * LOAD_UNITS
    print(f"load: pfet_01v8_lvt, {LOAD_UNITS} units of {LOAD_W}/{LOAD_L} um a side ({w*LOAD_L:.0f} um2), {imain*1e6:.2f} uA")
    for dev in ("pfet_01v8", "pfet_01v8_lvt"):
        for corner in ("tt_27C_1v80", "sf_m20C_1v62"):
            r = gmid.at_current(gmid.table(dev, LOAD_L, w, corner), imain, w)
            print(f"  {dev:14s} {corner}: Vsg {r[0]:.3f} V, gm/Id {r[2]:.1f}, gm/gds {r[4]:.0f}, Cgg {r[5]*1e15:.0f} fF")
    print("  pfet_01v8 needs over 1 V at sub-uA: under a 1.3 V input at 1.62 V the diode side would have no Vds")
    r = gmid.at_current(gmid.table("pfet_01v8_lvt", LOAD_L, w, "tt_27C_1v80"), imain, w)
    gm3, cgg = r[2] * imain, r[5]
    c = 2 * cgg + 60e-15   # both gates, the pair drains and the wire
    fm = gm3 / (2 * math.pi * c)
    gbw = gm1 / (2 * math.pi * CC)
    print(f"  mirror pole gm3/(2 pi C): gm3 {gm3*1e6:.1f} uS over {c*1e15:.0f} fF = {fm/1e6:.2f} MHz = {fm/gbw:.1f} GBW (DR-3: 3)")
    sig = math.sqrt(2) * A_VT["pfet_01v8_lvt"] / math.sqrt(LOAD_W * LOAD_L * LOAD_UNITS)
    share = sig * gm3 / gm1
    print(f"  load offset: sigma dVt {sig*1e3:.2f} mV times gm3/gm1 {gm3/gm1:.2f} = {share*1e3:.2f} mV (budget 0.6;"
          " the lvt coefficient is twice pfet_01v8's, and a larger load drops the pole under 3 GBW)")


def detector():
    print("det: sense diodes pfet_01v8_lvt 2 x 7.5/2 um a side (the load's current density: same Vsg, same headroom)")
    print("  rectifier: a = 1 (copies of 2 units into xa, xb), sinking copies through N 1:2, Idz = 1 N unit (IU)")
    full = TAIL_UNITS * IU / (SENSE_RATIO + 1)
    print(f"  full overdrive at rest tail: |I1s - I2s| = {full*1e6:.2f} uA against Idz {IU*1e6:.2f} uA: "
          f"{(full-IU)*1e6:.2f} uA starts the boost")
    k = (15 / 0.5) / (0.5 / 2)
    print(f"  output nfet_01v8_lvt 15/0.5 over the diode 0.5/2: k = {k:.0f}; loop gain at full overdrive"
          f" k/(N+1) = {k/(SENSE_RATIO+1):.0f} >> 1, so the clamp bounds the loop")
    print("  clamp 40 N units = 10 uA at tt under the outputs: tail at most (8 + 40) IU = 6x rest")
    print("  detector rest current: 2 x 0.2 uA (copies into xa, xb) + 2 x 0.1 uA (into c1, c2) = 0.6 uA")


def main():
    gm_side, gm1, _ = pair()
    load(gm_side, gm1)
    detector()


if __name__ == "__main__":
    main()
