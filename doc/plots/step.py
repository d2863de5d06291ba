"""Draw the datasheet's step-response plot (doc/plots/step.png) from step-bench runs.

    make plots

runs `signoff sim signoff/driver.toml step` at the five locked corners (core extracted, the rest schematic) and then this script, which
reads each corner's step.txt (wrdata: time, v(top), v(inp), v(ng)) from the run folder given and plots the
capacitor's voltage for the rising and the falling step, with the 1 mV band around the settled value.
The PNG is generated; this script is its source.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt_27C_1v80", "ss_m20C_1v62", "sf_m20C_1v62", "ff_85C_1v98", "fs_85C_1v98"]


def main(spec_folder, out):
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex="col")
    for corner in CORNERS:
        data = np.loadtxt(Path(spec_folder, "step", corner, "step.txt"))
        t, top, inp = data[:, 0], data[:, 1], data[:, 3]
        for col, (start, stop) in enumerate(((20e-6, 29.99e-6), (30e-6, 40e-6))):
            keep = (t >= start - 0.2e-6) & (t <= start + 3e-6)
            final = np.mean(top[(t > stop - 0.5e-6) & (t <= stop)])
            x = (t[keep] - start) * 1e6
            axes[0, col].plot(x, top[keep], label=corner)
            axes[1, col].plot(x, (top[keep] - final) * 1e3, label=corner)
            if corner == CORNERS[0]:
                axes[0, col].plot(x, inp[keep], "k:", lw=0.8, label="input (inp)")
    for col, edge in enumerate(("rising 0.5 to 1.3 V", "falling 1.3 to 0.5 V")):
        axes[0, col].set_title(f"Step on the 5 pF sampling capacitor, {edge}", fontsize=9)
        axes[0, col].set_ylabel("v(top) [V]")
        axes[1, col].set_ylim(-5, 5)
        axes[1, col].axhspan(-1, 1, color="0.9")
        axes[1, col].axvline(2.5, color="r", lw=0.8)
        axes[1, col].set_ylabel("error [mV]")
        axes[1, col].set_xlabel("time from the input edge [us]")
    axes[0, 0].legend(fontsize=7)
    fig.text(0.01, 0.005, "core extracted, rest schematic; signoff sim step (benches/step.spice); grey: 1 mV band; red: 2.5 us", fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
