"""Sizing of the core (cells/pair.spice, cells/det.spice): the figures that the netlists' comments quote.

    python3 sizing/core.py            # device tables and the detector's law
    python3 sizing/core.py --offset   # and the offset budget of the whole driver (one ngspice run, about 10 s)

Reads gm/Id tables of the kit's devices (sizing/gmid.py) at the corners that bound each choice and prints the
sizes with their reasons. Budgets are architecture.md's: tail 2.0 uA (8 N units of IU = 0.25 uA), 1 uA a side of
which a fifth in the sense unit, bounded gm growth under the boost (DR-1), boosted tail 6x rest (DR-2), mirror
pole above GBW (DR-3), headroom at 0.5 and 1.3 V input at 1.62 V (DR-4), offset shares (DR-7).
Second pass (gain, falling slew, offset): pair 14/3.5, Rs 12 kOhm, load 15/4. Third (the boost's end, review R4):
Rs 14 kOhm, Cc 2.25 pF, the detector a ratio test (A at 8, B at 3), output k = 24. Fourth (the slow corner over
mismatch, review R5): the tail on a local line, B at 4, the clamp's diode, feed and mirror for matching. Fifth
(the rising release at ss hot with high passives): A at 6 over a dead zone of 2 IU.
"""
import math
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IU = 0.25e-6
TAIL_UNITS = 8
SENSE_RATIO = 4          # M1 = 4 units, sense = 1 unit of the same device
PAIR_W, PAIR_L = 14.0, 3.5
LOAD_W, LOAD_L, LOAD_UNITS = 15.0, 4.0, 4
RS_L = 42                # res_high_po w=1: 325 ohm/sq body plus heads, 14.02 kOhm at tt (idle bench's replica)
RS_TT = 14.02e3
CC = 2.25e-12            # cells/outstage.spice (34 x 33 um)
A_RECT, K_OUT = 2, 24    # detector: 4 copy units over the sense diode's 2 (a = 2); output 3/0.5 over 0.5/2
M_A, M_B = 6, 4          # the ratio tests: sinks of 2 I2s (A, six 1/0.5 units) or 2 I1s (B, four) each
# kit mismatch coefficients (models_global.spice, sw_mm_vth0_*: a device's sigma is A/sqrt(W L))
A_VT = {"nfet_01v8_lvt": 5.456e-3, "nfet_01v8": 3.356e-3, "pfet_01v8_lvt": 10.89e-3, "pfet_01v8": 5.856e-3}
UT = {"tt_27C_1v80": 0.02587, "ss_m20C_1v62": 0.02181, "sf_m20C_1v62": 0.02181}


def pair():
    itail = TAIL_UNITS * IU
    side = itail / 2
    w = PAIR_W * (SENSE_RATIO + 1)
    row = gmid.at_current(gmid.table("nfet_01v8_lvt", PAIR_L, w, "tt_27C_1v80"), side, w)
    gm_side = row[2] * side
    gm_main = gm_side * SENSE_RATIO / (SENSE_RATIO + 1)
    gmrs = gm_side * RS_TT
    gm1 = gm_main / (1 + gmrs)
    print(f"pair: unit nfet_01v8_lvt {PAIR_W}/{PAIR_L} um, M1 = M2 = {SENSE_RATIO} units + 1 sense unit a side")
    print(f"  tail {itail*1e6:.1f} uA ({TAIL_UNITS} N units), {side*1e6:.1f} uA a side, sense {side/(SENSE_RATIO+1)*1e6:.2f} uA")
    print(f"  gm/Id at 1 uA a side (tt): {row[2]:.1f} /V, gm of the side {gm_side*1e6:.1f} uS, gm/gds {row[4]:.0f} at 0.5 V")
    print(f"  Rs res_high_po w=1 l={RS_L}: {RS_TT/1e3:.1f} kOhm, gm Rs {gmrs:.2f} (first cut 0.5 with 18 kOhm)")
    print(f"  gm1 (main units, degenerated) about {gm1*1e6:.1f} uS; GBW with Cc {CC*1e12:.1f} pF "
          f"{gm1/(2*math.pi*CC)/1e6:.2f} MHz (loop bench: unity gain at 0.86 MHz at tt, vcm 0.9)")
    boost = 6
    growth = boost * (1 + gmrs) / (1 + boost * gmrs)
    print(f"  at 6x tail (weak inversion): gm1 grows {growth:.2f}x (blk_core_ac at tt: 2.31x; 18 kOhm gave 2.25x)")
    sig = math.sqrt(2) * A_VT["nfet_01v8_lvt"] / math.sqrt(PAIR_W * PAIR_L * SENSE_RATIO)
    print(f"  offset share of the pair ({PAIR_W*PAIR_L*SENSE_RATIO:.0f} um2 a device): {sig*1e3:.2f} mV")
    # headroom at the 1.3 V end: the pair's Vgs lifts its sources; W/L 4 gives more Vgs than the first cut's 8
    for wl, (uw, ul) in (("first cut 20/2.5", (20.0, 2.5)), ("this cut 14/3.5", (PAIR_W, PAIR_L))):
        r = gmid.at_current(gmid.table("nfet_01v8_lvt", ul, uw * 5, "sf_m20C_1v62", vds=0.2), side * 0.87, uw * 5)
        print(f"  sf_m20C_1v62, {wl}: Vgs {r[0]:.3f} V at {side*0.87*1e6:.2f} uA a side (no body effect), "
              f"gm/gds {r[4]:.0f} at Vds 0.2 V")
    cgs = 0.73e-12 * (PAIR_W * PAIR_L) / 50.0
    zs = 2 * RS_TT + 1 / gm_side
    fp = (1 + gm_side * zs) / (2 * math.pi * cgs * zs)
    print(f"  the side's Cgs ({cgs*1e15:.0f} fF) over the degenerated source (Zs {zs/1e3:.0f} kOhm): a pole at "
          f"{fp/1e6:.1f} MHz; twice the area halves it (7 deg of margin lost in the loop bench)")
    return gm_side, gm1


def load(gm_side, gm1):
    imain = TAIL_UNITS * IU / 2 * SENSE_RATIO / (SENSE_RATIO + 1)
    w = LOAD_W * LOAD_UNITS
    print(f"load: pfet_01v8_lvt, {LOAD_UNITS} units of {LOAD_W}/{LOAD_L} um a side ({w*LOAD_L:.0f} um2), {imain*1e6:.2f} uA")
    for corner in ("tt_27C_1v80", "sf_m20C_1v62"):
        r = gmid.at_current(gmid.table("pfet_01v8_lvt", LOAD_L, w, corner), imain, w)
        print(f"  {corner}: Vsg {r[0]:.3f} V, gm/Id {r[2]:.1f}, gm/gds {r[4]:.0f}, Cgg {r[5]*1e15:.0f} fF"
              f" (MP at rest: Vsg 0.44 V at tt, 0.66 V at sf cold: dm sits at o1 = pg)")
    r2 = gmid.at_current(gmid.table("pfet_01v8_lvt", 2.0, 60.0, "tt_27C_1v80"), imain, 60.0)
    print(f"  first cut 4 x 15/2: Vsg {r2[0]:.3f} V at tt, gm/gds {r2[4]:.0f}: dm 70 mV above o1 gave 1.2 mV of "
          "systematic offset (the pair's drains at different voltages)")
    r = gmid.at_current(gmid.table("pfet_01v8_lvt", LOAD_L, w, "tt_27C_1v80"), imain, w)
    gm3, cgg = r[2] * imain, r[5]
    c = 2 * cgg + 60e-15   # both gates, the pair drains and the wire
    fm = gm3 / (2 * math.pi * c)
    gbw = gm1 / (2 * math.pi * CC)
    print(f"  mirror pole gm3/(2 pi C): gm3 {gm3*1e6:.1f} uS over {c*1e15:.0f} fF = {fm/1e6:.2f} MHz = {fm/gbw:.1f} GBW "
          "(core_ac: 1.9 MHz; its zero at twice the pole)")
    sig = math.sqrt(2) * A_VT["pfet_01v8_lvt"] / math.sqrt(LOAD_W * LOAD_L * LOAD_UNITS)
    print(f"  load offset: sigma dVt {sig*1e3:.2f} mV times gm3/gm1 {gm3/gm1:.2f} = {sig*gm3/gm1*1e3:.2f} mV "
          "(first cut 120 um2 at 18 kOhm: 1.49 mV)")


def detector():
    print("det: a ratio test a side. Sense diodes pfet_01v8_lvt 2 x 3/1 um; 4 copies into the rectifier node (2 I1s),")
    print("  2 copies into an N diode (nfet_01v8 1/1) whose current the other side's rectifier sinks through 1/0.5 units")
    print(f"  (2 I2s each): A fires while 2 I1s > {2*M_A} I2s + Idz, i.e. I1s > {M_A} I2s; B while I2s > {M_B} I1s")
    for m in (M_A, M_B):
        f = (m - 1) / (m + 1)
        print(f"  ratio {m}: the boost lets go at an imbalance (I1 - I2)/(I1 + I2) = {f:.2f}, the off side still carrying"
              f" {1/(m+1):.2f} of the tail: before the pair balances (R4-1)")
    print("  small sense devices (24 um2 of gate a side): the off side's node sinks quickly when its current stops,")
    print("   so its level does not hold the copies on; it must charge again before the boost ends")
    k = (3 / 0.5) / (0.5 / 2)
    print(f"  output nfet_01v8_lvt 3/0.5 over the rectifier diode 0.5/2: k = {k:.0f}")
    print("  dead zone: two N units (2 IU) on rectifier A's node, one on B's, so neither conducts at rest")
    print("  clamp 46 N units (nfet_01v8 1/0.5) mirrored 23:1 from a diode of the W/L of two units fed 2 IU, under the")
    print("   outputs, its gate line held by 1.15 pF: tail at most (8 + 46) IU = 6.75x rest, less the diode's series")
    print("   strings' 5 % (11.8 uA at tt in the step bench). Short units: their channel charge, which kicks the clamp's")
    print("   gate line as y leaves triode, goes with L^2, so the tail peaks within 1.3x the DC clamp (tail_peak_ratio)")
    for name, area, kind in (("diode, six strings of three 1/0.5 units", 9.0, "nfet_01v8"),
                             ("feed from nb, two strings of two 1/4 units", 16.0, "nfet_01v8"),
                             ("P mirror 4/8, each device", 32.0, "pfet_01v8_lvt")):
        print(f"  clamp {name}: {area:.0f} um2, sigma Vt {A_VT[kind] / math.sqrt(area) * 1e3:.2f} mV")
    print("  the slew at ss cold follows the clamp, about 0.19 V/us a uA, so these are sized for matching (R5-14)")


def offset_budget(corner="tt_27C_1v80", vcm=0.9):
    """Input offset of the whole driver in unity gain from each device's Vt: a source in series with every gate of
    core, abbias and outstage, ngspice's dc sensitivity of v(out) to each, times the kit's sigma of that device."""
    folder = Path(tempfile.mkdtemp(prefix="sens-"))
    sig = {}
    for f in (ROOT / "cells").glob("*.spice"):
        out, sub = [], None
        for line in f.read_text().split("\n"):
            m = re.match(r"\.subckt (\S+)", line)
            if m:
                sub = m[1]
            t = line.split()
            if f.stem in ("pair", "det", "abbias", "outstage") and t and t[0][0] in "Xx" and len(t) > 5 and "fet" in t[5]:
                name = f"{sub}_{t[0]}".lower()
                w = float(re.search(r"\bw=([\d.]+)", line)[1])
                length = float(re.search(r"\bl=([\d.]+)", line)[1])
                sig[name] = A_VT[t[5].replace("sky130_fd_pr__", "")] / math.sqrt(w * length)
                gate, t[2] = t[2], "g_" + name
                out += [" ".join(t), f"vg_{name} g_{name} {gate} dc 0"]
            else:
                out.append(line)
        (folder / f.name).write_text("\n".join(out))
    head, _ = kit.corner_header(corner)
    std = Path(kit.COMBINED).parents[1] / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    incl = "\n".join(f".include {folder}/{n}.spice" for n in ("ref", "core", "abbias", "outstage", "driver"))
    deck = f"""* offset budget
{head}
{incl}
.include {std}
.include {ROOT}/benches/sar_front.spice
vsup vdd 0 {{vdd}}
vin vin 0 {vcm}
rin vin inp 1k
xdut vdd 0 inp out out tail driver
vsar vdd_sar 0 {{vdd}}
vclk clk 0 {{vdd}}
xsar vdd_sar 0 out top clk sar_front
.control
op
let vos = (v(out) - v(inp)) * 1e3
echo "vos_sys_mv = $&vos"
sens v(out)
print all > sens.txt
.endc
.end
"""
    text, run_dir = kit.run(deck)
    sysmv = float(re.search(r"vos_sys_mv = (\S+)", text)[1])
    groups, total = {}, 0.0
    for line in (run_dir / "sens.txt").read_text().split("\n"):
        m = re.match(r"\s*\S*vg_(\w+?)(?:_dc)?\)?\s*=\s*(\S+)", line)
        if not m or m[1] not in sig:
            continue
        c = (float(m[2]) * sig[m[1]] * 1e3) ** 2
        total += c
        g = re.sub(r"[a-d]$|\d+$", "", m[1])
        groups[g] = groups.get(g, 0.0) + c
    print(f"offset budget, whole driver in unity gain at {corner}, vcm {vcm} V (dc sensitivity x the kit's sigma):")
    print(f"  systematic (no mismatch): {sysmv:.3f} mV")
    for g, c in sorted(groups.items(), key=lambda x: -x[1])[:10]:
        print(f"  {g:16s} {math.sqrt(c):.3f} mV")
    print(f"  total sigma {math.sqrt(total):.2f} mV (the offset bench's sigma over 40 samples stands in the datasheet)")


def main():
    gm_side, gm1 = pair()
    load(gm_side, gm1)
    detector()
    if "--offset" in sys.argv:
        offset_budget()


if __name__ == "__main__":
    main()
