"""Sizing of the reference (cells/ref.spice): a beta multiplier with a self-disabling start-up.

    python3 sizing/ref.py

Fixed by the bias interface: nb is the gate of a diode-connected N unit (nfet_01v8 w=1 l=4) and pb of a P unit
(pfet_01v8 w=2 l=4), each carrying IU = 0.25 uA at tt. So the beta multiplier is built of those units:
    ra branch: P unit diode XMPA (pb) -> K = 8 N units XMNA (gate nb) -> R (ra to vss)
    nb branch: 4 P units XMPB (gate pb) -> 4 N unit diodes XMNB (nb); 4 IU, so the heavily loaded nb line
               charges four times faster and sits at a quarter of the impedance.
I0 = n Ut ln(K) / R in weak inversion; the units run in moderate inversion, so R is solved here by simulation:
the segment length of a 6-segment res_high_po (w=0.35) that gives I0 = IU at tt.
Start-up: a pull-up chain of pfet_01v8 w=0.42 l=20 with gates on nb raises x while nb is low; XMS3 (gate x)
pulls pb down; XMS2 (2 N units on nb) pulls x low once running. The chain is as long as keeps its running
current under 50 nA at tt up to 1.98 V, and no longer: a longer chain fires later at ss cold.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

IU = 0.25e-6
K = 8
SEGMENTS = 6
PULLUP_MAX = 50e-9  # the start-up's current once running, at tt, whole supply range
N = "sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"
P = "sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"
PU = "sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42"


def beta_multiplier(seg_l):
    """The beta multiplier's lines (no start-up: a .nodeset puts it in its running state)."""
    lines = [f"xpa pb pb vdd vdd {P}"]
    lines += [f"xpb{i} nb pb vdd vdd {P}" for i in range(4)]
    lines += [f"xnb{i} nb nb 0 0 {N}" for i in range(4)]
    lines += [f"xna{i} pb nb ra 0 {N}" for i in range(K)]
    nodes = ["ra"] + [f"r{i}" for i in range(1, SEGMENTS)] + ["0"]
    lines += [f"xr{i} {nodes[i]} {nodes[i + 1]} 0 sky130_fd_pr__res_high_po w=0.35 l={seg_l}" for i in range(SEGMENTS)]
    # R read back from a copy carrying IU
    rnodes = ["q0"] + [f"q{i}" for i in range(1, SEGMENTS)] + ["0"]
    lines += [f"xq{i} {rnodes[i]} {rnodes[i + 1]} 0 sky130_fd_pr__res_high_po w=0.35 l={seg_l}" for i in range(SEGMENTS)]
    lines += [f"iq 0 q0 {IU}"]
    return "\n".join(lines)


def pullups():
    """Start-up pull-up chains of 1 to 4 devices: gates on nb (running) and at 0 (firing), drains at 50 mV."""
    lines = []
    for n in range(1, 5):
        for tag, gate in (("run", "nb"), ("fire", "0")):
            nodes = ["vdd"] + [f"{tag}{n}_{i}" for i in range(1, n)] + [f"{tag}{n}_d"]
            lines += [f"x{tag}{n}_{i} {nodes[i + 1]} {gate} {nodes[i]} vdd {PU}" for i in range(n)]
            lines += [f"v{tag}{n} {tag}{n}_d 0 0.05"]
    return "\n".join(lines)


def run(corner, seg_l, vdds=None):
    head, vdd = kit.corner_header(corner)
    vdds = vdds or [vdd]
    prints = "print v(ra) v(q0) v(nb) v(pb) " + " ".join(f"i(vrun{n}) i(vfire{n})" for n in range(1, 5))
    body = "\n".join(f"alter vdd dc={v}\nop\n{prints}" for v in vdds)
    deck = f"""* reference sizing
{head}
vdd vdd 0 {vdd}
{beta_multiplier(seg_l)}
{pullups()}
.nodeset v(nb)=0.6 v(pb)={vdd - 1.1}
.control
{body}
.endc
.end
"""
    out, _ = kit.run(deck)
    rows = []
    values = {}
    for line in out.splitlines():
        m = re.match(r"^\s*(\S+)\s+=\s+(\S+)", line)
        if m:
            values[m[1]] = float(m[2])
            if m[1] == "i(vfire4)":
                rows.append(values)
                values = {}
    result = []
    for v, row in zip(vdds, rows):
        r = row["v(q0)"] / IU
        result.append({
            "vdd": v, "vra": row["v(ra)"], "r": r, "i0": row["v(ra)"] / r, "nb": row["v(nb)"], "pb": row["v(pb)"],
            "run": [abs(row[f"i(vrun{n})"]) for n in range(1, 5)],
            "fire": [abs(row[f"i(vfire{n})"]) for n in range(1, 5)],
        })
    return result


def main():
    # 1. R: the segment length that gives I0 = IU at tt (bisection, bounded count).
    lo, hi = 20.0, 120.0
    for _ in range(14):
        mid = 0.5 * (lo + hi)
        if run("tt_27C_1v80", mid)[0]["i0"] > IU:
            lo = mid
        else:
            hi = mid
    seg_l = round(0.5 * (lo + hi) * 2) / 2  # to 0.5 um
    tt = run("tt_27C_1v80", seg_l)[0]
    print(f"# Reference resistor: {SEGMENTS} x res_high_po w=0.35 l={seg_l}: R = {tt['r'] / 1e3:.1f} kOhm at tt, "
          f"V(ra) = {tt['vra'] * 1e3:.1f} mV (n Ut ln {K} alone would be {1.3 * 0.02585 * 2.0794 * 1e3:.0f} mV: "
          f"the units run in moderate inversion), I0 = {tt['i0'] * 1e9:.1f} nA")

    # 2. Corners: I0, the unit's Vgs and Vsg, the headroom left to XMNA, the start-up's pull-up.
    print(f"\n{'corner':>14} {'vdd':>5} {'R kOhm':>7} {'I0 nA':>6} {'x tt':>5} {'Vgs(nb)':>7} {'Vsg(pb)':>7} "
          f"{'Vds XMNA':>8} " + " ".join(f"{'run' + str(n) + ' nA':>8}" for n in range(1, 5)) + " "
          + " ".join(f"{'fire' + str(n) + ' nA':>8}" for n in range(1, 5)))
    table = {}
    for corner in kit.CORNERS:
        _, vdd = kit.corner_header(corner)
        vdds = [1.62, 1.8, 1.98] if corner == "tt_27C_1v80" else [vdd]
        for row in run(corner, seg_l, vdds):
            table[(corner, row["vdd"])] = row
            print(f"{corner:>14} {row['vdd']:5.2f} {row['r'] / 1e3:7.1f} {row['i0'] * 1e9:6.1f} "
                  f"{row['i0'] / tt['i0']:5.2f} {row['nb']:7.3f} {row['vdd'] - row['pb']:7.3f} "
                  f"{row['pb'] - row['vra']:8.3f} " + " ".join(f"{i * 1e9:8.1f}" for i in row["run"]) + " "
                  + " ".join(f"{i * 1e9:8.1f}" for i in row["fire"]))
    lo_v, hi_v = table[("tt_27C_1v80", 1.62)]["i0"], table[("tt_27C_1v80", 1.98)]["i0"]
    print(f"\n# Supply: I0 moves {100 * (hi_v / lo_v - 1):.1f}% from 1.62 to 1.98 V at tt (XMPB and XMNA see the "
          f"change; no cascode fits, since XMNA keeps only {min(r['pb'] - r['vra'] for r in table.values()):.2f} V)")

    # 3. Start-up chain: the fewest devices whose running current stays under the bound at tt.
    n_best = next(n for n in range(1, 5)
                  if max(table[("tt_27C_1v80", v)]["run"][n - 1] for v in (1.62, 1.8, 1.98)) < PULLUP_MAX)
    print(f"\n# Start-up pull-up: {n_best} x pfet_01v8 w=0.42 l=20 in series, gates on nb: running "
          + ", ".join(f"{table[('tt_27C_1v80', v)]['run'][n_best - 1] * 1e9:.0f} nA at tt {v} V" for v in (1.62, 1.8, 1.98))
          + f" (bound {PULLUP_MAX * 1e9:.0f} nA); firing (nb at 0) "
          + ", ".join(f"{r['fire'][n_best - 1] * 1e9:.0f} nA at {k[0]} {k[1]} V" for k, r in table.items()))
    print("# XMS2 = 2 N units on nb: it sinks 2 I0 once running; margin over the pull-up's running current: "
          + ", ".join(f"{2 * r['i0'] / r['run'][n_best - 1]:.0f}x at {k[0]} {k[1]} V" for k, r in table.items()))


if __name__ == "__main__":
    main()
