"""Sizing of the SAR's sampling switch (benches/sar_front.spice): a transmission gate from `in` to `top`.

    python3 sizing/switch.py

DR-11: Ron at most 1 kOhm for `in` from 0.5 to 1.3 V at every corner, the switch's own supply (vdd_sar) at the
corner's vdd. The charge the switch kicks onto the 5 pF at opening grows with its gate area, so it is no larger
than Ron needs. Method: the on-conductance of each device type, per um of width at the least length (0.15 um),
from a 1 mV drain-source drop with the gate at the rail (the clock inverters' output), over the input range at
each locked corner; then the pair of widths with the least total gate area whose worst Ron over all corners
and inputs meets the target with a margin for the crossings (ss hot, ff at 1.62 V) and for layout.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# Least length that the kit models for each type (pfet_01v8_lvt has no model under 0.35 um).
LMIN = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}
RON_LIMIT = 1000.0
RON_TARGET = 750.0  # 25% under the limit: crossings, mismatch, the inverters' rails not quite at vdd
VIN = np.round(np.arange(0.5, 1.3001, 0.05), 3)
NMOS = ["nfet_01v8", "nfet_01v8_lvt"]
PMOS = ["pfet_01v8", "pfet_01v8_lvt"]


def conductance(device, corner, width=10.0):
    """On-conductance (S) per um of width against VIN at a corner, gate at the on rail, from one device
    `width` um wide: a 1 um device's narrow-width effect would overstate the width needed by a quarter."""
    head, vdd = kit.corner_header(corner)
    pmos = device.startswith("pfet")
    gate, bulk = ("0", "vdd") if pmos else ("vdd", "0")
    ad = round(width * 0.29, 4)
    pd = round(2 * width + 0.58, 4)
    deck = f"""* switch conductance of {device}
{head}
vdd vdd 0 {vdd}
vin s 0 0.9
vds d s 1m
xm d {gate} s {bulk} sky130_fd_pr__{device} w={width} l={LMIN[device]} ad={ad} as={ad} pd={pd} ps={pd}
.control
dc vin {VIN[0]} {VIN[-1]} 0.05
wrdata g.txt i(vds)
.endc
.end
"""
    _, folder = kit.run(deck)
    data = np.loadtxt(folder / "g.txt")
    return np.abs(data[:, 1]) / 1e-3 / width


def main():
    corners = list(kit.CORNERS)
    g = {(d, c): conductance(d, c) for d in NMOS + PMOS for c in corners}
    print("# On-conductance per um of width at the least length, gate at the rail (uS/um), worst corner over the input range")
    print(f"{'in V':>6} " + " ".join(f"{d:>14}" for d in NMOS + PMOS))
    for i, v in enumerate(VIN):
        print(f"{v:6.2f} " + " ".join(f"{min(g[(d, c)][i] for c in corners) * 1e6:14.1f}" for d in NMOS + PMOS))
    best = None
    widths = np.arange(0.42, 60.0001, 0.02)  # bounded grid
    for n in NMOS:
        for p in PMOS:
            # Least gate area (so channel charge) over a bounded grid, for each pair of types.
            for wn in widths:
                gn = np.array([g[(n, c)] for c in corners]) * wn
                gp_need = 1.0 / RON_TARGET - gn
                wp_need = np.max(gp_need / np.array([g[(p, c)] for c in corners]))
                wp = max(0.42, np.ceil(wp_need / 0.02) * 0.02)
                total = wn * LMIN[n] + wp * LMIN[p]  # gate area: the channel charge it kicks
                if best is None or total < best[0] - 1e-9:
                    best = (total, n, p, wn, wp)
    total, n, p, wn, wp = best
    print(f"\n# Least gate area with worst Ron <= {RON_TARGET:.0f} Ohm (limit {RON_LIMIT:.0f}):")
    print(f"nmos = {n} w={wn:.2f} l={LMIN[n]}; pmos = {p} w={wp:.2f} l={LMIN[p]}; gate area {wn*LMIN[n]+wp*LMIN[p]:.2f} um2")
    print(f"\n{'corner':>14} {'Ron max':>8} {'at in':>6} {'Ron 0.9':>8}")
    for c in corners:
        ron = 1.0 / (g[(n, c)] * wn + g[(p, c)] * wp)
        i = int(np.argmax(ron))
        mid = int(np.argmin(np.abs(VIN - 0.9)))
        print(f"{c:>14} {ron[i]:8.0f} {VIN[i]:6.2f} {ron[mid]:8.0f}")


if __name__ == "__main__":
    main()
