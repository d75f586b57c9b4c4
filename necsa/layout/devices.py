"""Device units: an SG13_dev PCell instance plus our own access geometry.

Every unit brings all its terminals out as Metal2 columns that end on the
unit's top edge (y = unit.top); the router continues them upward into the
routing channel above the row.  Local coordinates: the PCell origin is (0, 0);
all numbers are integer nm.

MOS (nmos/pmos), one unit per multiplier copy:
  * PCell with w (total), l, ng; S/D Metal1 strips alternate S, D, S, ...
  * gate: poly strap under the Activ joining all fingers (the PCell does not
    join them), a contact row, a Metal1 bar, Via1 to a Metal2 column on the left;
  * source strips run up into a Metal1 bar above the Activ, Via1 to a Metal2
    column on the right;
  * drain strips get Via1 along their length and Metal2 strips up to a Metal2
    bar above the source bar (the drain pin);
  * bulk: a hand-drawn tie under the gate strap (p-tap Activ+pSD for nmos;
    n-tap Activ in the unit's own NWell island for pmos), Metal1 with Via1 to a
    Metal2 column at the far left.
rppd: PCell with w, l, b; each end pad goes to a Metal2 column (directly up for
  a top pad, via a Metal1 side stub for a bottom pad); a p-tap strip below is
  the body (third) terminal.
cmim: PCell with w, l; bottom plate (Metal5) extended left into a pad, top plate
  (TopMetal1) extended up to a separate Metal5 island through TopVia1; both go
  down Via4/Via3/Via2 stacks to Metal2 columns.
"""
import pya

from .geom import Shapes, box, bbox_of, overlap, GeomError
from .tech import LAYERS, R, WIRE, COL_WIDE, snap, um_to_nm


def um_str(nm) -> str:
    v = snap(nm) / 1000.0
    return f"{v:.3f}".rstrip("0").rstrip(".") + "u"


class Pin:
    def __init__(self, term, net, x, y, w):
        self.term, self.net, self.x, self.y, self.w = term, net, snap(x), snap(y), snap(w)

    def moved(self, dx, dy):
        return Pin(self.term, self.net, self.x + dx, self.y + dy, self.w)

    def __repr__(self):
        return f"Pin({self.term}:{self.net} @{self.x},{self.y} w{self.w})"


class Unit:
    """One placed-or-placeable piece: PCell cell + shapes + pins (local coords)."""

    def __init__(self, name, dev, cell, shapes, pins):
        self.name, self.dev, self.cell, self.shapes, self.pins = name, dev, cell, shapes, pins
        pb = cell.bbox()
        bb = [shapes.bbox()] if shapes.boxes else []
        bb.append((pb.left, pb.bottom, pb.right, pb.top))
        self.bbox = bbox_of(bb)
        self.top = max(p.y for p in pins)
        self.ox = 0
        self.oy = 0

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.top - self.bbox[1]

    def place(self, x_left, y_bottom):
        """Put the bbox's lower-left corner at (x_left, y_bottom)."""
        self.ox = snap(x_left - self.bbox[0])
        self.oy = snap(y_bottom - self.bbox[1])

    def abs_pins(self):
        return [p.moved(self.ox, self.oy) for p in self.pins]

    def abs_shapes(self):
        return self.shapes.translated(self.ox, self.oy)

    def abs_bbox(self):
        b = self.bbox
        return (b[0] + self.ox, b[1] + self.oy, b[2] + self.ox, b[3] + self.oy)


# ------------------------------------------------------------------ PCell access
def pcell(ly, name, params):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise RuntimeError(f"SG13_dev PCell {name} not available: set KLAYOUT_PATH to the kit's klayout dir")
    return c


def layer_boxes(ly, cell, key):
    l, d = LAYERS[key]
    li = ly.find_layer(pya.LayerInfo(l, d))
    if li is None:
        return []
    out = set()
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if not s.is_text():
            b = s.bbox().transformed(it.trans())
            out.add((b.left, b.bottom, b.right, b.top))
        it.next()
    return sorted(out)


def _area(b):
    return (b[2] - b[0]) * (b[3] - b[1])


# ------------------------------------------------------------------ MOS
def mos_unit(ly, dev, uname, width_of, widths=None):
    """width_of(net) -> Metal2 column width for that net; widths ({"d", "g", "s", "b"}
    -> nm) overrides it per terminal, so the units of a matched group share one outline."""
    kind = dev.kind
    d_net, g_net, s_net, b_net = dev.nodes
    c = pcell(ly, kind, {"w": um_str(um_to_nm(dev.w)), "l": um_str(um_to_nm(dev.l)), "ng": int(dev.ng), "m": 1})
    strips = layer_boxes(ly, c, "m1")
    # PMOS PCell repeats some shapes: keep unique x ranges
    uniq = {}
    for b in strips:
        k = (b[0], b[2])
        o = uniq.get(k, b)
        uniq[k] = (b[0], min(b[1], o[1]), b[2], max(b[3], o[3]))
    strips = sorted(uniq.values())
    gates = sorted(set(layer_boxes(ly, c, "gatpoly")))
    act = max(layer_boxes(ly, c, "activ"), key=_area)
    if len(strips) != dev.ng + 1:
        raise GeomError(f"{dev.name}: expected {dev.ng + 1} S/D strips, PCell drew {len(strips)}")
    ax0, ay0, ax1, ay1 = act
    s_idx = list(range(0, len(strips), 2))
    d_idx = list(range(1, len(strips), 2))
    # drain strips widened to carry Via1 (>= 290 wide: via 190 + 2 x 50) and
    # >= 320 tall (290 x 320 > M1.d 0.09 um2 on the shortest fingers)
    dwide = {}
    for i in d_idx:
        s = strips[i]
        xc, yc = (s[0] + s[2]) // 2, (s[1] + s[3]) // 2
        dwide[i] = box(xc - 145, min(s[1], yc - 160), xc + 145, max(s[3], yc + 160))
    ys0 = min(min(s[1] for s in strips), ay0, min(b[1] for b in dwide.values()))
    ys1 = max(max(s[3] for s in strips), ay1, max(b[3] for b in dwide.values()))
    gy_bot = min(g[1] for g in gates)
    g_x1 = max(g[2] for g in gates)

    if widths:
        wg, wd, ws, wb = widths["g"], widths["d"], widths["s"], widths["b"]
    else:
        wg, wd, ws, wb = width_of(g_net), width_of(d_net), width_of(s_net), width_of(b_net)
    hs = 600 if ws > WIRE else 300          # source bar height
    hd = 600 if wd > WIRE else 300          # drain bar height
    sh = Shapes()
    pins = []

    # columns
    x_g = ax0 - 500 - wg // 2
    x_b = x_g - wg // 2 - 400 - wb // 2
    x_s = ax1 + 500 + ws // 2

    # gate strap: M1 bar 300 tall (600 for a wide gate column: its Via1 array and
    # the bar's resistance), 220 below the S/D strips; poly bar around it
    hg = 600 if wg > WIRE else 300
    m1g = (x_g - wg // 2, ys0 - 220 - hg, g_x1 + 100, ys0 - 220)
    pc = (m1g[1] + m1g[3]) // 2
    poly = (x_g - wg // 2, pc - 170, g_x1, max(pc + 170, gy_bot + 10))
    sh.rect("gatpoly", *poly)
    for g in gates:   # make sure every finger reaches the bar
        if g[1] > poly[3]:
            sh.rect("gatpoly", g[0], poly[3] - 10, g[2], g[1] + 10)
    sh.rect("m1", *m1g)
    sh.cuts("cont", (poly[0], pc - 80 - 70, poly[2], pc + 80 + 70), enc=70, what=f"{uname} gate")
    # tie under the poly strap
    ty1 = poly[1] - 300
    ty0 = ty1 - 400
    tx0 = x_b - wb // 2 - 150
    tx1 = ax1 + 150
    sh.rect("activ", tx0, ty0, tx1, ty1)
    m1t = sh.rect("m1", tx0 + 30, ty0 + 30, tx1 - 30, ty1 - 30)
    sh.cuts("cont", (tx0, ty0, tx1, ty1), enc=120, what=f"{uname} tie")
    if kind == "nmos":
        sh.rect("psd", tx0 - R["psd_enc"], ty0 - R["psd_enc"], tx1 + R["psd_enc"], ty1 + R["psd_enc"])

    # source: strips up into a bar, bar right to the source column
    sb0 = ys1 + 300
    sb1 = sb0 + hs
    for i in s_idx:
        s = strips[i]
        sh.rect("m1", s[0], s[3] - 10, s[2], sb1)
    sbar = sh.rect("m1", strips[s_idx[0]][0], sb0, x_s + ws // 2 + 50, sb1)
    # drain: widened strips with Via1, Metal2 strips up to a Metal2 bar
    db0 = sb1 + 300
    db1 = db0 + hd
    top = db1
    for i in d_idx:
        s = strips[i]
        xc = (s[0] + s[2]) // 2
        r = sh.add_box("m1", dwide[i])
        sh.cuts("via1", r, what=f"{uname} drain")
        sh.rect("m2", xc - 145, r[1], xc + 145, db1)
    dxs = [(strips[i][0] + strips[i][2]) // 2 for i in d_idx]
    dbar = sh.rect("m2", dxs[0] - 145, db0, dxs[-1] + 145, db1)
    x_d = snap((dbar[0] + dbar[2]) / 2)
    # columns
    gcol = sh.rect("m2", x_g - wg // 2, m1g[1], x_g + wg // 2, top)
    sh.cuts("via1", overlap(gcol, m1g), what=f"{uname} gate col")
    scol = sh.rect("m2", x_s - ws // 2, sb0, x_s + ws // 2, top)
    sh.cuts("via1", overlap(scol, sbar), what=f"{uname} source col")
    bcol = sh.rect("m2", x_b - wb // 2, m1t[1], x_b + wb // 2, top)
    sh.cuts("via1", overlap(bcol, m1t), what=f"{uname} bulk col")
    if kind == "pmos":
        nw = layer_boxes(ly, c, "nwell")
        nwb = bbox_of(nw) if nw else (ax0 - 310, ay0 - 310, ax1 + 310, ay1 + 310)
        e = R["nw_enc_pact"]   # 310 >= NW_e 240 around the n-tap
        sh.rect("nwell", min(nwb[0], tx0 - e), ty0 - e, max(nwb[2], tx1 + e), nwb[3])
    pins += [Pin("b", b_net, x_b, top, wb), Pin("g", g_net, x_g, top, wg),
             Pin("d", d_net, x_d, top, wd), Pin("s", s_net, x_s, top, ws)]
    return Unit(uname, dev, c, sh, pins)


# ------------------------------------------------------------------ rppd
def rppd_unit(ly, dev, uname, width_of):
    p_net, n_net, b_net = dev.nodes
    c = pcell(ly, "rppd", {"w": um_str(um_to_nm(dev.w)), "l": um_str(um_to_nm(dev.l)), "b": int(dev.b), "m": 1})
    pads = sorted(layer_boxes(ly, c, "m1"), key=lambda b: (b[1], b[0]))
    if len(pads) != 2:
        raise GeomError(f"{dev.name}: rppd PCell drew {len(pads)} Metal1 pads")
    pb = c.bbox()
    bb = (pb.left, pb.bottom, pb.right, pb.top)
    cy = (bb[1] + bb[3]) // 2
    cx = (bb[0] + bb[2]) // 2
    top = bb[3] + 300
    sh = Shapes()
    pins = []
    left_used = False
    for pad, net, term in ((pads[0], p_net, "p"), (pads[1], n_net, "n")):
        w = width_of(net)
        pxc = (pad[0] + pad[2]) // 2
        if (pad[1] + pad[3]) // 2 > cy:          # top pad: straight up
            col = sh.rect("m2", pxc - w // 2, pad[1], pxc + w // 2, top)
            sh.cuts("via1", overlap(col, pad), what=f"{uname} {term}")
            pins.append(Pin(term, net, pxc, top, w))
        else:                                     # bottom pad: sideways on M1, then up
            if pxc <= cx and not left_used:
                x = bb[0] - 500 - w // 2
                left_used = True
            else:
                x = bb[2] + 500 + w // 2
            stub = sh.rect("m1", min(x - w // 2, pad[0]), pad[1], max(x + w // 2, pad[2]), pad[3])
            col = sh.rect("m2", x - w // 2, pad[1], x + w // 2, top)
            sh.cuts("via1", overlap(col, stub), what=f"{uname} {term}")
            pins.append(Pin(term, net, x, top, w))
    # body tie (p-tap) below the resistor, column at the far left
    wb = width_of(b_net)
    xmin = min([bb[0]] + [p.x - p.w // 2 for p in pins])
    x_t = xmin - 400 - wb // 2
    ty1 = bb[1] - R["extb_psd_s"] - 100 - R["psd_enc"]
    ty0 = ty1 - 400
    tx0, tx1 = x_t - wb // 2 - 150, bb[2] + 150
    sh.rect("activ", tx0, ty0, tx1, ty1)
    sh.rect("psd", tx0 - R["psd_enc"], ty0 - R["psd_enc"], tx1 + R["psd_enc"], ty1 + R["psd_enc"])
    m1t = sh.rect("m1", tx0 + 30, ty0 + 30, tx1 - 30, ty1 - 30)
    sh.cuts("cont", (tx0, ty0, tx1, ty1), enc=120, what=f"{uname} tie")
    col = sh.rect("m2", x_t - wb // 2, m1t[1], x_t + wb // 2, top)
    sh.cuts("via1", overlap(col, m1t), what=f"{uname} tie col")
    pins.append(Pin("b", b_net, x_t, top, wb))
    return Unit(uname, dev, c, sh, pins)


# ------------------------------------------------------------------ cmim
def _stack(sh, region, lo, hi, what):
    """Metal pads lo..hi on `region` with full via arrays between them."""
    order = ["m2", "m3", "m4", "m5"]
    cut = {"m2": "via2", "m3": "via3", "m4": "via4"}
    i0, i1 = order.index(lo), order.index(hi)
    for i in range(i0, i1 + 1):
        sh.add_box(order[i], region)
        if i < i1:
            sh.cuts(cut[order[i]], region, what=what)


def cmim_unit(ly, dev, uname, width_of):
    t_net, b_net = dev.nodes
    c = pcell(ly, "cmim", {"w": um_str(um_to_nm(dev.w)), "l": um_str(um_to_nm(dev.l)), "m": 1})
    mim = max(layer_boxes(ly, c, "mim"), key=_area)
    m5 = max(layer_boxes(ly, c, "m5"), key=_area)
    tm1 = max(layer_boxes(ly, c, "tm1"), key=_area)
    sh = Shapes()
    P = 2400
    # bottom plate: Metal5 pad abutting the plate's top-left corner, stack down to M2
    pad = box(m5[0] - P, m5[3] - P, m5[0], m5[3])
    sh.add_box("m5", pad)
    _stack(sh, pad, "m2", "m4", f"{uname} bottom")
    sh.cuts("via4", pad, what=f"{uname} bottom")
    # top plate: TopMetal1 strip up to a separate Metal5 island, TopVia1, stack down
    cx = snap((mim[0] + mim[2]) / 2)
    isl = box(cx - P // 2, m5[3] + R["mim_s"], cx + P // 2, m5[3] + R["mim_s"] + P)
    sh.rect("tm1", isl[0], max(tm1[1], tm1[3] - 1000), isl[2], isl[3])
    sh.add_box("m5", isl)
    sh.cuts("topvia1", isl, enc=R["tv1_tm1_enc"], what=f"{uname} top")
    _stack(sh, isl, "m2", "m4", f"{uname} top")
    sh.cuts("via4", isl, what=f"{uname} top")
    top = isl[3] + 300
    wt, wb = max(width_of(t_net), COL_WIDE), max(width_of(b_net), COL_WIDE)
    pbx = snap((pad[0] + pad[2]) / 2)
    sh.rect("m2", pbx - wb // 2, pad[1], pbx + wb // 2, top)
    sh.rect("m2", cx - wt // 2, isl[1], cx + wt // 2, top)
    pins = [Pin("b", b_net, pbx, top, wb), Pin("t", t_net, cx, top, wt)]
    return Unit(uname, dev, c, sh, pins)


def unit_label(u) -> str:
    """"<device>#<copy>": the k-th of a device's m units (0 for m = 1)."""
    k = u.name[len(u.dev.name) + 1:] if u.name != u.dev.name else "0"
    return f"{u.dev.name}#{k}"


def emit(ly, cell, u) -> None:
    """Write a placed unit into cell: its PCell instance, its own shapes, and for a MOS
    its name "<device>#<copy>" on the TEXT layer at the device's centre (the layout check
    of the matched groups, necsa.signoff.matching, reads which unit is drawn where)."""
    li = lambda key: ly.layer(*LAYERS[key])
    cell.insert(pya.CellInstArray(u.cell.cell_index(), pya.Trans(u.ox, u.oy)))
    for l, b in u.abs_shapes().boxes:
        cell.shapes(li(l)).insert(pya.Box(*b))
    if u.dev.kind in ("nmos", "pmos"):
        c = u.cell.bbox().center()
        cell.shapes(li("text")).insert(pya.Text(unit_label(u), pya.Trans(u.ox + c.x, u.oy + c.y)))


BUILDERS = {"nmos": mos_unit, "pmos": mos_unit, "rppd": rppd_unit, "cmim": cmim_unit}


def make_units(ly, dev, width_of):
    """All units of one device (m copies side by side are separate units)."""
    out = []
    for i in range(int(dev.m)):
        uname = dev.name if dev.m == 1 else f"{dev.name}_{i}"
        out.append(BUILDERS[dev.kind](ly, dev, uname, width_of))
    return out
