"""The model bench: fit model/driver.va from block simulations at one corner, then judge it against the transistors.

Run by signoff as the command of the bench `model` (signoff/driver.toml), once a corner, from the project's root,
with SIGNOFF_HEADER (models, corner, temperature, vdd), SIGNOFF_NETLIST (the cells: the core extracted from its
layout, the others on their schematic, the SAR clock's inverters), SIGNOFF_DIR (the run's folder) and SIGNOFF_VDD.

1. Block decks (model/fit/*.spice), each biased by the reference cells/ref.spice at the corner. out_dc first: the
   output side's law and pg_q, the corner's rest level of pg, at which every core deck then holds o1 (design
   review, R4-10). Then core_dc (slow ramps: the pair's transfer, the ratio test's threshold, the sense diodes'
   and the load mirror diode's laws, the largest and the rest tail against the higher gate, the mirror's loss of
   Vsd at rest and boosted), core_ac (gm1 at rest and boosted, the mirror's pole, o1's resistance and capacitance,
   the tail node's capacitance), core_step (the boost's course on the driver's own edges), diodes (the laws of the
   core's diode-connected devices, copied from the netlist onto rulers), ab_dc (the floating pair's laws, its
   gates' bias stacks and the pair's drive from its gates, MN's law), out_ac (Cc, Rz, Cn, and each
   node's capacitances, pg, ng, out and the pair's gates vbp and vbn, with the others held) and switch (the SAR
   switch's Ron and the sampling capacitance).
2. The fit (fit_parameters): every parameter in closed form or by least squares on those curves; then the
   detector's four node capacitances by a simplex search of at most ROUNDS (40) runs of the model's first stage on
   core_step's inputs (core_step_model.spice, 0.1 s each) against the transistors' boost timing (design review,
   R4-11).
3. The model's step and the transistors' step (model/step_model.spice, model/step_transistors.spice: the step bench's
   circuit): 0.5 to 1.3 V and back from 1 kOhm with 20 ns edges, the switch closed. Settling to 1 mV on the
   capacitor as measure/step.py takes it. The transistors' step is only the judge, never an input of the fit.

Prints, as "name = number": settle_err_pct (the worse edge's |model - transistors| / transistors, in percent),
model_settle_rise_us and model_settle_fall_us (the model's own settling), tran_settle_rise_us and
tran_settle_fall_us, every fitted parameter (p_NAME, in SI units) and a few figures of the fit beside them. Exits
non-zero when a simulation fails or a fit has no data to work on.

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
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
IFORCE = 4e-6          # the current drawn from copy xf's tail pin in core_dc.spice
EDGES = {"rise": 1e-6, "fall": 5e-6, "ramp_rise": 9e-6, "ramp_fall": 12e-6}   # core_step.spice's input edges
ROUNDS = 40            # runs of the model's first stage on core_step's inputs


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
        self.dprefix = "xd_" if re.search(r"\bxd_c1\b", text) else "xd."
        self.rulers = _outstage_rulers(text)
        self.diodes, self.copies = _diode_rulers(text)
        rs = re.search(r"^x\S*\s+(?:xp_sa|sa)\s+tail\s+\S+\s+(sky130_fd_pr__res_high_po\s.*)$", text, re.M | re.I)
        if not rs:
            raise FitError("the netlist has no degeneration resistor from sa to tail to copy")
        self.rs = f"XRrep rep 0 0 {rs.group(1).split('$')[0].strip()}"
        self.pgq = None

    def deck(self, name, tag, subs=(), model=None):
        """Run model/fit/NAME.spice (or a model/ deck) as TAG in its own folder; return (folder, figures). With
        model (the .model lines), the deck runs the Verilog-A model alone, without the kit."""
        source = FIT / f"{name}.spice" if (FIT / f"{name}.spice").exists() else ROOT / "model" / f"{name}.spice"
        body = source.read_text().split("\n", 1)[1]
        pgq = f"{self.pgq:.5g}" if self.pgq is not None else "%PGQ%"
        for old, new in list(subs) + [("%P%", self.prefix), ("%D%", self.dprefix), ("%VDDM%", f"{self.vdd - 0.1:.4g}"), ("%PGQ%", pgq),
                                       ("%VDD%", f"{self.vdd:.4g}"), ("%RULERS%", self.rulers), ("%DIODES%", self.diodes), ("%RS%", self.rs),
                                       ("%MODEL%", model or "")]:
            body = body.replace(old, new)
        if "%PGQ%" in body:
            raise FitError(f"{tag}: the deck needs pg_q before out_dc has given it")
        folder = self.folder / tag
        folder.mkdir(parents=True, exist_ok=True)
        head = [f"* {tag}: {source.relative_to(ROOT)} at this corner"]
        if model is not None:
            head += [".control", f"pre_osdi {OSDI}", ".endc", f".param vdd={self.vdd:.6g}"]
        else:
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
    """Copies of the output stage's Cc, Rz and Cn (cells/outstage.spice's xcc, xrz and xcn as the netlist has them)
    on the ruler nodes of out_ac.spice: whatever the netlist holds is what is measured. Without xcn, Cn's ruler is
    left open."""
    body = re.search(r"^\.subckt outstage .*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise FitError("the netlist has no outstage subcircuit")
    cc = re.search(r"^xcc\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$", body.group(0), re.M | re.I)
    rz = re.search(r"^xrz\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_high_po\s.*)$", body.group(0), re.M | re.I)
    cn = re.search(r"^xcn\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$", body.group(0), re.M | re.I)
    if not cc or not rz:
        raise FitError("the outstage subcircuit has no xcc (cap_mim_m3_1) or xrz (res_high_po) line to copy")
    strip = lambda line: line.split("$")[0].strip()
    lines = [f"xccr cr 0 {strip(cc.group(1))}", f"xrzr rr 0 0 {strip(rz.group(1))}"]
    lines.append(f"xcnr cnr 0 {strip(cn.group(1))}" if cn else "Rcnr cnr 0 1e12")
    return "\n".join(lines)


def _diode_rulers(text):
    """Copies of the core's diode-connected devices (the sense diode of side 1, the N diode c1 that copies its current,
    rectifier A's diode xa, the load mirror's diode dm) on the ruler nodes of diodes.spice, every unit of each; and
    the number of copies of the sense current that rectifier A takes, in units of the sense diode (devices gated by s1
    into xa, over the sense diode's). A device is a diode of node N when its gate and its drain or source are N."""
    device = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$", re.M | re.I)
    devices = [m for m in device.finditer(text)]
    lines, count = [], {}
    for names, tag, ruler in ((("s1",), "s", "0 0 ps ps"), (("xd_c1", "c1"), "c", "cn cn 0 0"),
                              (("xd_xa", "xa"), "x", "cx cx 0 0"), (("xp_dm", "dm"), "m", "0 0 pm pm")):
        found = [m for m in devices if m.group(2) in names and m.group(2) in (m.group(1), m.group(3))]
        if not found:
            raise FitError(f"the netlist has no diode-connected device on {' or '.join(names)}")
        lines += [f"xr{tag}{k} {ruler} {m.group(5)} {m.group(6).split('$')[0].strip()}" for k, m in enumerate(found)]
        count[tag] = len(found)
    copies = [m for m in devices if m.group(2) == "s1" and {"xd_xa", "xa"} & {m.group(1), m.group(3)}]
    if not copies:
        raise FitError("the netlist has no copy of the sense current s1 into rectifier A (xa)")
    return "\n".join(lines), len(copies) / count["s"]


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


def dekv(v, vt, m):
    """d ekv / dv."""
    x = np.clip((v - vt) / m, -60, 60)
    return 2 * np.log1p(np.exp(x)) / (1 + np.exp(-x)) / m


def fit_ekv(v, i, what):
    """is, vt, m of i = is ln(1 + exp((v - vt)/m))^2, least squares on log i (is solved for each vt, m)."""
    keep = i > 0
    v, li = v[keep], np.log(i[keep])
    if len(v) < 8:
        raise FitError(f"{what}: fewer than 8 points to fit")
    best = None
    for m in np.linspace(0.03, 0.25, 45):
        shapes = np.log(ekv(v[None, :], np.linspace(v.min() - 0.3, v.max(), 120)[:, None], m) + 1e-300)
        lis = np.mean(li[None, :] - shapes, axis=1)
        err = np.mean((li[None, :] - shapes - lis[:, None]) ** 2, axis=1)
        k = int(np.argmin(err))
        if best is None or err[k] < best[0]:
            best = (err[k], math.exp(lis[k]), float(np.linspace(v.min() - 0.3, v.max(), 120)[k]), m)
    err, is_, vt, m = best
    refine, _ = nelder_mead(lambda x: np.mean((li - np.log(x[0]) - np.log(ekv(v, x[1], x[2]) + 1e-300)) ** 2)
                            if x[0] > 0 and x[2] > 0.005 else 1e9, [is_, vt, m], [is_ * 0.2, 0.01, 0.005])
    return float(refine[0]), float(refine[1]), float(refine[2])


def fit_stack(v, i, vq, what):
    """is, vt, m of a bias stack fed at its rest: i = is (ekv(v) - ekv(vq)), the current that a source at v gives
    (v the stack's voltage, vq its rest), least squares over the sweep in units of the feed (is solved for each vt,
    m on a grid, then refined)."""
    if len(v) < 8 or float(np.polyfit(v - vq, i, 1)[0]) <= 0:
        raise FitError(f"{what}: fewer than 8 points, or a current that does not rise with the voltage")

    def solve(vt, m):
        g = ekv(v, vt, m) - ekv(vq, vt, m)
        is_ = max(float(g @ i) / float(g @ g), 1e-15)
        feed = is_ * float(ekv(vq, vt, m))
        return is_, float(np.mean(((is_ * g - i) / feed) ** 2))
    grid = [(solve(vt, m)[1], vt, m) for m in np.linspace(0.04, 0.4, 37) for vt in vq + np.linspace(-0.4, 0.6, 101)]
    _, vt0, m0 = min(grid)
    best, _ = nelder_mead(lambda x: solve(x[0], x[1])[1] if x[1] > 0.01 else 1e9, [vt0, m0], [0.01, 0.005])
    return solve(best[0], best[1])[0], float(best[0]), float(best[1])


def fit_gate_charge(v, c, what):
    """cl, ch, vc, mc of a gate-source capacitance that follows the device's inversion,
    c = cl + ch / (1 + exp(-(v - vc) / mc)), least squares on log c."""
    v, c = np.asarray(v, float), np.asarray(c, float)
    if len(v) < 5 or np.any(c <= 0):
        raise FitError(f"{what}: fewer than 5 positive capacitances to fit")

    def model(x):
        return x[0] + x[1] / (1 + np.exp(np.clip(-(v - x[2]) / x[3], -60, 60)))

    def cost(x):
        if x[0] <= 0 or x[1] <= 0 or x[3] < 0.005:
            return 1e9
        return float(np.mean(np.log(model(x) / c) ** 2))
    starts = [[0.8 * c.min(), 3 * c.max(), v.max() + 0.05, 0.05], [0.5 * c.min(), 1.2 * c.max(), np.median(v), 0.05]]
    best = min((nelder_mead(cost, x0, [0.2 * c.min(), 0.5 * c.max(), 0.03, 0.01], 1500) for x0 in starts),
               key=lambda r: r[1])[0]
    return tuple(float(x) for x in best)


def smin(a, b, p):
    m = np.maximum(a, b)          # scaled, so that a sharp knee (large p) does not overflow
    return m * ((a / m) ** -p + (b / m) ** -p) ** (-1.0 / p)


def ihead(vh, gh, vh0, wh):
    return gh * wh * np.log1p(np.exp(np.clip((vh - vh0) / wh, -60, 60))) + 1e-12


def shape(x, pp):
    """The degenerated pair's transfer (as model/driver.va): linear up to its knee, then one side cut off."""
    return x / (1 + np.abs(x) ** pp) ** (1 / pp)


def area(y, t):
    """The integral of y over t (trapezoids; NumPy named the function trapz before 2.0)."""
    return float((np.trapezoid if hasattr(np, "trapezoid") else np.trapz)(y, t))


def ratio_test(d_off, d_on, boost):
    """A rectifier's m, kdz and kx from points where its ratio test holds the boost at DC (model/driver.va, with
    kx = k a and kdz = k idz): boost = kx (d_on - m d_off) - kdz, d_on being the on side's sense current and d_off
    the other's. Linear least squares; the points must come from more than one copy whose boost is not its tail
    less a common rest, or the fit is degenerate."""
    if len(d_off) < 6:
        raise FitError("the ratio test: fewer than 6 points where it holds the boost")
    a = np.c_[d_on, -d_off, -np.ones_like(d_on)]
    (kx, kxm, kdz), *_ = np.linalg.lstsq(a, boost, rcond=None)
    if kx <= 0 or kxm <= kx:
        raise FitError(f"the ratio test: no sensible fit (kx {kx:.3g}, m {kxm / kx if kx else float('nan'):.3g})")
    return float(kxm / kx), float(kdz), float(kx)


def saturation_scale(vsd, share):
    """vm of share = 1 - exp(-vsd / vm), least squares on the lost share where it is over 2%."""
    lost = 1 - share
    keep = (lost > 0.02) & (lost < 0.9) & (vsd > 0)
    if keep.sum() < 3:
        raise FitError("the mirror's loss of Vsd: fewer than 3 points")
    # log(lost) = -vsd / vm: a line through the origin
    return float(-np.sum(vsd[keep] ** 2) / np.sum(vsd[keep] * np.log(lost[keep])))


def crossing_time(t, y, level, start, rising=True):
    """The first time after start at which y crosses level upwards (or downwards), by linear interpolation; None if
    it never does."""
    k0 = max(int(np.searchsorted(t, start)), 1)
    s = (y >= level) if rising else (y <= level)
    hit = np.flatnonzero(s[k0:] & ~s[k0 - 1:-1])
    if len(hit) == 0:
        return None
    k = k0 + hit[0]
    return float(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))


def boost_features(t, it, rest, top):
    """The boost's timing on core_step's edges: for each step, the times (from its edge) at which the tail passes
    10, 50 and 90% of the way from rest to top, and for each ramp the times at which it comes down through 90, 50
    and 10%; None where it never does. With the rising step's peak and the tail's area above top after it (the
    clamp's overshoot)."""
    out = {}
    for name in ("rise", "fall"):
        edge = EDGES[name]
        times = [crossing_time(t, it, rest + q * (top - rest), edge + 25e-9) for q in (0.1, 0.5, 0.9)]
        out[name] = None if None in times else [x - edge for x in times]
    for name in ("ramp_rise", "ramp_fall"):
        edge = EDGES[name]
        start = crossing_time(t, it, rest + 0.9 * (top - rest), edge + 25e-9)
        times = [None] if start is None else \
            [crossing_time(t, it, rest + q * (top - rest), start, rising=False) for q in (0.9, 0.5, 0.1)]
        out[name] = None if None in times else [x - edge for x in times]
    w = (t > EDGES["rise"]) & (t < EDGES["rise"] + 1.9e-6)
    k = int(np.argmax(np.where(w, it, -1.0)))
    out["peak"] = float(it[k])
    after = (t >= t[k]) & (t < EDGES["rise"] + 1.9e-6)
    out["over_area"] = area(np.maximum(it[after] - top, 0.0), t[after])
    return out


# ---------------------------------------------------------------------------------------------------------------
# The fit

def stimulus():
    """core_step.spice's two input sources (before their 1 kOhm), as lines for core_step_model.spice."""
    deck = (FIT / "core_step.spice").read_text().replace("\n+", " ")
    lines = [line for line in deck.splitlines() if re.match(r"^V[pn]\s+inp?n?s\s+0\s+PWL\(", line, re.I)]
    if len(lines) != 2:
        raise FitError("model/fit/core_step.spice has no Vp and Vn PWL sources")
    return "\n".join(lines)


def fit_output_side(runs, vdd, p, info):
    # MP's law (out_dc: out held at 0.9 V), MN's and the floating pair's (ab_dc); MP's and MN's from 0.3 to 100 uA,
    # the currents of a step (the law's slope at rest then within a few %)
    folder, _ = runs["out_dc"]
    pg, (imp, _iout, _ng, imph, _iouth) = waves.load(folder / "out_dc.txt", 5)
    keep = (imp > 0.3e-6) & (imp < 100e-6)
    p["isp"], p["vtp"], p["mp"] = fit_ekv(vdd - pg[keep], imp[keep], "MP")
    # the drain voltage's effect: MP's current with out at 1.3 V against 0.9 V at the same gate, where it carries
    # 0.3 to 30 uA
    near = (imp > 0.3e-6) & (imp < 30e-6)
    if near.sum() < 3:
        raise FitError("out_dc: fewer than 3 points where MP carries 0.3 to 30 uA")
    p["lmp"] = float(np.median(imph[near] / imp[near] - 1) / (0.9 - 1.3))
    p["vo0"] = 0.9
    folder, f = runs["ab_dc"]
    pgq, ngq = need(f, "ab_dc", "pg_q_v", "ng_q_v")
    ng, (imn, imnd) = waves.load(folder / "ab_dc_mn.txt", 2)
    imn, imnd = -imn, -imnd
    keep = (imn > 0.3e-6) & (imn < 100e-6)
    p["isn"], p["vtn"], p["mn"] = fit_ekv(ng[keep], imn[keep], "MN")
    # and MN's with out at 0.5 V against 0.9 V, where it carries 0.3 to 30 uA
    near = (imn > 0.3e-6) & (imn < 30e-6)
    if near.sum() < 3:
        raise FitError("ab_dc: fewer than 3 points where MN carries 0.3 to 30 uA")
    p["lmn"] = float(np.median(imnd[near] / imn[near] - 1) / (0.5 - 0.9))
    pgs, (flpg, flng) = waves.load(folder / "ab_dc_pg.txt", 2)
    ngs, (flpg2, flng2) = waves.load(folder / "ab_dc_ng.txt", 2)
    ifp_q = float(flng[0])           # pg 0.2 V under pg_q: xfp off, so ng's source gives what xfp gave at rest
    ifn_q = float(flng2[-1])         # ng 0.2 V over ng_q: xfn off
    p["isnk"] = ifp_q + ifn_q
    p["isrc"] = p["isnk"] + float(np.interp(pgq, pgs, flpg))
    # the floating pair's laws on their gates at rest, xfp's Vsg pg - vbp_q and xfn's Vgs vbn_q - ng, from a fifth
    # of the rest current to 5 uA (a step's range: ng's answer to pg then within a few % at rest)
    vbpq, vbnq = need(f, "ab_dc", "vbp_q_v", "vbn_q_v")
    ifp = ifp_q - flng
    keep = (ifp > 0.2 * ifp_q) & (ifp < 5e-6)
    p["isfp"], p["vtfp"], p["mfp"] = fit_ekv(pgs[keep] - vbpq, ifp[keep], "xfp")
    ifn = ifn_q - flng2
    keep = (ifn > 0.2 * ifn_q) & (ifn < 5e-6)
    p["isfn"], p["vtfn"], p["mfn"] = fit_ekv(vbnq - ngs[keep], ifn[keep], "xfn")
    p["vfsat"] = 0.1
    # the gates' stacks (copy E): each source's current is the stack's law less its feed, the law's value at rest
    p["vsbq"], p["vbnq"] = vdd - vbpq, vbnq
    vbp, (ibp, ingp) = waves.load(folder / "ab_dc_vbp.txt", 2)
    vbn, (ibn, ingn) = waves.load(folder / "ab_dc_vbn.txt", 2)
    p["isbp"], p["vtbp"], p["mbp"] = fit_stack(vdd - vbp, ibp, vdd - vbpq, "the P stack (vbp)")
    p["isbn"], p["vtbn"], p["mbn"] = fit_stack(vbn, ibn, vbnq, "the N stack (vbn)")
    # a gate's move counts kfp, kfn of its source's (1 / n, the body holding the channel): the pair's current into
    # ng against the gate at rest (within 30 mV), over the law's slope there
    near = lambda v, q: np.abs(v - q) < 0.03
    sp = float(np.polyfit(vbp[near(vbp, vbpq)], ingp[near(vbp, vbpq)], 1)[0])     # ng source: sink less the pair
    sn = -float(np.polyfit(vbn[near(vbn, vbnq)], ingn[near(vbn, vbnq)], 1)[0])
    p["kfp"] = min(max(sp / (p["isfp"] * float(dekv(pgq - vbpq, p["vtfp"], p["mfp"]))), 0.3), 1.0)
    p["kfn"] = min(max(sn / (p["isfn"] * float(dekv(vbnq - ngq, p["vtfn"], p["mfn"]))), 0.3), 1.0)
    # capacitances (out_ac): Cc, Rz and Cn from their rulers; then each node driven with the others held
    folder, f = runs["out_ac"]
    cc, rz, cnr = need(f, "out_ac", "cc_ff", "rz_kohm", "cn_ff")
    cng, cngo, cbpng, cbnng = need(f, "out_ac", "cng_ff", "cngo_ff", "cbpng_ff", "cbnng_ff")
    cpgh, cpgo, cbppg, cbnpg = need(f, "out_ac", "cpgh_ff", "cpgo_ff", "cbppg_ff", "cbnpg_ff")
    cbp, cbn, couth, cono, copo = need(f, "out_ac", "cbp_ff", "cbn_ff", "couth_ff", "cono_ff", "copo_ff")
    ff = lambda c, floor=1.0: max(c, floor) * 1e-15
    p["cc"], p["rz"] = cc * 1e-15, rz * 1e3
    # ng's and pg's own view of their capacitance to out (Cn and MN's gate-drain, Cc and MP's), and out's view of
    # them beyond those (the devices' drain-gate)
    p["cn"], p["cdn"] = ff(cono), ff(cngo - cono, 0.0)
    p["cgdp"], p["cdp"] = ff(copo - cc), ff(cpgo - copo, 0.0)
    p["cpg"] = ff(cpgh - copo - cbppg - cbnpg)       # Cc excluded
    p["cng"] = ff(cng - cono - cbpng - cbnng)
    p["cout"] = ff(couth - copo - cono)
    p["cbpng"], p["cbp0"] = ff(cbpng), ff(cbp - cbppg - cbpng)
    p["cbnpg"], p["cbn0"] = ff(cbnpg), ff(cbn - cbnng - cbnpg)
    # the pair's gate-source capacitances against their devices' Vsg, Vgs (pg and ng stepped about their rest)
    for dev, c_name, v_name in (("p", "cgsp", "vsgp"), ("n", "cgsn", "vgsn")):
        names = [f"{c_name}_{k}_ff" for k in range(1, 8)] + [f"{v_name}_{k}_v" for k in range(1, 8)]
        got = need(f, "out_ac", *names)
        cl, ch, vc, mc = fit_gate_charge(got[7:], got[:7], f"xf{dev}'s gate-source capacitance")
        p[f"cg{dev}l"], p[f"cg{dev}h"], p[f"vcg{dev}"], p[f"mcg{dev}"] = cl * 1e-15, ch * 1e-15, vc, mc
    info["cn_mim_ff"] = cnr
    for name in ("cpg_ff", "cout_ff", "ng_pole_mhz"):
        if name in f:
            info[f"out_ac_{name}"] = f[name]
    # the SAR's switch
    _, f = runs["switch"]
    r5, r9, r13, cs = need(f, "switch", "ron050_ohm", "ron090_ohm", "ron130_ohm", "cs_pf")
    p.update(ron050=r5, ron090=r9, ron130=r13, cs=cs * 1e-12)


def fit_core(runs, vdd, pgq, copies, p, info):
    # --- at rest and boosted (core_ac)
    _, f = runs["core_ac"]
    g0, gb, ir, ifo, fm, fmb, ro, co, vos, ctl = need(f, "core_ac", "gm1_rest_us", "gm1_boost_us",
                                                      "itail_rest_ua", "itail_forced_ua", "fmirror_mhz",
                                                      "fmirror_boost_mhz", "ro1_mohm", "co1_ff", "vos_core_mv",
                                                      "ctail_ff")
    p["gm1"], p["ro1"] = g0 * 1e-6, ro * 1e6
    p["beta"] = math.log(gb / g0) / math.log(ifo / ir)
    p["io1r"] = vos * 1e-3 * g0 * 1e-6
    p["vo1h"] = pgq
    p["ctl"] = ctl * 1e-15
    co1 = co * 1e-15
    # --- the rest and the largest tail against the higher gate (core_dc, xp xn xz)
    folder, _ = runs["core_dc"]
    tvh, (vh, itp, itn, itz, vtp, vtz) = waves.load(folder / "core_dc_vh.txt", 6)
    up = tvh <= 100e-6
    vh, itp, itn, itz, vtp, vtz = vh[up], itp[up], itn[up], itz[up], vtp[up], vtz[up]
    # the inp-high copy alone: with inp the lower gate and under the input range (vh under 1.0 V here) the tail's
    # local line, whose follower sits on inp, lifts the tail past the clamp (cells/pair.spice)
    imax = itp
    at = lambda x, y: float(np.interp(x, vh, y))
    itr = at(0.9, itz)
    p["itr"] = itr
    p["lr"] = (at(1.3, itz) - at(0.9, itz)) / (0.4 * itr)
    # the tail node's fall per A of tail, one side carrying the boosted tail (xp) against balance at rest (xz)
    p["kt"] = float(np.mean([(at(v, vtz) - at(v, vtp)) / (at(v, itp) - at(v, itz)) for v in (0.9, 1.3)]))
    p["iclb"] = at(1.3, imax) - at(1.3, itz)
    use = (vh >= 0.35) & (vh <= 1.4)
    rest_line = lambda v: itr * (1 + p["lr"] * (v - 0.9))
    full_line = lambda v: rest_line(v) + p["iclb"]

    def head_cost(x):
        gh, vh0, wh, ph = x
        if gh <= 0 or wh <= 0.002 or not 1 <= ph <= 20:   # a sharper knee overflows the model's smin
            return 1e9
        a = smin(ihead(vh[use], gh, vh0, wh), full_line(vh[use]), ph)
        b = smin(ihead(vh[use], gh, vh0, wh), rest_line(vh[use]), ph)
        return np.mean(np.log(a / imax[use]) ** 2) + np.mean(np.log(b / itz[use]) ** 2)
    (gh, vh0, wh, ph), _ = nelder_mead(head_cost, [35e-6, 0.42, 0.04, 4.0], [5e-6, 0.03, 0.01, 1.0], 1500)
    p.update(gh=gh, vh0=vh0, wh=wh, ph=ph)
    # --- the pair, the sense diodes and the mirror's diode (core_dc, xa: vd from -0.8 to 0.8 V)
    tvd, (vd, ita, io1, vsgm, u1a, u2a) = waves.load(folder / "core_dc_vd.txt", 6)
    full = np.abs(vd) > 0.6
    p["ao1"] = float(np.mean(np.abs(io1[full]) / ita[full]))
    aos = 1 - p["ao1"]
    fr = np.clip(-io1 / (p["ao1"] * ita), -1.0, 1.0)          # the pair's imbalance (I1 - I2) / (I1 + I2)
    # the knee: least squares on the imbalance where the pair is off balance (|vd| over 20 mV), so that the pair's
    # course through its knee, which sets where a slewing loop's current falls, is what the shape follows
    vs_d = p["ao1"] * ita / (p["gm1"] * (ita / itr) ** p["beta"])
    off = np.abs(vd) > 0.02
    p["pp"] = float(min((np.mean((shape(vd[off] / vs_d[off], q) - fr[off]) ** 2), q)
                        for q in np.linspace(1.5, 16, 117))[1])
    # the diodes' laws from their rulers (diodes.spice): the sense diodes and their N copies from 0.3 nA to 6 uA
    # (a side that is off takes its diode far below the currents of the DC sweeps), the mirror's to 30 uA
    folder_d, _ = runs["diodes"]
    vg, (isense, icopy, imirror, irect) = waves.load(folder_d / "diodes.txt", 4)
    for (is_, vt, m_), curve, top_i, what in ((("iss", "vts", "ms"), isense, 6e-6, "the sense diode"),
                                              (("isc", "vtc", "mc"), icopy, 6e-6, "the sense current's N copy"),
                                              (("isx", "vtx", "mx"), irect, 6e-6, "the rectifier's diode"),
                                              (("isd", "vtd", "md"), imirror, 30e-6, "the load mirror's diode")):
        keep = (curve > 0.3e-9) & (curve < top_i)
        p[is_], p[vt], p[m_] = fit_ekv(vg[keep], curve[keep], what)
    leg = tvd <= 50e-6                                        # the first leg: vd from -0.8 to 0 V
    vsg_rest = float(np.interp(0.0, vd[leg], vsgm[leg]))
    gmd = p["isd"] * float(dekv(vsg_rest, p["vtd"], p["md"]))
    p["cm"] = gmd / (2 * math.pi * fm * 1e6)
    vsg_boost = float(np.interp(-0.6, vd[leg], vsgm[leg]))
    info["cm_boost_pf"] = p["isd"] * float(dekv(vsg_boost, p["vtd"], p["md"])) / (2 * math.pi * fmb * 1e6) * 1e12
    # --- the ratio tests: where each holds a boost between 10 and 85% of the clamp, coming down from full overdrive
    # (B: vd < 0 in the first 50 us, side 2 on; A: vd > 0 after the step at 50 us, side 1 on), on xa and on xf (4 uA
    # more drawn from its tail pin). The sense currents are read from the sense diodes' Vsg through their law; the
    # boost is then linear in them, boost = kx (d_on - m d_off) - kdz (kx = k a, kdz = k idz)
    tvf, (vdf, itf, io1f, u1f, u2f) = waves.load(folder / "core_dc_vf.txt", 5)
    sense = lambda u: p["iss"] * ekv(u, p["vts"], p["ms"])
    for side, sign, leg in (("b", -1.0, lambda tt: tt <= 50e-6), ("a", 1.0, lambda tt: tt > 60e-6)):
        rows = []
        for tt, v, it, ua, ub, extra in ((tvd, vd, ita, u1a, u2a, 0.0), (tvf, vdf, itf, u1f, u2f, IFORCE)):
            b = it - itr - extra
            sel = leg(tt) & (sign * v > 0.03) & (b > 0.1 * p["iclb"]) & (b < 0.85 * p["iclb"])
            d1, d2 = sense(ua[sel]), sense(ub[sel])
            rows.append((d2, d1, b[sel]) if side == "a" else (d1, d2, b[sel]))
        d_off, d_on, b = (np.concatenate(x) for x in zip(*rows))
        m_, kdz, kx = ratio_test(d_off, d_on, b)
        p["m" + side], p["k" + side] = m_, kx / copies
        p["idz" + side] = max(kdz / p["k" + side], 0.0)
        info[f"ratio_points_{side}"] = len(b)
    p["a"] = copies
    # --- the mirror's loss of Vsd (core_dc, xr at rest and xb boosted, o1 from pg_q to vdd)
    to, (vo, ior, iob, itr_r, itb) = waves.load(folder / "core_dc_o1.txt", 5)
    up = to <= 100e-6
    vo, ior, iob, itr_r, itb = vo[up], ior[up], iob[up], itr_r[up], itb[up]
    for name, io, it_, key_v, key_i in (("rest", ior, itr_r, "vmr", "imr0"), ("boost", iob, itb, "vmb", "imb0")):
        # the mirror's current: I2 = (ao1 It + io1) / 2 where o1 has headroom; its slope there is o1's resistance
        near = vo < pgq + 0.05
        slope = np.polyfit(vo[near], io[near], 1)[0]
        im = float(0.5 * (p["ao1"] * it_[0] + io[0]))
        lin = io[0] + slope * (vo - vo[0])
        p[key_v] = saturation_scale(vdd - vo, 1 + (io - lin) / im)
        p[key_i] = im
    # --- capacitances: o1's joins pg's
    p["cpg"] += co1
    p["vos"] = 0.0


def fit_dynamics(runner, runs, p, info):
    """The tail node's kick and the clamp's overshoot from the transistors' core_step; then the detector's node
    capacitances, by a few runs of the model's first stage on core_step's inputs against the transistors' boost."""
    folder, _ = runs["core_step"]
    t, (it, io1) = waves.load(folder / "core_step.txt", 2)
    rest = float(np.mean(it[(t > 0.6e-6) & (t < 0.99e-6)]))
    top = rest + p["iclb"]
    tran = boost_features(t, it, rest, top)
    for name, value in tran.items():
        if value is None:
            raise FitError(f"core_step: the transistors' tail never passed its levels on the {name.replace('_', ' ')}")
    # the tail node's capacitance to ground: the o1 charge beyond the rest tail's over 40 ns as the higher gate
    # rises 0.8 V (the node's capacitance to the gates moves with them)
    w = (t >= EDGES["rise"]) & (t <= EDGES["rise"] + 40e-9)
    p["ct"] = min(max(area(-io1[w] - p["ao1"] * rest, t[w]), 0.0) / (0.8 * p["ao1"]), p["ctl"])
    # the clamp's overshoot: the rising step's peak over the clamp, its area there the decay
    p["ko"] = max(tran["peak"] - top, 0.0) / p["iclb"]
    p["tko"] = min(max(tran["over_area"] / max(tran["peak"] - top, 1e-9), 10e-9), 2e-6)
    # the detector's node capacitances: the sense nodes' below and above their threshold (csl, csh; both sides),
    # the N copies' nodes (cw) and the rectifiers' (cx). Fitted on the boost's midpoint after the rising and the
    # falling step (the other side's sense node sinking, the rectifier's node charging) and on its end on the two
    # ramps (the off side's node charged again): the squared misses in ns, by a simplex search in the logs of the
    # four, at most ROUNDS runs of the model's first stage (0.1 s each); the best run is kept.
    stim = stimulus()
    events = ("rise", "fall", "ramp_rise", "ramp_fall")
    target = np.array([tran[e][1] for e in events])
    runs_m = []

    def put(x):
        p["csl"], p["csh"] = float(math.exp(x[0])), float(math.exp(x[1]))
        p["cw"], p["cx"] = float(math.exp(x[2])), float(math.exp(x[3]))

    class Spent(Exception):
        pass

    def cost(x):
        if len(runs_m) >= ROUNDS:
            raise Spent
        put(x)
        mfolder, _ = runner.deck("core_step_model", f"core_step_model_{len(runs_m)}", (("%STIM%", stim),),
                                 model=model_lines(p))
        tm, (itm, _iom) = waves.load(mfolder / "core_step.txt", 2)
        mod = boost_features(tm, itm, rest, top)
        # a boost that never came, or never ended, counts as twice late
        delay = np.array([mod[e][1] if mod[e] else 2 * tran[e][1] for e in events])
        runs_m.append((x.copy(), delay, mod))
        return float(np.sum(((delay - target) * 1e9) ** 2))

    try:
        nelder_mead(cost, np.log([20e-15, 300e-15, 10e-15, 10e-15]), [0.7] * 4, ROUNDS)
    except Spent:
        pass
    best = min(runs_m, key=lambda r: float(np.sum((r[1] - target) ** 2)))
    put(best[0])
    mod = best[2]
    worst = 0.0
    for name in ("rise", "fall", "ramp_rise", "ramp_fall"):
        info[f"boost_{name}_tran_ns"] = tran[name][1] * 1e9
        if mod[name] is None:
            raise FitError(f"the model's first stage never boosts (or never ends its boost) on core_step's "
                           f"{name.replace('_', ' ')}")
        info[f"boost_{name}_ns"] = mod[name][1] * 1e9
        worst = max(worst, abs(mod[name][1] - tran[name][1]))
    info["boost_timing_err_ns"] = worst * 1e9


def fit_parameters(runner, runs, vdd, pgq):
    p, info = {}, {}
    fit_output_side(runs, vdd, p, info)
    fit_core(runs, vdd, pgq, runner.copies, p, info)
    fit_dynamics(runner, runs, p, info)
    return p, info


# Which parameters each module of model/driver.va takes
OUT_KEYS = ("cpg", "cng", "cn", "cout", "cc", "rz", "cgdp", "cdn", "cdp", "isp", "vtp", "mp", "isn", "vtn", "mn",
            "isfp", "vtfp", "mfp", "isfn", "vtfn", "mfn", "vfsat", "isrc", "isnk", "lmp", "lmn", "vo0", "vsbq", "vbnq",
            "isbp", "vtbp", "mbp", "isbn", "vtbn", "mbn", "kfp", "kfn", "cbp0", "cbpng", "cbn0", "cbnpg", "cgpl",
            "cgph", "vcgp", "mcgp", "cgnl", "cgnh", "vcgn", "mcgn")
SAR_KEYS = ("ron050", "ron090", "ron130", "cs")


def model_lines(p):
    line = lambda keys: " ".join(f"{k}={p[k]:.6g}" for k in keys if k in p)
    core = [k for k in p if k not in OUT_KEYS + SAR_KEYS]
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


def pg_rest(folder):
    """pg_q from out_dc.txt: the pg level at which the output stage's current into out (held at 0.9 V) is zero."""
    pg, (_imp, iout, *_rest) = waves.load(folder / "out_dc.txt", 5)
    cross = np.flatnonzero(np.diff(np.sign(iout)) != 0)
    if len(cross) == 0:
        raise FitError("out_dc: the output stage's current into out never changes sign")
    k = int(cross[-1])
    return float(pg[k] - iout[k] * (pg[k + 1] - pg[k]) / (iout[k + 1] - iout[k]))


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
        with concurrent.futures.ThreadPoolExecutor(max(2, args.jobs)) as pool:
            judge = pool.submit(runner.deck, "step_transistors", "step_transistors")
            runs = {"out_dc": runner.deck("out_dc", "out_dc")}
            runner.pgq = pg_rest(runs["out_dc"][0])
            work = {tag: pool.submit(runner.deck, tag, tag)
                    for tag in ("core_dc", "core_step", "core_ac", "diodes", "out_ac", "ab_dc", "switch")}
            runs.update({tag: future.result() for tag, future in work.items()})
            p, info = fit_parameters(runner, runs, runner.vdd, runner.pgq)
            info["pg_q_v"] = runner.pgq
            (runner.folder / "model.params").write_text(model_lines(p))
            model_folder, _ = runner.deck("step_model", "step_model", model=model_lines(p))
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
