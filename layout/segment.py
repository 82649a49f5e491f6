"""decml layout: the segment and ref4, drawn in klayout.db on IHP SG13G2.

    python3 layout/segment.py            # writes build/gds/{tcam16t,tcam_array,segment,ref4}.gds
    python3 layout/segment.py --png      # also doc/segment_layout.png, doc/ref4_layout.png

Units are um. Layers and rules: the kit's KLayout deck (sg13g2_maximal); the figure beside a
dimension names the rule that sets it.
"""
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

# GDS layers of SG13G2 (layer, datatype)
ACT, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
V3, M4, V4, M5 = (49, 0), (50, 0), (66, 0), (67, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2)}

LY = db.Layout()
LY.dbu = 0.001


def u(v):
    return int(round(v * 1000))


def box(c, layer, x1, y1, x2, y2):
    c.shapes(LY.layer(*layer)).insert(db.Box(u(min(x1, x2)), u(min(y1, y2)), u(max(x1, x2)), u(max(y1, y2))))


def sq(c, layer, x, y, a):
    box(c, layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def g5(v):
    return round(v / 0.005) * 0.005         # 5 nm drawing grid


def cont(c, x, y):
    sq(c, CONT, g5(x), g5(y), 0.16)         # Cnt.a


def via1(c, x, y):
    sq(c, V1, x, y, 0.19)                   # V1.a


def via2(c, x, y):
    sq(c, V2, x, y, 0.19)                   # V2.a


def via3(c, x, y):
    sq(c, V3, x, y, 0.19)


def vline(c, layer, x, ya, yb):
    """A 0.2 wide vertical wire from one via centre to another (0.05 endcap past each)."""
    box(c, layer, x - 0.10, min(ya, yb) - 0.145, x + 0.10, max(ya, yb) + 0.145)


def pin(c, layer, x, y, name, w=0.16, h=0.16):
    x, y = g5(x), g5(y)
    box(c, PIN[layer], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    c.shapes(LY.layer(*PIN[layer])).insert(db.Text(name, db.Trans(u(x), u(y))))


def polycont(c, x, y):
    """Poly pad with a contact and its Metal1 pad (0.30 x 0.26: Cnt.d 0.07, M1.c1 0.05)."""
    sq(c, POLY, x, y, 0.30)
    cont(c, x, y)
    box(c, M1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def stack12(c, x, y, tall=False):
    """Contact or poly pad to Metal2: Metal1 pad around contact and Via1 (V1.c1 endcap 0.05,
    M1.d area 0.09): 0.44 x 0.21, or 0.29 x 0.32 where neighbours stand beside it."""
    via1(c, x, y)
    w, h = (0.145, 0.16) if tall else (0.22, 0.105)
    box(c, M1, x - w, y - h, x + w, y + h)


# ---------------------------------------------------------------------------------------------
# tcam16t: one band, VSS rail and p-tap at the bottom, NMOS row, cross-couple gap, PMOS row,
# VDD rail and n-tap at the top. Left to right: SRAM 1 (mirrored, so that D1 faces the compare
# strip), the compare strip, SRAM 2. Metal2 columns run down the cell (BL1 BL1B BL2 BL2B SL SLB),
# Metal3 lines along it (WL, DML) and ML on Metal4. The ML_b cells (tcam16t_b) have no DML
# line: their stacks' feet go straight down to the VSS rail, and their ML sees no line under it.
# ---------------------------------------------------------------------------------------------
Y_VSS = 0.20                      # VSS rail / p-tap centre (rail 0.30: M1.e applies above 0.30)
Y_PAD = 0.66                      # gate pads under the NMOS row: rail top 0.35 + M1.b 0.18 + 0.13
NB, NT = 1.18, 1.48               # SRAM NMOS row (pull-down width 0.30); compare strip 0.88..1.48
Y1, Y2 = NT + 0.22, 2.04          # cross-couple levels: Cnt.e 0.14 off Activ, M1 pitch 0.34
PB, PT = 2.26, 2.56               # PMOS contact regions; gates 0.15 wide at the row's bottom
Y_VDD = 2.92                      # VDD rail / n-tap centre: PMOS top + Act.b 0.21 + 0.15
NW_BOT, CELL_H = 1.87, 3.31       # NWell: NW.d 0.31 off the NMOS row, NW.e 0.24 past the n-tap
Y_WL, Y_ML, Y_DML = 0.25, 1.55, 0.90    # WL, DML on Metal3; ML on Metal4, clear of both
# (DML just under the compare strip: short Metal2 pads beside the SL and BL columns)

# SRAM strip, local x: contacts c0..c4, gates g0..g3 (g0, g3 pass gates on WL). Contact to a
# narrowed gate 0.285 (Gat.d 0.07 from the 0.30 contact region); contact to a cross-coupled gate
# 0.39 (pad M1 0.05 endcap + M1.b 0.18 to the opposite storage line).
C = [0.0, 0.57, 1.245, 1.92, 2.49]
G = [0.285, 0.96, 1.53, 2.205]
SRAM_W = 2.79                     # active -0.15 .. 2.64
E = [0.0, 0.82, 1.64]             # compare strip contacts: DML, ML, DML
GE = [0.255, 0.565, 1.075, 1.385]  # its gates: MD1 (D1), MS1 (SL), MS2 (SLB), MD2 (D2); 0.18 mid-nodes


def sram(c, x0, mirror):
    """One 6T SRAM at x0 (mirrored: BL on the right); returns global x of BL, BLB, d, db."""
    X = (lambda x: x0 + C[4] - x) if mirror else (lambda x: x0 + x)

    def bx(layer, x1, y1, x2, y2):
        box(c, layer, X(x1), y1, X(x2), y2)

    # NMOS row: contact regions 0.30 tall, pass gates 0.20 wide at the row's top
    for a, b in ((C[0], C[0]), (C[1], C[3]), (C[4], C[4])):
        bx(ACT, a - 0.15, NB, b + 0.15, NT)
    bx(ACT, C[0], NT - 0.20, C[1], NT)
    bx(ACT, C[3], NT - 0.20, C[4], NT)
    # PMOS row: contact regions 0.30 tall, pull-ups 0.15 wide at the row's bottom
    for x in C[1:4]:
        bx(ACT, x - 0.15, PB, x + 0.15, PT)
    bx(ACT, C[1], PB, C[3], PB + 0.15)
    bx(PSD, C[1] - 0.33, NW_BOT, C[3] + 0.33, PT + 0.18)   # pSD.c 0.18; pSD.i 0.30 past gates
    # gates
    for g in (G[1], G[2]):                                   # inverters: NMOS endcap to PMOS endcap
        bx(POLY, g - 0.065, NB - 0.18, g + 0.065, PB + 0.15 + 0.18)
    for g in (G[0], G[3]):                                   # pass gates down to the WL poly line
        bx(POLY, g - 0.065, Y_PAD - 0.08, g + 0.065, NT + 0.18)
    bx(POLY, G[0] - 0.065, Y_PAD - 0.08, G[3] + 0.065, Y_PAD + 0.08)  # WL poly: 0.255 below PD endcap
    xw = X(1.81)                                             # WL pad: Gat.b 0.18 to the pass gate
    polycont(c, xw, Y_PAD)
    stack12(c, xw, Y_PAD)
    box(c, M2, xw - 0.19, Y_WL - 0.15, xw + 0.19, Y_PAD + 0.15)   # M2.d area 0.144
    via2(c, xw, Y_WL)
    # cross-couple: g2 pad at Y1 (from d), g1 pad at Y2 (from db)
    sq(c, POLY, X(G[2]), Y1, 0.30)
    cont(c, X(G[2]), Y1)
    sq(c, POLY, X(G[1]), Y2, 0.30)
    cont(c, X(G[1]), Y2)
    ym, yp = (NB + NT) / 2, PB + 0.15
    for x in (C[1], C[3]):                                   # storage nodes: NMOS to PMOS drain
        cont(c, X(x), ym)
        cont(c, X(x), yp)
        bx(M1, x - 0.08, ym - 0.13, x + 0.08, yp + 0.13)
    bx(M1, C[1] - 0.08, Y1 - 0.08, G[2] + 0.13, Y1 + 0.08)
    bx(M1, G[1] - 0.13, Y2 - 0.08, C[3] + 0.08, Y2 + 0.08)
    # supplies: NMOS source down to VSS, PMOS source up to VDD (pads 0.26 wide: side endcaps)
    cont(c, X(C[2]), ym)
    bx(M1, C[2] - 0.13, Y_VSS, C[2] + 0.13, ym + 0.08)
    cont(c, X(C[2]), yp)
    bx(M1, C[2] - 0.13, yp - 0.08, C[2] + 0.13, Y_VDD)
    # bit lines
    for x, s in ((C[0], 1), (C[4], -1)):                  # pads reach inwards, clear of the next strip
        cont(c, X(x), ym)
        via1(c, X(x), ym)
        bx(M1, x - 0.145 * s, ym - 0.105, x + 0.295 * s, ym + 0.105)
    return X(C[0]), X(C[4]), X(C[1]), X(C[3])


def tcam16t(name="tcam16t", foot_vss=False):
    """The cell; foot_vss: an ML_b cell, its compare stacks' feet down to the VSS rail on Metal2
    (no DML line under its ML)."""
    c = LY.create_cell(name)
    x1 = 0.255                          # SRAM 1 origin (mirrored): active from 0.105
    e0 = x1 + 3.00                      # compare strip: BL1 column + 0.41, Act.b 0.21
    x2 = e0 + 2.15                      # SRAM 2: compare active + 0.21
    W = x2 + SRAM_W + 0.105
    bl1, bl1b, d1, _ = sram(c, x1, True)
    bl2, bl2b, d2, _ = sram(c, x2, False)
    # compare strip: DML | MD1 | x1 | MS1 | ML | MS2 | x2 | MD2 | DML, 0.6 wide, no contact on x1/x2
    cb = NT - 0.60
    box(c, ACT, e0 - 0.15, cb, e0 + E[2] + 0.15, NT)
    for g in GE:
        box(c, POLY, e0 + g - 0.065, cb - 0.18, e0 + g + 0.065, NT + 0.18)
    ym = (cb + NT) / 2
    for e in E:
        cont(c, e0 + e, ym)
        stack12(c, e0 + e, ym, tall=True)
    # gate pads, staggered above and below the strip (Gat.b 0.18 to the neighbouring gate)
    pads = [(GE[0] - 0.085, Y1), (GE[1] + 0.085, Y_PAD), (GE[2] - 0.085, Y1), (GE[3] + 0.085, Y_PAD)]
    for g, (px, py) in zip(GE, pads):
        sq(c, POLY, e0 + px, py, 0.30)
        cont(c, e0 + px, py)
        box(c, POLY, e0 + g - 0.065, min(py, cb), e0 + g + 0.065, max(py, NT))
    xsl, xslb = e0 + 0.41, e0 + 1.23
    # D1: from SRAM 1's node along Y1 to MD1's pad
    box(c, M1, d1 - 0.08, Y1 - 0.08, e0 + pads[0][0] + 0.13, Y1 + 0.08)
    # SL: MS1's pad to its column; SLB: MS2's pad to its column
    box(c, M1, xsl - 0.145, Y_PAD - 0.13, e0 + pads[1][0] + 0.08, Y_PAD + 0.13)
    via1(c, xsl, Y_PAD)
    box(c, M1, e0 + pads[2][0] - 0.08, Y1 - 0.13, xslb + 0.145, Y1 + 0.13)
    via1(c, xslb, Y1)
    # D2: down SRAM 2's node line and along Y_PAD to MD2's pad
    box(c, M1, d2 - 0.08, Y_PAD - 0.08, d2 + 0.08, NB + 0.10)
    box(c, M1, e0 + pads[3][0] - 0.13, Y_PAD - 0.08, d2 + 0.08, Y_PAD + 0.08)
    # Metal2 pads up to the ML and DML lines
    for e, yv in ((E[0], Y_DML), (E[1], Y_ML), (E[2], Y_DML)):
        if foot_vss and e != E[1]:
            box(c, M2, e0 + e - 0.10, Y_VSS - 0.145, e0 + e + 0.10, ym + 0.145)
            via1(c, e0 + e, Y_VSS)
            continue
        lo, hi = min(ym, yv), max(ym, yv)
        box(c, M2, e0 + e - 0.10, min(lo - 0.15, hi - 0.57), e0 + e + 0.10, max(hi + 0.15, lo + 0.57))
        via2(c, e0 + e, yv)
    x_ml = e0 + E[1]                    # ML: Metal3 landing (lying, M3.d area) and Via3 to Metal4
    box(c, M3, x_ml - 0.36, Y_ML - 0.10, x_ml + 0.36, Y_ML + 0.10)
    via3(c, x_ml, Y_ML)
    # rails and taps, full width (they join when cells abut)
    box(c, ACT, 0.135, Y_VSS - 0.15, W - 0.135, Y_VSS + 0.15)   # p-tap; pSD.c1 0.03 inside the edge
    box(c, PSD, 0, Y_VSS - 0.18, W, Y_VSS + 0.18)
    box(c, M1, 0, Y_VSS - 0.15, W, Y_VSS + 0.15)
    box(c, ACT, 0.24, Y_VDD - 0.15, W - 0.24, Y_VDD + 0.15)     # n-tap; NW.e 0.24 inside the well
    box(c, M1, 0, Y_VDD - 0.15, W, Y_VDD + 0.15)
    box(c, NWELL, 0, NW_BOT, W, CELL_H)
    n = int((W - 0.8) / 0.5)
    for i in range(n + 1):
        x = 0.4 + i * (W - 0.8) / n
        cont(c, x, Y_VSS)
        cont(c, x, Y_VDD)
    # Metal2 columns, Metal3 lines (ML and DML stop 0.105 short of the edges: the array joins them)
    for x in (bl1, bl1b, bl2, bl2b, xsl, xslb):
        box(c, M2, x - 0.10, 0, x + 0.10, CELL_H)
    box(c, M3, 0, Y_WL - 0.10, W, Y_WL + 0.10)
    box(c, M4, 0.105, Y_ML - 0.10, W - 0.105, Y_ML + 0.10)
    if not foot_vss:
        box(c, M3, 0.105, Y_DML - 0.10, W - 0.105, Y_DML + 0.10)
    ports = {"BL1": (M2, bl1, 1.0), "BL1B": (M2, bl1b, 1.0), "BL2": (M2, bl2, 1.0),
             "BL2B": (M2, bl2b, 1.0), "SL": (M2, xsl, 1.0), "SLB": (M2, xslb, 1.0),
             "WL": (M3, 0.3, Y_WL), "ML": (M4, e0 + E[1], Y_ML), "DML": (M3, e0 + 2.5, Y_DML),
             "VDD": (M1, 0.3, Y_VDD), "VSS": (M1, 0.3, Y_VSS)}
    return c, W, ports


def tcam_array(cell, W, cports, cell_b, n_a=6, n=16):
    """16 cells in a row: ML_a over cells 0..5 with their stacks on DML, ML_b over 6..15
    (cell_b) with their stacks' feet on VSS."""
    c = LY.create_cell("tcam_array")
    for i in range(n):
        c.insert(db.CellInstArray((cell if i < n_a else cell_b).cell_index(), db.Trans(u(i * W), 0)))
    box(c, M4, 0.105, Y_ML - 0.10, n_a * W - 0.105, Y_ML + 0.10)          # ML_a
    box(c, M4, n_a * W + 0.105, Y_ML - 0.10, n * W - 0.105, Y_ML + 0.10)  # ML_b
    box(c, M3, 0.105, Y_DML - 0.10, n_a * W - 0.105, Y_DML + 0.10)        # DML of ML_a cells
    ports = {"WL": (M3, 0.3, Y_WL), "MLA": (M4, W / 2, Y_ML), "MLB": (M4, (n - 0.5) * W, Y_ML),
             "DML": (M3, W / 2, Y_DML), "VDD": (M1, 0.3, Y_VDD), "VSS": (M1, 0.3, Y_VSS)}
    for i in range(n):
        for k in ("BL1", "BL1B", "BL2", "BL2B", "SL", "SLB"):
            layer, x, y = cports[k]
            ports["%s_%d" % (k, i)] = (layer, x + i * W, y)
    return c, ports


# ---------------------------------------------------------------------------------------------
# Periphery band: VSS rail, NMOS row, a channel of Metal3 tracks (one net a track, packed by
# span), PMOS row, VDD rail. Each terminal reaches its net's track on its own vertical: NMOS on
# Metal2, PMOS on Metal4, so the two rows never meet. Terminals stand 0.41 apart (Metal2/4 pitch).
# A strip is (w, l, items): diffusion nets and gate nets alternating; None is a diffusion shared
# by two series devices with no contact. Wide devices are folded into fingers (fold()).
# ---------------------------------------------------------------------------------------------
HN, HP = 1.0, 1.2                 # row heights: fingers at most this wide
BNB = 0.63                        # band NMOS row bottom: pSD.j 0.30 from the p-tap pSD


def fold(d, g, s, w, h, l=0.13, even=False):
    """One device as a strip of nf fingers of w/nf (on the 5 nm grid), at most h wide; even:
    an even count, so that the strip reads the same both ways (s at both ends)."""
    nf = 1
    while w / nf > h + 1e-9 or (even and nf % 2):
        nf += 1
    items = [s]
    for i in range(nf):
        items += [g, d if i % 2 == 0 else s]
    return g5(w / nf), l, items


def place(items, w, l, rail, pitch=0.41):
    """x of each item from the strip's left contact, by the spacing that its neighbours need;
    pitch: terminal to terminal (0.41 the Metal2/4 stub pitch, more for less coupling)."""
    c2g = max(0.19 + l / 2, 0.285 if w < 0.3 else 0)       # Cnt.f 0.11; Gat.d 0.07 at a jog
    xs = [0.0]
    for i in range(1, len(items)):
        if i % 2 == 0 and items[i] is None:                    # shared diffusion: no contact
            xs.append(None)
            continue
        if i % 2 == 1 and items[i - 1] is None:                # gate after a shared diffusion
            same = items[i] == items[i - 2]
            xs.append(xs[i - 2] + ((0.18 + l) if same else 0.48))   # Gat.b; pads 0.30 + 0.18
            continue
        diff = items[i] if i % 2 == 0 else items[i - 1]
        xs.append(xs[-1] + (c2g if diff == rail else max(c2g, pitch)))
    return xs


def joined(items, i):
    return i >= 2 and items[i - 1] is None and items[i - 2] == items[i]


def band(c, x0, y0, groups, ext=None, keep=(), order=(), mirror=None, gap=0.21, hn=HN, hp=HP,
         stand=False):
    """Draw a band at (x0, y0) from groups of (NMOS strips, PMOS strips), each group starting
    in both rows at once; returns tracks {net: (y, x1, x2)}, the band's extent and its VDD rail.
    ext gives x where a net arrives from outside on Metal4 (its track reaches there); no PMOS
    terminal stands within 0.45 of keep (Metal4 that crosses the PMOS row). order puts nets on
    the lowest tracks, each alone on its track, "-" being a VSS shield the band's length.
    mirror {net: partner}: the last group is centred on an axis and the others are repeated
    mirrored about it with their nets swapped (a differential circuit's two halves). A group's
    third entry is its least x. stand: PMOS stand on the row's bottom, by their gate pads, so
    that a tall row (one wide device) leaves the others' poly and stubs short."""
    keep = list(keep)
    term = []                                                  # (net, x, kind, y_via)
    rows = {"n": [], "p": []}
    xr = {"n": x0 + 0.5, "p": x0 + 0.5}                        # NW.c 0.31 inside the well
    for group in groups:
        x_g = max(list(xr.values()) + list(group[2:]))          # a third entry: the group's least x
        for kind, strips in zip("np", group[:2]):
            x = x_g
            for w, l, items, *pitch in strips:
                xs0 = place(items, w, l, "VSS" if kind == "n" else "VDD", *pitch)
                while True:
                    xs = [None if v is None else x + v for v in xs0]
                    if kind == "n" or all(abs(a - b) > 0.45 for a in xs if a is not None
                                          for b in keep):
                        break
                    x += 0.05
                rows[kind].append((w, l, items, xs))
                x = xs[-1] + 0.30 + gap + 0.15
            xr[kind] = x
    if mirror is not None:                                     # centre strips on one axis
        ax = g5(max(xr.values()) - gap / 2 - 0.15 - (max(xr.values()) - x_g) / 2)
        for kind in "np":
            k = len(groups[-1][0 if kind == "n" else 1])
            centre = rows[kind][len(rows[kind]) - k:]
            if centre:
                d = g5(ax - (centre[0][3][0] + centre[-1][3][-1]) / 2)
                centre = [(w, l, items, [None if v is None else v + d for v in xs])
                          for w, l, items, xs in centre]
            rows[kind][len(rows[kind]) - k:] = centre
            sw = lambda n: mirror.get(n, n)
            rows[kind] += [(w, l, [sw(n) for n in items[::-1]],
                            [None if v is None else 2 * ax - v for v in xs[::-1]])
                           for w, l, items, xs in rows[kind][:len(rows[kind]) - k][::-1]]
    nx = max([p[3][-1] for r in rows.values() for p in r] + [x0]) + 0.5    # NW.c 0.31
    # vertical plan
    y_gn = y0 + BNB + hn + 0.35                                 # pads: M1.b to the via pads
    nets = {}
    for kind, placed in rows.items():
        for w, l, items, xs in placed:
            for i, (net, xv) in enumerate(zip(items, xs)):
                if net is None or net == ("VSS" if kind == "n" else "VDD") or joined(items, i):
                    continue
                if i % 2 == 1 and i + 2 < len(items) and joined(items, i + 2):
                    xv = (xv + xs[i + 2]) / 2
                nets.setdefault(net, []).append((kind, xv, i % 2 == 1))
    for net, xs_ in (ext or {}).items():
        nets.setdefault(net, []).extend(("x", xv, False) for xv in xs_)
    # ordered nets alone on the lowest tracks; the others packed by span (left edge first)
    tracks, ends, shields = {}, [], []
    for net in order:
        if net == "-":
            shields.append(len(ends))
        else:
            tracks[net] = [len(ends), min(t[1] for t in nets[net]) - 0.25,
                           max(max(t[1] for t in nets[net]) + 0.25, min(t[1] for t in nets[net]) + 0.67)]
        ends.append(1e9)
    # NMOS-side nets packed upwards from there, PMOS-side nets downwards from the top, so that
    # each stub crosses few tracks (shorter stubs, less coupling)
    side = {n: sum((t[0] == "p") - (t[0] == "n") for t in nets[n]) > 0 for n in nets}
    top, top_ends = {}, []
    for net in sorted((n for n in nets if n not in order), key=lambda n: min(t[1] for t in nets[n])):
        lo = min(t[1] for t in nets[net]) - 0.25
        hi = max(max(t[1] for t in nets[net]) + 0.25, lo + 0.92)
        e = top_ends if side[net] else ends
        k = next((k for k, v in enumerate(e) if v + 0.30 < lo), len(e))
        if k == len(e):
            e.append(hi)
        else:
            e[k] = hi
        (top if side[net] else tracks)[net] = [k, lo, hi]
    for net, t in top.items():                                 # top-packed: first track highest
        tracks[net] = [len(ends) + len(top_ends) - 1 - t[0], t[1], t[2]]
    ends += top_ends
    yt0 = y0 + BNB + hn + 0.25
    ytop = yt0 + 0.41 * max(len(ends) - 1, 0)
    y_gp = ytop + 0.75                                          # M2 pads 0.21 over the stubs
    pb = y_gp + 0.35
    pt = pb + hp
    y_vdd = pt + 0.48
    for net, t in tracks.items():
        t[0] = yt0 + 0.41 * t[0]
    for k in shields:                                          # shields: VSS past the band's end
        ys = yt0 + 0.41 * k
        box(c, M3, x0 + 0.3, ys - 0.10, nx + 0.7, ys + 0.10)
        box(c, M2, nx + 0.4, y0 + 0.05, nx + 0.7, ys + 0.145)
        via2(c, nx + 0.55, ys)
        via1(c, nx + 0.55, y0 + 0.15)
    # rails, taps, wells
    for y, psd in ((y0 + 0.15, True), (y_vdd, False)):
        box(c, M1, x0, y - 0.15, nx + 0.8, y + 0.15)
        box(c, ACT, x0 + 0.24, y - 0.15, nx - 0.24, y + 0.15)
        if psd:
            box(c, PSD, x0, y - 0.18, nx, y + 0.18)
        for i in range(int((nx - x0 - 0.8) / 0.5) + 1):
            cont(c, x0 + 0.4 + i * 0.5, y)
    box(c, NWELL, x0, pb - 0.31, nx, y_vdd + 0.39)
    if rows["p"]:                                              # one pSD over the PMOS row (pSD.b)
        box(c, PSD, rows["p"][0][3][0] - 0.33, pb - 0.30, rows["p"][-1][3][-1] + 0.33, pt + 0.30)
    # an NMOS and a PMOS terminal of one net straight above each other join across the channel
    # (gates on poly, drains on Metal1): the PMOS one needs no stub
    ends_n = {(round(xv, 3), net, i % 2) for w, l, items, xs in rows["n"]
              for i, (net, xv) in enumerate(zip(items, xs)) if net not in (None, "VSS")}
    # devices
    for kind, placed in rows.items():
        rail = "VSS" if kind == "n" else "VDD"
        for w, l, items, xs in placed:
            ya, yb = (y0 + BNB, y0 + BNB + w) if kind == "n" else (pb, pb + w) if stand else (pt - w, pt)
            xa, xb = xs[0] - 0.15, xs[-1] + 0.15
            box(c, ACT, xa, ya, xb, yb)
            yg = y_gn if kind == "n" else y_gp
            for i, (net, xv) in enumerate(zip(items, xs)):
                if i % 2 == 1:                                 # gate
                    box(c, POLY, xv - l / 2, min(ya - 0.18, yg), xv + l / 2, max(yb + 0.18, yg))
                    if joined(items, i):                       # one pad between the two gates
                        continue
                    if i + 2 < len(items) and joined(items, i + 2):
                        box(c, POLY, xv - l / 2, yg - 0.065, xs[i + 2] + l / 2, yg + 0.065)
                        xv = (xv + xs[i + 2]) / 2
                    if kind == "p" and (round(xv, 3), net, 1) in ends_n:
                        box(c, POLY, xv - l / 2, y_gn, xv + l / 2, yg)   # gate across the channel
                        continue
                    sq(c, POLY, xv, yg, 0.30)
                    cont(c, xv, yg)
                    via1(c, xv, yg)
                    box(c, M1, xv - 0.145, yg - 0.16, xv + 0.145, yg + 0.16)   # M1.d 0.09
                    term.append((net, xv, kind, yg))
                    continue
                if net is None:
                    continue
                hc = max(w, 0.30)                              # contact region (jog below 0.30)
                ra, rb = (ya, ya + hc) if kind == "n" or stand else (yb - hc, yb)
                box(c, ACT, xv - 0.15, ra, xv + 0.15, rb)
                ncont = 1 + int((hc - 0.30) / 0.35 + 1e-9)
                ys = [ra + 0.15 + k * 0.35 for k in range(ncont)]
                for yv in ys:
                    cont(c, xv, yv)
                lo, hi = ys[0] - 0.13, ys[-1] + 0.13
                if net == rail:
                    if kind == "n":
                        lo = y0 + 0.15
                    else:
                        hi = y_vdd
                    box(c, M1, xv - 0.13, lo, xv + 0.13, hi)
                    continue
                box(c, M1, xv - 0.08, lo, xv + 0.08, hi)
                if kind == "p" and (round(xv, 3), net, 0) in ends_n:
                    box(c, M1, xv - 0.08, y0 + BNB + 0.15, xv + 0.08, lo)   # drain across
                    continue
                yv = ys[-1]                                    # top contact; pad away from the pads
                via1(c, xv, yv)
                if kind == "n":
                    box(c, M1, xv - 0.105, yv - 0.30, xv + 0.105, yv + 0.145)   # M1.d 0.09
                else:
                    box(c, M1, xv - 0.105, yv - 0.145, xv + 0.105, yv + 0.30)
                term.append((net, xv, kind, yv))
    # stubs: NMOS on Metal2 to the track; PMOS through Metal2/3 pads, then Metal4 down
    for net, xv, kind, yv in term:
        yt = tracks[net][0]
        if kind == "n":
            lo, hi = min(yv, yt) - 0.145, max(yv, yt) + 0.145
            box(c, M2, xv - 0.10, min(lo, hi - 0.72), xv + 0.10, hi)             # M2.d 0.144
            via2(c, xv, yt)
        else:
            box(c, M2, xv - 0.10, yv - 0.36, xv + 0.10, yv + 0.36)
            via2(c, xv, yv)
            box(c, M3, xv - 0.10, yv - 0.36, xv + 0.10, yv + 0.36)
            via3(c, xv, yv)
            vline(c, M4, xv, yt, yv)
            via3(c, xv, yt)
    for net, (yt, lo, hi) in tracks.items():
        box(c, M3, lo + 0.1, yt - 0.10, max(hi - 0.1, lo + 0.82), yt + 0.10)      # M3.d 0.144
    return {n: tuple(t) for n, t in tracks.items()}, (x0, y0, nx, y_vdd + 0.39), y_vdd


# ---------------------------------------------------------------------------------------------
# ref4: the string's units and a dummy at each end in one row, turned so that neighbours' heads
# face each other; taps t0..t15 after the bottom section (its units counted in the schematic),
# each taken down on Metal4 to its track in the band below, which holds the decoder (phases,
# predecoders, a nand2 and an inverter per tap) and each tap's switch onto VREF beside its select.
# ---------------------------------------------------------------------------------------------
KIT = []


def kit_cell(name, **pars):
    """One of IHP's PCells (library SG13_dev), its parameters as strings."""
    if not KIT:
        k = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path += [k, os.path.join(k, "pycell4klayout-api", "source", "python")]
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        KIT.append(1)
    return LY.create_cell(name, "SG13_dev", pars)


def stack14(c, x, y):
    """Metal1 to Metal4 at one point: Metal2 and Metal3 pads 0.2 x 0.72 (M2.d, M3.d)."""
    via1(c, x, y)
    box(c, M2, x - 0.10, y - 0.36, x + 0.10, y + 0.36)
    via2(c, x, y)
    box(c, M3, x - 0.10, y - 0.36, x + 0.10, y + 0.36)
    via3(c, x, y)


def size(path, inst, key="w", default=None, sub=None):
    """A device's size in um from the block's schematic (the layout follows its resizing);
    sub names the subcircuit where instance names repeat."""
    cur = None
    for line in open(os.path.join(ROOT, path)):
        f = line.split(";")[0].split()
        if f and f[0].lower() == ".subckt":
            cur = f[1]
        if f and f[0] == inst and sub in (None, cur):
            v = [a for a in f if a.startswith(key + "=")]
            return float(v[0][len(key) + 1:].rstrip("u")) if v else default


INV = lambda a, y, wn=0.3, wp=0.6: ([fold(y, a, "VSS", wn, 1.2)], [fold(y, a, "VDD", wp, 1.5)])
# gates drawn so that the output and one input stand at the same x in both rows (joined there)
NAND2 = lambda a, b, y, wn=0.6, wp=0.6: ([(wn, 0.13, [y, a, None, b, "VSS"])],
                                        [(wp, 0.13, [y, a, "VDD", b, y])])
NOR2 = lambda a, b, y, wn=0.3, wp=1.2: ([(wn, 0.13, [y, b, "VSS", a, y])],
                                       [(wp, 0.13, [y, b, None, a, "VDD"])])


def ref4():
    c = LY.create_cell("ref4")
    sch = "blocks/ref4.sp"
    wu, lu, wsw = size(sch, "XRB1"), size(sch, "XRB1", "l"), size(sch, "XMS0")
    rppd = kit_cell("rppd", w="%gu" % wu, l="%gu" % lu)
    # units turned 90 deg: current runs along the row, heads of neighbours face each other;
    # pitch = body + heads, pSD and EXTBlock of neighbours abut (pSD.b)
    pr = lu + 1.22
    units = [l.split()[0] for l in open(os.path.join(ROOT, sch)) if l.startswith("XR")]
    first_tap = sum(u_.startswith("XRB") for u_ in units)      # bottom section: units below tap 0
    n_u = sum(u_[:3] in ("XRB", "XRU", "XRT") for u_ in units)
    xh = lambda i: i * pr + pr / 2                              # unit i's centre; 0, 101 dummies
    xs = lambda n: xh(n) + pr / 2                               # node n between units n, n+1
    taps = {"t%d" % k: [xs(first_tap + k)] for k in range(16)}
    dec = [INV("CODE%d" % k, "c%db" % k) for k in range(4)]
    dec += [INV("c%db" % k, "c%d" % k) for k in range(4)]
    dec += [NOR2(("c1", "c1b")[k // 2], ("c0", "c0b")[k % 2], "pl%d" % k, 0.6, 2.4) for k in range(4)]
    dec += [NOR2(("c3", "c3b")[k // 2], ("c2", "c2b")[k % 2], "ph%d" % k, 0.6, 2.4) for k in range(4)]
    sel = []
    for k in range(16):                                         # select chain beside its switch
        sel += [NAND2("ph%d" % (k // 4), "pl%d" % (k % 4), "s%db" % k),
                INV("s%db" % k, "s%d" % k, 0.6, 1.2),
                ([fold("VREF", "s%d" % k, "t%d" % k, wsw, 2.0)], [])]
    tracks, (bx0, by0, bx1, by1), y_vdd = band(c, 0.0, 0.0, dec + sel, ext=taps,
                                               keep=[x[0] for x in taps.values()], hn=2.0, hp=2.4)
    # resistor row above the band
    yr = by1 + 1.0 + 0.61                                       # pSD 1.0 above the band's well
    for i in range(n_u + 2):
        c.insert(db.CellInstArray(rppd.cell_index(), db.Trans(db.Trans.R90, u(xh(i) + lu / 2), u(yr))))
    ym = yr + wu / 2
    for n in range(-1, n_u + 2):                                # head straps; -1, 101: dummy ends
        box(c, M1, xs(n) - 0.40, yr + 0.02, xs(n) + 0.40, yr + wu - 0.02)
    for net, x in taps.items():                                 # taps down to the band
        stack14(c, x[0], ym)
        vline(c, M4, x[0], tracks[net][0], ym)
        via3(c, x[0], tracks[net][0])
    # supplies: rails run the row's length; the VSS end (node 0 and the left dummy) down on
    # Metal2, the VDD end (node 100 and the right dummy) down on Metal1
    xe0, xe1 = xs(-1) - 0.4, max(xs(n_u + 1) + 0.4, bx1)
    box(c, M1, xe0, by0, xe1, by0 + 0.30)
    box(c, M1, xe0, y_vdd - 0.15, xe1, y_vdd + 0.15)
    box(c, M1, xs(-1) - 0.4, yr + 0.02, xs(0) + 0.4, yr + 0.5)
    box(c, M2, xe0, by0 + 0.05, xe0 + 0.3, yr + 0.4)
    via1(c, xe0 + 0.15, by0 + 0.15)
    via1(c, xe0 + 0.15, yr + 0.25)
    box(c, M1, xs(n_u) - 0.4, yr + 0.02, xs(n_u + 1) + 0.4, yr + 0.5)
    box(c, M1, xe1 - 0.3, y_vdd, xe1, yr + 0.5)
    box(c, M1, xs(n_u + 1), yr + 0.02, xe1, yr + 0.5)
    ports = {n: (M3, (tracks[n][1] + tracks[n][2]) / 2, tracks[n][0])
             for n in ("CODE3", "CODE2", "CODE1", "CODE0", "VREF")}
    ports.update({"VDD": (M1, 1.0, y_vdd), "VSS": (M1, 1.0, by0 + 0.15)})
    return c, ports


# ---------------------------------------------------------------------------------------------
# Compact periphery: strips of fingers drawn in place, N and P fingers of one gate net in one
# column (poly straight through the channel), drains of one net in one column (Metal1 straight
# through), the rest on short Metal1 / Metal2 jumpers. s = -1 draws a half mirrored about x = 0.
# ---------------------------------------------------------------------------------------------
def strip(c, x, yb, items, ws, p=False, rail_y=None, s=1):
    """Fingers left to right (outwards for s = -1) from the contact at x: items alternate
    diffusion and gate nets (diffusion None: shared, no contact), ws the gates' widths. NMOS
    stand on yb, PMOS hang from it (p). Contact to gate 0.255 (Cnt.f 0.11), 0.285 where the
    active steps (Gat.d 0.07); gate to gate over a shared diffusion 0.31 (Gat.b). Rail contacts'
    Metal1 runs to rail_y. Returns the x of each item and each contact's Metal1 span."""
    ws = ws if isinstance(ws, (list, tuple)) else [ws] * (len(items) // 2)
    hc = lambda i: max([ws[k] for k in (i // 2 - 1, i // 2) if 0 <= k < len(ws)] + [0.30])
    xs = [x]
    for i in range(1, len(items)):
        if i % 2 == 1 and items[i - 1] is None:
            xs.append(xs[-2] + 0.31)
            continue
        if i % 2 == 0 and items[i] is None:
            xs.append(xs[-1] + 0.155)
            continue
        ci, gi = (i - 1, i) if i % 2 == 1 else (i, i - 1)
        xs.append(xs[-1] + (0.285 if hc(ci) > ws[gi // 2] + 1e-9 else 0.255))
    X = [s * v for v in xs]
    span = lambda h: (yb - h, yb) if p else (yb, yb + h)
    bars = {}
    for i, (net, xv) in enumerate(zip(items, X)):
        if i % 2 == 1:
            w = ws[i // 2]
            a, b = span(w)
            xl, xr = sorted((X[i - 1], X[i + 1]))
            box(c, ACT, xl - 0.15 if items[i - 1] else xl, a, xr + 0.15 if items[i + 1] else xr, b)
            box(c, POLY, xv - 0.065, a - 0.18, xv + 0.065, b + 0.18)       # Gat.c 0.18
            continue
        if net is None:
            continue
        a, b = span(hc(i))
        box(c, ACT, xv - 0.15, a, xv + 0.15, b)
        n = 1 + int((hc(i) - 0.30) / 0.35 + 1e-9)
        ys = [a + 0.15 + k * 0.35 for k in range(n)]
        for yv in ys:
            cont(c, xv, yv)
        lo, hi = ys[0] - 0.13, ys[-1] + 0.13
        if rail_y is not None and net in ("VSS", "VDD"):
            lo, hi = min(lo, rail_y), max(hi, rail_y)
        box(c, M1, xv - 0.08, lo, xv + 0.08, hi)
        bars[i] = (lo, hi)
    return X, bars


def gpad(c, x, y, xg=None, via=False):
    """Poly pad with contact at (x, y), joined to the gate column at xg; via: Via1 on a Metal1
    pad 0.21 x 0.44 (M1.d 0.09), "h" lying."""
    sq(c, POLY, x, y, 0.30)
    if xg is not None:
        box(c, POLY, min(x, xg - 0.065), y - 0.10, max(x, xg + 0.065), y + 0.10)
    cont(c, x, y)
    if via:
        via1(c, x, y)
        a, b = (0.22, 0.105) if via == "h" else (0.105, 0.22)
        box(c, M1, x - a, y - b, x + a, y + b)
    else:
        box(c, M1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def v1pad(c, x, y):
    """Via1 on a Metal1 column (pad 0.21 x 0.44)."""
    via1(c, x, y)
    box(c, M1, x - 0.105, y - 0.22, x + 0.105, y + 0.22)


def m2pad(c, x, y):
    """Metal2 landing 0.50 x 0.29 (M2.d 0.144) for a via pair."""
    box(c, M2, x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def hw(c, layer, x1, x2, y, w=0.20):
    """Horizontal wire between via centres (0.05 endcap past each: V1.c1 / V2.c1)."""
    box(c, layer, min(x1, x2) - 0.145, y - w / 2, max(x1, x2) + 0.145, y + w / 2)


def sense_latch():
    """The latch: NMOS row (cross pair with its da/db stacks at the centre, reset switches, the
    output inverters' NMOS, the clock inverter), PMOS row 1 above it (cross and reset PMOS,
    output PMOS, clock inverter) and, across the VDD rail, PMOS row 2: tail and input pair
    ABBA with shorted dummies at its ends. Returns the cell and its ports."""
    c = LY.create_cell("sense_latch")
    sl = "blocks/sense_latch.sp"
    w = lambda inst, k="w": size(sl, inst, k, None, "sense_latch")
    wc, wr, wn_o, wp_o = w("XMN3"), w("XMR1"), w("XMON1") / 2, w("XMOP1") / 2
    wn_i, wp_i = size(sl, "XISB", "wn") / 2, size(sl, "XISB", "wp") / 2
    w3, w5, wf, wt = w("XMP3"), w("XMP5"), w("XM1") / 4, w("XMT1") / 8
    yn = 0.63                                   # NMOS row: pSD.j 0.30 off the p-tap's pSD
    yc = yn + wc                                # top of the cross pair / da stacks
    # channel levels over the cross pair: da pad, oa and ob crossings, oa jumper
    y_da, y_oa, y_ob, y_oj = yc + 0.35, yc + 0.96, yc + 1.41, yc + 1.83
    y_p1 = max(y_oj + 0.58 + w3, yc + 0.35 + 0.56 + w5 + 0.15)      # PMOS row 1 top
    y_sb = yn + 1.15                            # saeb line: over the small NMOS
    y_sa = yc - 0.13                            # SAE line
    y_vdd = y_p1 + 0.48                         # VDD rail / n-tap: Act.b 0.21 + 0.15
    y_p2 = y_vdd + 0.15 + 0.67                  # PMOS row 2 bottom: its gate bars under it
    y_bar = y_p2 - 0.33                         # bars / pads under row 2 (centre)
    ports = {}
    for s, (oa, ob, da, out) in ((-1, ("oa", "ob", "da", "MATCH")), (1, ("ob", "oa", "db", "MISS"))):
        # NMOS: cross device and da stack (one finger each), reset switch, inverters
        X, _ = strip(c, 0.255, yn, [oa, ob, None, da, "VSS"], wc, rail_y=0.15, s=s)
        xg_ob, xg_da = X[1], X[3]
        R, rb = strip(c, 1.585, yn, [da, "saeb", "VSS"], wr, rail_y=0.15, s=s)
        xi = R[2] + s * 0.51                    # next strip: Act.b 0.21
        N, nb = strip(c, abs(xi), yn, ["VSS", oa, out, oa, "VSS", "SAE", "saeb"],
                      [wn_o, wn_o, wn_i], rail_y=0.15, s=s)
        P, pb = strip(c, abs(xi), y_p1, ["VDD", oa, out, oa, "VDD", "SAE", "saeb"],
                      [wp_o, wp_o, wp_i], p=True, rail_y=y_vdd, s=s)
        assert all(abs(a - b) < 1e-6 for a, b in zip(N[1::2], P[1::2]))
        T, tb = strip(c, 0.255, y_p1, [oa, ob, "VDD"], w3, p=True, rail_y=y_vdd, s=s)
        F, fb = strip(c, 1.275, y_p1, [oa, "SAE", "VDD"], w5, p=True, rail_y=y_vdd, s=s)
        # poly through the channel: cross gate, inverter gates, clock inverter gate
        for xg, lo, hi in ((xg_ob, yc, y_p1 - w3), (N[1], yn + wn_o, y_p1 - wp_o),
                           (N[3], yn + wn_o, y_p1 - wp_o), (N[5], yn + wn_i, y_p1 - wp_i)):
            box(c, POLY, xg - 0.065, lo, xg + 0.065, hi)
        box(c, POLY, N[1], yn + wn_o + 0.6, N[3], yn + wn_o + 0.73)   # inverter gates joined
        # drains straight through: the cross node, the output, saeb
        box(c, M1, X[0] - 0.08, yc - 0.5, X[0] + 0.08, y_p1 - w3 + 0.2)
        for k in (2, 6):
            box(c, M1, N[k] - 0.08, nb[k][1] - 0.1, N[k] + 0.08, pb[k][0] + 0.1)
        # da: the stack's gate pad above the cross pair, the reset drain up to it
        box(c, POLY, xg_da - 0.065, yc, xg_da + 0.065, y_da)
        gpad(c, xg_da + s * 0.10, y_da, xg_da, via=True)
        box(c, M1, R[0] - 0.08, rb[0][0], R[0] + 0.08, y_da + 0.08)
        box(c, M1, R[0], y_da - 0.08, xg_da, y_da + 0.08)
        m2pad(c, xg_da + s * 0.10, y_da)
        via2(c, xg_da + s * 0.10, y_da)
        box(c, M3, xg_da + s * 0.10 - 0.10, y_da - 0.36, xg_da + s * 0.10 + 0.10, y_da + 0.36)
        via3(c, xg_da + s * 0.10, y_da)
        # saeb: reset gate pad on the saeb line, clock inverter drain on it
        xr = R[1] + s * 0.12
        box(c, POLY, R[1] - 0.065, yn + wr, R[1] + 0.065, y_sb)
        gpad(c, xr, y_sb, R[1], via=True)
        v1pad(c, N[6], y_sb)
        # SAE: clock inverter gate and the reset PMOS gate on the SAE line
        xs = N[5] - s * 0.12
        gpad(c, xs, y_sa, N[5], via=True)
        xf = F[1]
        gpad(c, xf, y_p1 - w5 - 0.55, via=True)
        box(c, POLY, xf - 0.065, y_p1 - w5 - 0.55, xf + 0.065, y_p1 - w5)
        box(c, M2, xf - 0.10, y_sa, xf + 0.10, y_p1 - w5 - 0.55 + 0.145)
        # oa jumper: reset PMOS drain, cross node, inverter gate pad (Metal3 down to it)
        v1pad(c, F[0], y_oj)
        v1pad(c, X[0], y_oj)
        hw(c, M2, N[1] - s * 0.12, X[0], y_oj)
        xo = N[1] - s * 0.12
        gpad(c, xo, y_sa - 0.50, N[1], via=True)
        m2pad(c, xo, y_sa - 0.50)
        via2(c, xo, y_sa - 0.50)
        via2(c, xo, y_oj)
        box(c, M3, xo - 0.10, y_sa - 0.645, xo + 0.10, y_oj + 0.145)
        ports[out] = (M1, N[2], (nb[2][1] + pb[2][0]) / 2)
        xe = P[6]                               # saeb up to row 2 on Metal2
        v1pad(c, xe, y_p1 - wp_i - 0.35)
        box(c, M2, xe - 0.10, y_p1 - wp_i - 0.50, xe + 0.10, y_bar + 0.10)
    hw(c, M2, -abs(N[6]), abs(N[6]), y_sb)              # saeb line
    hw(c, M2, -abs(N[5]) + 0.12, abs(N[5]) - 0.12, y_sa)  # SAE line
    # cross-coupling: oa to the right cross gate, ob to the left one (two levels apart)
    for s, yv in ((1, y_oa), (-1, y_ob)):
        xg = s * 0.51
        gpad(c, xg + s * 0.14, yv, xg, via=True)
        v1pad(c, -s * 0.255, yv)
        hw(c, M2, -s * 0.255, xg + s * 0.14, yv)
    # PMOS row 2: tail, dummy, A B B A, dummy, tail; sources on the VDD rail below
    items = (["tail", "saeb", "VDD", "saeb", "tail", "saeb", "VDD", "saeb", "tail", "tail", "tail",
              "INN", "da", "INN", "tail", "INP", "db", "INP", "tail", "INP", "db", "INP", "tail",
              "INN", "da", "INN", "tail", "tail", "tail", "saeb", "VDD", "saeb", "tail", "saeb", "VDD",
              "saeb", "tail"])
    Q, qb = strip(c, -9 * 0.51, y_p2, items, wf, rail_y=y_vdd)
    d = {k: Q[2 * k] for k in range(19)}
    g = {k: Q[2 * k + 1] for k in range(18)}
    for k0, k1 in ((0, 3), (14, 17)):                   # tail gates: saeb bars
        box(c, POLY, g[k0] - 0.065, y_bar - 0.15, g[k1] + 0.065, y_p2 - 0.18)
    box(c, POLY, g[7] - 0.065, y_bar - 0.15, g[10] + 0.065, y_p2 - 0.18)   # B bar (INP)
    ya = y_p2 + wf + 0.36                               # A bar over the B gates' ends
    box(c, POLY, g[5] - 0.065, ya, g[12] + 0.065, ya + 0.30)
    for k in (5, 6, 11, 12):
        box(c, POLY, g[k] - 0.065, y_p2 + wf, g[k] + 0.065, ya)
    for k, dk in ((4, 5), (13, 13)):                    # dummies: gate to its tail diffusion
        gpad(c, g[k], y_bar, g[k])
        box(c, M1, min(g[k], d[dk]) - 0.08, y_bar - 0.13, max(g[k], d[dk]) + 0.08, y_bar + 0.13)
        box(c, M1, d[dk] - 0.08, y_bar - 0.08, d[dk] + 0.08, y_p2 + 0.2)
    for xv in (d[2], d[16]):                            # saeb onto the tail gates
        gpad(c, xv, y_bar, None, via="h")
    for s in (-1, 1):
        xe = s * abs(N[6])
        hw(c, M2, xe, s * abs(d[2]), y_bar)
    # drains on Metal2 over the strip: db low, tail between, da high (over the strip's top)
    y_db, y_t, y_dd = y_p2 + 0.23, y_p2 + 0.64, y_p2 + 1.05
    for k in range(19):
        net = items[2 * k]
        if net == "VDD":
            continue
        yv = {"db": y_db, "tail": y_t, "da": y_dd}[net]
        via1(c, d[k], yv)
        box(c, M1, d[k] - 0.105, min(qb[2 * k][0], yv - 0.145), d[k] + 0.105, max(qb[2 * k][1], yv + 0.145))
    hw(c, M2, d[0], d[18], y_t)
    hw(c, M2, d[6], d[12], y_dd)
    hw(c, M2, d[8], 0.92, y_db)
    for s, yv in ((-1, y_dd), (1, y_db)):               # da, db down on Metal4
        xv = s * 0.92
        via2(c, xv, yv)
        box(c, M3, xv - 0.10, yv - 0.36, xv + 0.10, yv + 0.36)
        via3(c, xv, yv)
        box(c, M4, xv - 0.10, y_da - 0.145, xv + 0.10, yv + 0.145)
    # inputs: INP on the B bar (up to Metal4 for ML_b from below), INN on the A bar
    gpad(c, 0.0, y_bar, None, via="h")
    m2pad(c, 0.0, y_bar)
    via2(c, 0.0, y_bar)
    box(c, M3, -0.25, y_bar - 0.145, 0.25, y_bar + 0.145)
    via3(c, 0.0, y_bar)
    box(c, M4, -0.10, y_bar - 0.36, 0.10, y_bar + 0.36)
    gpad(c, 0.0, ya + 0.15, None, via=True)
    box(c, M2, -0.10, ya + 0.15 - 0.145, 0.10, ya + 0.15 + 0.6)
    ports.update({"INP": (M4, 0.0, y_bar), "INN": (M2, 0.0, ya + 0.6), "SAE": (M2, 0.0, y_sa)})
    # rails, taps, wells, implants
    xe = max(abs(d[0]), abs(N[6])) + 0.47               # NW.c 0.31
    for yv, psd in ((0.15, True), (y_vdd, False)):
        box(c, M1, -xe, yv - 0.15, xe, yv + 0.15)
        box(c, ACT, -xe + 0.24, yv - 0.15, xe - 0.24, yv + 0.15)
        if psd:
            box(c, PSD, -xe, yv - 0.18, xe, yv + 0.18)
        n = int((2 * xe - 0.8) / 0.5)
        for i in range(n + 1):
            cont(c, -xe + 0.4 + i * (2 * xe - 0.8) / n, yv)
    box(c, NWELL, -xe, yc + 0.31, xe, ya + 0.45)       # one box: no narrow generated nBuLay
    box(c, PSD, -xe + 0.05, y_p1 - w5 - 0.30, xe - 0.05, y_p1 + 0.30)
    for s in (-1, 1):
        box(c, PSD, s * (abs(P[0]) - 0.33), y_p1 - wp_o - 0.30, s * (xe - 0.05), y_p1)
    box(c, PSD, d[0] - 0.33, y_p2 - 0.30, d[18] + 0.33, y_p2 + wf + 0.30)
    ports.update({"VDD": (M1, 0.0, y_vdd), "VSS": (M1, 0.0, 0.15)})
    return c, ports, yc + 0.31


def row2(c, x, yn, yp, cols, y_vss, y_vdd):
    """NMOS and PMOS fingers in shared columns from x: cols alternate diffusions (N net, P net)
    and gates (N net, N width, P net, P width[, N length]); a diffusion "~" is shared with no
    contact, None
    is no active; a gate net None is no device in that row. NMOS stand on yn, PMOS hang from yp.
    Spacing as strip(); an empty column (no device in either row) keeps two diffusions apart
    (Act.b 0.21). Returns the x of each column and each contact's Metal1 span, by row."""
    def dev(i, r):                                  # (net, width) of gate column i in row r
        gN, wN, gP, wP = cols[i][:4]
        return (gN, wN) if r == 0 else (gP, wP)

    lg = lambda i, r: cols[i][4] if r == 0 and len(cols[i]) > 4 else 0.13

    def hc(i, r):
        return max([dev(k, r)[1] for k in (i - 1, i + 1) if 0 < k < len(cols) and dev(k, r)[0]]
                   + [0.30])
    xs = [x]
    for i in range(1, len(cols)):
        ci, gi = (i - 1, i) if i % 2 == 1 else (i, i - 1)
        step = 0.155
        if all(dev(gi, r)[0] is None for r in (0, 1)):
            step = 0.255
        for r in (0, 1):
            d, (gn, gw) = cols[ci][r], dev(gi, r)
            if gn is None or d is None:
                continue
            c2g = 0.19 + lg(gi, r) / 2 + (0.03 if hc(ci, r) > gw + 1e-9 else 0)
            step = max(step, 0.09 + lg(gi, r) / 2 if d == "~" else c2g)
        xs.append(xs[-1] + step)
    bars = ({}, {})
    for r, (y0, rail, y_rail) in enumerate(((yn, "VSS", y_vss), (yp, "VDD", y_vdd))):
        span = (lambda h: (y0, y0 + h)) if r == 0 else (lambda h: (y0 - h, y0))
        for i in range(1, len(cols), 2):
            g, w = dev(i, r)
            if g is None:
                continue
            a, b = span(w)
            l, rr = cols[i - 1][r], cols[i + 1][r]
            box(c, ACT, xs[i - 1] - (0.15 if l != "~" else 0), a, xs[i + 1] + (0.15 if rr != "~" else 0), b)
            box(c, POLY, xs[i] - lg(i, r) / 2, a - 0.18, xs[i] + lg(i, r) / 2, b + 0.18)
        for i in range(0, len(cols), 2):
            net = cols[i][r]
            if net in (None, "~") or not any(0 < k < len(cols) and dev(k, r)[0] for k in (i - 1, i + 1)):
                continue
            h = hc(i, r)
            a, b = span(h)
            box(c, ACT, xs[i] - 0.15, a, xs[i] + 0.15, b)
            n = 1 + int((h - 0.30) / 0.35 + 1e-9)
            ys = [a + 0.15 + k * 0.35 for k in range(n)]
            for yv in ys:
                cont(c, xs[i], yv)
            lo, hi = ys[0] - 0.13, ys[-1] + 0.13
            if net == rail:
                lo, hi = min(lo, y_rail), max(hi, y_rail)
            box(c, M1, xs[i] - 0.08, lo, xs[i] + 0.08, hi)
            bars[r][i] = (lo, hi)
    return xs, bars


def t_sense_chain(yn, yp, y_vdd, y_sa, y_nw):
    """ml_share's sense timing on the latch's rails: two stack stages (a cell's compare stack
    copied), inverters between, the EN-gated nand and the SAE driver, each gate's rail on its
    left, its output on its right, so each output's jumper to the next input crosses only rail
    columns. Returns the cell, its right edge, the EN pads' line and the SAE column."""
    c = LY.create_cell("t_sense")
    sh = "blocks/ml_share.sp"
    z = lambda inst, k: size(sh, inst, k, None, "ml_share")
    wsn, wsp = size(sh, "XMN1", "w", None, "ml_share_stk"), size(sh, "XMP", "w", None, "ml_share_stk")
    wi = lambda inst: (z(inst, "wn"), z(inst, "wp"))
    E = (None, 0, None, 0)                              # empty column between gates
    stk = lambda a, y: [("VSS", None), (a, wsn, None, 0), ("~", "VDD"), (a, wsn, a, wsp), (y, y)]
    inv = lambda a, y, w: [("VSS", "VDD"), (a, w[0], a, w[1]), (y, y)]
    n2n, n2p = wi("XISA2")
    xn, xp = wi("XISA")
    wc1, lc1 = size(sh, "XMC1", "w", 0, "ml_share"), size(sh, "XMC1", "l", 0.13, "ml_share")
    cap = [("VSS", None), ("s1", wc1, None, 0, lc1)] if wc1 else []   # gate cap on s1
    o = len(cap)
    cols = (cap + stk("EN_IN", "s1") + [E] + inv("s1", "s2", wi("XI2")) + [E] + stk("s2", "s3") + [E]
            + inv("s3", "sa1", wi("XISA1")) + [E]
            + [("VSS", "VDD"), ("EN_IN", n2n, "EN_IN", n2p), ("~", "sa2"), ("sa1", n2n, "sa1", n2p),
               ("sa2", "VDD")] + [E]
            + [("VSS", "VDD"), ("sa2", xn, "sa2", xp / 3), ("SAE", "SAE"), (None, 0, "sa2", xp / 3),
               (None, "VDD"), (None, 0, "sa2", xp / 3), (None, "SAE")])
    X, (bn, bp) = row2(c, 0.0, yn, yp, cols, 0.15, y_vdd)
    top = lambda i: yn + max(cols[k][1] for k in (i - 1, i + 1) if 0 < k < len(cols) and cols[k][0])
    bot = lambda i: yp - max(cols[k][3] for k in (i - 1, i + 1) if 0 < k < len(cols) and cols[k][2])
    y_j, y_en = 3.6, 4.3                                # jumpers (Metal1), EN pads (Via1 to Metal2)
    gates = [i for i in range(1, len(cols), 2) if cols[i][0] and cols[i][2]]
    for i in gates:                                     # poly through the channel
        box(c, POLY, X[i] - 0.065, yn + cols[i][1], X[i] + 0.065, yp - cols[i][3])
    # stack stages: foot gate joined to the through gate over the shared diffusion
    for i0 in (o, o + 10):
        box(c, POLY, X[i0 + 1] - 0.065, yn + wsn + 0.18, X[i0 + 3] + 0.065, yn + wsn + 0.38)
    # outputs straight through (and the nand's PMOS output jogged over to its NMOS one)
    for i in range(0, len(cols), 2):
        if cols[i][0] == cols[i][1] and cols[i][0] not in ("VSS", "VDD", None, "~") and i in bn:
            box(c, M1, X[i] - 0.08, bn[i][1] - 0.1, X[i] + 0.08, bp[i][0] + 0.1)
    k5 = 20 + o                                           # the nand's first column
    y_jog = y_en + 0.50
    box(c, M1, X[k5 + 2] - 0.08, y_jog - 0.08, X[k5 + 2] + 0.08, bp[k5 + 2][0] + 0.1)
    box(c, M1, X[k5 + 2] - 0.08, y_jog - 0.08, X[k5 + 4] + 0.08, y_jog + 0.08)
    box(c, M1, X[k5 + 4] - 0.08, bn[k5 + 4][1] - 0.1, X[k5 + 4] + 0.08, y_jog + 0.08)
    # jumpers: each output column to the next gate's pad (pad beside the gate, over the side
    # with no Metal1 in the channel)
    links = [(4, 7, 0.10), (8, 13, 0.10), (14, 17, 0.10), (18, 23, 0.10), (24, 27, 0.12)]
    links = [(a + o, b + o, d) for a, b, d in links] + ([(o + 4, 1, 0.0)] if o else [])
    if o:                                               # cap gate up to its pad
        box(c, POLY, X[1] - lc1 / 2, yn + wc1, X[1] + lc1 / 2, y_j)
    for io, ig, dx in links:
        xp_ = X[ig] - dx                                # Gat.b to the left gate, M1.b to the right
        gpad(c, xp_, y_j, X[ig])
        box(c, M1, X[io] - 0.08, y_j - 0.08, xp_, y_j + 0.08)
    # EN pads on the first stack's through gate and the nand's EN gate, on one Metal2 line
    for ig in (o + 3, k5 + 1):
        gpad(c, X[ig] - 0.12, y_en, X[ig], via=True)
    hw(c, M2, X[o + 3] - 0.12, X[k5 + 1] - 0.12, y_en)
    # SAE driver: PMOS gates joined under the row, the second output down and over
    k6 = 26 + o
    yb = yp - xp / 3 - 0.38
    box(c, POLY, X[k6 + 1] - 0.065, yb, X[k6 + 5] + 0.065, yb + 0.20)
    for i in (k6 + 3, k6 + 5):
        box(c, POLY, X[i] - 0.065, yb, X[i] + 0.065, yp - xp / 3)
    y_s = y_sa - 0.20                                  # joins the Via1 pad: no notch
    box(c, M1, X[k6 + 6] - 0.08, y_s - 0.08, X[k6 + 6] + 0.08, bp[k6 + 6][0] + 0.1)
    box(c, M1, X[k6 + 2] - 0.08, y_s - 0.08, X[k6 + 6] + 0.08, y_s + 0.08)
    v1pad(c, X[k6 + 2], y_sa)
    # rails, taps, well, implants
    x1 = X[-1] + 0.45
    for yv, psd in ((0.15, True), (y_vdd, False)):
        box(c, M1, -0.45, yv - 0.15, x1, yv + 0.15)
        box(c, ACT, -0.21, yv - 0.15, x1 - 0.24, yv + 0.15)
        if psd:
            box(c, PSD, -0.45, yv - 0.18, x1, yv + 0.18)
        for k in range(int((x1 - 0.2) / 0.5)):
            cont(c, 0.1 + k * 0.5, yv)
    pb = yp - max(cols[i][3] for i in range(1, len(cols), 2))
    box(c, NWELL, -0.45, min(pb - 0.31, y_nw), x1, y_vdd + 0.39)
    box(c, PSD, -0.33, pb - 0.30, x1 + 0.10, yp + 0.30)     # into the latch's pSD (pSD.b)
    return c, x1, y_en, X[k6 + 2], X[o + 3] - 0.12, X[o + 18]


# ---------------------------------------------------------------------------------------------
# Segment: the array, one band above it (ml_share), then the sense timing, the latch and the
# hold cap. ML_a and ML_b rise from the array on Metal4, DML on Metal5, at the ML_a / ML_b
# boundary, where the match-line devices stand.
# ---------------------------------------------------------------------------------------------
def mim(c, x, y, w, x_top, x_bot):
    """cap_cmim at (x, y), w x w (MIM.a 1.14, MIM.f 1.30 at least): top plate on TopMetal1 out
    to the left through TopVia1 to a Metal5 island, down to Metal4 at x_top; bottom plate on
    Metal5 out to the right, down to Metal4 at x_bot. Returns the centre line's y."""
    TV1, TM1 = (125, 0), (126, 0)
    w = max(w, 1.145)
    cap = kit_cell("cmim", w="%gu" % w, l="%gu" % w)
    c.insert(db.CellInstArray(cap.cell_index(), db.Trans(u(x), u(y))))
    yc = g5(y + w / 2)
    box(c, TM1, x - 0.25, yc - 0.82, x + w + 0.25, yc + 0.82)              # TM1.a 1.64
    box(c, TM1, x_top - 0.73, yc - 0.82, x + 0.5, yc + 0.82)               # TV1.d 0.42
    box(c, M5, x_top - 0.31, yc - 0.31, x_top + 0.31, yc + 0.31)           # TV1.c 0.1
    sq(c, TV1, x_top, yc, 0.42)
    sq(c, V4, x_top, yc, 0.19)
    box(c, M5, x + w, yc - 0.30, x_bot + 0.15, yc + 0.30)
    sq(c, V4, x_bot, yc, 0.19)
    return yc


def SHARE(wn1, wn2, wp, hp):
    """The share gate gsh = !(enb | FRZ & sa1): enb's NMOS, then the FRZ-sa1 stack sharing its
    mid-node; PMOS enb in series with FRZ || sa1, nf fingers of each on one strip (FRZ and sa1
    side by side on one VDD contact)."""
    nf = 1
    while wp / nf > hp + 1e-9:
        nf += 1
    items, e, b, at = ["gsh", "enb", "nsp"], 1, 0, "nsp"
    while e < nf or b < nf:
        if at == "nsp" and b < nf:
            items += ["FRZ", "VDD", "sa1", "nsp"]
            b += 1
        else:
            at = "gsh" if at == "nsp" else "nsp"
            items += ["enb", at]
            e += 1
    return ([(wn1, 0.13, ["gsh", "enb", "VSS"]), (wn2, 0.13, ["VSS", "sa1", None, "FRZ", "gsh"])],
            [(g5(wp / nf), 0.13, items)])


X01, X_R, X_G = -12.1, (-2.6, -0.6, 0.8), (-11.6, -7.8, 1.25)   # band, risers, groups: x from ML_a's end


def segment(arr, W, sla, lp, y_nw):
    c = LY.create_cell("segment")
    c.insert(db.CellInstArray(arr.cell_index(), db.Trans()))
    sh, sg = "blocks/ml_share.sp", "blocks/segment.sp"
    z = lambda inst, k="w", d=None: size(sh, inst, k, d, "ml_share")
    H1 = 1.2, 4.0                                               # row heights: the share PMOS unfolded
    xa = 6 * W                                                  # ML_a / ML_b boundary
    # the latch above the band, its INP on ML_b's riser; SAE and the held reference reach it on
    # Metal4 (SAE to its SAE line, the held reference through the hold cap's terminal and over
    # the latch's top to INN); the sense timing beside it, left
    lb = sla.dbbox()
    x_r = {"dml": xa + X_R[0], "mla": xa + X_R[1], "MLB": xa + X_R[2]}   # risers from the array
    xl_ = g5(x_r["MLB"])                                        # latch axis
    x_b = xl_                                                   # INP on the axis
    x_h = g5(xl_ + lb.right + 0.6)                              # hold cap right of the latch
    y_v = lp["VDD"][2]
    tsc, tw, y_en, x_sae, x_en, x_sa1 = t_sense_chain(0.63, y_v - 0.48, y_v, lp["SAE"][2], y_nw)
    xc = g5(xl_ + lb.left - tw)                                 # sense timing left of the latch
    x_n = xc + x_en                                             # EN_IN up to it
    x_s = xc + x_sa1                                            # sa1 down to the share gate
    x_e = g5(xc + x_sae + 0.95)                                 # SAE down to the share gate, clear
    #                                      of the latch, whose clock is a port of its own (SAEL)
    # one band, the rest of ml_share: the EN phase, the share gate and the ML_b reset gate
    # under the sense timing, then the match-line devices straight over the ML_a / ML_b
    # boundary, where ML_a, ML_b and DML rise from the array (short tracks: the lines' wiring
    # stays in the array), the hold gate and the hold switch. Each group's least x (third
    # entry) puts its PMOS between the Metal4 lines that cross the row. The risers' tracks are
    # the lowest: no PMOS stub comes down that far, so the risers need no room in the PMOS row.
    # ML_b takes the share device's inner, shared diffusion (the smaller junction), DML the
    # footer's.
    g = [
          INV("EN_IN", "enb", z("XIEB", "wn"), z("XIEB", "wp")) + (xa + X_G[0],),
          SHARE(z("XNSN1"), z("XNSN2"), z("XNSP1"), H1[1]) + (xa + X_G[1],),
          NOR2("EN_IN", "gsh", "grst", z("XNR", "wn"), z("XNR", "wp")),
          ([fold("dml", "EN_IN", "VSS", z("XMN3"), H1[0]), fold("MLB", "gsh", "mla", z("XMN1"), H1[0]),
            (z("XMN2"), 0.13, ["MLB", "grst", "VSS"])],
           [(z("XMP1"), 0.13, ["VDDML", "EN_IN", "mla"])]),
          NOR2("EN_IN", "SAE", "ghold", z("XNH", "wn"), z("XNH", "wp")) + (xa + X_G[2],),
          ([(z("XMS"), 0.13, ["VREF", "ghold", "vrefh"])], [])]
    ext1 = {"vrefh": [x_h], "SAE": [x_e], "EN_IN": [x_n], "sa1": [x_s]}
    ext1.update({k: [v] for k, v in x_r.items()})
    t1, e1, v1 = band(c, xa + X01, CELL_H + 0.6, g, ext=ext1,
                      keep=[x_b, x_e, x_h, x_n, x_s], order=["mla", "dml", "MLB"], hn=H1[0], hp=H1[1],
                      stand=True)
    yl_ = e1[3] + 0.6                                           # latch's VSS rail bottom
    c.insert(db.CellInstArray(sla.cell_index(), db.Trans(u(xl_), u(yl_))))
    c.insert(db.CellInstArray(tsc.cell_index(), db.Trans(u(xc), u(yl_))))
    hw(c, M2, xc + x_sae, x_e, yl_ + lp["SAE"][2])             # SAE out of the timing chain
    vline(c, M4, x_n, t1["EN_IN"][0], yl_ + y_en)
    via3(c, x_n, t1["EN_IN"][0])
    via3(c, x_n, yl_ + y_en)
    via2(c, x_n, yl_ + y_en)
    box(c, M3, x_n - 0.10, yl_ + y_en - 0.36, x_n + 0.10, yl_ + y_en + 0.36)
    y_s = yl_ + 2.5                                             # sa1 column, under the jumpers
    v1pad(c, x_s, y_s)
    stack14(c, x_s, y_s)
    vline(c, M4, x_s, t1["sa1"][0], y_s)
    via3(c, x_s, t1["sa1"][0])
    e2 = (xl_ + lb.left, yl_, xl_ + lb.right, yl_ + lb.top)
    v2 = yl_ + lp["VDD"][2]
    for net in ("mla", "MLB"):                                  # match lines up on Metal4
        vline(c, M4, x_r[net], Y_ML, t1[net][0])
        via3(c, x_r[net], t1[net][0])
    xv, yt = x_r["dml"], t1["dml"][0]                           # DML up on Metal5, past ML_a
    for yv in (Y_DML, yt):
        via3(c, xv, yv)
        sq(c, V4, xv, yv, 0.19)
        box(c, M4, xv - 0.36, yv - 0.10, xv + 0.36, yv + 0.10)
    box(c, M5, xv - 0.10, Y_DML - 0.36, xv + 0.10, yt + 0.36)
    y4 = e1[3] + 0.30                                           # ML_b: Metal5 over the latch
    vline(c, M4, x_b, t1["MLB"][0], y4)
    via3(c, x_b, t1["MLB"][0])
    vline(c, M5, x_b, y4, yl_ + lp["INP"][2])
    for yv in (y4, yl_ + lp["INP"][2]):
        sq(c, V4, x_b, yv, 0.19)
    vline(c, M4, x_e, t1["SAE"][0], yl_ + lp["SAE"][2])        # SAE up from the band
    via3(c, x_e, t1["SAE"][0])
    via3(c, x_e, yl_ + lp["SAE"][2])
    via2(c, x_e, yl_ + lp["SAE"][2])
    box(c, M3, x_e - 0.10, yl_ + lp["SAE"][2] - 0.36, x_e + 0.10, yl_ + lp["SAE"][2] + 0.36)
    y_n = yl_ + lp["INN"][2]                                    # held reference over the top
    via2(c, xl_, y_n)
    hw(c, M3, xl_, x_h, y_n)
    via3(c, x_h, y_n)
    wh = size(sg, "XCH")
    x_v = max(e1[2], x_h + wh + 2.0) + 1.2                      # bottom plates: VSS past the caps
    y_h = mim(c, x_h + 1.2, e1[3] + 0.8, wh, x_h, x_v)
    vline(c, M4, x_h, t1["vrefh"][0], y_n)
    via3(c, x_h, t1["vrefh"][0])
    vline(c, M4, x_v, e1[1] + 0.15, y_h)
    stack14(c, x_v, e1[1] + 0.15)
    # supplies: band rails across the array; straps to the array's rails past its left end
    xl, xr_ = -1.6, max(16 * W + 1.0, x_v + 0.6)
    vss, vdd = [Y_VSS, e1[1] + 0.15, e2[1] + 0.15], [Y_VDD, v1, v2]
    for yv in vss[1:] + vdd[1:]:
        box(c, M1, xl, yv - 0.15, xr_, yv + 0.15)
    for yv in vss[:1] + vdd[:1]:
        box(c, M1, xl, yv - 0.15, 0.1, yv + 0.15)
    for xv, ys in ((xl + 0.15, vss), (xl + 0.75, vdd)):
        box(c, M2, xv - 0.15, min(ys) - 0.15, xv + 0.15, max(ys) + 0.15)
        for yv in ys:
            via1(c, xv, yv)
    ports = {k: (M3, (t[k][1] + t[k][2]) / 2, t[k][0])
             for t, ks in ((t1, ("EN_IN", "VREF", "FRZ", "SAE", "VDDML")),) for k in ks}
    ports.update({k: (M1, xl_ + lp[k][1], yl_ + lp[k][2]) for k in ("MATCH", "MISS")})
    ports["MLB"] = (M4, 15.5 * W, Y_ML)
    ports["VREFH"] = (M4, x_h, (t1["vrefh"][0] + y_n) / 2)     # the replica's rows join theirs
    ports["SAEL"] = (M2, xl_ + lp["SAE"][1], yl_ + lp["SAE"][2])  # latch clock: SAE in a word, VSS in a replica row
    ports.update({"VDD": (M1, xl + 0.3, v1), "VSS": (M1, xl + 0.3, e1[1] + 0.15)})
    return c, ports


def label(c, ports):
    for name, (layer, x, y) in ports.items():
        a = 0.16 if layer == M1 else 0.2                  # inside a 0.16 Metal1 column
        pin(c, layer, x, y, name, a, a)


def png(name, out, width=1400):
    """A picture of build/gds/NAME.gds with the kit's layer colours (KLayout's LayoutView)."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(os.path.join(OUT, name + ".gds"), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                       "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    bb = view.active_cellview().layout().top_cell().dbbox()
    height = max(240, int(width * bb.height() / bb.width() * 1.1))
    view.resize(width, height)
    view.zoom_box(bb.enlarged(bb.width() * 0.02, bb.height() * 0.05))
    view.save_image(os.path.join(ROOT, "doc", out), width, height)


def write(cell, name):
    os.makedirs(OUT, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.add_cell(cell.cell_index())
    LY.write(os.path.join(OUT, name + ".gds"), opt)


if __name__ == "__main__":
    cell, W, ports = tcam16t()
    label(cell, ports)
    write(cell, "tcam16t")
    for layer in PIN.values():                 # the array labels its own ports only
        cell.shapes(LY.layer(*layer)).clear()
    cell_b, _, _ = tcam16t("tcam16t_b", foot_vss=True)
    arr, aports = tcam_array(cell, W, ports, cell_b)
    label(arr, aports)
    write(arr, "tcam_array")
    for layer in PIN.values():
        arr.shapes(LY.layer(*layer)).clear()
    sla, lports, y_nw = sense_latch()
    label(sla, lports)
    write(sla, "sense_latch")
    for layer in PIN.values():
        sla.shapes(LY.layer(*layer)).clear()
    seg, sports = segment(arr, W, sla, lports, y_nw)
    sports.update({k: v for k, v in aports.items() if k[:2] in ("BL", "SL", "WL")})
    label(seg, sports)
    write(seg, "segment")
    r4, rports = ref4()
    label(r4, rports)
    write(r4, "ref4")
    if "--png" in sys.argv:
        png("segment", "segment_layout.png")
        png("ref4", "ref4_layout.png")
    print("tcam16t: %.3f x %.3f um = %.2f um2" % (W, CELL_H, W * CELL_H))
