"""Draw the datasheet's loop-gain plot (doc/plots/loop.png) from loop- and boost-bench runs.

    python3 doc/plots/loop.py FOLDER [FOLDER ...] doc/plots/loop.png

Each FOLDER is the --out folder of one corner's run of

    signoff sim signoff/driver.toml loop boost --corner CORNER --out FOLDER --samples 0

(core extracted, the rest schematic). Such a run holds, for each bench and each vcm of the rows gain, pm and
pm_boost (0.5, 0.9, 1.3 V), FOLDER/spec/BENCH/CORNER_vcm_V/loop_closed.txt and loop_open.txt: the voltage and
current injection ratios of the closed unity-gain loop at the out-to-inn wire, into the SAR's 5 pF with the switch
closed and open, which measure.ac turns into the loop gain T. benches/loop.spice takes them at rest,
benches/boost.spice with the tail forced to its largest boosted current.

The plot draws |T| in dB and the phase of T (unwrapped from the lowest frequency, 0 at DC) against frequency, at
rest (left) and boosted (right), one colour a corner. Of the six loops of a corner and state (three vcm, switch
closed and open) it draws the one with the least phase margin, the corner's figure of the rows pm and pm_boost;
the legend gives that margin and where it was taken, by measure.ac's own definition. The phase line at
-125 degrees is the 55-degree limit. The PNG is generated; this script is its source.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import ac  # noqa: E402

CORNERS = ["tt_27C_1v80", "ss_m20C_1v62", "sf_m20C_1v62", "ff_85C_1v98", "fs_85C_1v98"]
VCMS = ["0.5", "0.9", "1.3"]
STATES = [("loop", "at rest (loop bench)"), ("boost", "tail at its largest boost (boost bench)")]
PM_MIN = 55


def corner_of(folder):
    """The corner whose runs a folder holds (its spec/loop/ names CORNER_vcm_V)."""
    found = {p.name.rsplit("_vcm_", 1)[0] for p in Path(folder, "spec", "loop").glob("*_vcm_*")}
    if len(found) != 1 or not found <= set(CORNERS):
        raise SystemExit(f"{folder}: expected the runs of one locked corner in spec/loop/, found {sorted(found)}")
    return found.pop()


def worst_loop(folder, bench, corner):
    """(pm, f, T, vcm, switch) of the loop with the least phase margin among the three vcm and both switch states."""
    worst = None
    for vcm in VCMS:
        run = Path(folder, "spec", bench, f"{corner}_vcm_{vcm}")
        for switch in ("closed", "open"):
            path = run / f"loop_{switch}.txt"
            if not path.is_file():
                why = (run / "bias.off").read_text().strip() if (run / "bias.off").is_file() else "no file"
                raise SystemExit(f"{path}: missing ({why})")
            f, loop = ac.load_loop(path)
            pm, _ = ac.phase_margin(f, loop)
            if worst is None or pm < worst[0]:
                worst = (pm, f, loop, vcm, switch)
    return worst


def main(folders, out):
    runs = {corner_of(folder): folder for folder in folders}
    missing = [c for c in CORNERS if c not in runs]
    if missing:
        raise SystemExit(f"no run folder for {', '.join(missing)}")
    fig, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True)
    for col, (bench, title) in enumerate(STATES):
        for corner in CORNERS:
            pm, f, loop, vcm, switch = worst_loop(runs[corner], bench, corner)
            phase = np.degrees(np.unwrap(np.angle(loop)))
            label = f"{corner}: PM {pm:.1f} deg (vcm {vcm} V, switch {switch})"
            line, = axes[0, col].semilogx(f, 20 * np.log10(np.abs(loop)), lw=1.2, label=label)
            axes[1, col].semilogx(f, phase, lw=1.2, color=line.get_color())
        axes[0, col].set_title(f"Loop gain T, {title}", fontsize=9)
        axes[0, col].axhline(0, color="k", lw=0.6)
        axes[0, col].set_ylim(-40, 90)
        axes[0, col].set_ylabel("|T| [dB]")
        axes[1, col].axhline(-180, color="k", lw=0.6)
        axes[1, col].axhline(-180 + PM_MIN, color="r", lw=0.8)
        axes[1, col].set_ylim(-300, 10)
        axes[1, col].set_yticks(range(-270, 1, 45))
        axes[1, col].set_ylabel("phase of T [deg]")
        axes[1, col].set_xlabel("frequency [Hz]")
        axes[1, col].set_xlim(10, 1e8)
        axes[1, col].legend(*axes[0, col].get_legend_handles_labels(), fontsize=6.5, loc="lower left")
        for ax in axes[:, col]:
            ax.grid(True, which="major", color="0.9", lw=0.6)
    fig.text(0.01, 0.005, "core extracted, rest schematic; signoff sim loop boost (benches/loop.spice, benches/boost.spice);\n"
             "each corner's loop of least phase margin over vcm 0.5/0.9/1.3 V and switch closed/open; red: 55 deg margin",
             fontsize=6.5)
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: loop.py FOLDER [FOLDER ...] OUT.png")
    main(sys.argv[1:-1], sys.argv[-1])
