# ==============================================================================
# sn_disc.py -- discriminator layout from the kit's PCells
# ==============================================================================
import os
import sys

import pya

# ---- device sizes (um), as in circuits/sn_disc.spice -------------------------
# name     type   w      l      ng   drain   gate    source
DEV = {
    "XMbs":  ("p",  40.0,  1.0,   5,   "isum", "vbp",  "vdd"),
    "XMcg":  ("p",  24.0,  0.13,  6,   "n1",   "g",    "isum"),
    "XBa":   ("p",  2.0,   0.13,  1,   "g",    "isum", "vdd"),
    "XMpr":  ("p",  16.0,  1.0,   2,   "inl",  "vbp",  "vdd"),
    "XMgl":  ("p",  9.6,   0.13,  2,   "vnl",  "vss",  "inl"),
    "XMnr":  ("n",  8.0,   2.0,   2,   "vnl",  "vnl",  "vss"),
    "XMbn":  ("n",  16.0,  2.0,   4,   "n1",   "vnl",  "vss"),
    "XMd":   ("n",  4.0,   0.5,   1,   "n1",   "n1",   "vss"),
    "XMc":   ("n",  8.0,   0.5,   2,   "n2",   "n1",   "vss"),
    "XMcc":  ("n",  8.0,   0.3,   2,   "n3",   "isum", "n2"),
    "XMpq":  ("p",  8.0,   1.0,   1,   "i1r",  "vbp",  "vdd"),
    "XMgr":  ("p",  4.8,   0.13,  1,   "n1r",  "vss",  "i1r"),
    "XMdr":  ("n",  4.0,   0.5,   1,   "n1r",  "n1r",  "vss"),
    "XMcr":  ("n",  8.0,   0.5,   2,   "n2r",  "n1r",  "vss"),
    "XMccr": ("n",  8.0,   0.3,   2,   "n3r",  "isum", "n2r"),
    "XMpd":  ("p",  8.0,   0.3,   4,   "n3r",  "n3r",  "vdd"),
    "XMpc":  ("p",  3.0,   0.3,   4,   "n3",   "n3r",  "vdd"),
    "XMk":   ("p",  1.3,   0.26,  1,   "n3",   "n3",   "vdd"),
    "XMs":   ("p",  3.0,   0.26,  1,   "n4",   "n3",   "vdd"),
    "XMsl":  ("n",  8.0,   1.0,   2,   "n4",   "vbn",  "vss"),
    "XMh":   ("p",  0.3,   1.1,   1,   "nh",   "vbp",  "vdd"),
    "XMhs":  ("p",  0.5,   0.13,  1,   "n3",   "doutb", "nh"),
    "XHc":   ("p",  1.0,   0.13,  1,   "s",    "doutb", "vdd"),
    "XHd":   ("n",  0.5,   1.0,   1,   "s",    "vbn",  "vss"),
    "XCs":   ("n",  10.0,  0.6,   1,   "vss",  "s",    "vss"),
    "XHb":   ("n",  0.5,   0.13,  1,   "n3",   "doutb", "hb"),
    "XHa":   ("n",  0.5,   0.13,  1,   "hb",   "s",    "hi"),
    "XHi":   ("n",  2.0,   1.0,   1,   "hi",   "vbn",  "vss"),
    "XI0p":  ("p",  2.0,   0.13,  1,   "n5",   "n4",   "vdd"),
    "XI0n":  ("n",  0.3,   0.5,   1,   "n5",   "n4",   "vss"),
    "XI1p":  ("p",  2.0,   0.13,  1,   "doutb", "n5",  "vdd"),
    "XI1n":  ("n",  1.0,   0.13,  1,   "doutb", "n5",  "vss"),
    "XI2p":  ("p",  4.0,   0.13,  1,   "dout", "doutb", "vdd"),
    "XI2n":  ("n",  2.0,   0.13,  1,   "dout", "doutb", "vss"),
}
# rsil: serial segments in a column, both ends at its top
# name     a      b      w      l       segments
RSIL = {
    "XRb":   ("g",  "vss",  0.5,   500.0,  16),
}
# dummies: shorted to the row's rail
DUM = {
    "DN1":   ("n",  4.0,   2.0),         # mirror row ends
    "DN5":   ("n",  4.0,   0.5),         # copy row ends
    "DN3":   ("n",  4.0,   0.3),         # cascode row ends
    "DP3":   ("p",  0.75,  0.3),         # reference pair ends, XMpc's finger
    "DP1":   ("p",  8.0,   1.0),         # vbp unit row ends
}

# ---- rows: (device, fingers, flipped) ----------------------------------------
# flipped: drain first, gate pad on the left
ROWS = [
    # NMOS, bottom up, channel above the row
    # hold-off capacitor and its slow discharge, away from the signal
    ("ncap", "n", [("XCs", 1, 0), ("XHd", 1, 1)]),
    ("nmir", "n", [("DN1", 1, 0), ("XMbn", 2, 0), ("XMnr", 2, 0), ("XMbn", 2, 1),
                   ("DN1", 1, 1)]),
    ("ncpy", "n", [("DN5", 1, 0), ("XMcr", 1, 0), ("XMc", 1, 0), ("XMd", 1, 0),
                   ("XMdr", 1, 1), ("XMc", 1, 1), ("XMcr", 1, 1), ("DN5", 1, 1)]),
    # hold-off stack beside the cascodes: XHb's drain on n3
    ("ncas", "n", [("DN3", 1, 0), ("XMccr", 1, 0), ("XMcc", 2, 0), ("XMccr", 1, 1),
                   ("DN3", 1, 1), ("XHb", 1, 1), ("XHa", 1, 1), ("XHi", 1, 1),
                   ("GAP", 3.3, 0), ("XMsl", 2, 0), ("XI0n", 1, 1), ("XI1n", 1, 1), ("XI2n", 1, 1)]),
    # PMOS, bottom up, channel under the row
    # reference pair first, interdigitated 4:4, mirrored about the
    # middle (each device two fingers each way); n3's devices next to
    # it, then the logic over its NMOS, then the hold-off charger
    ("plog", "p", [("DP3", 1, 0), ("XMpc", 1, 0), ("XMpd", 1, 0), ("XMpc", 1, 0),
                   ("XMpd", 1, 0), ("XMpd", 1, 1), ("XMpc", 1, 1), ("XMpd", 1, 1),
                   ("XMpc", 1, 1), ("DP3", 1, 1),
                   ("XMk", 1, 0), ("XMhs", 1, 1), ("XMs", 1, 1), ("XI0p", 1, 1),
                   ("XI1p", 1, 1), ("XI2p", 1, 1), ("XHc", 1, 1)]),
    ("pcg",  "p", [("XMcg", 6, 0), ("XBa", 1, 1), ("XMgl", 2, 0), ("XMgr", 1, 0)]),
    ("punit", "p", [("DP1", 1, 0), ("XMbs", 1, 0), ("XMpr", 1, 0), ("XMbs", 1, 0),
                    ("XMpq", 1, 0), ("XMbs", 1, 0), ("XMh", 1, 0), ("XMbs", 1, 0),
                    ("XMpr", 1, 0), ("XMbs", 1, 0), ("DP1", 1, 0)]),
]

# ---- wiring plan -------------------------------------------------------------
# a channel of Metal2 tracks under each PMOS row, over each NMOS row;
# Metal1 straps from each column and gate pad to its net's track;
# Metal3 risers join a net's tracks across rows; the rsil column
# stands right of the NMOS rows, its g end under the cascode row

# ---- channel tracks: nets per slot, nearest the row first --------------------
# nets in one slot must not overlap along x; the fast nets nearest
TRACKS = {
    "ncap":  ["s", "vbn", "vss"],
    "nmir":  ["n1", "vss", "vnl"],
    "ncpy":  ["n1", "vss", "n1r", "n2", "n2r"],
    "ncas":  ["n3 n4 n5 dout", "n2 doutb", "n2r hb", "isum s vbn", "n3r hi", "vss"],
    "plog":  ["n3", "nh", "n4 n5 dout", "doutb", "n3r", "s", "vdd"],
    "pcg":   ["n1 n1r", "isum", "g", "vss", "inl i1r", "vnl", "vdd"],
    "punit": ["vdd", "vbp", "isum", "inl", "i1r", "nh"],
}
XOFF = {"pcg": 3.0, "plog": 0.0}     # row origins (um)
RSIL_X = 28.8                         # rsil column's left edge (um)

# ---- risers: Metal3 at x (um) joining a net's tracks in the rows named -------
# "XRb": the rsil column's end of that net
RISERS = {
    "n2r":   (2.2,  ["ncpy", "ncas"]),
    "n3r":   (2.9,  ["ncas", "plog"]),
    "isum":  (3.5,  ["ncas", "pcg", "punit"]),
    "n2":    (4.45, ["ncpy", "ncas"]),
    "n1":    (5.0,  ["nmir", "ncpy", "pcg"]),
    "inl":   (6.5,  ["pcg", "punit"]),
    "vnl":   (7.4,  ["nmir", "pcg"]),
    "n1r":   (8.0,  ["ncpy", "pcg"]),
    "vss":   (9.0,  ["ncas", "pcg"]),
    "n3":    (10.7, ["ncas", "plog"]),
    "i1r":   (11.3, ["pcg", "punit"]),
    "s":     (11.8, ["ncap", "ncas", "plog"]),
    "vbn":   (13.5, ["ncap", "ncas"]),
    "nh":    (21.4, ["plog", "punit"]),
    "n4":    (23.0, ["ncas", "plog"]),
    "n5":    (24.8, ["ncas", "plog"]),
    "doutb": (26.4, ["ncas", "plog"]),
    "dout":  (27.6, ["ncas", "plog"]),
    "g":     (None, ["XRb", "pcg"]),
}
# labels on the tracks: every net once, ports and inner nets
LABELS = {"isum": "ncas", "dout": "ncas", "doutb": "ncas", "vbn": "ncas",
          "vbp": "punit", "g": "pcg", "n1": "ncpy", "n2": "ncpy", "n3": "ncas",
          "n4": "ncas", "n5": "ncas", "inl": "pcg", "vnl": "nmir", "i1r": "pcg",
          "n1r": "ncpy", "n2r": "ncpy", "n3r": "plog", "nh": "plog", "s": "ncap",
          "hb": "ncas", "hi": "ncas"}

# ---- geometry (um) -----------------------------------------------------------
GRID      = 0.005
PAD       = 0.57      # gate pad beyond the diffusion
PC        = 0.32      # gate contact to the diffusion
GAP       = 0.30      # between two pieces' pads or diffusions
T0        = 0.85      # first track under the row
TP        = 0.50      # track pitch
TW        = 0.26      # Metal2 track width
EXT       = 0.21      # Metal1 strap width
V         = 0.19      # via size
M3W       = 0.24      # riser width
ROWGAP    = 0.40      # channel edge to the next row's pads
RING_IN   = 1.00      # ring to rows
PTAP_W    = 0.78      # substrate ring strip
NTAP_W    = 1.00      # n-well ring strip (NBL.a)
WELL_GAP  = 1.10      # ptap ring to ntap ring
RSIL_P    = 0.86      # rsil segment pitch: EXTBlocks abut (EXTB.b)
RSIL_GAP  = 0.60      # rsil column to rows and ring

L_ACT, L_POLY, L_CONT = (1, 0), (5, 0), (6, 0)
L_M1, L_V1, L_M2, L_V2, L_M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
L_NW, L_PSD = (31, 0), (14, 0)
L_M1T, L_M2T = (8, 25), (10, 25)


def fail(message):
    # klayout exits 0 on SystemExit with text
    print(f"sn_disc: {message}", file=sys.stderr)
    sys.exit(1)


def g(v):
    return round(v / GRID) * GRID


# ---- layout and PCells -------------------------------------------------------
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("sn_disc")
layer = {}


def lay(spec):
    if spec not in layer:
        layer[spec] = ly.layer(*spec)
    return layer[spec]


def box(spec, x0, y0, x1, y1, t=pya.DTrans()):
    b = pya.DBox(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1)))
    top.shapes(lay(spec)).insert(t * b)


pcells = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        c = ly.create_cell(name, "SG13_dev", params)
        if c is None:
            fail(f"PCell {name} not found in SG13_dev")
        pcells[key] = c
    return pcells[key]


def um(v):
    return f"{g(v):g}u"


def mos(kind, w, l, ng):
    # PCells nmos, pmos: models sg13_lv_nmos, sg13_lv_pmos
    return pcell("nmos" if kind == "n" else "pmos",
                 {"w": um(w), "l": um(l), "ng": str(ng)})


def geometry(c):
    # diffusion end, S/D columns, their Metal1 start, gate fingers
    act = pya.Region(c.begin_shapes_rec(lay(L_ACT))).bbox()
    m1 = [s.dbox for s in c.shapes(lay(L_M1)).each() if s.is_box()]
    cols = sorted({(b.left + b.right) / 2 for b in m1})
    poly = sorted({(s.dbox.left, s.dbox.right) for s in c.shapes(lay(L_POLY)).each()
                   if s.is_box()})
    # a narrow finger's dogbone heads start above the diffusion edge
    y0 = max(b.bottom for b in m1) + 0.05 if min(b.bottom for b in m1) > 0 else 0.0
    return act.right * ly.dbu, [round(x, 3) for x in cols], y0, poly


# ---- one row -----------------------------------------------------------------
class Row:
    def __init__(self, name, kind, pieces):
        self.name, self.kind = name, kind
        self.rail = "vss" if kind == "n" else "vdd"
        self.straps = {}        # net: [x] of Metal1 straps into the channel
        self.pieces = []
        self.height = 0.0
        x = XOFF.get(name, 0.0)
        for dev, nf, flip in pieces:
            if dev == "GAP":
                x += nf         # free space (um): logic under its PMOS
                continue
            if dev in DUM:
                kind_, w, l = DUM[dev]
                d = gt = s = self.rail
                ng = 1
            else:
                kind_, w, l, ng, d, gt, s = DEV[dev]
                w, ng = w * nf / ng, nf
            if kind_ != kind:
                fail(f"{dev} in row {name}")
            c = mos(kind, w, l, ng)
            wd, cols, y0, poly = geometry(c)
            x += PAD if flip else 0.0
            self.height = max(self.height, w / ng)
            # columns: source, drain, source ...
            for i, cx in enumerate(cols):
                self.strap(s if i % 2 == 0 else d, x + (wd - cx if flip else cx), y0)
            # gate: poly bar under the fingers, pad beyond the diffusion
            if flip:
                px, p0 = x - PC - 0.16, max(x + wd - a for a, b in poly)
            else:
                px, p0 = x + wd + PC, min(x + a for a, b in poly)
            self.pieces.append((c, x, flip, px, p0, wd))
            self.strap(gt, px + 0.08, -0.09)
            x += wd + (0.0 if flip else PAD) + GAP
        self.right = x - GAP

    def strap(self, net, x, ytop):
        self.straps.setdefault(net, []).append((g(x), ytop))

    def slot(self, net):
        for k, nets in enumerate(TRACKS[self.name]):
            if net in nets.split():
                return k
        fail(f"net {net} has no track in row {self.name}")

    def depth(self):
        return T0 + TP * (len(TRACKS[self.name]) - 1) + TW / 2

    def track_y(self, net):
        # global y of the net's track
        return (self.t * pya.DPoint(0.0, -(T0 + TP * self.slot(net)))).y

    def draw(self, t, rail_x):
        self.t = t
        # PCells, poly bars and gate contacts
        for c, x, flip, px, p0, wd in self.pieces:
            pt = pya.DTrans(pya.DTrans.M90, x + wd, 0.0) if flip else pya.DTrans(x, 0.0)
            top.insert(pya.DCellInstArray(c.cell_index(), t * pt))
            a, b = (px - 0.07, p0) if flip else (p0, px + 0.23)
            box(L_POLY, a, -0.37, b, -0.07, t)
            box(L_CONT, px, -0.30, px + 0.16, -0.14, t)
        # straps, vias, Metal2 tracks
        spans = {}
        for net, points in self.straps.items():
            yc = -(T0 + TP * self.slot(net))
            xs = [x for x, _ in points]
            for x, ytop in points:
                box(L_M1, x - EXT / 2, ytop, x + EXT / 2, yc - V / 2 - 0.05, t)
                box(L_V1, x - V / 2, yc - V / 2, x + V / 2, yc + V / 2, t)
            if net in RISERS and self.name in RISERS[net][1]:
                x = RISERS[net][0]
                box(L_V2, x - V / 2, yc - V / 2, x + V / 2, yc + V / 2, t)
                xs.append(x)
            if net == self.rail:
                for x in rail_x:
                    box(L_V1, x - V / 2, yc - V / 2, x + V / 2, yc + V / 2, t)
                    xs.append(x)
            x0, x1 = min(xs) - V / 2 - 0.05, max(xs) + V / 2 + 0.05
            k = self.slot(net)
            # M2.d: 0.6 um at least; a shorter track grows either way
            grow = [(x0, x1)] if x1 - x0 >= 0.6 - 1e-6 else [(x0, x0 + 0.6), (x1 - 0.6, x1)]
            free = [(a, b) for a, b in grow
                    if all(
                        k2 != k or not (a2 < b + 0.25 and a < b2 + 0.25)
                        for k2, a2, b2 in spans.values())]
            if not free:
                fail(f"track {net} overlaps another in row {self.name}")
            x0, x1 = free[0]
            spans[net] = (self.slot(net), x0, x1)
            box(L_M2, x0, yc - TW / 2, x1, yc + TW / 2, t)
            if LABELS.get(net) == self.name:
                p = t * pya.DPoint(g((x0 + x1) / 2), yc)
                top.shapes(lay(L_M2T)).insert(pya.DText(net, pya.DTrans(p.x, p.y)))


# ---- rings -------------------------------------------------------------------
def ring(kind, x0, y0, x1, y1):
    # four tap strips round the box, Metal1 joined at the corners
    cell, wt, m1 = ("ptap1", PTAP_W, 0.14) if kind == "n" else ("ntap1", NTAP_W, 0.08)
    strips = [(x0 - wt, y0 - wt, x1 + wt, y0), (x0 - wt, y1, x1 + wt, y1 + wt),
              (x0 - wt, y0 + 0.3, x0, y1 - 0.3), (x1, y0 + 0.3, x1 + wt, y1 - 0.3)]
    for a, b, c, d in strips:
        pc = pcell(cell, {"w": um(c - a), "l": um(d - b)})
        top.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(g(a), g(b))))
    for a in (x0 - wt, x1):
        box(L_M1, a + m1, y0 - wt / 2, a + wt - m1, y1 + wt / 2)
        if kind == "n":
            box(L_PSD, a - 0.03, y0 - wt / 2, a + wt + 0.03, y1 + wt / 2)   # pSD.b
    return x0 - wt / 2, x1 + wt / 2


# ---- rsil column -------------------------------------------------------------
class Column:
    # serial segments: an even count puts both ends at the top
    def __init__(self, name):
        self.name = name
        a, b, w, l, nseg = RSIL[name]
        self.seg = g(l / nseg)
        if nseg % 2 or abs(self.seg * nseg - l) > 1e-6:
            fail(f"{name}: {l} um in {nseg} segments")
        self.ends = {a: RSIL_X + w / 2, b: RSIL_X + (nseg - 1) * RSIL_P + w / 2}
        self.cell = pcell("rsil", {"w": um(w), "l": um(self.seg), "ps": "0.18u",
                                   "NumberOfSegments": nseg, "SegmentConnection": "Serial",
                                   "SegmentSpacing": um(RSIL_P)})
        self.right = RSIL_X + (nseg - 1) * RSIL_P + w + 0.18   # EXTBlock

    def pin_x(self, net):
        return g(self.ends[net])

    def track_y(self, net):
        return self.y + 0.20              # pins 0.07 to 0.33 over the body

    def draw(self, ytop, ring_x):
        # body from ytop down; g end: via stack to its riser; vss end:
        # Metal1 to the ring's right strip
        self.y = ytop
        top.insert(pya.DCellInstArray(self.cell.cell_index(),
                                      pya.DTrans(pya.DTrans.M0, RSIL_X, ytop)))
        yc = self.track_y(None)
        for net, x in self.ends.items():
            if net == "vss":
                box(L_M1, x - 0.23, yc - 0.13, ring_x, yc + 0.13)
                continue
            if RISERS.get(net, (0, []))[1][:1] != [self.name]:
                fail(f"rsil end {net} has no riser")
            box(L_V1, x - V / 2, yc - V / 2, x + V / 2, yc + V / 2)
            box(L_M2, x - 0.20, yc - 0.20, x + 0.20, yc + 0.20)
            box(L_V2, x - V / 2, yc - V / 2, x + V / 2, yc + V / 2)


# ---- rows, stacked bottom up -------------------------------------------------
rows = {r[0]: Row(*r) for r in ROWS}
cols = {n: Column(n) for n in RSIL}
ends = {**rows, **cols}
for net, (x, names) in RISERS.items():
    if x is None:
        RISERS[net] = (cols[names[0]].pin_x(net), names)
# every finger drawn once
for dev, (_, _, _, ng, _, _, _) in DEV.items():
    drawn = sum(nf for r in ROWS for d, nf, _ in r[2] if d == dev)
    if drawn != ng:
        fail(f"{dev} has {drawn} fingers drawn, {ng} in the schematic")
# every net labelled once
nets = {n for _, _, _, _, d, gt, s in DEV.values() for n in (d, gt, s)}
nets |= {n for a, b, _, _, _ in RSIL.values() for n in (a, b)}
missing = sorted(nets - set(LABELS) - {"vss", "vdd"})
if missing:
    fail(f"no label for {' '.join(missing)}")
nright = max(r.right for r in rows.values() if r.kind == "n")
if RSIL_X < nright + RSIL_GAP:
    fail(f"rsil column at {RSIL_X} um overlaps the NMOS rows (to {nright:.2f} um)")
x0 = -RING_IN
x1 = max([r.right + RING_IN for r in rows.values()] +
         [c.right + RSIL_GAP for c in cols.values()])
y = 0.0
trans = {}
for r in rows.values():
    if r.kind == "p" and not any(q.kind == "p" for q in trans):
        # substrate ring round the NMOS, n-well ring round the PMOS
        ytop_n = y - ROWGAP + RING_IN
        nx = ring("n", x0, -RING_IN, x1, ytop_n)
        ybot_p = ytop_n + PTAP_W + WELL_GAP + NTAP_W
        y = ybot_p + RING_IN
    if r.kind == "n":
        # devices under, channel over the base line
        base = y + 0.37 + r.height
        trans[r] = pya.DTrans(pya.DTrans.M0, 0.0, base)
        y = base + r.depth() + ROWGAP
    else:
        base = y + r.depth()
        trans[r] = pya.DTrans(0.0, base)
        y = base + r.height + 0.37 + ROWGAP
ytop_p = y - ROWGAP + RING_IN
px = ring("p", x0, ybot_p, x1, ytop_p)
box(L_NW, x0 - NTAP_W - 0.24, ybot_p - NTAP_W - 0.24, x1 + NTAP_W + 0.24, ytop_p + NTAP_W + 0.24)
for r, t in trans.items():
    r.draw(t, nx if r.kind == "n" else px)
# the column's top under the top NMOS row's gate bars
ncas = [r for r in rows.values() if r.kind == "n"][-1]
for c in cols.values():
    ytop = trans[ncas].disp.y - 0.20
    if ytop - c.seg - 0.53 < -RING_IN + RSIL_GAP:
        fail(f"rsil column {c.name} too tall: {c.seg} um segments")
    c.draw(ytop, x1 + 0.3)

# ---- risers ------------------------------------------------------------------
spans = []
for net, (x, names) in RISERS.items():
    ys = [ends[n].track_y(net) for n in names]
    ya, yb = min(ys) - V / 2 - 0.05, max(ys) + V / 2 + 0.05
    for other, xo, a, b in spans:
        if abs(x - xo) < M3W + 0.21 and a < yb and ya < b:
            fail(f"risers {net} and {other} too close")
    spans.append((net, x, ya, yb))
    box(L_M3, x - M3W / 2, ya, x + M3W / 2, yb)

# ---- rail labels, GDS, picture -----------------------------------------------
top.shapes(lay(L_M1T)).insert(pya.DText("vss", pya.DTrans(g(nx[0]), g(0.0))))
top.shapes(lay(L_M1T)).insert(pya.DText("vdd", pya.DTrans(g(px[0]), g(ybot_p + 1.0))))
out = os.environ.get("SN_DISC_GDS", "build/gds/sn_disc.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"sn_disc: {out}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

# picture: SN_DISC_PNG=doc/sn_disc_layout.png
png = os.environ.get("SN_DISC_PNG")
if png:
    view = pya.LayoutView()
    view.load_layout(out, 0)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 520, 940)
