"""Settling against step size and position: doc/plots/sweep.png, from model/sweep.py's build/sweep/sweep.csv.

Left: the worst settling over every position against the step's size, each corner on the model (lines) and the
transistor points at tt and ss (markers; their worst over the positions run). Right: at typical, settling against
the step's lower level for each size, rising and falling edge. The 2.5 us limit is drawn on both.

    python3 doc/plots/sweep.py build/sweep/sweep.csv doc/plots/sweep.png
"""
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt_27C_1v80", "ss_m20C_1v62", "sf_m20C_1v62", "ff_85C_1v98"]


def main(source, target):
    rows = [r for r in csv.DictReader(open(source)) if r["settle_us"]]
    if not rows:
        raise SystemExit(f"{source}: no settling figures")
    fig, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2", "C3"]):
        for src, style in (("model", "-"), ("transistors", "o")):
            worst = defaultdict(float)
            for r in rows:
                if r["corner"] == corner and r["source"] == src:
                    worst[float(r["size"])] = max(worst[float(r["size"])], float(r["settle_us"]))
            if worst:
                sizes = sorted(worst)
                left.plot(sizes, [worst[s] for s in sizes], style, color=colour,
                          label=f"{corner} ({'model' if src == 'model' else 'transistors'})")
    left.axhline(2.5, color="k", lw=0.8, ls="--")
    left.set_xlabel("step size (V)")
    left.set_ylabel("worst settling to 1 mV (us)")
    left.set_title("Worst over positions and edges")
    left.legend(fontsize=6)
    for edge, style in (("rise", "-"), ("fall", "--")):
        for size in sorted({float(r["size"]) for r in rows}):
            pts = sorted((float(r["low"]), float(r["settle_us"])) for r in rows
                         if r["corner"] == "tt_27C_1v80" and r["source"] == "model" and r["edge"] == edge
                         and float(r["size"]) == size)
            if pts:
                right.plot([p[0] for p in pts], [p[1] for p in pts], style, marker=".",
                           label=f"{size:.1f} V {edge}" if edge == "rise" or size in (0.1, 0.8) else None)
    right.axhline(2.5, color="k", lw=0.8, ls="--")
    right.set_xlabel("lower level of the step (V)")
    right.set_ylabel("settling to 1 mV (us)")
    right.set_title("tt_27C_1v80, model: rise (solid), fall (dashed)")
    right.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
