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
  * pin labels go on Metal3 tracks (text on 30/25 plus a 30/2 pin box inside).

Wide nets (supply names, or any net the caller lists: the channel's CSA input,
whose wiring resistance is in series with the detector, doc/adr/0017) get wider
stubs, tracks and spines; a wide net that is also shielded keeps its place
between supplies.
"""
from .geom import Shapes, overlap
from .tech import (WIRE, WIRE_WIDE, SPINE, SPINE_WIDE, TRACK_SPACE, SPINE_SPACE, DEV_GAP,
                   CH_MARGIN, LAYERS, PIN_DT, LABEL_DT, POWER_NETS, snap)

ROW_GAP = 400        # last channel margin -> next row's unit boxes (a stub ends on its track)
SPINE_TO_ROWS = 1000


class Track:
    def __init__(self, net, channel, y0, y1):
        self.net, self.channel, self.y0, self.y1 = net, channel, y0, y1
        self.x0 = self.x1 = None
        self.pins = []
        self.units = []            # the unit name of each pin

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
    """The supplies (tech.POWER_NETS) shield. A wide shielded net (the CSA input)
    goes at the top of the channel between two supplies, so that only the top
    supply's stubs cross under its wide track; each narrow shielded net (the
    shaper's summing node) first, with a supply above it if one is left; the other
    supplies and the rest between. No two shielded nets
    are neighbours: v3's 1 um spines of `in` and `sin` side by side coupled 54 fF, a
    path from the shaper's summing node back into the CSA input that cost 1.5 % of
    the gain and 4 % of the peaking time post-layout; other nets' stubs under the
    wide `in` track coupled it to `csa`, in parallel with C_f (doc/adr/0017)."""
    wide = sorted(n for n in nets if is_wide(n) and n not in shield and n.lower() in POWER_NETS)
    sens = sorted(n for n in nets if n in shield)
    rest = sorted(n for n in nets if n not in wide and n not in sens)
    top = [n for n in sens if is_wide(n)]
    sens = [n for n in sens if not is_wide(n)]
    out, ws = [], list(wide)
    pair = [ws.pop(0), ws.pop(0)] if (top and len(ws) > 1) else []
    for n in sens:           # first: each with a supply above it if one is left
        out.append(n)
        if ws:
            out.append(ws.pop(0))
    out += ws + rest
    if top:                  # the wide one between two supplies at the channel's top:
        out += pair[:1] + top + pair[1:]     # only the top supply's stubs cross it
    return out


def route(rows, is_wide, label_nets, shield=(), pin_top=(), pin_at=None):
    """Place rows (lists of devices.Unit, bottom row first), route all nets.

    rows      : list of lists of Unit (their x order is kept)
    is_wide   : f(net) -> bool
    label_nets: nets that get a pin label (the Subckt pins)
    pin_top   : pins labelled on their top-most track (the others on their lowest)
    pin_at    : {pin: unit name}: the pin's label sits on that track above that unit's
                terminal of the net (the input device's gate and source: the extraction's
                port, where the detector and the ground return meet the device)
    shield    : sensitive nets (the CSA input): in every channel they use, both
                supply nets get a track (joined to their spines) on either side,
                and their spine sits between the supply spines, so the net's long
                runs couple to AC ground rather than to the output
    Returns Routed (shapes in absolute nm, units placed in place).
    """
    out = Routed()
    sh = out.shapes
    shield = set(shield or ())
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
    supplies = sorted({n for nets in ch_nets for n in nets if is_wide(n) and n.lower() in POWER_NETS})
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
                t.units.append(u.name)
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

    for t in out.tracks:
        sh.add_box("m3", t.box)
        for p in t.pins:
            stub = sh.rect("m2", p.x - p.w // 2, p.y, p.x + p.w // 2, t.y1)
            sh.cuts("via2", overlap(stub, t.box), what=f"net {t.net}")

    # spines
    for n in spine_nets:
        ts = [t for t in out.tracks if t.net == n]
        w = spine_w(n)
        sb = sh.rect("m4", spine_x[n] - w // 2, min(t.y0 for t in ts), spine_x[n] + w // 2, max(t.y1 for t in ts))
        out.spines[n] = sb
        for t in ts:
            sh.cuts("via3", overlap(sb, t.box), what=f"spine {n}")

    # labels on the first track of each pin net
    _labels(out, label_nets, pin_top, pin_at or {})
    return out


def _labels(out, label_nets, pin_top=(), pin_at=None):
    """Pin labels: text on Metal3 30/25 at the centre of the net's first (lowest) track,
    or its top-most for a pin of pin_top, plus a 30/2 pin box equal to that track."""
    sh = out.shapes
    ld = (LAYERS["m3"][0], LABEL_DT)
    pd = (LAYERS["m3"][0], PIN_DT)
    for n in label_nets:
        ts = [t for t in out.tracks if t.net == n]
        if not ts:
            out.notes.append(f"pin {n} has no device terminal: no label")
            continue
        t = max(ts, key=lambda t: t.y0) if n in pin_top else min(ts, key=lambda t: t.y0)
        x = (t.x0 + t.x1) // 2
        at = (pin_at or {}).get(n)
        if at:
            xs = [p.x for p, un in zip(t.pins, t.units) if un == at]
            if not xs:
                raise ValueError(f"pin {n}: no terminal of {at} on its track")
            x = xs[0]
        sh.label(ld, n, x, (t.y0 + t.y1) // 2)
        sh.pin_box(pd, t.box)
