"""Our own Manhattan channel router (stdlib only, integer nm).

Model
  * devices sit in rows; every unit brings all terminals out as Metal2
    columns ending on its top edge (devices.Pin);
  * above every row is a routing channel: one horizontal Metal3 track per net
    that has a pin in the row below; each pin continues up as a Metal2 stub to
    its net's track and drops a Via2 array there (stubs of other nets only cross
    under the track: Metal2 and Metal3 never touch without a via);
  * a net present in more than one channel gets a vertical Metal4 spine in a
    spine field left of the rows; its tracks run left to the spine and drop a
    Via3 array onto it (tracks cross other spines on a different metal);
  * pin labels go on Metal3 tracks (text on 30/25 plus a 30/2 pin box inside);
    the pin faults (swapped, deleted, off-metal label) are planted there too.

Wide nets (supply names, or any net the caller lists) get wider stubs, tracks
and spines.  Faults for the sign-off tests are planted here (see route()).
"""
from .geom import Shapes, overlap, GeomError
from .tech import (WIRE, WIRE_WIDE, SPINE, SPINE_WIDE, TRACK_SPACE, SPINE_SPACE, DEV_GAP,
                   CH_MARGIN, LAYERS, PIN_DT, LABEL_DT, snap)

ROW_GAP = 400        # last channel margin -> next row's unit boxes (a stub ends on its track)
SPINE_TO_ROWS = 1000


class Track:
    def __init__(self, net, channel, y0, y1):
        self.net, self.channel, self.y0, self.y1 = net, channel, y0, y1
        self.x0 = self.x1 = None
        self.pins = []

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)


class Routed:
    def __init__(self):
        self.shapes = Shapes()
        self.tracks = []           # Track
        self.spines = {}           # net -> (x0, y0, x1, y1)
        self.rows = []             # (y0, y1)
        self.notes = []


def _quiet_order(nets, is_wide, shield):
    """Wide (supply) nets first, the shielded nets between the first and the second
    supply, then the rest: a shielded net's neighbours are AC grounds."""
    wide = sorted(n for n in nets if is_wide(n))
    sens = [n for n in nets if n in shield and not is_wide(n)]
    rest = sorted(n for n in nets if n not in wide and n not in sens)
    if sens:
        return wide[:1] + sorted(sens) + wide[1:] + rest
    return wide + rest


def route(rows, is_wide, label_nets, fault=None, shield=(), pin_top=()):
    """Place rows (lists of devices.Unit, bottom row first), route all nets.

    rows      : list of lists of Unit (their x order is kept)
    is_wide   : f(net) -> bool
    label_nets: nets that get a pin label (the Subckt pins)
    fault     : None or a parsed fault tuple:
                ("spacing",)          -- two tracks of one channel at 150 nm (< Mn_b)
                ("open", net)         -- drop the via that joins one pin of `net`
                ("short", a, b)       -- Metal4 bar + Via3 joining tracks of a and b
                ("pinswap", a, b), ("pindel", net), ("pinoff", net)
                                      -- pin label faults (_plant_labels)
    pin_top   : pins labelled on their top-most track (the others on their lowest)
    shield    : sensitive nets (the CSA input): in every channel they use, both
                supply nets get a track (joined to their spines) on either side,
                and their spine sits between the supply spines, so the net's long
                runs couple to AC ground rather than to the output
    Returns Routed (shapes in absolute nm, units placed in place).
    """
    out = Routed()
    sh = out.shapes
    trunk_w = lambda n: WIRE_WIDE if is_wide(n) else WIRE
    spine_w = lambda n: SPINE_WIDE if is_wide(n) else SPINE

    # which nets need which channel (channel r sits above row r)
    ch_nets = []
    for row in rows:
        nets = []
        for u in row:
            for p in u.pins:
                if p.net not in nets:
                    nets.append(p.net)
        ch_nets.append(nets)
    supplies = sorted({n for nets in ch_nets for n in nets if is_wide(n)})
    shield = set(shield or ())
    for nets in ch_nets:
        if shield & set(nets):
            nets.extend(s for s in supplies if s not in nets)
    count = {}
    for nets in ch_nets:
        for n in nets:
            count[n] = count.get(n, 0) + 1
    spine_nets = _quiet_order([n for n in sorted(count) if count[n] > 1], is_wide, shield)

    # spine field on the left
    x = 0
    spine_x = {}
    for n in spine_nets:
        w = spine_w(n)
        spine_x[n] = x + w // 2
        x += w + SPINE_SPACE
    x_rows = snap(x + SPINE_TO_ROWS)

    # stack rows and channels
    y = 0
    channel_tracks = []
    for r, row in enumerate(rows):
        xr = x_rows
        for u in row:
            u.place(xr, y)
            xr += u.width + DEV_GAP
        top = max(u.top + u.oy for u in row)
        out.rows.append((y, top))
        # tracks
        ty = top + CH_MARGIN
        tracks = {}
        order = _quiet_order(ch_nets[r], is_wide, shield)
        for k, n in enumerate(order):
            if k > 0:
                ty += TRACK_SPACE
            w = trunk_w(n)
            t = Track(n, r, ty, ty + w)
            ty += w
            tracks[n] = t
        channel_tracks.append(tracks)
        y = ty + CH_MARGIN + ROW_GAP

    # trunks, stubs, vias
    for r, row in enumerate(rows):
        tracks = channel_tracks[r]
        for u in row:
            for p in u.abs_pins():
                t = tracks[p.net]
                t.pins.append(p)
        shielded = [tracks[n] for n in tracks if n in shield and tracks[n].pins]
        for n, t in tracks.items():
            if not t.pins:
                # a shield track (supply with no pin in this row): spans the shielded track
                t.x0 = min(p.x - p.w // 2 for s in shielded for p in s.pins) if shielded else x_rows
                t.x1 = max(p.x + p.w // 2 for s in shielded for p in s.pins) if shielded else x_rows + 1000
                t.x0 = min(t.x0, spine_x[n] - spine_w(n) // 2) if n in spine_x else t.x0
                out.tracks.append(t)
                continue
            xs0 = [p.x - p.w // 2 for p in t.pins]
            xs1 = [p.x + p.w // 2 for p in t.pins]
            t.x0, t.x1 = min(xs0), max(xs1)
            if n in spine_x:
                t.x0 = min(t.x0, spine_x[n] - spine_w(n) // 2)
            if t.x1 - t.x0 < 1000:
                t.x1 = t.x0 + 1000
            out.tracks.append(t)

    if fault and fault[0] == "spacing":
        _plant_spacing(out, channel_tracks)
    open_via = _pick_open(out.tracks, fault)
    for t in out.tracks:
        sh.add_box("m3", t.box)
        for p in t.pins:
            stub = sh.rect("m2", p.x - p.w // 2, p.y, p.x + p.w // 2, t.y1)
            if open_via is not None and open_via == ("via2", t.net, t.channel, p.x):
                out.notes.append(f"fault open: no Via2 for {p.term} pin of {t.net} at x={p.x / 1000:.3f} um")
                continue
            sh.cuts("via2", overlap(stub, t.box), what=f"net {t.net}")

    # spines
    for n in spine_nets:
        ts = [t for t in out.tracks if t.net == n]
        w = spine_w(n)
        sb = sh.rect("m4", spine_x[n] - w // 2, min(t.y0 for t in ts), spine_x[n] + w // 2, max(t.y1 for t in ts))
        out.spines[n] = sb
        for t in ts:
            if open_via is not None and open_via == ("via3", n, t.channel, None):
                out.notes.append(f"fault open: no Via3 from {n} track in channel {t.channel} to its spine")
                continue
            sh.cuts("via3", overlap(sb, t.box), what=f"spine {n}")

    if fault and fault[0] == "short":
        _plant_short(out, fault[1], fault[2], x_rows)

    # labels on the first track of each pin net
    _plant_labels(out, rows, label_nets, fault, pin_top)
    return out


PIN_FAULTS = ("pinswap", "pindel", "pinoff")
PINOFF_GAP = 3000    # pinoff: the moved text sits this far left of the cell's bounding box


def _plant_labels(out, rows, label_nets, fault, pin_top=()):
    """Pin labels: text on Metal3 30/25 at the centre of the net's first (lowest) track,
    or its top-most for a pin of pin_top, plus a 30/2 pin box equal to that track.  Pin faults (for the LVS pin gate):
      ("pinswap", a, b) -- the texts of a and b swapped (each at the other's spot;
                           the pin boxes stay on their tracks)
      ("pindel", net)   -- neither text nor pin box for net
      ("pinoff", net)   -- the text of net moved PINOFF_GAP left of the cell's
                           bounding box (on no metal); its pin box stays
    """
    sh = out.shapes
    ld = (LAYERS["m3"][0], LABEL_DT)
    pd = (LAYERS["m3"][0], PIN_DT)
    first = {}
    for n in label_nets:
        ts = [t for t in out.tracks if t.net == n]
        if not ts:
            out.notes.append(f"pin {n} has no device terminal: no label")
            continue
        first[n] = max(ts, key=lambda t: t.y0) if n in pin_top else min(ts, key=lambda t: t.y0)
    kind = fault[0] if fault and fault[0] in PIN_FAULTS else None
    if kind:
        for n in fault[1:]:
            if n not in first:
                raise GeomError(f"{kind} fault: no pin label for net {n!r} (pins {sorted(first)})")
    at = {n: ((t.x0 + t.x1) // 2, (t.y0 + t.y1) // 2) for n, t in first.items()}
    if kind == "pinswap":
        a, b = fault[1], fault[2]
        if a == b:
            raise GeomError(f"pinswap fault: {a} swapped with itself")
        at[a], at[b] = at[b], at[a]
        out.notes.append(f"fault pinswap: label {a} at ({at[a][0] / 1000:.3f}, {at[a][1] / 1000:.3f}) um on the "
                         f"{b} track, label {b} at ({at[b][0] / 1000:.3f}, {at[b][1] / 1000:.3f}) um on the {a} track")
    elif kind == "pinoff":
        n = fault[1]
        boxes = [u.abs_bbox() for row in rows for u in row] + [b for _, b in sh.boxes] + [b for _, b in sh.raw]
        x_left = min(b[0] for b in boxes)
        at[n] = (x_left - PINOFF_GAP, at[n][1])
        out.notes.append(f"fault pinoff: label {n} moved to ({at[n][0] / 1000:.3f}, {at[n][1] / 1000:.3f}) um, "
                         f"{PINOFF_GAP / 1000:g} um left of the cell (on no Metal3); its pin box stays on the track")
    for n, t in first.items():
        if kind == "pindel" and n == fault[1]:
            out.notes.append(f"fault pindel: no label (text or pin box) for {n}")
            continue
        sh.label(ld, n, *at[n])
        sh.pin_box(pd, t.box)


def _plant_spacing(out, channel_tracks):
    """Move the upper of two x-overlapping adjacent tracks (and all above it in
    that channel) down so the pair is 150 nm apart (< Mn_b 210 nm)."""
    for r, tracks in enumerate(channel_tracks):
        ts = sorted(tracks.values(), key=lambda t: t.y0)
        for lo, hi in zip(ts, ts[1:]):
            if min(lo.x1, hi.x1) - max(lo.x0, hi.x0) >= 500:
                dy = (hi.y0 - lo.y1) - 150
                for t in ts[ts.index(hi):]:
                    t.y0 -= dy
                    t.y1 -= dy
                out.notes.append(f"fault spacing: tracks {lo.net} and {hi.net} of channel {r} 150 nm apart")
                return
    raise GeomError("spacing fault: no two overlapping tracks in any channel")


def _pick_open(tracks, fault):
    if not fault or fault[0] != "open":
        return None
    net = fault[1]
    ts = [t for t in tracks if t.net == net]
    if not ts:
        raise GeomError(f"open fault: net {net} not routed")
    multi = [t for t in ts if len(t.pins) >= 2]
    if multi:
        t = max(multi, key=lambda t: len(t.pins))
        p = max(t.pins, key=lambda p: p.x)
        return ("via2", net, t.channel, p.x)
    if len(ts) >= 2:
        return ("via3", net, ts[-1].channel, None)
    raise GeomError(f"open fault: net {net} has a single pin, nothing to open")


def _plant_short(out, a, b, x_rows):
    sh = out.shapes
    for ta in out.tracks:
        if ta.net != a:
            continue
        tb = next((t for t in out.tracks if t.net == b and t.channel == ta.channel), None)
        if tb is None:
            continue
        lo = max(ta.x0, tb.x0, x_rows)
        hi = min(ta.x1, tb.x1)
        if hi - lo < 600:
            # extend b's track (its own row of the channel: nothing else there)
            xc = max((ta.x0 + ta.x1) // 2, x_rows + 300)
            tb.x0, tb.x1 = min(tb.x0, xc - 300), max(tb.x1, xc + 300)
            sh.add_box("m3", tb.box)
        else:
            xc = (lo + hi) // 2
        bar = sh.rect("m4", xc - 200, min(ta.y0, tb.y0), xc + 200, max(ta.y1, tb.y1))
        sh.cuts("via3", overlap(bar, ta.box), what="short")
        sh.cuts("via3", overlap(bar, tb.box), what="short")
        out.notes.append(f"fault short: {a} and {b} joined by Metal4 in channel {ta.channel} at x={xc / 1000:.3f} um")
        return
    # no common channel: run a track of one net left into the spine field
    ta = next((t for t in out.tracks if t.net == a), None)
    tb = next((t for t in out.tracks if t.net == b), None)
    if ta is None or tb is None:
        raise GeomError(f"short fault: net {a if ta is None else b} not routed")
    for x_net, t_other in ((a, tb), (b, ta)):
        if x_net in out.spines:
            sp = out.spines[x_net]
            sp = sh.rect("m4", sp[0], min(sp[1], t_other.y0), sp[2], max(sp[3], t_other.y1))
            t_other.x0 = min(t_other.x0, sp[0])
            sh.add_box("m3", t_other.box)
            sh.cuts("via3", overlap(sp, t_other.box), what="short")
            out.notes.append(f"fault short: {a} and {b} joined at the spine of {x_net}")
            return
    # neither has a spine: a fresh Metal4 bar left of the spine field
    xc = -(SPINE_SPACE + 200)
    for t in (ta, tb):
        t.x0 = min(t.x0, xc - 200)
        sh.add_box("m3", t.box)
    bar = sh.rect("m4", xc - 200, min(ta.y0, tb.y0), xc + 200, max(ta.y1, tb.y1))
    sh.cuts("via3", overlap(bar, ta.box), what="short")
    sh.cuts("via3", overlap(bar, tb.box), what="short")
    out.notes.append(f"fault short: {a} and {b} joined by a Metal4 bar left of the spine field")
