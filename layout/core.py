# core: the drawn layout of cells/core.spice (pair.spice + det.spice), written to build/gds/core.gds.
# Run: $PYTHON_EXE layout/core.py. Units in um; every MOS is one finger with its own diffusion, 0.29 um of
# source and drain beside the gate (ad = as = 0.29 w, as the schematic gives). Wiring: device straps on met1,
# met2 tracks along each row, met3 verticals (a spine at the left edge for the ports and the nets shared by
# blocks, columns beside the detector for s1, s2, c1, c2, columns at the right edge for the tail's local line nt,
# rt, ptl), met4 only for the clamp capacitor's top plate. The detector's rectifier nodes xa, xb (high impedance:
# their capacitance sets how fast the boost fires) have no track and no met3: met1 bars and short met2 drops,
# next to no other signal net.
import os
import sys
import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"

# Clamp section of cells/det.spice (XMc*, its bias XNcf, XPcd, XPcc*, XNcd*, and XCcl): the counts and sizes
# that may change. Each entry: (w, l) of one unit; every unit is its own instance.
NCLAMP, CLAMP_WL = 46, (1.0, 0.5)         # XMc1..XMcN, nfet_01v8, gates ncl, drains y, sources vss
NCLD, NCLS, CLD_WL = 6, 3, (1.0, 0.5)     # XNcd*: the clamp's diode (ncl), NCLD strings of NCLS series units,
                                          # gates ncl, the clamp's unit, in the clamp rows
NCF, NCFS, CF_WL = 2, 2, (1.0, 4.0)       # XNcf*: IU from nb into pcl, NCF strings of NCFS series units
NPCC, PC_WL = 2, (4.0, 8.0)               # XPcd (pcl diode) and XPcc* (pcl -> ncl), pfet_01v8_lvt
CCL_W, CCL_L = 24.0, 24.0                 # XCcl, cap_mim_m3_1, top plate ncl, bottom plate vss
CLAMP_ROW = 32                            # units in a clamp row (clamp units and diode strings' units)
# Detector section (XD*, XPa1*, XPb2*, XPc*, XNc*, XNa2_*, XNb1_*, XNz*, XNr*, XNo*): (w, l) of one unit.
P_WL = (3.0, 1.0)                         # sense diodes and their copies, pfet_01v8_lvt
NSINK, SINK_WL = 8, (1.0, 0.5)            # a rectifier's sinks, nfet_01v8, gates on the other side's N diode
NSINK_A, NSINK_B = 6, 4                   # the sinks in use in rectifiers A and B; the other slots hold dummies
RS_L = 42.0                               # Rs, res_high_po 1 x RS_L
NC_WL = (1.0, 1.0)                        # XNc1, XNc2: the N diodes, nfet_01v8
DZ_WL, DZA_W = (1.0, 4.0), 2.0            # XNzb, the dead zone, nfet_01v8 (the reference's N unit); XNza DZA_W wide
NR_WL = (0.5, 2.0)                        # XNra, XNrb: the rectifier diodes, nfet_01v8_lvt
NO_WL = (3.0, 0.5)                        # XNoa, XNob: the boost outputs, nfet_01v8_lvt
# Tail section of cells/pair.spice (XMt*, XMtd and the local line XMtf, XMtp, XMtc, XMtr): (w, l) of one unit.
TAIL_WL = (1.0, 4.0)                      # XMt1..XMt8 and the local diode XMtd, nfet_01v8, in one row
TF_WL = (1.0, 4.0)                        # XMtf: IU from nb into ptl (the reference's N unit)
TP_WL = (2.0, 4.0)                        # XMtp (ptl diode), XMtc (ptl -> nt), pfet_01v8_lvt
TR_WL = (9.0, 1.0)                        # XMtr: the diode's drain follower, gate inp, nfet_01v8_lvt

LY = dict(diff=(65, 20), tap=(65, 44), nwell=(64, 20), poly=(66, 20), licon=(66, 44), li=(67, 20),
          mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44),
          m4=(71, 20), lvtn=(125, 44), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), rpm=(86, 20),
          polyres=(66, 13), capm=(89, 44), m1lbl=(68, 5), m2lbl=(69, 5), m3lbl=(70, 5), bnd=(235, 4))

lay = db.Layout()
lay.dbu = 0.001
top = lay.create_cell("core")


def g(v):  # snap to the 5 nm manufacturing grid
    return round(v / 0.005) * 0.005


def R(name, x1, y1, x2, y2):
    top.shapes(lay.layer(*LY[name])).insert(
        db.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def cuts(name, x1, y1, x2, y2, size, space):
    """An array of square cuts, centred in the box, as many as fit."""
    nx = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
    ny = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            xa, ya = g(x0 + i * (size + space)), g(y0 + j * (size + space))
            R(name, xa, ya, xa + size, ya + size)


def via1(x, y):  # met1 -> met2 at a point (both metals must cover it)
    R("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):  # met2 -> met3
    R("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    R("m2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)


# ---- the nets' verticals: a met3 spine line each at the left edge for the nets that leave their block, and a
# met3 column beside the detector for its sense and copy nets (s1 left of side A, s2 right of side B, c1 and c2
# on its axis). Every row's met2 track of a net ends on its vertical, with a via2. pcl, whose line starts under
# the clamp rows, stands between y's and the slow ncl and nb.
NETS = ["vdd", "vss", "inp", "inn", "o1", "dm", "sa", "sb", "tail", "y", "pcl", "ncl", "nb"]
PITCH_SP = 0.8
TP = 0.65                                  # met2 track pitch in the rows
COL = {"vdd": 0.6, "vss": 2.0}             # the supplies get 1 um lines
for i, n in enumerate(NETS[2:]):
    COL[n] = 3.2 + i * PITCH_SP
X0 = COL[NETS[-1]] + 2.5                   # left edge of the devices' rings
# The detector: side A from XA, side B its mirror image about XM; the P row at the pitch PP of its units. The
# rectifier nodes xa, xb carry no met3 and no track: met1 bars and two short met2 drops (detector_p, nblock).
PP = P_WL[1] + 0.58 + 0.6
XA = X0 + 4.47                             # centre of side A's dead-zone unit, the N row's left end
XM = XA + 25.0                             # mirror axis: room between the boost outputs for the c1, c2 columns
XP = XM - 0.45 - 0.29 - P_WL[1] - 8 * PP   # gate of side A's P slot 0; dummies in slots -1 and 8, by the axis
COL.update(s1=XA - 3.0, s2=2 * XM - XA + 3.0, c1=XM - 0.8, c2=XM + 0.8)
# the tail's local line: columns from the tail row down to its devices right of the pair, two pitches clear of
# s2 (the sense nodes' capacitance sets the detector's ratio: little coupling, on one side only)
COL.update(nt=COL["s2"] - 5 * PITCH_SP, rt=COL["s2"] - 4 * PITCH_SP, ptl=COL["s2"] - 3 * PITCH_SP)
col_y = {}                                 # net -> [ymin, ymax] reached by its tracks


def track(net, y, x2, x1=None):
    """A met2 track from x1 (or the net's vertical) to x2, reaching the net's vertical, with its via2 there."""
    x1 = COL[net] if x1 is None else x1
    R("m2", min(x1, COL[net]) - 0.2, y - 0.15, max(x2, COL[net] + 0.2), y + 0.15)
    via2(COL[net], y)
    lo, hi = col_y.get(net, (y, y))
    col_y[net] = (min(lo, y), max(hi, y))


# ---- devices ----------------------------------------------------------------------------------------------
def mos(x, y, w, l, down=False, ends=(None, None), hc=None):
    """One MOS finger: gate from x to x+l, diffusion from y to y+w, poly head (contact) above the diffusion
    (below it if down), its contact centred at hc (default the gate's centre). Returns the x of the source strap
    (left), of the drain strap (right) and of the gate, and the head's y; the row draws the met1 straps to its
    tracks, the implants and lvtn. A source or drain whose end is "t" or "b" is contacted in its top or bottom
    0.75 um only (little fringe to the gate)."""
    hc = x + l / 2 if hc is None else hc
    R("diff", x - 0.29, y, x + l + 0.29, y + w)
    R("poly", x, y - (0.75 if down else 0.13), x + l, y + w + (0.13 if down else 0.75))
    # gate contact on the head, 0.37 um clear of the diffusion
    hy = y - 0.6 if down else y + w + 0.37
    nlc = max(1, int((l - 0.16 + 0.17) // 0.34))
    cuts("licon", hc - l / 2 + 0.08, hy + 0.03, hc + l / 2 - 0.08, hy + 0.20, 0.17, 0.17)
    xs = hc - (nlc * 0.34 - 0.17) / 2
    R("li", xs - 0.08, hy, xs + nlc * 0.34 - 0.17 + 0.08, hy + 0.23)
    R("npc", min(xs - 0.1, x), hy - 0.07, max(xs + nlc * 0.34 - 0.07, x + l), hy + 0.30)
    nmc = max(1, int((nlc * 0.34 - 0.17 + 0.19) // 0.36))
    cuts("mcon", xs, hy + 0.03, xs + nlc * 0.34 - 0.17, hy + 0.20, 0.17, 0.19)
    mx = hc - (nmc * 0.36 - 0.19) / 2
    R("m1", mx - 0.06, hy, mx + nmc * 0.36 - 0.19 + 0.06, hy + 0.23)
    # source and drain: a column of licons, li over them, mcons, met1 strap
    for sx, e in zip((x - 0.29, x + l), ends):
        y1, y2 = (y, y + w) if e is None or w <= 1.0 else (y + w - CL, y + w) if e == "t" else (y, y + CL)
        cuts("licon", sx + 0.06, y1 + 0.06, sx + 0.23, y2 - 0.06, 0.17, 0.17)
        R("li", sx + 0.06, y1 - 0.02, sx + 0.23, y2 + 0.02)
        cuts("mcon", sx + 0.06, y1 + 0.06, sx + 0.23, y2 - 0.06, 0.17, 0.19)
    return x - 0.145, x + l + 0.145, hc, hy + 0.115


def row(x, ytop, w, l, kind, units, extra=(), xend=None, gap=0.6, bottom=()):
    """A row of MOS units (name, gate, source, drain[, w, l]), left to right, bottoms of the diffusions aligned.
    Gate tracks lie above the row, source/drain tracks below it (plus the extra nets; the nets in bottom first,
    in that order), each from its net's vertical to its last via (a source/drain track to xend[net], for a
    device beyond the row). A source/drain net with no vertical is local to neighbouring units (a series
    string's inner node): a met1 bar just under their diffusions, no track.
    Returns (y below the row, x of its right end, {net: track y})."""
    units = [u if len(u) == 6 else tuple(u) + (w, l) for u in units]
    gnets = list(dict.fromkeys(u[1] for u in units))
    bnets = list(dict.fromkeys(list(bottom) + [n for u in units for n in (u[2], u[3])] + list(extra)))
    bnets = [n for n in bnets if n in COL]
    wmax = max(u[4] for u in units)
    gy = {n: ytop - 0.3 - i * TP for i, n in enumerate(gnets)}
    ydiff = ytop - 0.3 - len(gnets) * TP - 0.4 - 0.75 - wmax
    by = {n: ydiff - 0.9 - i * TP for i, n in enumerate(bnets)}
    xg, reach, start = x + 0.29, {("b", n): xe for n, xe in (xend or {}).items()}, {}   # track -> x of its ends
    straps = []                                                   # (x, net) of every source/drain strap
    for (name, gn, sn, dn, uw, ul) in units:
        xs, xd, xc, yh = mos(xg, ydiff, uw, ul)
        R("m1", xc - 0.145, yh - 0.1, xc + 0.145, gy[gn] + 0.16)   # gate strap up to its track
        via1(xc, gy[gn])
        reach["g", gn] = max(reach.get(("g", gn), 0), xc + 0.2)
        start.setdefault(("g", gn), xc - 0.2)
        for sx, net in ((xs, sn), (xd, dn)):                      # source and drain straps down to theirs
            straps.append((sx, net))
            if net not in by:                                     # local: down to its bar only
                R("m1", sx - 0.145, ydiff + uw + 0.02, sx + 0.145, ydiff - 0.45)
                continue
            R("m1", sx - 0.145, ydiff + uw + 0.02, sx + 0.145, by[net] - 0.16)
            via1(sx, by[net])
            reach["b", net] = max(reach.get(("b", net), 0), sx + 0.2)
            start.setdefault(("b", net), sx - 0.2)
        xg += ul + 0.58 + gap
    for n in dict.fromkeys(n for _, n in straps if n not in by):   # the local nets' bars
        xs = [sx for sx, m in straps if m == n]
        assert len(xs) > 1 and all(m == n for sx, m in straps if min(xs) < sx < max(xs)), n + ": not neighbours"
        R("m1", min(xs) - 0.145, ydiff - 0.45, max(xs) + 0.145, ydiff - 0.15)
    xr = xg - 0.29
    dx0, dx1 = x, xr - gap
    R("psdm" if kind == "plvt" else "nsdm", dx0 - 0.125, ydiff - 0.125, dx1 + 0.125, ydiff + wmax + 0.125)
    if kind in ("nlvt", "plvt"):
        R("lvtn", dx0 - 0.18, ydiff - 0.18, dx1 + 0.18, ydiff + wmax + 0.18 + 0.75)
    for zone, ys in (("g", gy), ("b", by)):
        for n, yy in ys.items():
            track(n, yy, reach[zone, n], start.get((zone, n)))
    # a tap strip under every row keeps each diffusion within 15 um of a tap (latch-up, LU.2/LU.3)
    yt = min(by.values()) - 0.8
    p = kind != "plvt"
    tapstrip(x - 1.0, yt - 0.41, xr - gap, yt, "p" if p else "n", "vss" if p else "vdd")   # joins the ring
    return yt - 0.41 - 0.6, xr, by


def tapstrip(x1, y1, x2, y2, kind, net):
    """A 0.41 um tap strip with li and met1 over it, and its net's met2 track on top (via1 every 5 um)."""
    R("tap", x1, y1, x2, y2)
    R("li", x1, y1, x2, y2)
    R("m1", x1, y1, x2, y2)
    R("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.7, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)   # clear of the ring's own cuts
    cuts("mcon", x1 + 0.7, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.19)
    ym = (y1 + y2) / 2
    track(net, ym, x2)
    xv = x1 + 0.3
    while xv < x2 - 0.2:
        via1(xv, ym)
        xv += 5.0


def ring(x1, y1, x2, y2, kind, net, spine=True):
    """A tap ring (p+ to vss in the substrate, n+ to vdd in the nwell), 0.41 um wide, li and met1 over it;
    joined to the net by met2 stubs to its spine line at the left side (unless spine is False: a ring inside
    another block, joined by a met1 strap)."""
    t = 0.41
    for (a, b, c, d) in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
        R("tap", a, b, c, d)
        R("li", a, b, c, d)
        R("m1", a, b, c, d)
        R("psdm" if kind == "p" else "nsdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    for (a, b, c, d) in ((x1 + t, y1, x2 - t, y1 + t), (x1 + t, y2 - t, x2 - t, y2),
                         (x1, y1 + t, x1 + t, y2 - t), (x2 - t, y1 + t, x2, y2 - t)):
        cuts("licon", a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.17)
        cuts("mcon", a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.19)
    for yy in (y1 + t / 2, y2 - t / 2) if spine else ():
        track(net, yy, x1 + t)
        via1(x1 + t / 2, yy)


def res_seg(x, y, w, l, horiz=False):
    """A res_high_po segment, body (poly.res marker) l long from (x, y), w wide, vertical or horizontal, with a
    0.19 x 2.0 um licon slot, li and met1 in each head (heads 2.08 um beyond the body)."""
    def P(name, u1, v1, u2, v2):          # u along the resistor, v across it
        R(name, *((x + u1, y + v1, x + u2, y + v2) if horiz else (x + v1, y + u1, x + v2, y + u2)))
    c = w / 2
    P("poly", -2.08, 0, l + 2.08, w)
    P("polyres", 0, 0, l, w)
    for (ua, ub) in ((-2.0, 0), (l, l + 2.0)):
        P("licon", ua, c - 0.095, ub, c + 0.095)
        P("li", ua - 0.08, c - 0.175, ub + 0.08, c + 0.175)
        P("m1", ua - 0.08, c - 0.175, ub + 0.08, c + 0.175)
        for k in range(5):
            P("mcon", ua + 0.1 + k * 0.38, c - 0.085, ua + 0.27 + k * 0.38, c + 0.085)
    P("psdm", -2.19, -0.11, l + 2.19, w + 0.11)
    P("npc", -2.175, -0.095, l + 2.175, w + 0.095)


def rpm(x1, y1, x2, y2):
    """The rpm over a group of res_high_po segments whose poly spans the box (0.2 um beyond it)."""
    R("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def mim(x, y, w, l):
    """cap_mim_m3_1 of w x l um: capm on a met3 bottom plate (0.14 um wider), via3 array to the met4 top plate."""
    R("m3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    R("capm", x, y, x + w, y + l)
    cuts("via3", x + 0.5, y + 0.5, x + w - 0.5, y + l - 0.5, 0.2, 1.8)
    R("m4", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)


def label(net, x, y, lyr="m2lbl"):
    top.shapes(lay.layer(*LY[lyr])).insert(db.DText(net, db.DTrans(db.DVector(g(x), g(y)))))


def verticals():
    """The met3 verticals, each from its lowest to its highest track; vdd and vss 1 um wide."""
    for n, (lo, hi) in col_y.items():
        hw = 0.5 if n in ("vdd", "vss") else 0.2
        R("m3", COL[n] - hw, lo - 0.3, COL[n] + hw, hi + 0.3)


# ---- placement, top to bottom: the P devices in one nwell, the detector's N devices, the pair, the clamp ----
SWAP = {"xa": "xb", "s1": "s2", "c1": "c2", "c2": "c1"}
LIGHT, CL = tuple(SWAP) + ("xb", "s2"), 0.5   # sub-uA drains: one contact, at the strap's end (little fringe)


def side_b(u):
    """Side B's unit: side A's (x, w, l, gate, left, right, head down) mirrored about XM, nets swapped."""
    x, w, l, gn, ln, rn, dn = u
    return (2 * XM - x - l, w, l, SWAP.get(gn, gn), SWAP.get(rn, rn), SWAP.get(ln, ln), dn)


def place(units, ytop, to):
    """Units (x, w, l, gate, left, right, head down), diffusions top-aligned at ytop. Each gate and
    source/drain gets a met1 strap to its net's target in `to`: ("t", y) a track (via1, reach recorded),
    ("b", y) a met1 bar or strip met at y. Returns {net: [x of its straps]} and the track reaches."""
    at, reach = {}, {}
    for (x, w, l, gn, ln, rn, dn) in units:
        y = ytop - w
        end = lambda n: ("b" if to[n][1] < y else "t") if n in LIGHT and w > 1.0 else None
        past = [to[n][1] < y if dn else to[n][1] > ytop for n in (ln, rn)]   # straps that run past the head
        hc = x + l / 2                              # a short gate's contact 0.14 um clear of a passing strap
        if past == [True, False]:
            hc = max(hc, x + 0.285)
        elif past == [False, True]:
            hc = min(hc, x + l - 0.285)
        xs, xd, xc, yh = mos(x, y, w, l, dn, (end(ln), end(rn)), hc)
        spans = []
        for sx, net, yo in ((xc, gn, yh), (xs, ln, None), (xd, rn, None)):
            kind, yt = to[net]
            if yo is None and end(net):             # met1 only over the contacted end
                y1, y2 = (yt, y + CL + 0.02) if yt < y else (ytop - CL - 0.02, yt)
            elif yo is None:                        # a source/drain strap covers its diffusion
                y1, y2 = min(y - 0.02, yt), max(ytop + 0.02, yt)
            else:
                y1, y2 = min(yo - 0.115, yt), max(yo + 0.115, yt)
            e = 0.16 if kind == "t" else 0
            R("m1", sx - 0.145, y1 - e, sx + 0.145, y2 + e)
            spans.append((y1 - e, y2 + e))
            if kind == "t":
                via1(sx, yt)
                lo, hi = reach.get((net, yt), (sx, sx))
                reach[net, yt] = (min(lo, sx), max(hi, sx))
            at.setdefault(net, []).append(sx)
        if gn == ln == rn:                          # a shorted dummy: one met1 plate over its three straps
            common = (max(a for a, _ in spans), min(b for _, b in spans))
            R("m1", xs - 0.145, common[0], xd + 0.145, common[1])
    return at, reach


def tracks(reach):
    """The met2 tracks that place() reached, each to its net's vertical."""
    for (net, yt), (lo, hi) in reach.items():
        track(net, yt, hi + 0.2, lo - 0.2)


def detector_p(ytop):
    """The detector's P row under the load: per side the two sense diode units at the centre, a copy into c1 on
    either side of them and the four copies into xa in two pairs at the ends that share a drain gap (common
    centroid about the diodes), a dummy at each end of a side. Gates, diodes, c1, c2 up to tracks, sources up to
    a vdd strip; below: xa, xb."""
    w, l = P_WL
    dv = lambda x: (x, w, l, "vdd", "vdd", "vdd", False)
    a = [dv(XP - PP), dv(XP + 8 * PP)] + [(XP + k * PP, w, l, "s1", ln, rn, False) for k, (ln, rn) in enumerate(
        [("vdd", "xa"), ("xa", "vdd"), ("vdd", "c1"), ("vdd", "s1"), ("s1", "vdd"), ("c1", "vdd"), ("vdd", "xa"),
         ("xa", "vdd")])]
    units = a + [side_b(u) for u in a]
    yv = ytop - 0.51                                # the vdd strip's bottom (its nsdm 0.38 from the load's)
    ys = yv - 3 * 0.65                              # s1 | s2 (split at XM), c1 | c2 a free track above it
    yc = ys + 1.3
    yd = ys - 0.15 - 0.4 - 0.75                     # top of the diffusions
    at, reach = place(units, yd, {"vdd": ("b", yv + 0.2), "s1": ("t", ys), "s2": ("t", ys), "c1": ("t", yc),
                                  "c2": ("t", yc), "xa": ("b", yd - w - 0.45), "xb": ("b", yd - w - 0.45)})
    tracks(reach)
    x1, x2 = XP - PP - 0.29, 2 * XM - XP + PP + 0.29
    tapstrip(X0, yv, x2, yv + 0.41, "n", "vdd")     # joins the ring
    yb = yd - w
    R("psdm", x1 - 0.125, yb - 0.125, x2 + 0.125, yd + 0.125)
    R("lvtn", x1 - 0.18, yb - 0.18, x2 + 0.18, yd + 0.18 + 0.75)
    drops = []
    for n in ("xa", "xb"):                          # each pair's two drains joined under the row, a via1 between
        xs = sorted(at[n])
        for k in (0, 2):
            R("m1", xs[k] - 0.145, yb - 0.45, xs[k + 1] + 0.145, yb - 0.15)
            drops.append(((xs[k] + xs[k + 1]) / 2, yb - 0.3))
    return yb, x2 + 0.6, drops


def pblock(ytop):
    """Load mirror and the detector's P copies, in one nwell with an n+ ring to vdd."""
    x = X0 + 1.0
    dv = ("dummy", "vdd", "vdd", "vdd")
    m4 = lambda u: ("XM4" + u, "dm", "vdd", "dm")
    m3 = lambda u: ("XM3" + u, "dm", "vdd", "o1")
    # load: ABBA ABBA of the diode side (M4) and the output side (M3), common centroid, dummies at both ends
    y, xr1, _ = row(x, ytop - 0.71, 15, 4, "plvt",
                    [dv, m4("a"), m3("a"), m3("b"), m4("b"), m4("c"), m3("c"), m3("d"), m4("d"), dv])
    y, xr2, drops = detector_p(y)
    x2 = max(xr1, xr2) + 0.5
    ring(X0, y - 1.31, x2, ytop, "n", "vdd")
    R("nwell", X0 - 0.18, y - 1.49, x2 + 0.18, ytop + 0.18)
    return y - 1.49, x2, drops


def tail_line(x, ytop, yinp, yvdd):
    """The tail's local line (XMtf, XMtp, XMtc, XMtr; XMtd sits in the tail row) right of the Rs, inside the
    pair's ring. XMtr and XMtf level with row 1, gates up: inp on row 1's inp track, nb on a track over the rows,
    XMtf's source up to the ring; drains and sources down to rt, nt, ptl. Under them the P mirror of IU in its
    own nwell and n+ ring, heads down on ptl, sources up to the ring, which a met1 strap joins to a vdd track
    under row 1's gate tracks (yvdd). nt, rt and ptl run right to their columns. Returns the x of its right."""
    xr, xf = x + 1.2, x + 1.2 + TR_WL[1] + 0.58 + 0.6
    yd = yvdd - 0.4 - 0.75                          # diffusion tops level with row 1's
    yn = yd - max(TR_WL[0], TF_WL[0]) - 0.9         # rt, nt, ptl
    to = {"inp": ("t", yinp), "nb": ("t", ytop - 1.01), "vss": ("b", ytop - 0.2)}
    to.update((n, ("t", yn - i * TP)) for i, n in enumerate(("rt", "nt", "ptl")))
    _, reach = place([(xr, *TR_WL, "inp", "rt", "nt", False), (xf, *TF_WL, "nb", "ptl", "vss", False)], yd, to)
    tracks(reach)
    R("nsdm", xr - 0.29 - 0.125, yd - max(TR_WL[0], TF_WL[0]) - 0.125, xf + TF_WL[1] + 0.29 + 0.125, yd + 0.125)
    R("lvtn", xr - 0.29 - 0.18, yd - TR_WL[0] - 0.18, xr + TR_WL[1] + 0.29 + 0.18, yd + 0.18 + 0.75)
    # the P mirror: XMtc, then the diode XMtp
    w, l = TP_WL
    y2 = yn - 2 * TP - 0.6                          # its ring's top
    ydp = y2 - 0.41 - 0.6
    yg = ydp - w - 0.75 - 0.5                       # ptl, nt
    xc, xp = x + 1.3, x + 1.3 + l + 0.58 + 0.6
    x2 = xp + l + 0.29 + 0.6 + 0.41
    _, reach = place([(xc, w, l, "ptl", "vdd", "nt", True), (xp, w, l, "ptl", "vdd", "ptl", True)], ydp,
                     {"vdd": ("b", y2 - 0.2), "ptl": ("t", yg), "nt": ("t", yg - TP)})
    tracks(reach)
    R("psdm", xc - 0.29 - 0.125, ydp - w - 0.125, xp + l + 0.29 + 0.125, ydp + 0.125)
    R("lvtn", xc - 0.29 - 0.18, ydp - w - 0.18 - 0.75, xp + l + 0.29 + 0.18, ydp + 0.18)
    y1 = yg - TP - 1.0
    ring(x, y1, x2, y2, "n", "vdd", spine=False)
    R("nwell", x - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    track("vdd", yvdd, x + 0.4)                     # vdd down to the ring's corner
    via1(x + 0.2, yvdd)
    R("m1", x + 0.055, y2 - 0.2, x + 0.345, yvdd + 0.16)
    xe = max(x2, xf + TF_WL[1] + 0.29)
    assert xe + 0.6 < COL["nt"] - 0.2, "the tail's line runs into its columns"
    return xe


def pair(ytop):
    """The input pair: M1 (A) and M2 (B) units ABSBA / BASAB over two rows (common centroid; the sense units
    S1, S2 at the centre of their rows), dummies at both ends; the two Rs side by side at the right, and the
    tail's local line right of them (tail_line), its nb track over the rows."""
    x = X0 + 1.0
    d = ("dummy", "vss", "vss", "vss")
    a, b = ("XM1", "inp", "sa", "o1"), ("XM2", "inn", "sb", "dm")
    s1, s2 = ("XM1s", "inp", "sa", "s1"), ("XM2s", "inn", "sb", "s2")
    r1, r2 = [d, a, b, s1, b, a, d], [d, b, a, s2, a, b, d]
    xres = x + len(r1) * (3.5 + 0.58 + 0.6) + 1.5    # right of the array, clear of its diffusion
    y1, xr, bus1 = row(x, ytop - 0.71 - TP, 14, 3.5, "nlvt", r1, xend={"sa": xres + 0.7, "sb": xres + 2.7})
    y2, xr, bus2 = row(x, y1, 14, 3.5, "nlvt", r2, extra=("tail",), xend={"tail": xres + 2.7})
    # Rs (res_high_po 1 x RS_L), straight, side by side, the same way up: heads sa / sb at the top, tail below
    ybody = min(bus2["tail"] + 3.0, ytop - 0.41 - 1.2 - 2.19 - RS_L)   # the top head inside the ring
    for k, (net, bus) in enumerate((("sa", bus1), ("sb", bus1))):
        rx = xres + k * 2.0
        res_seg(rx, ybody, 1.0, RS_L)
        R("m1", rx + 0.325, bus[net] - 0.16, rx + 0.675, ybody + RS_L)     # top head down to its source track
        via1(rx + 0.5, bus[net])
        R("m1", rx + 0.325, bus2["tail"] - 0.16, rx + 0.675, ybody)        # bottom head down to the tail track
        via1(rx + 0.5, bus2["tail"])
    rpm(xres, ybody - 2.08, xres + 3.0, ybody + RS_L + 2.08)
    g1 = list(dict.fromkeys(u[1] for u in r1))      # row 1's gate tracks; the line's vdd in the next slot
    y1g = ytop - 0.71 - TP - 0.3
    xl = tail_line(xres + 4.5, ytop, y1g - g1.index("inp") * TP, y1g - len(g1) * TP)
    x2 = max(xr, xres + 3.0 + 1.5, xl + 1.0)
    y = min(y2, ybody - 2.08 - 1.0)
    ring(X0, y - 0.5, x2, ytop, "p", "vss")
    return y - 0.5, x2


def nblock(ytop, drops):
    """The detector's N devices and the tail, in one p+ ring. Per side, under its P copies: the dead-zone unit, the
    eight sinks about their diode (pairs sharing a drain gap), the rectifier diode and the boost output; heads
    down on the gates from c1, c2 and nb, except the diode's and the output's, which face xa. Above the row only
    xa: a met1 bar either side of the N diode, each met by a P pair's met2 drop, joined by a met2 link mid-gap."""
    yb = ytop - 0.41 - 1.0 - 0.3                    # the xa, xb bars, 1 um under the ring
    yd = yb - 1.0                                   # top of the diffusions: the bars 0.85 um over the gates' ends
    sink = lambda ln, rn: (*SINK_WL, "c2", ln, rn, True)
    pairs = [sink("vss", "xa"), sink("xa", "vss")] * (NSINK // 4)
    spec = [(DZA_W, DZ_WL[1], "nb", "vss", "xa", True)] + pairs + [(*NC_WL, "c2", "vss", "c2", True)] + pairs + \
        [(*NR_WL, "xa", "xa", "vss", False), (*NO_WL, "xa", "y", "tail", False)]
    a, x = [], XA - DZ_WL[1] / 2                    # left to right, 0.6 um between diffusions
    for u in spec:
        a.append((x,) + u)
        x += u[1] + 0.58 + 0.6
    b = [side_b(u) for u in a]
    b[0] = b[0][:1] + (DZ_WL[0],) + b[0][2:]       # side B's dead zone, one unit wide
    # each rectifier keeps its sinks nearest its diode, in drain-sharing pairs where it can; the other slots are
    # shorted dummies, so both sides keep the same shapes
    nb = 1 + len(pairs)
    order = [nb - 1, nb + 1, nb + 2, nb - 2, nb - 3, nb + 3, nb + 4, nb - 4]
    for side, n in ((a, NSINK_A), (b, NSINK_B)):
        keep = set(order[:n])
        assert len(keep) == n
        for k in range(1, 1 + 2 * len(pairs) + 1):
            if k != nb and k not in keep:
                side[k] = side[k][:3] + ("vss", "vss", "vss", side[k][6])
    units = a + b
    wdown = max(u[1] for u in a if u[6])            # the widest unit whose head is down
    wmax = max(u[1] for u in a)
    yg = yd - wdown - 0.75 - 0.5                    # c2 (side A's gates), c1, a free track, nb, vss, tail, y
    tk = {n: ("t", yg - i * TP) for i, n in enumerate(("c2", "c1", "", "nb", "vss", "tail", "y")) if n}
    at, reach = place(units, yd, dict(tk, xa=("b", yb), xb=("b", yb)))
    tracks(reach)
    xnc = a[1 + len(pairs)][0]                      # side A's N diode
    for n, xc in (("xa", xnc), ("xb", 2 * XM - xnc)):   # a bar either side of the diode (none over XNc*)
        xs = sorted(at[n])
        for part in ([v for v in xs if v < xc], [v for v in xs if v > xc]):
            R("m1", min(part) - 0.145, yb - 0.15, max(part) + 0.145, yb + 0.15)
    for (xg, yg0) in drops:                         # the P pairs' drops, met2 over both rings
        via1(xg, yg0)
        via1(xg, yb)
        R("m2", xg - 0.15, yb - 0.16, xg + 0.15, yg0 + 0.16)
    for k in (0, 2):                                # and a met2 link between a side's drops, mid-gap
        R("m2", drops[k][0] - 0.15, ytop + 0.85, drops[k + 1][0] + 0.15, ytop + 1.15)
    x1, x2 = a[0][0] - 0.29, 2 * XM - a[0][0] + 0.29
    R("nsdm", x1 - 0.125, yd - wmax - 0.125, x2 + 0.125, yd + 0.125)
    xl = a[-2][0] - 0.29                            # lvtn over each side's diode and output
    xr = a[-1][0] + a[-1][2] + 0.29
    for (u1, u2) in ((xl, xr), (2 * XM - xr, 2 * XM - xl)):
        R("lvtn", u1 - 0.18, yd - wmax - 0.18, u2 + 0.18, yd + 0.18 + 0.75)
    # tail: eight units on nt about the local diode XMtd (the same unit, drain rt), dummies at both ends, under
    # the detector's tracks; nt and rt run right to their columns, down to the line's devices (tail_line)
    d = ("dummy", "vss", "vss", "vss")
    t4, td = [("XMt", "nt", "vss", "tail")] * 4, ("XMtd", "nt", "vss", "rt")
    y, xr3, _ = row(X0 + 1.0, yg - 6 * TP - 0.7, *TAIL_WL, "n", [d] + t4 + [td] + t4 + [d])
    x2 = max(x2 + 0.6, xr3) + 0.5
    ring(X0, y - 0.5, x2, ytop, "p", "vss")
    return y - 0.5, x2


def string(name, gn, top, bot, n, k, wl):
    """Series string k of n units from top to bot (inner nodes NAMEka, NAMEkb, ...), left to right from bot, every
    unit source left, drain right, as a row's other units: each inner node joins two neighbours' straps."""
    nodes = [top] + [f"{name}{k}{chr(97 + i)}" for i in range(n - 1)] + [bot]
    return [(name, gn, nodes[i + 1], nodes[i], *wl) for i in reversed(range(n))]


def clamp(ytop):
    """The clamp (det.spice, DR-2): NCLAMP units on ncl and the diode's NCLD strings of NCLS units of the same size
    among them, spread evenly along each row and in mirrored order in the next, so that the diode's units share
    the clamp units' centroid (the mirror's ratio is NCLAMP : NCLD / NCLS in units); XNcf's strings, then the P
    mirror that feeds the diode in its own nwell; XCcl sits over the clamp rows, its vss bottom plate shielding
    them. Under each clamp row y lies next to the diffusions and vss between it and ncl."""
    x = X0 + 1.0
    d = ("dummy", "vss", "vss", "vss")
    total = NCLAMP + NCLD * NCLS
    nrows = -(-total // CLAMP_ROW)
    rows, k = [], 0
    for r in range(nrows):
        n = total // nrows + (r < total % nrows)   # units in this row, strings in it, their first slots
        ns = NCLD // nrows + (r < NCLD % nrows)
        seq, slot = [], 0                          # groups (a clamp unit, a string), slots they fill
        for i in range(ns):
            at = max(slot, int((i + 0.5) * n / ns - NCLS / 2 + 0.5))
            seq += [[("XMc", "ncl", "vss", "y", *CLAMP_WL)]] * (at - slot)
            k += 1
            seq.append(string("ncd", "ncl", "ncl", "vss", NCLS, k, CLD_WL))
            slot = at + NCLS
        seq += [[("XMc", "ncl", "vss", "y", *CLAMP_WL)]] * (n - slot)
        rows.append([u for grp in (seq[::-1] if r % 2 else seq) for u in grp])
    assert sum(u[0] == "XMc" for rw in rows for u in rw) == NCLAMP
    cx, cy = X0 + 4.0, ytop - 1.0 - CCL_L          # XCcl's capm
    tx = cx + CCL_W + 2.5                           # its top plate's via3 / via2 stack, over the ncl track
    y, xr, buses = ytop - 0.71, x, []
    for units in rows:
        dc = d + CLAMP_WL
        y, xr_r, bus = row(x, y, *CLAMP_WL, "n", [dc] + units + [dc], xend={"ncl": tx + 0.4},
                           bottom=("y", "vss", "ncl"))
        xr = max(xr, xr_r)
        buses.append(bus)
    cf = [u for j in range(NCF) for u in string("ncf", "nb", "pcl", "vss", NCFS, j + 1, CF_WL)]
    y, xr_f, _ = row(x, y, *CF_WL, "n", [d] + cf + [d])
    x2 = max(xr, xr_f, x + CCL_W + 6.0) + 0.5
    y = min(y, cy - 0.5)                            # the ring 1 um round XCcl
    ring(X0, y - 0.5, x2, ytop, "p", "vss")
    # XCcl over the clamp rows, 4 um in from the ring: the bottom plate's tab on the left lands on the rows' vss
    # tracks, the top plate reaches past the capm's right edge to a met3 island over an ncl track
    mim(cx, cy, CCL_W, CCL_L)
    R("m3", cx - 1.5, cy - 0.14, cx, cy + CCL_L + 0.14)
    for yy in [b["vss"] for b in buses if cy < b["vss"] < cy + CCL_L]:
        via2(cx - 0.75, yy)
    ync = [b["ncl"] for b in buses if "ncl" in b][0]
    R("m4", cx + CCL_W - 1.0, ync - 1.0, tx + 1.0, ync + 1.0)
    R("m3", tx - 1.0, ync - 1.0, tx + 1.0, ync + 1.0)
    cuts("via3", tx - 0.8, ync - 0.8, tx + 0.8, ync + 0.8, 0.2, 0.2)
    via2(tx, ync)
    # the P mirror of IU: XPcc* either side of the diode XPcd, dummies at the ends, n+ ring to vdd
    ytop2 = y - 2.5
    dv = ("dummy", "vdd", "vdd", "vdd")
    pc = [("XPcc", "pcl", "vdd", "ncl")] * NPCC
    y2, xr2, _ = row(x, ytop2 - 0.71, *PC_WL, "plvt", [dv] + pc[:NPCC // 2] + [("XPcd", "pcl", "vdd", "pcl")]
                     + pc[NPCC // 2:] + [dv])
    ring(X0, y2 - 0.5, xr2 + 0.5, ytop2, "n", "vdd")
    R("nwell", X0 - 0.18, y2 - 0.68, xr2 + 0.68, ytop2 + 0.18)
    return y2 - 0.68, max(x2, tx + 1.0)


os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
yb, xa, drops = pblock(0.0)
yb, xc = nblock(yb - 2.0, drops)       # right under the P copies, so that xa, xb, c1, c2 stay short
yb, xb = pair(yb - 2.0)
yb, xd = clamp(yb - 2.0)
verticals()
for n in ("vdd", "vss", "inp", "inn", "o1", "nb", "tail"):                     # the ports
    label(n, COL[n], col_y[n][1])
for n in ("sa", "sb", "dm"):          # nets the benches probe, by their schematic names (xp/sa is xp_sa when flat)
    label("xp/" + n, COL[n], col_y[n][1])
R("bnd", 0, yb, max(xa, xb, xc, xd) + 0.5, 0.5)
lay.write(OUT)
bb = top.dbbox()
print(f"{OUT}: core {bb.width():.1f} x {bb.height():.1f} um = {bb.width() * bb.height():.0f} um2")
