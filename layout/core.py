# ==================================================================
# core.py  MELCOR core layout: OTA, capacitor array, comparator
# ==================================================================
# Kit PCells placed one at a time; wires drawn here. Left: the 4 x 4
# capacitor array in a ring of dummies. Middle: a channel of vertical
# Metal3 tracks, one a net. Right: a stack of device rows whose Metal2
# bars (gate, drain, source) run left to their tracks.
#   run: $PYTHON_EXE layout/core.py [out.gds] [--png picture.png]
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

ARGS = sys.argv[1:]
PNG = ARGS.pop(ARGS.index("--png") + 1) if "--png" in ARGS else None
OUT_GDS = next((a for a in ARGS if a != "--png"), "build/gds/core.gds")

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("core")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
          "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}
L = {name: ly.layer(*pair) for name, pair in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(cut, x, y):
    """One cut with 0.05 um pads on the metals below and above."""
    below, above, size = {"V1": ("M1", "M2", 0.19), "V2": ("M2", "M3", 0.19), "V3": ("M3", "M4", 0.19),
                          "V4": ("M4", "M5", 0.19), "TV1": ("M5", "TM1", 0.42)}[cut]
    h = size / 2
    box(cut, x - h, y - h, x + h, y + h)
    pad = h + (0.1 if cut == "TV1" else 0.05)
    box(below, x - pad, y - pad, x + pad, y + pad)
    if cut != "TV1":
        pad = h + 0.1          # 0.15 um2: the upper metals' least area
        box(above, x - pad, y - pad, x + pad, y + pad)


def pcell(name, x, y, mirror=False, **params):
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


# ---- nets: Metal3 tracks in the channel ----
TRACK = {}          # net -> x of its track
REACH = {}          # net -> [y, ...] points that its track must reach
BARS = []           # (net, x_left, y_centre, half height): Metal2 bars to run to the tracks


def reach(net, y):
    REACH.setdefault(net, []).append(y)


def bar(net, x0, x1, y, h=0.18):
    """A Metal2 bar of net from x0 to x1; routed later to the net's track."""
    box("M2", x0, y - h, x1, y + h)
    BARS.append((net, min(x0, x1), y, h))
    reach(net, y)


# ---- MOS row: PCell, gate bar on top, drains in the middle, sources below ----
def mos(kind, x, y, w, l, ng, d, g, s, mirror=False, ydrain=None, gate_level=0, shield=None):
    """Place one hv MOS (total w) with its bars; mirror puts the gate bar below, gate_level 1 takes
    the gate one bar further out, ydrain places the drain bar (share of the finger), shield puts a bar
    of that net between the drain and source bars. Returns its span."""
    pcell({"n": "nmosHV", "p": "pmosHV"}[kind], x, y, mirror, w=f"{w}u", l=f"{l}u", ng=ng)
    fy = -1 if mirror else 1
    w = round(w / ng, 3)        # finger width: the drawn height
    p = l + 0.38
    strips = [x + 0.15 + k * p for k in range(ng + 1)]
    gx0, gx1 = x + 0.34, x + 0.34 + (ng - 1) * p + l

    def Y(v):
        return y + fy * v

    # gate: poly bar, contacts, Metal1, vias to the Metal2 bar
    box("GatPoly", gx0, Y(w + 0.18), gx1, Y(w + 0.61))
    n = max(1, int((gx1 - gx0 - 0.2) // 0.36))
    for i in range(n):
        cx = gx0 + 0.1 + i * 0.36
        if cx + 0.16 <= gx1 - 0.07:
            box("Cont", cx, Y(w + 0.35), cx + 0.16, Y(w + 0.51))
    up = 0.75 * gate_level
    box("M1", gx0 + 0.05, Y(w + 0.30), gx1 - 0.05, Y(w + 0.56 + (up and up + 0.05)))
    last = None
    for vx in sorted({gx0 + 0.2, gx1 - 0.2, *strips[1:-1]}):
        if gx0 + 0.19 <= vx <= gx1 - 0.19 and (last is None or vx - last >= 0.45):
            box("V1", vx - 0.095, Y(w + 0.335 + up), vx + 0.095, Y(w + 0.525 + up))
            last = vx
    bar(g, gx0 + 0.05, gx1 - 0.05, Y(w + 0.46 + up))
    if kind == "p":
        box("pSD", x - 0.18, Y(-0.4), gx1 + 0.5, Y(w + 0.7))
    # sources: even strips down to a Metal1 bar, vias to Metal2
    src = strips[0::2]
    drop = 0.8 if shield else 0.0
    for sx in src:
        box("M1", sx - 0.08, Y(0), sx + 0.08, Y(-0.44 - drop))
        box("V1", sx - 0.095, Y(-0.715 - drop), sx + 0.095, Y(-0.525 - drop))
    box("M1", src[0] - 0.15, Y(-0.80 - drop), src[-1] + 0.15, Y(-0.44 - drop))
    bar(s, src[0] - 0.15, src[-1] + 0.15, Y(-0.62 - drop))
    if shield:
        bar(shield, src[0] - 0.15, strips[-1] + 0.15, Y(-0.62))
    # drains: odd strips, a pad and a via each, Metal2 bar across
    yd = Y(w * (ydrain if ydrain is not None else 0.5))
    drn = strips[1::2]
    for dx in drn:
        box("M1", dx - 0.145, yd - 0.17, dx + 0.145, yd + 0.17)
        box("V1", dx - 0.095, yd - 0.095, dx + 0.095, yd + 0.095)
    bar(d, drn[0] - 0.145, drn[-1] + 0.145, yd)
    return sorted([Y(-0.80 - drop), Y(w + 0.64 + up)])


def tap(kind, net, x, y, length):
    """A substrate (p) or well (n) tie strip, 1 um tall, with its Metal2 bar."""
    pcell({"p": "ptap1", "n": "ntap1"}[kind], x, y, w=f"{length}u", l="1u")
    for vx in [x + 0.5 + i * 1.0 for i in range(int(length - 0.6))]:
        box("V1", vx - 0.095, y + 0.405, vx + 0.095, y + 0.595)
    bar(net, x + 0.1, x + length - 0.1, y + 0.5, 0.2)


# ==================================================================
# capacitor array: 4 x 4 units of 125 fF in a ring of dummies
# ==================================================================
# Cf1 sits on the exact centroid of Cf7; Cin takes the other eight
# units. Rows from the top: Cin Cf7 Cin Cin / Cf7 Cin Cin Cin /
# Cf7 Cf1 Cf7 Cin / Cf7 Cf7 Cin Cf7. Top plates (VG) are one TopMetal1
# mesh; bottom plates drop to Metal3 lines under their columns.
UNIT, P, D = 9.08, 11.0, 12.6          # unit, pitch, pitch to the dummy ring
PLAN = ["i7ii", "7iii", "717i", "77i7"]
NET = {"i": "COL", "1": "OUT", "7": "F7"}
LINE = {"COL": 2.0, "F7": 4.6, "OUT": 7.2}   # Metal3 line under a column, from its unit's left edge
AX = 1.0 + 0.6 + D
POS = {-1: -D, 0: 0.0, 1: P, 2: 2 * P, 3: 3 * P, 4: 3 * P + D}


def unit_xy(i, j):
    return AX + POS[i], AY + POS[j]


def cap_array():
    units = {}
    for i in range(-1, 5):
        for j in range(-1, 5):
            x, y = unit_xy(i, j)
            pcell("cmim", x, y, model="cap_cmim", w=f"{UNIT}u", l=f"{UNIT}u")
            units[i, j] = NET[PLAN[3 - j][i]] if 0 <= i < 4 and 0 <= j < 4 else "dummy"
    # top plates: TopMetal1 bridges between active units; where a side faces the ring, a stub of
    # the same width over the unit's own rim, so every unit sees the same plate edges
    for (i, j), net in units.items():
        x, y = unit_xy(i, j)
        if net == "dummy":
            continue
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            inner = units.get((i + di, j + dj), "dummy") != "dummy"
            if (i + di, j + dj) == (4, 2) and (i, j) == (3, 2):
                continue                                   # the VG strap to the island
            if inner and (di < 0 or dj < 0):
                continue                                   # drawn from the other side
            reach_ = P + 0.18 if inner else 10.15
            if di:
                x0, x1 = (x + 8.9, x + reach_) if di > 0 else (x + 0.18, x + UNIT - reach_)
                box("TM1", x0, y + 3.54, x1, y + 5.54)
            else:
                y0, y1 = (y + 8.9, y + reach_) if dj > 0 else (y + 0.18, y + UNIT - reach_)
                box("TM1", x + 3.54, y0, x + 5.54, y1)
    # dummies: top plate to its own bottom plate through a tab outside the MIM
    for (i, j), net in units.items():
        if net != "dummy":
            continue
        x, y = unit_xy(i, j)
        c = 4.54
        if i in (-1, 4):
            s = -1 if i == -1 else 1
            edge = x - 0.6 if s < 0 else x + UNIT + 0.6
            box("M5", edge, y + c - 1.0, edge + s * 1.4, y + c + 1.0)
            tx = edge + s * 0.8
            box("TM1", x + (0.13 if s < 0 else UNIT - 0.13), y + c - 1.0, tx + s * 0.63, y + c + 1.0)
            via("TV1", tx, y + c)
        else:
            s = -1 if j == -1 else 1
            edge = y - 0.6 if s < 0 else y + UNIT + 0.6
            box("M5", x + c - 1.0, edge, x + c + 1.0, edge + s * 1.4)
            ty = edge + s * 0.8
            box("TM1", x + c - 1.0, y + (0.13 if s < 0 else UNIT - 0.13), x + c + 1.0, ty + s * 0.63)
            via("TV1", x + c, ty)
        # Metal5 bridges to the next dummy along the ring
        for di, dj in ((1, 0), (0, 1)):
            if units.get((i + di, j + dj)) == "dummy":
                nx, ny = unit_xy(i + di, j + dj)
                if di:
                    box("M5", x + UNIT, y + c - 1.0, nx, y + c + 1.0)
                else:
                    box("M5", x + c - 1.0, y + UNIT, x + c + 1.0, ny)
    # bottom plates: Via4 and Via3 in the lower rim onto a Metal3 line per net and column
    lines = {}
    for (i, j), net in units.items():
        if net == "dummy":
            continue
        x, y = unit_xy(i, j)
        lx = x + LINE[net]
        via("V4", lx, y - 0.3)
        via("V3", lx, y - 0.3)
        lines.setdefault((i, net), []).append(y - 0.3)
    return units, lines


# ==================================================================
# device stack, top to bottom
# ==================================================================
def stack(xs, ytop):
    """Rows of devices from ytop down; returns the extents of its wells and groups."""
    y = ytop
    rows = []
    marks = {}

    def row(kind, w, l, ng, d, g, s, mirror=False, ydrain=None, x=None, shield=None):
        nonlocal y
        y0 = y - 0.80 if mirror else y - w / ng - 0.64
        span = mos(kind, xs if x is None else x, y0, w, l, ng, d, g, s, mirror, ydrain, shield=shield)
        rows.append((kind, xs if x is None else x, span, ng * (l + 0.38) + 0.3))
        y = span[0] - 0.6
        return span

    def taps(kind, net, length):
        nonlocal y
        tap(kind, net, xs, y - 1.0, length)
        y -= 1.6

    # ---- VDDA well: comparator PMOS, PASSP, OTA loads and cascodes, tail ----
    marks["nw1_top"] = y
    taps("n", "VDDA", 53.0)
    row("p", 2.0, 1.0, 1, "latch_p", "latch_n", "VDDA")      # M5
    row("p", 2.0, 1.0, 1, "latch_n", "latch_p", "VDDA")      # M6
    row("p", 1.0, 0.6, 1, "latch_p", "CLK_H", "VDDA")        # M7
    row("p", 1.0, 0.6, 1, "latch_n", "CLK_H", "VDDA")        # M8
    row("p", 1.0, 0.6, 1, "drain_p", "CLK_H", "VDDA")        # M9
    row("p", 1.0, 0.6, 1, "drain_n", "CLK_H", "VDDA")        # M10
    row("p", 1.0, 0.6, 1, "CMPP", "latch_p", "VDDA")         # M11
    row("p", 1.0, 0.6, 1, "CMPN", "latch_n", "VDDA")         # M13
    taps("n", "VDDA", 53.0)
    row("p", 8.0, 0.6, 2, "F7", "G1_HB", "OUT")              # PASSP
    row("p", 4.0, 2.0, 1, "loada", "mirr", "VDDA")           # Mla
    row("p", 4.0, 2.0, 1, "loadb", "mirr", "VDDA")           # Mlb
    taps("n", "VDDA", 53.0)
    row("p", 10.0, 1.0, 2, "mirr", "VBPC", "loada")          # Mpa
    row("p", 10.0, 1.0, 2, "OUT", "VBPC", "loadb")           # Mpb
    row("p", 24.0, 4.0, 12, "tail", "VBP", "VDDA")           # Mtail, half
    row("p", 24.0, 4.0, 12, "tail", "VBP", "VDDA")           # Mtail, half
    taps("n", "VDDA", 53.0)
    marks["nw1_bot"] = y + 0.6
    y -= 4.0
    # ---- input pair, own well at tail: A B B A, gates below ----
    marks["nw2_top"] = y
    taps("n", "tail", 28.0)
    w, pitch = 10.0, 6 * 0.98 + 0.3 + 1.0
    y0 = y - 0.80
    for k, piece in enumerate("ABBA"):
        a = piece == "A"
        mos("p", xs + k * pitch, y0, 6 * w, 0.6, 6, "folda" if a else "foldb", "VREF" if a else "VG", "tail",
            mirror=True, ydrain=0.3 if a else 0.7, gate_level=1 if a else 0)
    span = [y0 - w - 0.64 - 0.75, y0 + 0.80]
    rows.append(("p", xs, span, 4 * pitch))
    marks["pair_gate_y"] = y0 - (w + 0.46)
    marks["nw2_bot"] = span[0] + 0.6 + 0.75
    y = span[0] - 3.0
    # ---- NMOS: reset switch, cascodes, sinks (9 + 8 units a side, cross-placed), switches, comparator ----
    marks["n_top"] = y
    taps("p", "VSS", 95.0)
    row("n", 0.3, 0.6, 1, "VG", "RST_H", "OUT", shield="VSS")  # XRESET, VSS between VG and OUT
    row("n", 20.0, 1.0, 4, "folda", "VBNC", "mirr")          # Mca, folding node on the inner strips
    row("n", 20.0, 1.0, 4, "foldb", "VBNC", "OUT")           # Mcb
    taps("p", "VSS", 95.0)
    for piece, ng in (("A", 9), ("B", 9), ("B", 8), ("A", 8)):
        x = xs + (9 - ng) * 10.38 / 2
        row("n", 2.5 * ng, 10.0, ng, "folda" if piece == "A" else "foldb", "VBN", "VSS", x=x)
    taps("p", "VSS", 95.0)
    row("n", 4.0, 0.6, 1, "F7", "G1_H", "OUT")               # PASSN
    row("n", 4.0, 0.6, 1, "F7", "G8_H", "VREF")              # HOLD
    row("n", 0.5, 8.0, 1, "ctail", "CLK_H", "VSS")           # M0
    taps("p", "VSS", 95.0)
    for piece in "ABBA":                                     # M1 / M2, two units each
        a = piece == "A"
        row("n", 5.0, 2.0, 1, "drain_p" if a else "drain_n", "OUT" if a else "VTH", "ctail")
    taps("p", "VSS", 95.0)                                   # LU.b: the pair's rows within 20 um of a tie
    row("n", 4.0, 1.0, 1, "latch_p", "latch_n", "drain_p")   # M3
    row("n", 4.0, 1.0, 1, "latch_n", "latch_p", "drain_n")   # M4
    taps("p", "VSS", 95.0)                                   # keeps M4's drain_n bar off M12's latch_p bar
    row("n", 0.5, 0.6, 1, "CMPP", "latch_p", "VSS")          # M12
    row("n", 0.5, 0.6, 1, "CMPN", "latch_n", "VSS")          # M14
    taps("p", "VSS", 95.0)
    marks["bottom"] = y
    return rows, marks


# ==================================================================
# assembly
# ==================================================================
ORDER = ["VSS", "OUT", "VREF", "F7", "RST_H", "G1_H", "G1_HB", "G8_H",
         "VTH", "CLK_H", "CMPP", "CMPN", "SHIELD0", "latch_p", "drain_p", "ctail", "drain_n", "latch_n",
         "SHIELD1", "VBN", "VBNC", "VBP", "VBPC", "VDDA", "loada", "loadb", "mirr", "tail", "foldb", "folda", "VSS2", "VG"]
ARRAY_RIGHT = AX + POS[4] + UNIT + 0.6 + 1.4
for k, net in enumerate(ORDER):
    TRACK[net] = ARRAY_RIGHT + 2.5 + k * 0.8
XS = TRACK[ORDER[-1]] + 2.0
rows, marks = stack(XS, 0.0)
C = 4.54
AY = marks["pair_gate_y"] - 2 * P - C + 0.5
units, lines = cap_array()

# wells and thick oxide
right = XS + 95.5
box("NWell", XS - 1.2, marks["nw1_bot"] - 1.0, XS + 54.4, marks["nw1_top"] + 1.0)
box("NWell", XS - 1.2, marks["nw2_bot"] - 1.0, XS + 4 * (6 * 0.98 + 0.3 + 1.0) + 0.4, marks["nw2_top"] + 1.0)
box("TGO", XS - 1.5, marks["bottom"] - 0.5, right, marks["nw1_top"] + 0.5)

# VG: top plate mesh -> TopVia1 -> island -> Via4 -> Metal4 under the dummy ring between VSS lines,
# then Metal5 over a VSS plate across the channel, so no track sees it, down to its own track
ux, uy = unit_xy(3, 2)
ix = ux + UNIT + 0.6 + 0.3 + 0.4
y_vg = uy + C - 0.5
x_t = ARRAY_RIGHT + 0.6
box("M5", ix - 0.4, y_vg - 0.4, ix + 0.4, uy + C + 1.1)
box("TM1", ux + 8.9, uy + C - 0.3, ix + 0.63, uy + C + 1.5)
via("TV1", ix, uy + C + 0.65)
via("V4", ix, y_vg)
box("M4", ix - 0.2, y_vg - 0.2, x_t + 0.2, y_vg + 0.2)
via("V4", x_t, y_vg)
box("M5", x_t - 0.2, y_vg - 0.2, TRACK["VG"] + 0.2, y_vg + 0.2)
via("V4", TRACK["VG"], y_vg)
via("V3", TRACK["VG"], y_vg)
reach("VG", y_vg)
dx4, _ = unit_xy(4, 2)
for sy in (y_vg - 1.0, y_vg + 1.0):
    box("M4", ix - 0.2, sy - 0.2, TRACK["VSS2"] + 0.2, sy + 0.2)
    via("V4", dx4 + 4.5, sy)
    via("V3", TRACK["VSS2"], sy)
    reach("VSS2", sy)
box("M4", x_t + 0.5, y_vg - 1.2, TRACK["VSS2"] + 0.3, y_vg + 1.2)

# bottom-plate collectors below the ring (Metal4), Metal3 lines down to them
yb = AY + POS[-1] - 0.6 - 1.4
COLLECT = {"VSS": yb - 1.0, "COL": yb - 2.0, "F7": yb - 3.0, "OUT": yb - 4.0}
for net, cy in COLLECT.items():
    end = TRACK[net] if net in TRACK else ARRAY_RIGHT
    box("M4", AX - 1.0, cy - 0.25, end + 0.2, cy + 0.25)
    if net in TRACK:
        via("V3", end, cy)
        reach(net, cy)
for (i, net), ys in lines.items():
    x, _ = unit_xy(i, 0)
    lx = x + LINE[net]
    box("M3", lx - 0.25, COLLECT[net], lx + 0.25, max(ys) + 0.15)
    via("V3", lx, COLLECT[net])
cx, cy0 = unit_xy(4, -1)
via("V4", cx + C, cy0 - 0.3)
box("M4", cx + C - 0.2, COLLECT["VSS"], cx + C + 0.2, cy0 - 0.3)

# the comparator's tracks mirror each other between two VSS shield tracks: latch_p, drain_p, ctail,
# drain_n, latch_n. In the first order (drain_p, drain_n, latch_p, latch_n, VBN) latch_p took 14 fF
# from drain_n and latch_n 1.2 fF from VBN, which gave the latch a 35 to 45 mV offset and let a
# decision kick VBN. Each shield meets every VSS tie bar along its span with a Via2.
span = [min(REACH["latch_p"] + REACH["latch_n"]), max(REACH["latch_p"] + REACH["latch_n"])]
ties = [y for net, _, y, _ in BARS if net == "VSS" and span[0] <= y <= span[1]]
for shield in ("SHIELD0", "SHIELD1"):
    for y in ties:
        via("V2", TRACK[shield], y)
    REACH[shield] = span + ties

# bars to tracks, tracks
for net, xl, y, h in BARS:
    tx = TRACK[net]
    box("M2", tx - 0.145, y - h, xl + 0.01, y + h)
    via("V2", tx, y)
for net, ys in REACH.items():
    tx = TRACK[net]
    box("M3", tx - 0.15, min(ys) - 0.3, tx + 0.15, max(ys) + 0.3)

# ports, labelled on metal in the top cell
PORTS = ["COL", "OUT", "VREF", "VTH", "RST_H", "G1_H", "G1_HB", "G8_H", "CLK_H", "CMPP", "CMPN",
         "VBN", "VBNC", "VBP", "VBPC", "VDDA", "VSS"]


def label(net, layer, x, y):
    number = LAYERS[layer][0]
    top.shapes(ly.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(ly.layer(number, 25)).insert(db.DText(net, x, y))


for net in PORTS:
    if net == "COL":
        label(net, "M4", AX, COLLECT["COL"])
    else:
        label(net, "M3", TRACK[net], max(REACH[net]))
label("VG", "M3", TRACK["VG"], y_vg)
label("F7", "M3", TRACK["F7"], max(REACH["F7"]))

os.makedirs(os.path.dirname(OUT_GDS) or ".", exist_ok=True)
ly.write(OUT_GDS)
bbox = top.dbbox()
print(f"core: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area():.0f} um2 -> {OUT_GDS}")
if PNG:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(OUT_GDS, True)
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 800, 800)
