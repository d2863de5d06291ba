"""The model bench: fit model/driver.va from block simulations at one corner, then judge it against the transistors.

Run by signoff as the command of the bench `model` (signoff/driver.toml), once a corner, from the project's root,
with SIGNOFF_HEADER (models, corner, temperature, vdd), SIGNOFF_NETLIST (the cells: the core extracted from its
layout, the others on their schematic, the SAR clock's inverters), SIGNOFF_DIR (the run's folder) and SIGNOFF_VDD.

1. Block decks (model/fit/*.spice), each biased by the reference cells/ref.spice at the corner (R3-9):
   core_dc (the boost law and the pair's transfer against vd, the load mirror diode's Vsg; the largest and the rest
   tail against the higher gate), core_ac at vcm 0.5, 0.9 and 1.3 V (gm1 at rest and boosted, the mirror pole, o1's
   resistance and capacitance, the tail node's capacitance), core_step (the tail's and o1's courses through the
   driver's own edges, ramps, a 0.1 V step, rings after a boost and from rest), out_dc (MP's law), ab_dc (the
   floating pair's and MN's laws), out_ac (capacitances, Cc, Rz, ng's pole, and ng's large-signal course with pg
   stepped), switch (the SAR switch's Ron at 0.5, 0.9, 1.3 V and the sampling capacitance).
2. The fit (fit_parameters): every parameter of model/driver.va from those figures and curves.
3. The model's step and the transistors' step (model/step_model.spice, model/step_transistors.spice: the step bench's
   circuit): 0.5 to 1.3 V and back from 1 kOhm with 20 ns edges, the switch closed. Settling to 1 mV on the
   capacitor as measure/step.py takes it. The transistors' step is only the judge, never an input of the fit.

Prints, as "name = number": settle_err_pct (the worse edge's |model - transistors| / transistors, in percent),
model_settle_rise_us and model_settle_fall_us (the model's own settling), tran_settle_rise_us and
tran_settle_fall_us, and every fitted parameter (p_NAME, in SI units). Exits non-zero when a simulation fails
or a fit has no data to work on.

    python3 -m model.fit        as signoff runs it (MODEL_JOBS: block decks run at once, default 4)

The settling sweep against step size and position is model/sweep.py (make sweep).
"""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import step as stepm
from measure import waves

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "model" / "fit"
OSDI = ROOT / "build" / "model" / "driver.osdi"
VCMS = ("0.5", "0.9", "1.3")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class FitError(Exception):
    """A simulation failed or gave no data to fit: the bench must fail."""


# ---------------------------------------------------------------------------------------------------------------
# Running decks

class Runner:
    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, Path(folder), float(vdd)
        text = Path(netlist).read_text()
        # the extracted core keeps its inner nets as xp_sa; the schematic as xp.sa
        self.prefix = "xp_" if re.search(r"\bxp_sa\b", text) else "xp."
        self.rulers = _outstage_rulers(text)

    def deck(self, name, tag, subs=(), osdi=False):
        """Run model/fit/NAME.spice (or a model/ deck) as TAG in its own folder; return (folder, figures)."""
        source = FIT / f"{name}.spice" if (FIT / f"{name}.spice").exists() else ROOT / "model" / f"{name}.spice"
        body = source.read_text().split("\n", 1)[1]
        for old, new in list(subs) + [("%P%", self.prefix), ("%VDDM%", f"{self.vdd - 0.1:.4g}"),
                                       ("%VDD%", f"{self.vdd:.4g}"), ("%RULERS%", self.rulers)]:
            body = body.replace(old, new)
        folder = self.folder / tag
        folder.mkdir(parents=True, exist_ok=True)
        head = [f"* {tag}: {source.relative_to(ROOT)} at this corner"]
        if osdi:
            head += [".control", f"pre_osdi {OSDI}", ".endc"]
        head += [f".include {self.header}", f".include {self.netlist}",
                 f".include {ROOT / 'cells' / 'driver.spice'}", f".include {ROOT / 'benches' / 'sar_front.spice'}"]
        (folder / "run.sp").write_text("\n".join(head) + "\n" + body)
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / "run.log").write_text(log)
        bad = [line for line in log.splitlines() if re.match(r"\s*(Error|error)\b", line) or "simulation(s) aborted" in line
               or "Timestep too small" in line]
        if run.returncode != 0 or bad:
            raise FitError(f"{tag}: ngspice failed (exit {run.returncode}): {'; '.join(bad[:3]) or log[-300:]}")
        figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise FitError(f"{tag}: {match.group(1)} printed as {match.group(2)!r}") from None
        return folder, figures


def _outstage_rulers(text):
    """Copies of the output stage's Cc and Rz (cells/outstage.spice's xcc and xrz as the netlist has them), on the
    ruler nodes of out_ac.spice: whatever the netlist holds is what is measured."""
    body = re.search(r"^\.subckt outstage .*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise FitError("the netlist has no outstage subcircuit")
    cc = re.search(r"^xcc\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$", body.group(0), re.M | re.I)
    rz = re.search(r"^xrz\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_high_po\s.*)$", body.group(0), re.M | re.I)
    if not cc or not rz:
        raise FitError("the outstage subcircuit has no xcc (cap_mim_m3_1) or xrz (res_high_po) line to copy")
    strip = lambda line: line.split("$")[0].strip()
    return f"xccr cr 0 {strip(cc.group(1))}\nxrzr rr 0 0 {strip(rz.group(1))}"


def need(figures, tag, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{tag}: printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# ---------------------------------------------------------------------------------------------------------------
# Fitting helpers

def nelder_mead(cost, x0, step, iterations=600):
    """Minimise cost from x0 (a plain simplex search; deterministic)."""
    n = len(x0)
    simplex = [np.array(x0, float)] + [np.array(x0, float) + np.eye(n)[i] * step[i] for i in range(n)]
    values = [cost(x) for x in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex, values = [simplex[i] for i in order], [values[i] for i in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        fr = cost(reflected)
        if fr < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            fe = cost(expanded)
            simplex[-1], values[-1] = (expanded, fe) if fe < fr else (reflected, fr)
        elif fr < values[-2]:
            simplex[-1], values[-1] = reflected, fr
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            fc = cost(contracted)
            if fc < values[-1]:
                simplex[-1], values[-1] = contracted, fc
            else:
                simplex = [simplex[0]] + [simplex[0] + 0.5 * (s - simplex[0]) for s in simplex[1:]]
                values = [values[0]] + [cost(s) for s in simplex[1:]]
    best = int(np.argmin(values))
    return simplex[best], values[best]


def ekv(v, vt, m):
    return np.log1p(np.exp(np.clip((v - vt) / m, -60, 60))) ** 2


def fit_ekv(v, i, what):
    """is, vt, m of i = is ln(1 + exp((v - vt)/m))^2, least squares on log i (is solved for each vt, m)."""
    keep = i > 0
    v, li = v[keep], np.log(i[keep])
    if len(v) < 8:
        raise FitError(f"{what}: fewer than 8 points to fit")
    best = None
    for m in np.linspace(0.03, 0.25, 45):
        for vt in np.linspace(v.min() - 0.3, v.max(), 120):
            shape = np.log(ekv(v, vt, m) + 1e-300)
            lis = np.mean(li - shape)
            err = np.mean((li - shape - lis) ** 2)
            if best is None or err < best[0]:
                best = (err, math.exp(lis), vt, m)
    err, is_, vt, m = best
    refine, _ = nelder_mead(lambda x: np.mean((li - np.log(x[0]) - np.log(ekv(v, x[1], x[2]) + 1e-300)) ** 2)
                            if x[0] > 0 and x[2] > 0.005 else 1e9, [is_, vt, m], [is_ * 0.2, 0.01, 0.005])
    return float(refine[0]), float(refine[1]), float(refine[2])


def smin(a, b, p):
    return (a ** -p + b ** -p) ** (-1.0 / p)


def ihead(vh, gh, vh0, wh):
    return gh * wh * np.log1p(np.exp(np.clip((vh - vh0) / wh, -60, 60))) + 1e-12


def boost_h(u, pb):
    """The boost's share of the clamp against the excess u that the detector's diode carries (as model/driver.va)."""
    u = np.maximum(u, 0.0)
    return u / (1 + u ** pb) ** (1 / pb)


def mirror_course(t, vd, it, p, cm):
    """The o1 current (o1 held at vo1h) against time for a differential input vd(t) at tail it(t), as model/driver.va:
    the load mirror's gate line (the diode's Vsg u) on cm by backward Euler."""
    sh = pair(it, vd, p)
    i1 = 0.5 * p["ao1"] * it * (1 + sh)
    i2 = 0.5 * p["ao1"] * it * (1 - sh)
    idio = lambda u: p["isd"] * math.log1p(math.exp(min((u - p["vtd"]) / p["md"], 60))) ** 2
    u = p["vtd"]
    for _ in range(60):   # the rest: Id(u) = I2 at the start
        u -= (idio(u) - i2[0]) / (p["isd"] * _dekv(u, p["vtd"], p["md"]) + 1e-15)
    out = np.empty_like(t)
    for n in range(len(t)):
        dt = t[n] - t[n - 1] if n else 0.0
        if dt > 0:
            un = u
            for _ in range(30):   # Newton on u' = u - dt (Id(u') - I2) / cm
                f = un - u + dt * (idio(un) - i2[n]) / cm
                fp = 1 + dt * p["isd"] * _dekv(un, p["vtd"], p["md"]) / cm
                step = f / fp
                un -= step
                if abs(step) < 1e-9:
                    break
            u = un
        out[n] = idio(u) - i1[n] + p["io1r"]
    return out


def shape(x, pp):
    """The degenerated pair's transfer (as model/driver.va): linear up to its knee, then one side cut off."""
    return x / (1 + np.abs(x) ** pp) ** (1 / pp)


def pair(it, vd, p):
    """The pair's imbalance at tail it (as model/driver.va): (I1 - I2) / (ao1 it)."""
    vs = p["ao1"] * it / (p["gm1"] * (it / p["itr"]) ** p["beta"])
    return shape(vd / vs, p["pp"])


def excesses(it, vd, p, vdz, sw):
    """Rectifier A's and B's excess (as model/driver.va), without the kick."""
    share = it / p["itr"] * pair(it, vd, p)
    t0 = math.tanh(vdz * p["gm1"] / (p["ao1"] * p["itr"]))
    return (share - t0) / sw, (-share - t0) / sw


def law(vd, vh, p, vdz, sw, pb, rounds=60):
    """The DC boost law (as model/driver.va at rest, D = r+): the tail against vd and the higher gate, a fixed point
    since the excess grows with the tail that flows; from the rest tail, half steps."""
    rest = p["itr"] * (1 + p["lr"] * (vh - 0.9))
    head = ihead(vh, p["gh"], p["vh0"], p["wh"])
    it = smin(head, rest, p["ph"])
    for _ in range(rounds):
        ra, rb = excesses(it, vd, p, vdz, sw)
        new = smin(head, rest + (p["icl"] - p["itr"]) * boost_h(np.maximum(ra, 0) + np.maximum(rb, 0), pb), p["ph"])
        it = 0.5 * (it + new)
    return it


def boost_course(t, vp, vn, p, x):
    """The model's tail current against time for inputs vp(t), vn(t) (as model/driver.va): the rectifier nodes by
    backward Euler (their diodes are stiff), the tail state by exact steps of its lag.
    x = (tq, tqd, m, kk, tupr, tupf, tdn, ko, tko)."""
    tq, tqd, m, kk, tupr, tupf, tdn, ko, tko = x
    vd, vh = vp - vn, np.maximum(vp, vn)
    kick = kk * np.gradient(vh, t) * 1e-9
    head = ihead(vh, p["gh"], p["vh0"], p["wh"])
    y = [-0.15, -0.15]
    ts, hz = None, 0.0
    out = np.empty_like(t)
    it = float(smin(head[0], p["itr"] * (1 + p["lr"] * (vh[0] - 0.9)), p["ph"]))
    for k in range(len(t)):
        dt = t[k] - t[k - 1] if k else 0.0
        sa = 0.5 * (1 + math.tanh(vd[k] / 5e-3))
        ra, rb = excesses(it, vd[k], p, p["vdz"], p["sw"])
        rs = (float(ra) + kick[k] * sa, float(rb) + kick[k] * (1 - sa))
        if dt > 0:
            for side in (0, 1):
                r = rs[side]
                w = 0.5 * (1 + math.tanh(r / 0.01))
                yo, yn = y[side], y[side]
                for _ in range(30):   # Newton on y' = y + dt ((r+ - D(y')) / tq + (r- + rail(y')) / tqd)
                    rail = 1e-3 * math.exp(min(-yn / 0.02, 60))
                    d = math.exp(min((yn - 1) / m, 60))
                    f = yn - yo - dt * ((r * w - d) / tq + (r * (1 - w) + rail) / tqd)
                    fp = 1 - dt * (-d / m / tq - rail / 0.02 / tqd)
                    step = f / fp
                    yn -= step
                    if abs(step) < 1e-9:
                        break
                y[side] = yn
        dio = math.exp(min((y[0] - 1) / m, 60)) + math.exp(min((y[1] - 1) / m, 60))
        h = float(boost_h(dio, p["pb"]))
        hz = h if k == 0 else hz + (h - hz) * (1 - math.exp(-dt / tko))
        drive = p["itr"] * (1 + p["lr"] * (vh[k] - 0.9)) + (p["icl"] - p["itr"]) * h + p["icl"] * ko * max(h - hz, 0)
        ts = drive if ts is None else ts
        up = tupf + (tupr - tupf) * sa
        tau = tdn + (up - tdn) * 0.5 * (1 + math.tanh((drive - ts) * 1e6 / 0.1))
        ts += (drive - ts) * (1 - math.exp(-dt / tau))
        it = float(smin(head[k], ts, p["ph"]))
        out[k] = it
    return out


def area(y, t):
    """The integral of y over t (trapezoids; NumPy named the function trapz before 2.0)."""
    return float((np.trapezoid if hasattr(np, "trapezoid") else np.trapz)(y, t))


def lag_area(t, i, start, stop, rest, plateau):
    """The time constant of a first-order lag with the same area between the course and its end value."""
    w = (t >= start) & (t <= stop)
    return area((plateau - i[w]) / (plateau - rest), t[w])


# ---------------------------------------------------------------------------------------------------------------
# The fit

def block_runs(runner, jobs=4):
    """Every block deck of the fit, a few at a time; returns {tag: (folder, figures)}."""
    work = [("core_dc", "core_dc", ()), ("ab_dc", "ab_dc", ()), ("out_dc", "out_dc", ()),
            ("out_ac", "out_ac", ()), ("switch", "switch", ()), ("core_step", "core_step", ())]
    for vcm in VCMS:
        work.append(("core_ac", f"core_ac_{vcm}", ((".param vcm = 0.9", f".param vcm = {vcm}"),)))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {tag: pool.submit(runner.deck, name, tag, subs) for name, tag, subs in work}
        return {tag: future.result() for tag, future in futures.items()}


# The input edges of model/fit/core_step.spice (s), less the returns to balance from full overdrive at 3 and 7 us
EDGES = (1e-6, 5e-6, 9e-6, 11e-6, 13e-6, 15e-6, 16e-6, 16.15e-6, 16.6e-6, 18e-6, 18.45e-6, 19.5e-6, 20e-6, 23e-6)


def _pwl(source):
    """The PWL of model/fit/core_step.spice's input source SOURCE (before its 1 kOhm), as (times, volts)."""
    deck = (FIT / "core_step.spice").read_text()
    match = re.search(rf"^{source}\s+\S+\s+0\s+PWL\(([^)]*)\)", deck.replace("\n+", " "), re.M | re.I)
    if not match:
        raise FitError(f"model/fit/core_step.spice has no PWL source {source}")
    words = match.group(1).split()
    times = [float(w.replace("u", "e-6")) for w in words[0::2]]
    return np.array(times), np.array([float(w) for w in words[1::2]])


def fit_parameters(runs, vdd):
    p, info = {}, {}
    # --- first stage at rest and boosted (core_ac at 0.9 V; the other common modes are printed beside it)
    for vcm in VCMS:
        _, f = runs[f"core_ac_{vcm}"]
        g0, gb, ir, ifo, fm, fmb, ro, co, vos, ctl = need(f, f"core_ac_{vcm}", "gm1_rest_us", "gm1_boost_us",
                                                          "itail_rest_ua", "itail_forced_ua", "fmirror_mhz",
                                                          "fmirror_boost_mhz", "ro1_mohm", "co1_ff", "vos_core_mv",
                                                          "ctail_ff")
        info[f"gm1_rest_us_{vcm[0]}{vcm[2]}"] = g0
        info[f"gm1_boost_us_{vcm[0]}{vcm[2]}"] = gb
        if vcm == "0.9":
            p["gm1"], p["fm"], p["ro1"] = g0 * 1e-6, fm * 1e6, ro * 1e6
            p["beta"] = math.log(gb / g0) / math.log(ifo / ir)
            info["fmirror_boost_mhz"] = fmb
            info["ctail_ff"] = ctl
            p["io1r"] = vos * 1e-3 * g0 * 1e-6
            p["vo1h"] = vdd - 0.6
            co1 = co * 1e-15
    # --- boost law (core_dc): rest and largest tail against the higher gate, then against vd
    folder, _ = runs["core_dc"]
    vh_data = waves.load(folder / "core_dc_vh.txt", 4)
    vh, itp, itn, itz, iop = vh_data[0], *vh_data[1]
    imax = 0.5 * (itp + itn)
    at = lambda x, y: float(np.interp(x, vh, y))
    itr = at(0.9, itz)
    p["itr"] = itr
    p["lr"] = (at(1.3, itz) - at(0.9, itz)) / (0.4 * itr)
    p["icl"] = at(1.3, imax) - itr * p["lr"] * 0.4
    use = (vh >= 0.35) & (vh <= 1.4)
    rest_line = lambda v: itr * (1 + p["lr"] * (v - 0.9))
    full_line = lambda v: p["icl"] + itr * p["lr"] * (v - 0.9)

    def head_cost(x):
        gh, vh0, wh, ph = x
        if gh <= 0 or wh <= 0.002 or ph < 1:
            return 1e9
        a = smin(ihead(vh[use], gh, vh0, wh), full_line(vh[use]), ph)
        b = smin(ihead(vh[use], gh, vh0, wh), rest_line(vh[use]), ph)
        return np.mean(np.log(a / imax[use]) ** 2) + np.mean(np.log(b / itz[use]) ** 2)
    (gh, vh0, wh, ph), _ = nelder_mead(head_cost, [35e-6, 0.42, 0.04, 4.0], [5e-6, 0.03, 0.01, 1.0], 1500)
    p.update(gh=gh, vh0=vh0, wh=wh, ph=ph)
    vd_data = waves.load(folder / "core_dc_vd.txt", 4)
    vd, ita, io1, vsgm = vd_data[1]
    vhd = 0.9 + np.abs(vd) / 2
    full = np.abs(vd) > 0.75
    p["ao1"] = float(np.mean(np.abs(io1[full]) / ita[full]))
    # the pair's knee: its imbalance -io1 / (ao1 It) against vd / Vs(It), where the tail is boosted and the pair is
    # off balance (|vd| over 60 mV), as the model takes it; fitted on the log of the side that is shutting off,
    # (1 - |f|) / 2, since the load mirror follows that side's current down to a few nA while the output slews
    vs_d = p["ao1"] * ita / (p["gm1"] * (ita / itr) ** p["beta"])
    off = np.abs(vd) > 0.06
    frac = np.clip(np.abs(io1[off]) / (p["ao1"] * ita[off]), 0.0, 1.0)
    xs = np.abs(vd[off]) / vs_d[off]
    side = lambda f: np.log((1 - f) / 2 + 1e-5)
    p["pp"] = float(min((np.mean((side(shape(xs, q)) - side(frac)) ** 2), q) for q in np.linspace(1.5, 16, 117))[1])
    # the load mirror's diode: its current is I2 = (ao1 It + io1) / 2 (its copy gives io1 = I2 - I1), against its Vsg
    i2d = 0.5 * (p["ao1"] * ita + io1)
    keep = (i2d > 5e-9) & (i2d < 50e-6)
    p["isd"], p["vtd"], p["md"] = fit_ekv(vsgm[keep], i2d[keep], "the load mirror's diode")
    vsg_rest = float(np.interp(0.0, vd, vsgm))
    info["vsg_mirror_rest_v"] = vsg_rest

    def law_cost(x):
        vdz, sw, pb = x
        if vdz < 0 or sw <= 1e-3 or pb < 0.5:
            return 1e9
        return np.mean(np.log(law(vd, vhd, p, vdz, sw, pb) / ita) ** 2)
    (vdz, sw, pb), _ = nelder_mead(law_cost, [0.022, 0.1, 2.0], [0.005, 0.03, 0.5], 800)
    p.update(vdz=vdz, sw=sw, pb=pb)
    # --- boost dynamics (core_step): the detector's lag, the build-up on each edge and the decay, fitted to the
    # tail's course with the law above (boost_course mirrors model/driver.va); starting from the areas of lags
    folder, _ = runs["core_step"]
    t, (it, io1s) = waves.load(folder / "core_step.txt", 2)
    avg = lambda a, b: float(np.mean(it[(t > a) & (t < b)]))
    start = {}
    for name, edge, rest, plateau in (("tupr", 1e-6, avg(0.5e-6, 0.99e-6), avg(2.7e-6, 2.99e-6)),
                                      ("tupf", 5e-6, avg(4.5e-6, 4.99e-6), avg(6.7e-6, 6.99e-6))):
        if plateau < 2 * rest:
            raise FitError(f"core_step: the tail never boosted at {edge * 1e6:g} us (rest {rest * 1e6:.3g} uA, "
                           f"plateau {plateau * 1e6:.3g} uA)")
        start[name] = max(lag_area(t, it, edge, edge + 1.99e-6, rest, plateau), 5e-9)
    rest, plateau = avg(10.5e-6, 10.99e-6), avg(12.5e-6, 12.99e-6)
    if plateau < 2 * rest:
        raise FitError(f"core_step: no boost at 0.1 V of input (rest {rest * 1e6:.3g} uA, plateau {plateau * 1e6:.3g} uA)")
    start["tdn"] = max(lag_area(t, it, 13e-6, 14.99e-6, plateau, avg(14.5e-6, 14.99e-6)), 5e-9)
    info["itail_vd100mv_ua"] = plateau * 1e6
    grid = np.arange(0.5e-6, 26e-6, 4e-9)
    vp = np.interp(grid, *_pwl("Vp"))
    vn = np.interp(grid, *_pwl("Vn"))
    meas = np.interp(grid, t, it)
    # the 30 ns after each input edge carry the tail node's C dv/dt through Rs (R3-7), which the model has not; and
    # the returns to balance from full overdrive (3 and 7 us) are left out: there the side that was off must first
    # charge its sense node again, which a settling loop, whose input passes through balance gradually, never sees
    keep = np.ones_like(grid, bool)
    for edge in EDGES:
        keep &= ~((grid >= edge) & (grid < edge + 30e-9))
    for edge in (3e-6, 7e-6):
        keep &= ~((grid >= edge) & (grid < edge + 2e-6))

    # time constants kept within 2 ns (a fifth of the step's 10 ns time step) and 2 us; the diode's slope m within
    # 0.01 and 0.3, the kick kk under 1e4, the clamp's overshoot ko under 1
    bounded = lambda lx: np.clip(np.exp(lx), [2e-9, 2e-9, 0.01, 0.0, 2e-9, 2e-9, 2e-9, 0.0, 2e-9],
                                 [2e-6, 2e-6, 0.3, 1e4, 2e-6, 2e-6, 2e-6, 1.0, 2e-6])

    def dyn_cost(lx):
        return float(np.mean(((boost_course(grid, vp, vn, p, bounded(lx)) - meas)[keep] * 1e6) ** 2))
    x0 = np.log([500e-9, 50e-9, 0.1, 400, 20e-9, 20e-9, 30e-9, 0.15, 200e-9])
    best, cost = nelder_mead(dyn_cost, x0, [0.4] * 9, 800)
    (p["tq"], p["tqd"], p["m"], p["kk"], p["tupr"], p["tupf"], p["tdn"], p["ko"],
     p["tko"]) = (float(v) for v in bounded(best))
    info["boost_course_rms_ua"] = math.sqrt(cost)
    # the tail node's capacitance to ground: at 9 us both inputs rise together from 0.5 to 0.9 V (no boost), and
    # the tail node's charge passes through Rs, where the tail is read: its area over the rise (R3-7)
    win = (t >= 9e-6) & (t <= 9.15e-6)
    base = avg(8.8e-6, 8.99e-6)
    p["ct"] = max(area(it[win] - base, t[win]) / 0.4, 0.0)
    # the load mirror's gate line: its capacitance, fitted to the o1 current of the same step (o1 held), the pair's
    # currents taken at the tail that flowed there (mirror_course mirrors model/driver.va); every segment counts here,
    # the returns from full overdrive most, where the mirror comes back from no current at all. Beside it, the value
    # that the diode's gm at rest and the mirror's small-signal pole (core_ac) give.
    it_g, io1_g = np.interp(grid, t, it), np.interp(grid, t, io1s)
    near = np.ones_like(grid, bool)
    for edge in EDGES + (3e-6, 7e-6):
        near &= ~((grid >= edge) & (grid < edge + 30e-9))
    info["cm_from_pole_pf"] = p["isd"] * _dekv(vsg_rest, p["vtd"], p["md"]) / (2 * math.pi * p["fm"]) * 1e12
    trials = [(float(np.mean(((mirror_course(grid, vp - vn, it_g, p, c) - io1_g)[near] * 1e6) ** 2)), c)
              for c in np.exp(np.linspace(math.log(0.2e-12), math.log(10e-12), 41))]
    cost_m, p["cm"] = min(trials)
    info["io1_course_rms_ua"] = math.sqrt(cost_m)
    # --- MP's law (out_dc: out held at 0.9 V), MN's and the floating pair's (ab_dc)
    folder, _ = runs["out_dc"]
    pg, (imp, _iout, _ng) = waves.load(folder / "out_dc.txt", 3)
    keep = (imp > 5e-9) & (imp < 400e-6)
    p["isp"], p["vtp"], p["mp"] = fit_ekv(vdd - pg[keep], imp[keep], "MP")
    folder, f = runs["ab_dc"]
    pgq, ngq = need(f, "ab_dc", "pg_q_v", "ng_q_v")
    ng, (imn,) = waves.load(folder / "ab_dc_mn.txt", 1)
    imn = -imn
    keep = (imn > 5e-9) & (imn < 400e-6)
    p["isn"], p["vtn"], p["mn"] = fit_ekv(ng[keep], imn[keep], "MN")
    pgs, (flpg, flng) = waves.load(folder / "ab_dc_pg.txt", 2)
    ngs, (flpg2, flng2) = waves.load(folder / "ab_dc_ng.txt", 2)
    ifp_q = float(flng[0])           # pg 0.2 V under pg_q: xfp off, so ng's source gives what xfp gave at rest
    ifn_q = float(flng2[-1])         # ng 0.2 V over ng_q: xfn off
    p["isnk"] = ifp_q + ifn_q
    p["isrc"] = p["isnk"] + float(np.interp(pgq, pgs, flpg))
    ifp = ifp_q - flng
    keep = (ifp > 0.2 * ifp_q) & (ifp < 50e-6)
    p["isfp"], p["vtfp"], p["mfp"] = fit_ekv(pgs[keep], ifp[keep], "xfp")
    ifn = ifn_q - flng2
    keep = (ifn > 0.2 * ifn_q) & (ifn < 50e-6)
    p["isfn"], p["vtfn"], p["mfn"] = fit_ekv(-ngs[keep], ifn[keep], "xfn")
    p["vfsat"] = 0.1
    p["vmsat"] = 0.1
    # --- capacitances, Cc and Rz (out_ac), ng's pole
    _, f = runs["out_ac"]
    cpg, cout, cc, rz, fng = need(f, "out_ac", "cpg_ff", "cout_ff", "cc_ff", "rz_kohm", "ng_pole_mhz")
    p["cc"], p["rz"] = cc * 1e-15, rz * 1e3
    p["cpg"] = (cpg - cc) * 1e-15 + co1
    p["cout"] = max((cout - cc) * 1e-15, 1e-15)
    gng = p["isfn"] * _dekv(-ngq, p["vtfn"], p["mfn"])
    info["cng_from_pole_ff"] = gng / (2 * math.pi * fng * 1e6) * 1e15
    # ng's capacitance from its large-signal course (out_ac's transient, out held at 0.9 V): pg stepped 0.25 V up,
    # back, down and back; ng follows through the floating pair and falls back on the sink alone, the path that a
    # falling step drives and a rising step must undo (ng_course mirrors model/driver.va)
    folder, _ = runs["out_ac"]
    ts_, (pgs_, ngs_) = waves.load(folder / "out_step.txt", 2)
    grid_o = np.arange(0.5e-6, 9e-6, 5e-9)
    pg_o, ng_o = np.interp(grid_o, ts_, pgs_), np.interp(grid_o, ts_, ngs_)
    trials = [(float(np.mean((ng_course(grid_o, pg_o, ng_o[0], p, c) - ng_o) ** 2)), c)
              for c in np.exp(np.linspace(math.log(0.05e-12), math.log(3e-12), 41))]
    cost_n, p["cng"] = min(trials)
    info["ng_course_rms_mv"] = math.sqrt(cost_n) * 1e3
    # --- the SAR's switch
    _, f = runs["switch"]
    r5, r9, r13, cs = need(f, "switch", "ron050_ohm", "ron090_ohm", "ron130_ohm", "cs_pf")
    p.update(ron050=r5, ron090=r9, ron130=r13, cs=cs * 1e-12)
    p["vos"] = 0.0
    return p, info


def ng_course(t, pg, ng0, p, cng):
    """ng against time for a driven pg(t) (as model/driver.va's sessile_out): cng dng/dt = Ifl(pg, ng) - isnk, by
    backward Euler."""
    def net(pgv, ngv):
        ifl = (p["isfp"] * ekv(pgv, p["vtfp"], p["mfp"]) + p["isfn"] * ekv(-ngv, p["vtfn"], p["mfn"])) * \
            math.tanh((pgv - ngv) / p["vfsat"])
        return float(ifl) - p["isnk"]
    ng = ng0
    out = np.empty_like(t)
    for n in range(len(t)):
        dt = t[n] - t[n - 1] if n else 0.0
        if dt > 0:
            x = ng
            for _ in range(40):   # Newton on x = ng + dt net(pg, x) / cng, derivative by a small difference
                f = x - ng - dt * net(pg[n], x) / cng
                d = 1e-6
                fp = 1 - dt * (net(pg[n], x + d) - net(pg[n], x)) / d / cng
                step = f / fp
                x -= step
                if abs(step) < 1e-9:
                    break
            ng = x
        out[n] = ng
    return out


def _dekv(v, vt, m):
    x = (v - vt) / m
    return 2 * math.log1p(math.exp(x)) / (1 + math.exp(-x)) / m


# Which parameters each module of model/driver.va takes (the others are the fit's own)
OUT_KEYS = ("cpg", "cng", "cout", "cc", "rz", "isp", "vtp", "mp", "isn", "vtn", "mn", "isfp", "vtfp", "mfp", "isfn",
            "vtfn", "mfn", "vfsat", "isrc", "isnk")
SAR_KEYS = ("ron050", "ron090", "ron130", "cs")
FIT_ONLY = ("fm",)


def model_lines(p):
    line = lambda keys: " ".join(f"{k}={p[k]:.6g}" for k in keys)
    core = [k for k in p if k not in OUT_KEYS + SAR_KEYS + FIT_ONLY]
    return (f".model drvcore sessile_core {line(core)}\n.model drvout sessile_out {line(OUT_KEYS)}\n"
            f".model sar sar_track {line(SAR_KEYS)}\n")


# ---------------------------------------------------------------------------------------------------------------
# The two steps

def settling(folder):
    """Rising and falling settling (us) and slew (V/us) from a step deck's step.txt (time, v(top)) and step.times
    (its edges), as measure/step.py takes them."""
    rise, rise_end, fall, fall_end = stepm.read_times(folder / "step.times")
    t, (top,) = waves.load(folder / "step.txt", 1)
    return (stepm.settle(t, top, rise, rise_end), stepm.settle(t, top, fall, fall_end),
            stepm.slew(t, top, rise, rise_end, True), stepm.slew(t, top, fall, fall_end, False))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "4")))
    args = parser.parse_args()
    env = os.environ
    try:
        runner = Runner(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model/fit.py: {missing} is not set: run it as signoff's command bench", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"model/fit.py: {OSDI} is missing: run make model", file=sys.stderr)
        return 2
    try:
        with concurrent.futures.ThreadPoolExecutor(1) as pool:
            judge = pool.submit(runner.deck, "step_transistors", "step_transistors")
            runs = block_runs(runner, max(1, args.jobs - 1))
            p, info = fit_parameters(runs, runner.vdd)
            (runner.folder / "model.params").write_text(model_lines(p))
            model_folder, _ = runner.deck("step_model", "step_model", (("%MODEL%", model_lines(p)),), osdi=True)
            tran_folder, _ = judge.result()
        m_rise, m_fall, m_srise, m_sfall = settling(model_folder)
        t_rise, t_fall, t_srise, t_sfall = settling(tran_folder)
    except (FitError, waves.MeasureError) as error:
        print(f"model/fit.py: {error}", file=sys.stderr)
        return 1
    err = max(abs(m_rise - t_rise) / t_rise, abs(m_fall - t_fall) / t_fall) * 100
    out = {"settle_err_pct": err, "model_settle_rise_us": m_rise, "model_settle_fall_us": m_fall,
           "tran_settle_rise_us": t_rise, "tran_settle_fall_us": t_fall,
           "model_slew_rise_vus": m_srise, "model_slew_fall_vus": m_sfall,
           "tran_slew_rise_vus": t_srise, "tran_slew_fall_vus": t_sfall}
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    for name, value in p.items():
        print(f"p_{name} = {value:.6g}")
    for name, value in info.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
