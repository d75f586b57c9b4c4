"""Matched group: unit devices in a common-centroid array with dummies and a guard ring.

Runs inside KLayout's own Python (stdlib + pya). One group becomes one macro cell
that the block's rows and channel router (cell.py, router.py) place like any unit:
every net of the group leaves it as a Metal2 column ending on its top edge.

Build strategy
  1. units    -- every slot of the group's rows (its placement, bottom row first,
                 device names) becomes one unit of that device (devices.mos_unit),
                 all drawn with the same column widths, so every unit of the group
                 has the same outline and the same Activ whatever its nets; a
                 group whose devices differ in W, L or fingers is refused.
  2. array    -- rows spaced symmetrically about the middle row (each channel as
                 deep as its mirror image's), each row centred on the group's axis,
                 units GAP apart;
                 every unit's name "<device>#<copy>" on TEXT 63/0 at its centre.
  3. channels -- above every row one Metal3 track per net with a pin in the row,
                 Metal2 stubs and Via2 from the pins; the tracks run right to an
                 export field where each net has one Metal2 column, joined to
                 every track of its net by Via2 and ending on the macro's top edge
                 (the macro's pins). No Metal4 in the macro. A shielded net (the
                 block's sensitive input) runs between two tracks of the ring's net
                 at the top of its channel (no other stub crosses under it) and
                 leaves between two of its columns: no other signal beside it.
  4. ring     -- a closed tap ring around the array, its channels and the export
                 field: p+ (Activ + pSD) for an nmos group, n+ Activ in NWell for a
                 pmos group; Metal1 over it with a contact row. The ring net's
                 export column crosses the ring's top side and drops Via1 there.
                 A pmos group whose devices all sit on the ring net shares one
                 NWell with the ring; otherwise (wells on other nets) the ring's
                 NWell is an annulus RING_WELL_GAP away from the units.

"""
import pya

from . import devices
from .geom import Shapes, GeomError, overlap
from .tech import LAYERS, WIRE, WIRE_WIDE, TRACK_SPACE

GAP = 400            # unit to unit in a row (M2 0.24, Activ 0.21, pSD 0.31; wells merged or same net)
RING_W = 600         # tap ring width (a 0.16 contact with 0.07 enclosure and room)
RING_IN = 600        # ring inner edge -> units, tracks, columns
RING_WELL_GAP = 2200  # ring inner edge -> units whose wells are on another net (NW_b1 1.8 + NW_e)
WELL_ENC = 310       # NWell over the n+ ring (>= NW_e 0.24)
PSD_ENC = 180        # pSD over the p+ ring (as over the units' ties)
EXPORT_GAP = 600     # last unit -> first export column
TOP_MARGIN = 500     # ring outer edge -> the macro's top edge (its pins)
CH_MARGIN_IN = 300   # unit top -> first track (nothing of the units is on Metal3)
ROW_GAP = 400        # last track of a channel -> next row (a stub ends on its track: M2 0.24 to the next row)


class GroupDev:
    """Stands in for a Device on the macro unit (cell.py and router.py read .name, .kind)."""

    def __init__(self, name):
        self.name, self.kind = name, "group"


def _term_widths(devs, width_of):
    """One column width per MOS terminal for the whole group: the widest any member needs."""
    out = {}
    for t, i in (("d", 0), ("g", 1), ("s", 2), ("b", 3)):
        out[t] = max(width_of(d.nodes[i]) for d in devs)
    return out


def _ring(sh, kind, b, well):
    """A closed tap ring of width RING_W whose outer edge is box b; contacts on all four
    sides (side arrays kept apart at the corners); well: draw the NWell (pmos) over it."""
    x0, y0, x1, y1 = b
    w = RING_W
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)]
    for s in sides:
        sh.add_box("activ", s)
        sh.add_box("m1", s)
    gap = 200   # the side arrays stop short of the corner arrays (Cnt_b 0.18 between them)
    sh.cuts("cont", sides[0], enc=120, what="ring bottom")
    sh.cuts("cont", sides[1], enc=120, what="ring top")
    sh.cuts("cont", (x0, y0 + w + gap, x0 + w, y1 - w - gap), enc=120, what="ring left")
    sh.cuts("cont", (x1 - w, y0 + w + gap, x1, y1 - w - gap), enc=120, what="ring right")
    e = WELL_ENC
    if kind == "nmos":
        for s in sides:
            sh.rect("psd", s[0] - PSD_ENC, s[1] - PSD_ENC, s[2] + PSD_ENC, s[3] + PSD_ENC)
    elif well == "annulus":
        for s in sides:
            sh.rect("nwell", s[0] - e, s[1] - e, s[2] + e, s[3] + e)
    # well == "shared": the caller draws one NWell over ring and units


def build_group(ly, grp, devs, width_of, shield=()):
    """The macro of one matched group -> devices.Unit (its pins on the top edge).

    grp  : {"name", "kind", "ring" (net), "rows" (bottom row first, device names per slot)}
    devs : {device name: Device} (members and dummies)
    shield: sensitive nets (the CSA input): in the group's channels between two tracks
           of the ring's net, and their export column between two of its columns."""
    name, kind, ring_net = grp["name"], grp["kind"], grp["ring"]
    rows = [list(r) for r in grp["rows"]]
    used = sorted({n for r in rows for n in r})
    for n in used:
        if n not in devs:
            raise GeomError(f"group {name}: no device {n}")
        if devs[n].kind != kind:
            raise GeomError(f"group {name} ({kind}): {n} is {devs[n].kind}")
    sizes = {(devs[n].w, devs[n].l, devs[n].ng) for n in used}
    if len(sizes) != 1:
        raise GeomError(f"group {name}: units of more than one size {sorted(sizes)}")
    for n in used:
        slots = sum(r.count(n) for r in rows)
        if slots != devs[n].m:
            raise GeomError(f"group {name}: {n} has m={devs[n].m} but {slots} slots")
    widths = _term_widths([devs[n] for n in used], width_of)
    bulks = {devs[n].nodes[3] for n in used}
    well = "shared" if (kind == "pmos" and bulks == {ring_net}) else ("annulus" if kind == "pmos" else None)
    ring_in = RING_WELL_GAP if well == "annulus" else RING_IN

    cell = ly.create_cell(f"grp_{name}")
    sh = Shapes()
    # 1. units, one per slot, k-th copy of its device in slot order
    count = {}
    grid = []
    for row in rows:
        us = []
        for n in row:
            k = count.get(n, 0)
            count[n] = k + 1
            uname = n if devs[n].m == 1 else f"{n}_{k}"
            u = devices.mos_unit(ly, devs[n], uname, width_of, widths=widths)
            us.append(u)
        grid.append(us)
    uh = max(u.height for us in grid for u in us)
    row_w = [sum(u.width for u in us) + (len(us) - 1) * GAP for us in grid]
    # 2. channels: the nets of each row, in one order (wide first), a shielded net between
    #    two tracks of the ring's net (an AC ground)
    order = lambda nets: sorted(nets, key=lambda n: (width_of(n) <= WIRE, n))
    shield = [n for n in (shield or ()) if n != ring_net]
    # in a group that carries a shielded net (the CSA input), a wide net's tracks and
    # export column are 1 um: its export junction then takes a 2 x 2 Via2 array, not
    # one cut of 9 ohm (the input and its ground return); elsewhere a track is as wide
    # as its net's device columns
    carries = any(p.net in shield for us in grid for u in us for p in u.pins)
    tw = lambda n: (WIRE_WIDE if carries else max(width_of(n), WIRE)) if width_of(n) > WIRE else WIRE

    def channel_order(nets):
        # a shielded net at the top of the channel between two ring-net tracks: no
        # other net's stub crosses under it (70 pole-zero units' csa and x stubs under
        # the CSA input's track coupled it to both, doc/adr/0017)
        out = []
        for n in order(nets):
            if n not in shield and not (n == ring_net and ring_net in out):
                out.append(n)
        for n in order(nets):
            if n in shield:
                if not out or out[-1] != ring_net:
                    out.append(ring_net)
                out += [n, ring_net]
        return out
    row_nets = [channel_order({p.net for u in us for p in u.pins}) for us in grid]
    own = [sum(tw(n) for n in ns) + TRACK_SPACE * (len(ns) - 1) for ns in row_nets]
    # row spacings mirrored about the middle (the channel between rows r and r+1 as deep
    # as its mirror's): the rows stay symmetric, so the 2-D centroids hold
    R = len(grid)
    depth = [max(own[r], own[R - 2 - r]) if r < R - 1 else own[r] for r in range(R)]
    y_row = [0] * R
    for r in range(1, R):
        y_row[r] = y_row[r - 1] + uh + CH_MARGIN_IN + depth[r - 1] + ROW_GAP
    width = max(row_w)
    x_in, y_in = ring_in + RING_W, ring_in + RING_W      # array origin inside the ring
    tracks = []        # (net, row, y0, y1, takes the row's pins of net)
    for r, us in enumerate(grid):
        x = x_in + (width - row_w[r]) // 2
        y = y_in + y_row[r]
        for u in us:
            u.place(x, y)
            x += u.width + GAP
        top = max(u.top + u.oy for u in us)
        ty = top + CH_MARGIN_IN
        seen = set()
        for n in row_nets[r]:
            tracks.append((n, r, ty, ty + tw(n), n not in seen))
            seen.add(n)
            ty += tw(n) + TRACK_SPACE
    # 3. export field right of the array: one Metal2 column per net, a shielded net's
    #    between the ring net's column and a second one of the ring net
    nets = order({n for ns in row_nets for n in ns} | {ring_net})
    cols = []          # (net, shielding column)
    for n in shield:
        if n in nets:
            cols += [(ring_net, False)] if (ring_net, False) not in cols else []
            cols += [(n, False), (ring_net, True)]
    cols += [(n, False) for n in nets if (n, False) not in cols]
    xe = x_in + width + EXPORT_GAP
    col_x, col_boxes = {}, []
    for n, guard in cols:
        w = tw(n)
        if not guard:
            col_x[n] = (xe, xe + w)
        col_boxes.append((n, guard, (xe, xe + w)))
        xe += w + TRACK_SPACE
    inner_top = max(t[3] for t in tracks)
    ring_box = (x_in - ring_in - RING_W, y_in - ring_in - RING_W, xe - TRACK_SPACE + ring_in + RING_W,
                inner_top + ring_in + RING_W)
    top_edge = ring_box[3] + (WELL_ENC if well else 0) + TOP_MARGIN
    # tracks, stubs, export columns
    for n, r, t0, t1, takes_pins in tracks:
        pins = [p for u in grid[r] for p in u.abs_pins() if p.net == n] if takes_pins else []
        if pins:
            x0 = min(p.x - p.w // 2 for p in pins)
        else:       # a shield track: along the shielded nets' pins of the row
            x0 = min(p.x - p.w // 2 for u in grid[r] for p in u.abs_pins() if p.net in shield) - TRACK_SPACE
        tb = sh.rect("m3", x0, t0, col_x[n][1], t1)
        for p in pins:
            stub = sh.rect("m2", p.x - p.w // 2, p.y, p.x + p.w // 2, t1)
            sh.cuts("via2", overlap(stub, tb), what=f"{name} {n}")
        col = (col_x[n][0], t0, col_x[n][1], t1)
        sh.cuts("via2", col, what=f"{name} {n} export")
    for n, guard, (c0, c1) in col_boxes:
        ys = [t[2] for t in tracks if (t[0] in shield if guard else t[0] == n)]
        y0 = min(ys) if ys else ring_box[3] - RING_W
        sh.rect("m2", c0, y0, c1, top_edge)
    # 4. ring, its Via1 to the ring net's column, the shared well
    _ring(sh, kind, ring_box, well)
    for n, _, (c0, c1) in col_boxes:
        if n == ring_net:
            sh.cuts("via1", (c0, ring_box[3] - RING_W, c1, ring_box[3]), what=f"{name} ring")
    if well == "shared":
        e = WELL_ENC
        sh.rect("nwell", ring_box[0] - e, ring_box[1] - e, ring_box[2] + e, ring_box[3] + e)

    # emit into the macro cell
    for us in grid:
        for u in us:
            devices.emit(ly, cell, u)
    for l, b in sh.boxes:
        cell.shapes(ly.layer(*LAYERS[l])).insert(pya.Box(*b))
    pins = [devices.Pin(n, n, (c0 + c1) // 2, top_edge, c1 - c0) for n, _, (c0, c1) in col_boxes]
    mu = devices.Unit(name, GroupDev(name), cell, Shapes(), pins)
    mu.placement = [[u.name for u in us] for us in grid]
    return mu

