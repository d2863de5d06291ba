"""gm/Id tables of the kit's devices, made by ngspice at a corner.

    python3 sizing/gmid.py nfet_01v8_lvt 1.0 --corner tt_27C_1v80

prints, for a device of width W (default 1 um) and length L, at |Vds| = 0.5 V with source and bulk tied,
the drain current, gm/Id, Id/W, gm/gds and the gate capacitance against |Vgs|. Block sizing scripts call
table() and pick the |Vgs| (and so W) that gives the gm/Id they want at the current they budget.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

PMOS = ("pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")


def table(device, length, width=1.0, corner="tt_27C_1v80", vds=0.5, vgs_max=None):
    """Rows of (|Vgs|, Id, gm/Id, Id/W, gm/gds, Cgg) from a DC sweep of one device; Id in A, Cgg in F."""
    head, vdd = kit.corner_header(corner)
    vgs_max = vgs_max or vdd
    pol = -1 if device in PMOS else 1
    name = f"sky130_fd_pr__{device}"
    m = f"@m.xm.m{name}"
    area = width * 0.29
    deck = f"""* gm/Id sweep of {device}
{head}
xm d g 0 0 {name} w={width} l={length} ad={area} as={area} pd={2*width+0.58} ps={2*width+0.58}
vd d 0 {pol*vds}
vg g 0 0
.control
save {m}[id] {m}[gm] {m}[gds] {m}[cgg]
dc vg 0 {pol*vgs_max} {pol*0.005}
wrdata sweep.txt {m}[id] {m}[gm] {m}[gds] {m}[cgg]
.endc
.end
"""
    out, folder = kit.run(deck)
    data = np.loadtxt(folder / "sweep.txt")
    vgs, idd, gm, gds, cgg = np.abs(data[:, 0]), np.abs(data[:, 1]), np.abs(data[:, 3]), np.abs(data[:, 5]), np.abs(data[:, 7])
    keep = idd > 1e-13
    return np.column_stack([vgs, idd, gm / np.maximum(idd, 1e-30), idd / width, gm / np.maximum(gds, 1e-30), cgg])[keep]


def at_current(rows, current, width):
    """Interpolate a table made at width `width` to the |Vgs| where the device carries `current`."""
    idd = rows[:, 1]
    i = np.searchsorted(idd, current)
    if i == 0 or i >= len(idd):
        raise ValueError(f"{current:g} A is outside the sweep ({idd[0]:g} to {idd[-1]:g} A)")
    f = (np.log(current) - np.log(idd[i - 1])) / (np.log(idd[i]) - np.log(idd[i - 1]))
    return rows[i - 1] + f * (rows[i] - rows[i - 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("device")
    parser.add_argument("length", type=float)
    parser.add_argument("--width", type=float, default=1.0)
    parser.add_argument("--corner", default="tt_27C_1v80", choices=sorted(kit.CORNERS))
    parser.add_argument("--vds", type=float, default=0.5)
    args = parser.parse_args()
    rows = table(args.device, args.length, args.width, args.corner, args.vds)
    print(f"# {args.device} W={args.width} L={args.length} at {args.corner}, |Vds|={args.vds}")
    print(f"{'|Vgs| V':>8} {'Id A':>10} {'gm/Id 1/V':>10} {'Id/W A/um':>10} {'gm/gds':>8} {'Cgg fF':>8}")
    for row in rows[::10]:
        print(f"{row[0]:8.3f} {row[1]:10.3e} {row[2]:10.2f} {row[3]:10.3e} {row[4]:8.1f} {row[5]*1e15:8.2f}")


if __name__ == "__main__":
    main()
