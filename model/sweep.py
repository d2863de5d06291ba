"""Settling against step size and position: the model at the four corners, with transistor points at tt and ss.

`make sweep` (not CI). For each locked corner it first runs the model bench,

    signoff sim signoff/driver.toml model --corner CORNER --out build/sweep/fit_CORNER

which fits model/driver.va at that corner (model/fit.py) and leaves its parameters (model.params), the corner's
header and cells. Then, from those files, it steps the model in unity gain into its SAR switch and capacitor, as
model/step_model.spice does: every size from 0.1 to 0.8 V in 0.1 V steps, its lower level from 0.5 V to 1.3 V less
the size in 0.1 V steps (every position in the input range), a rising edge and then the falling one back, from a
1 kOhm source with 20 ns edges. At tt_27C_1v80 and ss_m20C_1v62 the transistors (the step bench's circuit, core
extracted) take a few of the same steps. Settling to 1 mV is measured as measure/step.py measures it.

Writes build/sweep/sweep.csv (corner, source, size, low, edge, settle_us, or the reason when there is no figure) and
doc/sweep.md (the table, the worst point of each corner and source, and what failed), with the run's commit.

    python3 -m model.sweep [--jobs 4] [--reuse-fits] [--report]
        --reuse-fits takes the fits already in build/sweep; --report writes doc/sweep.md again from the CSV
"""
import argparse
import concurrent.futures
import csv
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import step as stepm
from measure import waves

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sweep"
OSDI = ROOT / "build" / "model" / "driver.osdi"
CORNERS = ["tt_27C_1v80", "ss_m20C_1v62", "sf_m20C_1v62", "ff_85C_1v98"]
TRANSISTOR_CORNERS = ["tt_27C_1v80", "ss_m20C_1v62"]
SIZES = [round(0.1 * k, 1) for k in range(1, 9)]
# transistor points (size, lower level): the smallest and largest steps, and a middle size at both ends of the range
TRANSISTOR_POINTS = [(0.1, 0.5), (0.1, 0.9), (0.1, 1.2), (0.4, 0.5), (0.4, 0.9), (0.8, 0.5)]
T_RISE, T_FALL, T_END = 20e-6, 26e-6, 32e-6   # after the start-up (the supply ramps over 10 us), as the step bench
LIMIT_US = 2.5
MAX_LIMIT_NOTE = "the specification's settling limit"


def positions(size):
    """Lower levels of a step of this size whose both ends lie within 0.5 to 1.3 V, 0.1 V apart."""
    count = int(round((0.8 - size) / 0.1)) + 1
    return [round(0.5 + 0.1 * k, 1) for k in range(count)]


# The analysis of both decks: the step's course on the capacitor, written for measure/step.py's settling
RUN = f""".control
save v(top)
tran 10n {T_END:.6g} 0 10n
wrdata step.txt v(top)
.endc
.end
"""


# The model's analysis starts from its rest without an operating point (its search fails; as model/step_model.spice)
RUN_MODEL = RUN.replace("tran 10n {T_END:.6g} 0 10n".format(T_END=T_END), "tran 10n {T_END:.6g} 0 10n uic".format(T_END=T_END))


def stimulus(low, high):
    return (f"pwl(0 {low} {T_RISE:.6g} {low} {T_RISE + 20e-9:.6g} {high} {T_FALL:.6g} {high} "
            f"{T_FALL + 20e-9:.6g} {low})")


def model_deck(params, vdd, low, high):
    pgq = re.search(r"\bvo1h=(\S+)", params).group(1)   # the rest level of pg, where the fit held o1
    return f"""* sweep: the model, {low} V to {high} V and back
.control
pre_osdi {OSDI}
.endc
{params}
vsup vdd 0 {vdd}
vin vin 0 {stimulus(low, high)}
rin vin inp 1k
ncore vdd 0 inp out pg itl drvcore
nout vdd 0 pg out drvout
nsar out top 0 sar
.ic v(out)={low} v(top)={low} v(pg)={pgq}
{RUN_MODEL}"""


def transistor_deck(fit, low, high):
    return f"""* sweep: the transistors, {low} V to {high} V and back (the step bench's circuit)
.include {fit / 'header.spice'}
.include {fit / 'cells.spice'}
.include {ROOT / 'cells' / 'driver.spice'}
.include {ROOT / 'benches' / 'sar_front.spice'}
vsup vsrc 0 pwl(0 0 10u {{vdd}})
rsup vsrc vdd 10
vin vin 0 {stimulus(low, high)}
rin vin inp 1k
xdut vdd 0 inp out out tail driver
vsar vdd_sar 0 {{vdd}}
vclk clks 0 {{vdd}}
rclk clks clk 100
xsar vdd_sar 0 out top clk sar_front
{RUN}"""


def run_point(job):
    corner, source, size, low, folder, deck, home = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, HOME=str(home))   # the sign-off's .spiceinit (ngbehavior, no model check) for the kit
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    rows = []
    for edge, start, stop in (("rise", T_RISE, T_FALL - 10e-9), ("fall", T_FALL, T_END)):
        row = {"corner": corner, "source": source, "size": size, "low": low, "edge": edge}
        if run.returncode != 0:
            row["settle_us"], row["note"] = "", f"ngspice exited {run.returncode}"
        else:
            try:
                t, (top,) = waves.load(folder / "step.txt", 1)
                row["settle_us"], row["note"] = f"{stepm.settle(t, top, start, stop):.4f}", ""
            except waves.MeasureError as error:
                row["settle_us"], row["note"] = "", str(error)
        rows.append(row)
    return rows


def fit_corner(corner, reuse=False):
    """Fit the model at the corner (the model bench); signoff sim's own exit status also reports missed rows
    (model_agreement), so the bench's success is read from its command's log and the parameters it wrote."""
    out = OUT / f"fit_{corner}"
    folder = out / "spec" / "model" / corner
    if not (reuse and (folder / "model.params").is_file()):
        run = subprocess.run(["signoff", "sim", "signoff/driver.toml", "model", "--corner", corner, "--out", str(out)],
                             cwd=ROOT, capture_output=True, text=True)
        (OUT / f"fit_{corner}.log").write_text(run.stdout + run.stderr)
        if "exited with" in run.stdout or "model_settle_rise_us" not in run.stdout:
            raise SystemExit(f"model/sweep.py: the model bench failed at {corner}: see {OUT / f'fit_{corner}.log'}")
    if not (folder / "model.params").is_file():
        raise SystemExit(f"model/sweep.py: the model bench left no parameters at {corner}: see {folder}")
    return folder, out / "spice"


def vdd_of(header):
    for line in header.read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise SystemExit(f"model/sweep.py: {header} sets no vdd")


def sweep(jobs, reuse):
    OUT.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        fits = dict(zip(CORNERS, pool.map(lambda c: fit_corner(c, reuse), CORNERS)))
    work = []
    for corner, (fit, home) in fits.items():
        params, vdd = (fit / "model.params").read_text(), vdd_of(fit / "header.spice")
        for size in SIZES:
            for low in positions(size):
                high = round(low + size, 1)
                work.append((corner, "model", size, low, OUT / corner / f"model_{size}_{low}",
                             model_deck(params, vdd, low, high), home))
        if corner in TRANSISTOR_CORNERS:
            for size, low in TRANSISTOR_POINTS:
                high = round(low + size, 1)
                work.append((corner, "transistors", size, low, OUT / corner / f"tran_{size}_{low}",
                             transistor_deck(fit, low, high), home))
    rows = []
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for result in pool.map(run_point, work):
            rows.extend(result)
    with open(OUT / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["corner", "source", "size", "low", "edge", "settle_us", "note"])
        writer.writeheader()
        writer.writerows(rows)
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (OUT / "run.txt").write_text(f"{commit}{' with uncommitted changes' if dirty else ''}\n{stamp}\n")


def report():
    rows = list(csv.DictReader(open(OUT / "sweep.csv")))
    commit, stamp = (OUT / "run.txt").read_text().splitlines()[:2]
    lines = ["# Settling against step size and position", "",
             f"Generated by model/sweep.py (`make sweep`); do not edit by hand. Run on {stamp}, commit {commit}.", "",
             "The model is model/driver.va fitted at each corner by the model bench (model/fit.py, from block "
             "simulations with the core extracted); the transistor points are the step bench's circuit with the core "
             "extracted. Each step goes from its lower level up by its size at 20 us and back at 26 us (the transistors' supply ramps over the first 10 us), from 1 kOhm "
             "with 20 ns edges, the switch closed; settling is to 1 mV on the 5 pF capacitor, from the start of the "
             "input edge (measure/step.py). The limit is 2.5 us on every edge. Not a sign-off and not CI.", ""]
    lines += ["## Worst point of each corner and source", "",
              "| corner | source | worst settling (us) | at size (V) | lower level (V) | edge | points | over 2.5 us | no figure |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for source in ("model", "transistors"):
            mine = [r for r in rows if r["corner"] == corner and r["source"] == source]
            if not mine:
                continue
            good = [r for r in mine if r["settle_us"]]
            worst = max(good, key=lambda r: float(r["settle_us"])) if good else None
            over = sum(1 for r in good if float(r["settle_us"]) > LIMIT_US)
            lines.append(f"| {corner} | {source} | {worst['settle_us'] if worst else '–'} | "
                         f"{worst['size'] if worst else '–'} | {worst['low'] if worst else '–'} | "
                         f"{worst['edge'] if worst else '–'} | {len(mine)} | {over} | {len(mine) - len(good)} |")
    lines += ["", "## Model against transistors at the same points", "",
              "| corner | size (V) | lower level (V) | edge | model (us) | transistors (us) | difference |",
              "|---|---|---|---|---|---|---|"]
    for r in rows:
        if r["source"] != "transistors":
            continue
        m = next((x for x in rows if x["source"] == "model" and x["corner"] == r["corner"] and x["size"] == r["size"]
                  and x["low"] == r["low"] and x["edge"] == r["edge"]), None)
        diff = (f"{(float(m['settle_us']) - float(r['settle_us'])) / float(r['settle_us']) * 100:+.0f}%"
                if m and m["settle_us"] and r["settle_us"] and float(r["settle_us"]) > 0 else "–")
        lines.append(f"| {r['corner']} | {r['size']} | {r['low']} | {r['edge']} | "
                     f"{(m['settle_us'] or m['note']) if m else '–'} | {r['settle_us'] or r['note']} | {diff} |")
    for corner in CORNERS:
        lines += ["", f"## {corner}: the model, settling (us) by size and lower level (rise / fall)", ""]
        lows = sorted({r["low"] for r in rows if r["corner"] == corner}, key=float)
        lines.append("| size (V) | " + " | ".join(f"from {low} V" for low in lows) + " |")
        lines.append("|---" * (len(lows) + 1) + "|")
        for size in SIZES:
            cells = []
            for low in lows:
                pair = [r for r in rows if r["corner"] == corner and r["source"] == "model"
                        and float(r["size"]) == size and r["low"] == low]
                if not pair:
                    cells.append("")
                    continue
                rise = next(r for r in pair if r["edge"] == "rise")
                fall = next(r for r in pair if r["edge"] == "fall")
                cells.append(f"{rise['settle_us'] or 'no figure'} / {fall['settle_us'] or 'no figure'}")
            lines.append(f"| {size} | " + " | ".join(cells) + " |")
    failures = [r for r in rows if not r["settle_us"]]
    lines += ["", "## Points with no figure", ""]
    lines += [f"- {r['corner']}, {r['source']}, {r['size']} V from {r['low']} V, {r['edge']}: {r['note']}"
              for r in failures] or ["None."]
    lines += ["", "Plot: doc/plots/sweep.png (doc/plots/sweep.py, from build/sweep/sweep.csv).", ""]
    (ROOT / "doc" / "sweep.md").write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--report", action="store_true")
    parser.add_argument("--reuse-fits", action="store_true", help="take the fits already in build/sweep")
    args = parser.parse_args()
    if not args.report:
        if not OSDI.is_file():
            raise SystemExit(f"model/sweep.py: {OSDI} is missing: run make model")
        sweep(args.jobs, args.reuse_fits)
    report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
