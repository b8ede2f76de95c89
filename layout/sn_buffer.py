# ==============================================================================
# sn_buffer.py -- buffer layout from kit PCells, fixed track plan
# ==============================================================================
# ---- wiring plan -------------------------------------------------------------
# devices sit in rows, each row in its own guard ring
# items top-aligned: terminals near the channel
# every terminal: a vertical Metal2 strap up to its net's track
# above each row: a channel, one horizontal Metal3 track a net
# fast nets: first tracks, a free track either side
# nets of several rows: a vertical Metal4 spine near their terminals
# signal path: rows adjacent, devices of a net side by side
import os
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS  = os.path.join(ROOT, "build", "gds", "sn_buffer.gds")
PNG  = globals().get("png")                    # klayout ... -rd png=FILE

# ---- devices: as circuits/sn_buffer.spice ------------------------------------
# name     type  d      g        s      w(um)  l(um)  ng
MOS = {
    "XMRp":  ("p", "rbn",  "range_b", "vdd",  1.0,   0.13,  1),
    "XMRn":  ("n", "rbn",  "range_b", "vss",  0.5,   0.13,  1),
    "XFn":   ("n", "vbn",  "vdd",     "vbnf", 0.5,   5.0,   1),
    "XCn":   ("n", "vss",  "vbnf",    "vss",  160.0, 25.0,  16),
    "XFp":   ("p", "vbp",  "vss",     "vbpf", 0.5,   5.0,   1),
    "XFpn":  ("n", "vbp",  "vdd",     "vbpf", 0.5,   5.0,   1),
    "XCp":   ("p", "vdd",  "vbpf",    "vdd",  160.0, 25.0,  16),
    "XMS":   ("n", "in",   "vbnf",    "vss",  40.0,  1.0,   20),
    "XM2":   ("n", "x",    "in",      "vss",  1000.0, 0.25, 100),
    "XM2c":  ("n", "g",    "vc2",     "x",    60.0,  0.13,  6),
    "XMPL":  ("p", "g",    "vpl",     "vdd",  240.0, 0.35,  24),
    "XM1":   ("n", "d1",   "g1",      "in",   100.0, 0.13,  10),
    "XBl1":  ("n", "vpl0", "vbnf",    "vss",  10.0,  1.0,   5),
    "XBl2":  ("p", "vpl0", "vpl0",    "vdd",  10.5,  0.35,  1),
    "XCl":   ("p", "vdd",  "vpl",     "vdd",  40.0,  25.0,  4),
    "XBc1":  ("p", "vc2",  "vbpf",    "vdd",  8.0,   1.0,   1),
    "XBc2":  ("n", "vc2",  "vc2",     "vc2b", 2.0,   0.13,  1),
    "XBc3":  ("n", "vc2b", "vc2b",    "vss",  5.0,   0.25,  1),
    "XBr1":  ("p", "vr",   "vbpf",    "vdd",  16.0,  1.0,   2),
    "XBr2":  ("n", "vr",   "vr",      "vrb",  4.0,   1.0,   2),
    "XBr3":  ("n", "vrb",  "vrb",     "vss",  20.0,  0.13,  2),
    "XBf1":  ("p", "vf",   "vf",      "vr",   4.0,   0.13,  1),
    "XBf2":  ("n", "vf",   "vbnf",    "vss",  2.0,   1.0,   1),
    "XMPS":  ("p", "d1",   "vbpf",    "vdd",  240.0, 1.0,   30),
    "XMF":   ("p", "d",    "vf",      "d1",   40.0,  0.13,  4),
    "XMX":   ("n", "d",    "vbnf",    "vss",  24.0,  1.0,   12),
    "XMT":   ("n", "y",    "sg",      "st",   32.0,  1.0,   8),
    "XMTr":  ("n", "vdd",  "vref",    "str",  32.0,  1.0,   8),
    "XTT":   ("n", "tl",   "vbnf",    "vss",  10.0,  1.0,   5),
    "XRp":   ("p", "vref", "vref",    "vdd",  4.0,   2.0,   1),
    "XRn":   ("n", "vref", "vbnf",    "vss",  1.0,   20.0,  1),
    "XMTy":  ("p", "y",    "y",       "vdd",  16.0,  1.0,   2),
    "XMTd":  ("p", "d",    "y",       "vdd",  32.0,  1.0,   4),
    "XMD":   ("n", "d",    "d",       "vss",  2.5,   0.25,  5),
    "XMOA":  ("n", "oa",   "go",      "vss",  5.0,   0.25,  10),
    "XMOAc": ("n", "bo",   "vbnc",    "oa",   20.0,  0.5,   10),
    "XSWB":  ("n", "go",   "range_b", "goB",  8.0,   0.13,  1),
    "XSWp":  ("p", "go",   "rbn",     "goB",  8.0,   0.13,  1),
    "XPDB":  ("n", "goB",  "rbn",     "vss",  0.5,   0.13,  1),
    "XMOB":  ("n", "ob",   "goB",     "vss",  16.0,  0.25,  32),
    "XMOBc": ("n", "bo",   "vbnc",    "ob",   64.0,  0.5,   32),
    "XMCA":  ("p", "ca",   "vbpf",    "vdd",  20.0,  1.0,   10),
    "XMCAc": ("p", "bo",   "vbpc",    "ca",   20.0,  1.0,   10),
    "XMCB":  ("p", "cb",   "vbpf",    "vdd",  64.0,  1.0,   32),
    "XMCBc": ("p", "bo",   "vcb",     "cb",   64.0,  1.0,   32),
    "XTn":   ("n", "vbpc", "range_b", "vcb",  1.0,   0.13,  1),
    "XTp":   ("p", "vbpc", "rbn",     "vcb",  1.0,   0.13,  1),
    "XTu":   ("p", "vcb",  "range_b", "vdd",  1.0,   0.13,  1),
    "XOa":   ("n", "na",   "bo",      "ot",   2.0,   2.0,   1),
    "XOb":   ("n", "s",    "isum",    "ot",   2.0,   2.0,   1),
    "XOpa":  ("p", "na",   "na",      "vdd",  2.0,   2.0,   1),
    "XOpb":  ("p", "s",    "na",      "vdd",  2.0,   2.0,   1),
    "XOt":   ("n", "ot",   "vbnf",    "vss",  0.5,   20.0,  1),
}
# name     a      b      w(um) l(um)   segments
RSIL = {
    "XRL":   ("vdd",  "g",    1.0,  142.0,  8),
    "XRG":   ("g",    "g1",   2.0,  28.0,   2),
    "XFl":   ("vpl0", "vpl",  0.5,  1430.0, 26),
    "XRSV":  ("s",    "sg",   0.5,  14.0,   2),
    "XRT":   ("st",   "tl",   0.5,  143.0,  4),
    "XRTr":  ("str",  "tl",   0.5,  143.0,  4),
    "XRSH":  ("d",    "go",   0.5,  7.0,    2),
    "XRS":   ("bo",   "isum", 0.5,  714.0,  14),
}
# name     top    bottom w(um) l(um)
CMIM = {
    "XCc2":  ("vc2",  "vss",  15.0, 15.0),
    "XCf":   ("vf",   "vss",  15.0, 15.0),
    "XCBY":  ("bo",   "isum", 73.0, 73.0),
    "XCSa":  ("s",    "vss",  67.5, 60.0),
    "XCSb":  ("s",    "vss",  67.5, 60.0),
    "XCr":   ("vref", "vss",  36.0, 36.0),
}
PORTS = "in isum range_b vbn vbnc vbp vbpc vdd vss".split()
INNER = "g g1 s sg d go bo".split()
FAST  = "d1 d go goB oa ob bo isum g g1 x".split()


# ---- matched rows ------------------------------------------------------------
def centroid(names, unit={}):
    """Symmetric interleave: left half spread evenly, right half mirrored."""
    counts = {k: MOS[k][6] // unit.get(k, 1) for k in names}
    half = {k: n // 2 for k, n in counts.items()}
    odd = [k for k, n in counts.items() if n % 2]
    total = sum(half.values())
    seq, done = [], {k: 0 for k in counts}
    for i in range(total):
        # the type furthest behind its even share goes next
        k = max(half, key=lambda k: (half[k] * (i + 1) / total - done[k]) if done[k] < half[k] else -1e9)
        seq.append(k)
        done[k] += 1
    return [(k, unit.get(k, 1)) for k in seq + odd + seq[::-1]]


def dummy(name):
    """One finger the size of the named device's."""
    return ("dum", MOS[name][4] / MOS[name][6], MOS[name][5], 1)


MIRROR = centroid(["XMD", "XMOA", "XMOB"],       # 1, 5, 8 fingers a unit
                  {"XMOA": 5, "XMOB": 8})
SUBTR  = centroid(["XMPS", "XMCA", "XMCB"],      # two fingers a unit
                  {"XMPS": 2, "XMCA": 2, "XMCB": 2})
DUM_M  = dummy("XMD")                            # mirror row
DUM_S  = dummy("XMPS")                           # subtraction row
DUM_O  = dummy("XOa")                            # servo pair
DUM_P  = dummy("XOpa")                           # servo mirror

# ---- floorplan: rows bottom to top -------------------------------------------
ROWS = [
    # -- slow: gate-line capacitors, slow resistors, local biases
    ("n", [("XCn", 4), ("XCn", 4), "tap"]),
    ("n", [("XCn", 4), ("XCn", 4), "tap"]),
    ("p", [("XCp", 4), ("XCp", 4), ("XCl", 2)]),
    ("p", [("XCp", 4), ("XCp", 4), ("XCl", 2)]),
    ("r", ["XCr", "XCSa", "XCSb"]),
    ("r", ["XFl", "XRT", "XRTr", "XRSV", "XCc2", "XCf"]),
    ("n", ["XBl1", "XTT", "XMT", "XMTr", "XRn", "XOt", "XMRn", "XTn", "XBc2",
           "XBc3", "XBr2", "XBr3", "XBf2", "XFn", "XFpn"]),
    ("p", ["XMTy", "XRp", "XBl2", "XBc1", "XBr1", "XBf1", "XFp", "XMRp", "XTp",
           "XTu", DUM_P, ("XOpa", 1), ("XOpb", 1), DUM_P]),
    # -- signal path: subtraction, input, mirror, loads, output
    ("p", [DUM_S] + SUBTR + [DUM_S]),
    ("n", ["XM1", "XRG", "XRL", "XM2c", "XM2", "XMS"]),
    ("p", ["XMPL", "XMF", "XMTd"]),
    ("n", ["XMX", "XRSH", "XSWB", "XPDB", DUM_M, DUM_M] + MIRROR +
          [DUM_M, DUM_M, "XMOAc", "XMOBc", DUM_O, ("XOa", 1), ("XOb", 1), DUM_O]),
    ("p", ["XSWp", "XMCAc", "XMCBc"]),
    ("r", ["XRS", "XCBY"]),
]

# ---- plan pitches (um) -------------------------------------------------------
GAP     = 0.5            # between item extents
RING_IN = 0.6            # ring to items
CH_GAP  = 0.8            # ring to first track
TRK_W   = 0.30           # Metal3 track width
TRK_P   = 0.64           # track pitch
STR_W   = 0.26           # Metal2 strap width
SPN_W   = 0.30           # Metal4 spine width
SPN_P   = 0.80           # spine pitch
ROW_GAP = 2.0            # last track to next row
V       = 0.19           # via size, Via1 to Via4
MIM_MIN = 1.15           # MIM.a 1.14 and MIM.f 1.30 um2
VP      = 0.41           # via pitch

# ---- layout and layers -------------------------------------------------------
ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("sn_buffer")
L = {n: ly.layer(a, b) for n, (a, b) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal3.text": (30, 25)}.items()}


def rect(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(layer, xc, yc):
    rect(layer, xc - V / 2, yc - V / 2, xc + V / 2, yc + V / 2)


def um(v):
    return f"{round(v, 4):g}u"


PCELLS = {}


def pcell(name, params):
    """One PCell variant at a time, reused for equal parameters."""
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        cell = ly.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            raise RuntimeError(f"PCell {name} {params} not made")
        PCELLS[key] = cell.cell_index()
    return PCELLS[key]


def place(ci, x, y, mirror=False):
    t = db.DCplxTrans(1, 0, mirror, x, y)
    top.insert(db.DCellInstArray(ci, t))


# ---- items: extent (x_lo, x_hi, y_lo, y_hi) and drawing -----------------------
# each draw returns terminals: (net, strap centre x, strap start y)
def mos_item(kind, wf, l, nf, d, g, s):
    pitch = 0.38 + l
    xa = 0.30 + nf * pitch                     # Activ width
    edge = 0.31 if kind == "p" else 0.18

    nv = min(2, max(1, int((wf - 0.12 - V) / VP) + 1))
    bars = nf > 1                              # local Metal3 bars

    def draw(x, y):
        place(pcell("pmos" if kind == "p" else "nmos",
                    {"w": um(wf * nf), "l": um(l), "ng": str(nf)}), x, y)
        cols = {}
        yv = y + wf - 0.06 - V / 2             # top via
        for k in range(nf + 1):                # source/drain columns
            xc = x + 0.15 + k * pitch
            rect("Metal1", xc - 0.13, y, xc + 0.13, y + wf)
            for i in range(nv):                # vias at the top only
                via("Via1", xc, yv - i * VP)
            cols.setdefault(s if k % 2 == 0 else d, []).append(xc)
        ys = yv - (nv - 1) * VP - 0.15         # strap start
        terms = []
        yb = y + wf + 0.64 + 0.34 + TRK_W / 2  # first bar
        for net, xs in cols.items():           # one strap a net
            if len(xs) == 1:
                terms.append((net, xs[0], ys))
                continue
            rect("Metal3", xs[0] - 0.15, yb - TRK_W / 2, xs[-1] + 0.15, yb + TRK_W / 2)
            for xc in xs:
                rect("Metal2", xc - STR_W / 2, ys, xc + STR_W / 2, yb + TRK_W / 2)
                via("Via2", xc, yb)
            terms.append((net, xs[0], yb - TRK_W / 2))
            yb += TRK_P
        pb = y + wf + 0.18                     # gate bar
        xr = x + 0.34 + (nf - 1) * pitch + l
        rect("GatPoly", x - 0.75, pb, xr, pb + 0.46)
        xcs = [x - 0.65 + i * 0.40 for i in range(int((xr - 0.07 - 0.16 - (x - 0.65)) / 0.40) + 1)]
        for xc in xcs:
            rect("Cont", xc, pb + 0.15, xc + 0.16, pb + 0.31)
        rect("Metal1", x - 0.75, pb + 0.10, max(xcs) + 0.21, pb + 0.36)
        via("Via1", x - 0.45, pb + 0.23)
        terms.append((g, x - 0.45, pb + 0.08))
        return terms
    return (-0.75, xa + edge, -edge, wf + 0.82 + (0.5 + 2 * TRK_P if bars else 0), draw)


def tap_item(kind, h, net):
    w = 1.0 if kind == "p" else 0.78

    def draw(x, y):
        place(pcell("ntap1" if kind == "p" else "ptap1", {"w": um(w), "l": um(h)}), x, y)
        xc = x + w / 2
        via("Via1", xc, y + h - 0.45)
        return [(net, xc, y + h - 0.6)]
    return (-0.3, w + 0.3, -0.3, h + 0.3, draw)


def rsil_item(w, l, nseg, a, b):
    # both ends at the top: an even count of serial segments
    assert nseg % 2 == 0, f"rsil of {l}u in {nseg} segments: the ends must share a side"
    seg = round(l / nseg / 0.005) * 0.005     # 5 nm grid
    sp = w + 1.0

    def draw(x, y):
        place(pcell("rsil", {"w": um(w), "l": um(seg), "ps": "0.18u",
                             "NumberOfSegments": nseg, "SegmentConnection": "Serial",
                             "SegmentSpacing": um(sp)}), x, y + seg, mirror=True)
        terms = []
        for net, xc in ((a, x + w / 2), (b, x + (nseg - 1) * sp + w / 2)):
            via("Via1", xc, y + seg + 0.20)
            terms.append((net, xc, y + seg + 0.05))
        return terms
    return (-0.3, (nseg - 1) * sp + w + 0.3, -0.6, seg + 0.6, draw)


def stack(xc, yc):
    """Via4 down to Metal2, pads on each level."""
    for v, m in (("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", "Metal2")):
        via(v, xc, yc)
        rect(m, xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)


def cmim_item(w, l, tp, bt, name):
    if min(w, l) < MIM_MIN:                    # the PCell fails below MIM.a
        print(f"sn_buffer: {name} {w}u x {l}u is under MIM.a; drawn at {MIM_MIN}u")
        w, l = max(w, MIM_MIN), max(l, MIM_MIN)
    xc = w / 2

    def draw(x, y):
        place(pcell("cmim", {"w": um(w), "l": um(l)}), x, y)
        # top plate: TopMetal1 tab to a Metal5 pad above
        rect("TopMetal1", x + xc - 1.0, y + min(l - 0.5, -0.06), x + xc + 1.0, y + l + 3.1)
        rect("Metal5", x + xc - 0.8, y + l + 1.6, x + xc + 0.8, y + l + 3.0)
        rect("TopVia1", x + xc + 0.09, y + l + 2.09, x + xc + 0.51, y + l + 2.51)
        stack(x + xc - 0.4, y + l + 2.3)
        # bottom plate: Metal5 tab at the left
        rect("Metal5", x - 2.0, y + l - 0.8, x - 0.5, y + l + 0.6)
        stack(x - 1.3, y + l)
        return [(tp, x + xc - 0.4, y + l + 2.1), (bt, x - 1.3, y + l - 0.2)]
    return (-2.3, w + 0.9, -0.9, l + 3.4, draw)


def item(spec, kind):
    if spec == "tap":
        return None
    if isinstance(spec, tuple) and spec[0] == "dum":
        _, wf, l, nf = spec
        rail = "vdd" if kind == "p" else "vss"
        return mos_item(kind, wf, l, nf, rail, rail, rail)
    name, nf = spec if isinstance(spec, tuple) else (spec, None)
    if name in MOS:
        t, d, g, s, w, l, ng = MOS[name]
        assert t == kind, f"{name} in a row of kind {kind}"
        nf = nf or ng
        PLACED[name] = PLACED.get(name, 0) + nf
        return mos_item(t, w / ng, l, nf, d, g, s)
    PLACED[name] = PLACED.get(name, 0) + 1
    if name in RSIL:
        a, b, w, l, nseg = RSIL[name]
        return rsil_item(w, l, nseg, a, b)
    tp, bt, w, l = CMIM[name]
    return cmim_item(w, l, tp, bt, name)


# ---- rows, rings, channels ---------------------------------------------------
PLACED = {}
X0 = 3.0                                       # rows' left edge
y_row = 0.0
channels = []                                  # (net -> track y, x span) per row
for kind, specs in ROWS:
    rail = "vdd" if kind == "p" else "vss"
    items = [item(s, kind) for s in specs]
    real = [i for i in items if i]
    y_lo = min(i[2] for i in real)
    y_hi = max(i[3] for i in real)
    rw = 1.0 if kind == "p" else 0.78
    ring = kind in "npr"
    yi0 = y_row + (rw if ring else 0) + RING_IN
    yd = yi0 - y_lo                            # items' origin y
    ytop = yd + y_hi
    h_tap = ytop - yi0 - 0.6
    terms = []
    x = X0 + (rw if ring else 0) + RING_IN
    for it in items:
        if it is None:
            it = tap_item(kind, h_tap, rail)
            x0, x1, _, _, draw = it
            terms += draw(x - x0, yi0 + 0.3)
        else:
            x0, x1, _, y1, draw = it
            terms += draw(x - x0, ytop - y1)
        x += (x1 - x0) + GAP
    xin1 = x - GAP + RING_IN
    yin1 = ytop + RING_IN
    if ring:                                   # guard ring, four kit taps
        tap = "ntap1" if kind == "p" else "ptap1"
        xo0, xo1 = X0, xin1 + rw
        place(pcell(tap, {"w": um(xo1 - xo0), "l": um(rw)}), xo0, y_row)
        place(pcell(tap, {"w": um(xo1 - xo0), "l": um(rw)}), xo0, yin1)
        place(pcell(tap, {"w": um(rw), "l": um(yin1 - y_row - rw)}), xo0, y_row + rw)
        place(pcell(tap, {"w": um(rw), "l": um(yin1 - y_row - rw)}), xin1, y_row + rw)
        ins = 0.08 if kind == "p" else 0.14    # the taps' Metal1 inset
        for cx in (xo0, xin1):                 # corners joined on Metal1
            rect("Metal1", cx + ins, y_row + 0.16, cx + rw - ins, y_row + rw + 0.5)
            rect("Metal1", cx + ins, yin1 - 0.5, cx + rw - ins, yin1 + rw - 0.16)
        xc = xin1 + rw / 2
        via("Via1", xc, yin1 + rw / 2)
        terms.append((rail, xc, yin1 + rw / 2 - 0.15))
        if kind == "p":
            rect("NWell", xo0 - 0.4, y_row - 0.4, xo1 + 0.4, yin1 + rw + 0.4)
        y_ch = yin1 + rw + CH_GAP
    else:
        y_ch = ytop + CH_GAP
    # tracks: the rail, fast nets spaced, then the rest
    nets = []
    for n, _, _ in sorted(terms, key=lambda t: (t[0] != rail, t[0] not in FAST)):
        if n not in nets:
            nets.append(n)
    ty, k = {}, 0
    for i, n in enumerate(nets):
        k += n in FAST or (i and nets[i - 1] in FAST)
        ty[n] = y_ch + TRK_W / 2 + k * TRK_P
        k += 1
    span = {}
    for n, xc, y0 in terms:
        rect("Metal2", xc - STR_W / 2, y0, xc + STR_W / 2, ty[n] + TRK_W / 2)
        via("Via2", xc, ty[n])
        lo, hi = span.get(n, (xc, xc))
        span[n] = (min(lo, xc), max(hi, xc))
    channels.append((ty, span))
    y_row = y_ch + k * TRK_P + ROW_GAP

# ---- spines and tracks -------------------------------------------------------
rows_of = {}
for ty, span in channels:
    for n in ty:
        rows_of[n] = rows_of.get(n, 0) + 1
spine = {}
for n in sorted((n for n, c in rows_of.items() if c > 1), key=lambda n: -rows_of[n]):
    los = [span[n][0] for ty, span in channels if n in ty]
    his = [span[n][1] for ty, span in channels if n in ty]
    want = min(max(los), min(his)) if max(los) <= min(his) else (max(los) + min(his)) / 2
    for k in range(2000):                      # nearest free place
        xs = round((want + (k + 1) // 2 * SPN_P * (1 if k % 2 else -1)) / 0.005) * 0.005
        if xs > X0 and all(abs(xs - o) >= SPN_P for o in spine.values()):
            break
    spine[n] = xs
labelled = set()
for ty, span in channels:
    for n, yc in ty.items():
        lo, hi = span[n]
        if n in spine:
            lo, hi = min(lo, spine[n]), max(hi, spine[n])
            via("Via3", spine[n], yc)
        rect("Metal3", lo - 0.3, yc - TRK_W / 2, max(hi, lo + 0.2) + 0.3, yc + TRK_W / 2)
        if n in PORTS + INNER and n not in labelled:
            top.shapes(L["Metal3.text"]).insert(db.DText(n, db.DTrans(lo, yc)))
            labelled.add(n)
for n, xs in spine.items():
    ys = [ty[n] for ty, _ in channels if n in ty]
    rect("Metal4", xs - SPN_W / 2, min(ys) - 0.2, xs + SPN_W / 2, max(ys) + 0.2)

# ---- checks and output -------------------------------------------------------
for name, spec in MOS.items():
    assert PLACED.get(name) == spec[6], f"{name}: {PLACED.get(name)} of {spec[6]} fingers placed"
for name in list(RSIL) + list(CMIM):
    assert PLACED.get(name) == 1, f"{name} placed {PLACED.get(name)} times"
missing = set(PORTS + INNER) - labelled
assert not missing, f"no label for {sorted(missing)}"
os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
bb = top.dbbox()
print(f"sn_buffer: {bb.width():.1f} x {bb.height():.1f} um, {len(PCELLS)} PCell variants -> {GDS}")

# ---- picture -----------------------------------------------------------------
if PNG:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 720, 1000)
    print(f"sn_buffer: picture -> {PNG}")
