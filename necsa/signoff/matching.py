"""The layout check of the matched groups: units found from their wiring, common
centroid, dummies, and guard rings that reach their supply.

    check(gds, groups, lvsdb, devices) -> dict
        groups : necsa.netlist.model.MatchGroup of the block
        lvsdb  : the block's LVS database of the same GDS (necsa.signoff.lvs.run_lvs)
        devices: the schematic's devices (necsa.netlist.model.Device)

Extraction and LVS see neither a permuted centroid order nor a missing guard ring
(the same devices, the same nets); this check reads the drawn layout with klayout.db.

1. Units from their wiring. Every MOS unit of the block is an Activ polygon under
   gate poly (an nmos outside NWell, a pmos inside). Its terminals are read from the
   GDS: each source/drain piece (Activ minus GatPoly) by the net of a contact on it,
   its gate by the net of a contact on the gate poly that crosses it. A contact's net
   is the layout net of the block's LVS database there (LayoutToNetlist.probe_net on
   the deck's Cont layer), named by LVS's cross-reference with its schematic net.
   The unit is the schematic device of its kind whose gate net and set of
   source/drain nets are the unit's; where several are (dummies on one rail), the
   one whose W per unit and L are within SIZE_TOL of the unit's drawn W and L. A unit
   that resolves to no device or to several is an error naming the unit.
2. Labels. The generator writes each unit's name "<device>#<copy>" on TEXT 63/0; the
   check reads it only to compare: a unit whose label names another device than its
   wiring, a unit without a label, or a label on no unit is an error naming the unit
   (the group's labels term).
3. Common centroid: each member's centroid is the mean centre of its units' Activ
   boxes; the group passes when every member's centroid lies within CENTROID_TOL_UM
   of the group's common centroid (all members' units together).
4. Dummies: the group's units (members and dummies) fall into rows by their centre
   height; in every row the leftmost and the rightmost unit is one of the group's
   dummies. A group without dummy devices fails.
5. Guard ring: a closed ring of tap diffusion around the group's units, of the right
   implant (an nmos group: p+, Activ and pSD outside NWell; a pmos group: n+, Activ
   inside NWell, outside pSD); a closed Metal1 ring over it; contacts on the ring's
   diffusion itself (counted); and its Metal1 joined by metal and vias to the net of
   its supply pin (the group's ring net), found by connectivity in the GDS
   (necsa.signoff.wiring: metal only, never through the substrate as LVS sees it).

The verdict of a block: centroid_ok, dummies_ok, guard_ring_ok, labels_ok (every
group), ok (all four and no unit outside the groups left unresolved), and per group
what was measured.
"""
from __future__ import annotations

import json
from pathlib import Path

CENTROID_TOL_UM = 0.1       # 20 grid steps: a permuted unit moves a centroid by a unit pitch (microns)
SIZE_TOL = 0.05             # a unit's drawn W and L against a device's, to tell dummies on one rail apart
TEXT = (63, 0)
ACTIV, GATPOLY, CONT, PSD, NWELL, M1 = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0)
TERMS = ("centroid_ok", "dummies_ok", "guard_ring_ok", "labels_ok")


class CheckError(RuntimeError):
    """The check cannot run (no LVS database, no Cont layer in it): it fails, never passes."""


def _region(ly, cell, ld):
    import klayout.db as kdb
    li = ly.find_layer(*ld)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


def _um(b, dbu):
    return [b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu]


# ------------------------------------------------------------------ 1. units from their wiring
class LvsNets:
    """The layout nets of a block's LVS database, probed at a point of the deck's Cont
    layer and named by the cross-reference's schematic net (lower case)."""

    def __init__(self, lvsdb):
        import klayout.db as kdb
        if not lvsdb or not Path(lvsdb).is_file():
            raise CheckError(f"the layout check reads the units' wiring from the block's LVS database: "
                             f"{lvsdb} is missing")
        self.db = kdb.LayoutVsSchematic()
        self.db.read(str(lvsdb))
        cont = [n for n in self.db.layer_names() if self.db.layer_index(n) is not None
                and self.db.layer_info(self.db.layer_index(n)).to_s() == f"{CONT[0]}/{CONT[1]}"]
        if not cont:
            raise CheckError(f"no Cont layer ({CONT[0]}/{CONT[1]}) in {lvsdb}")
        self.cont = self.db.layer_by_name(cont[0])
        self.names = {}
        for cp in self.db.xref().each_circuit_pair():
            for np_ in self.db.xref().each_net_pair(cp):
                if np_.first() is not None and np_.second() is not None:
                    self.names[np_.first().cluster_id] = np_.second().name.lower()

    def at(self, point):
        """The schematic name of the net at a point of Cont (None: no net; "?<name>":
        a layout net the cross-reference paired with no schematic net)."""
        n = self.db.probe_net(self.cont, point)
        if n is None:
            return None
        return self.names.get(n.cluster_id, "?" + n.expanded_name())


def wired_units(ly, cell, nets: LvsNets, devices) -> list:
    """Every MOS unit of cell: {"box" (um), "kind", "gate", "sd" (sorted nets), "w_um",
    "l_um", "device" (schematic name or None), "why" (when None)}."""
    import klayout.db as kdb
    dbu = ly.dbu
    activ = _region(ly, cell, ACTIV).merged()
    poly = _region(ly, cell, GATPOLY).merged()
    cont = _region(ly, cell, CONT)
    nwell = _region(ly, cell, NWELL).merged()
    gates = activ & poly
    mos = [d for d in devices if d.kind in ("nmos", "pmos")]
    out = []
    for a in activ.each():
        ra = kdb.Region(a)
        g = gates & ra
        if g.is_empty():
            continue                                   # a tap or a ring: no gate over it
        kind = "pmos" if not (ra & nwell).is_empty() else "nmos"
        sd = set()
        for piece in (ra - poly).each():
            c = cont & kdb.Region(piece)
            if not c.is_empty():
                sd.add(nets.at(next(c.each()).bbox().center()))
        gc = (cont & poly.interacting(g)) - activ
        gn = {nets.at(c.bbox().center()) for c in gc.each()}
        fingers = [p.bbox() for p in g.each()]
        w_um = sum(f.height() for f in fingers) * dbu
        l_um = min(f.width() for f in fingers) * dbu
        u = {"box": _um(a.bbox(), dbu), "kind": kind, "gate": sorted(x or "-" for x in gn),
             "sd": sorted(x or "-" for x in sd), "w_um": round(w_um, 4), "l_um": round(l_um, 4),
             "device": None, "why": None}
        cands = [d for d in mos if d.kind == kind and len(gn) == 1 and d.nodes[1].lower() in gn
                 and {d.nodes[0].lower(), d.nodes[2].lower()} == sd]
        if len(cands) > 1:
            cands = [d for d in cands if abs(d.w - w_um) <= SIZE_TOL * d.w and abs(d.l - l_um) <= SIZE_TOL * d.l]
        if len(cands) == 1:
            u["device"] = cands[0].name
        else:
            where = f"{kind} unit at ({(u['box'][0] + u['box'][2]) / 2:.3f}, {(u['box'][1] + u['box'][3]) / 2:.3f}) um"
            u["why"] = (f"{where}: gate {', '.join(u['gate'])}, source/drain {', '.join(u['sd'])}, "
                        + ("wired as no device of the schematic" if not cands else
                           f"wired alike as {', '.join(d.name for d in cands)}"))
        out.append(u)
    return out


# ------------------------------------------------------------------ 2. labels
def read_labels(ly, cell) -> list:
    """[(text, (x, y) in dbu)] of every unit label "<device>#<k>" on TEXT 63/0."""
    import klayout.db as kdb
    li = ly.find_layer(*TEXT)
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text() and "#" in sh.text.string:
            t = sh.text.transformed(it.trans())
            out.append((sh.text.string, kdb.Point(t.x, t.y)))
        it.next()
    return out


def compare_labels(units, labels, dbu) -> list:
    """Give each unit its label and return the errors: a unit whose label names another
    device than its wiring, a unit without a label, a label on no unit."""
    import klayout.db as kdb
    errors = []
    used = set()
    for u in units:
        b = kdb.Box(*(int(round(v / dbu)) for v in u["box"]))
        mine = [(t, p) for t, p in labels if b.contains(p)]
        used.update(t for t, _ in mine)
        u["label"] = mine[0][0] if len(mine) == 1 else None
        where = f"unit at ({(u['box'][0] + u['box'][2]) / 2:.3f}, {(u['box'][1] + u['box'][3]) / 2:.3f}) um"
        if u["device"] is None:
            continue                                   # already an error (wired_units)
        if len(mine) != 1:
            errors.append({"device": u["device"], "label": None,
                           "why": f"{where}, wired as {u['device']}, has {len(mine)} labels"})
        elif mine[0][0].split("#", 1)[0] != u["device"]:
            errors.append({"device": u["device"], "label": mine[0][0],
                           "why": f"{where}: labelled {mine[0][0]} but wired as {u['device']}"})
    for t, p in labels:
        if t not in used:
            errors.append({"device": None, "label": t,
                           "why": f"label {t} at ({p.x * dbu:.3f}, {p.y * dbu:.3f}) um on no unit"})
    return errors


# ------------------------------------------------------------------ 3., 4. the pattern
def _centre(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def centroid(units, members) -> dict:
    """{"members": {dev: [x, y] or None}, "common": [x, y], "offset_um": the largest
    distance of a member's centroid from the common one (None if a member has no unit)}."""
    cents, allc = {}, []
    for m in members:
        cs = [_centre(b) for _, b in units.get(m, [])]
        allc += cs
        cents[m] = [sum(c[0] for c in cs) / len(cs), sum(c[1] for c in cs) / len(cs)] if cs else None
    if not allc or any(v is None for v in cents.values()):
        return {"members": cents, "common": None, "offset_um": None}
    common = [sum(c[0] for c in allc) / len(allc), sum(c[1] for c in allc) / len(allc)]
    off = max(((v[0] - common[0]) ** 2 + (v[1] - common[1]) ** 2) ** 0.5 for v in cents.values())
    return {"members": cents, "common": common, "offset_um": off}


def rows_and_ends(units, members, dummies, row_tol_um=0.5) -> dict:
    """The group's units by row (centre height within row_tol_um), and whether each
    row starts and ends with a dummy."""
    tagged = [(_centre(b), dev) for dev in list(members) + list(dummies) for _, b in units.get(dev, [])]
    rows = []
    for c, dev in sorted(tagged, key=lambda x: x[0][1]):
        if rows and abs(rows[-1]["y"] - c[1]) <= row_tol_um:
            rows[-1]["units"].append((c[0], dev))
        else:
            rows.append({"y": c[1], "units": [(c[0], dev)]})
    out = []
    for r in rows:
        seq = [d for _, d in sorted(r["units"])]
        out.append({"y_um": round(r["y"], 3), "order": seq,
                    "ends_ok": bool(dummies) and seq[0] in dummies and seq[-1] in dummies})
    return {"rows": out, "dummies_ok": bool(out) and bool(dummies) and all(r["ends_ok"] for r in out)}


# ------------------------------------------------------------------ 5. the ring
def _enclosing(region, box, dbu):
    """The polygon of region with a hole that holds box (um), or None."""
    import klayout.db as kdb
    b = kdb.Region(kdb.Box(*(int(round(v / dbu)) for v in box)))
    for poly in region.each():
        for h in range(poly.holes()):
            if (b - kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))).is_empty():
                return poly
    return None


def guard_ring(ly, cell, kind, box, supply, wiring=None) -> dict:
    """Whether a closed tap ring of the right implant (p+ for nmos, n+ in NWell for
    pmos) and a closed Metal1 ring surround box (um), with contacts on the ring's
    diffusion, its Metal1 on the net of the pin `supply` through metal and vias
    (wiring: necsa.signoff.wiring.Wiring of the cell; made here when not given)."""
    import klayout.db as kdb
    from .wiring import Wiring
    activ, psd, nwell = _region(ly, cell, ACTIV), _region(ly, cell, PSD), _region(ly, cell, NWELL)
    tap = ((activ & psd) - nwell) if kind == "nmos" else ((activ & nwell) - psd)
    diff = _enclosing(tap.merged(), box, ly.dbu)
    metal = _enclosing(_region(ly, cell, M1).merged(), box, ly.dbu)
    conts = (_region(ly, cell, CONT) & kdb.Region(diff)).count() if diff is not None else 0
    net = None
    if metal is not None:
        w = wiring or Wiring(ly, cell)
        on = w.net_of("m1", kdb.Region(metal))
        names = sorted({n.name for n in on if n.name})
        net = ", ".join(names) if names else ("floating" if on else None)
    reaches = net is not None and supply.lower() in [x.strip().lower() for x in net.split(",")]
    return {"tap": "p+" if kind == "nmos" else "n+ in NWell", "diffusion_closed": diff is not None,
            "metal1_closed": metal is not None, "contacts": conts, "net": net, "supply": supply,
            "reaches_supply": bool(reaches), "ok": bool(diff is not None and metal is not None and conts > 0
                                                       and reaches)}


def coverage(ly, cell) -> dict:
    """The block's area (its bounding box) and the fraction of it covered by devices:
    the merged Activ, GatPoly and MIM shapes (transistors, taps, rppd bodies, cmim)."""
    dev = (_region(ly, cell, ACTIV) + _region(ly, cell, (5, 0)) + _region(ly, cell, (36, 0))).merged()
    bb = cell.bbox()
    area = bb.width() * bb.height()
    return {"size_um": [bb.width() * ly.dbu, bb.height() * ly.dbu], "area_um2": area * ly.dbu ** 2,
            "device_area_um2": dev.area() * ly.dbu ** 2, "device_fraction": dev.area() / area if area else 0.0}


# ------------------------------------------------------------------ the verdict
def verdict(ly, cell, groups, units: dict, label_errors=(), wiring=None) -> dict:
    """The terms of every group from units {device: [(name, box um)]} (found from the
    wiring by check(), or given), the label errors and the rings."""
    from .wiring import Wiring
    w = wiring or Wiring(ly, cell)
    res = []
    for g in groups:
        mine = set(g.members) | set(g.dummies)
        c = centroid(units, g.members)
        d = rows_and_ends(units, g.members, g.dummies)
        boxes = [b for dev in list(g.members) + list(g.dummies) for _, b in units.get(dev, [])]
        box = [min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
               max(b[3] for b in boxes)] if boxes else None
        ring = guard_ring(ly, cell, g.kind, box, g.ring, w) if box else \
            {"ok": False, "net": None, "contacts": 0, "why": "no unit of the group drawn"}
        lab = [e["why"] for e in label_errors if e["device"] in mine
               or (e["label"] or "#").split("#", 1)[0] in mine]
        res.append({"group": g.name, "kind": g.kind, "members": list(g.members), "dummies": list(g.dummies),
                    "pattern": g.pattern, "units": {m: len(units.get(m, [])) for m in g.members},
                    "dummy_units": sum(len(units.get(m, [])) for m in g.dummies),
                    "centroid": c, "centroid_ok": c["offset_um"] is not None and c["offset_um"] <= CENTROID_TOL_UM,
                    "rows": d["rows"], "dummies_ok": d["dummies_ok"], "ring": ring,
                    "guard_ring_ok": bool(ring["ok"]), "label_errors": lab, "labels_ok": not lab})
    out = {"centroid_tol_um": CENTROID_TOL_UM, "groups": res, "coverage": coverage(ly, cell)}
    for t in TERMS:
        out[t] = bool(res) and all(r[t] for r in res)
    return out


def check(gds, groups, lvsdb, devices, cell_name=None) -> dict:
    """The layout check of a block's matched groups (see the module doc)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name) if cell_name else ly.top_cell()
    nets = LvsNets(lvsdb)
    found = wired_units(ly, cell, nets, devices)
    label_errors = compare_labels(found, read_labels(ly, cell), ly.dbu)
    units = {}
    for u in found:
        if u["device"]:
            units.setdefault(u["device"], []).append((u.get("label") or "?", u["box"]))
    out = verdict(ly, cell, groups, units, label_errors)
    grouped = {n for g in groups for n in list(g.members) + list(g.dummies)}
    out["unresolved"] = [u["why"] for u in found if u["device"] is None]
    out["stray_labels"] = [e["why"] for e in label_errors if e["device"] is None]
    out["other_label_errors"] = [e["why"] for e in label_errors if e["device"] is not None
                                 and e["device"] not in grouped]
    out.update(gds=str(gds), lvsdb=str(lvsdb), units_found=len(found),
               units_resolved=sum(u["device"] is not None for u in found))
    out["ok"] = all(out[t] for t in TERMS) and not out["unresolved"] and not out["stray_labels"] \
        and not out["other_label_errors"]
    return out


def table(res: dict) -> str:
    """One line per group: its units found from the wiring, centroid offset, its rows'
    ends, its ring's net and contacts, its labels; then the block's errors."""
    lines = [f"{'group':14s} {'kind':5s} {'centroid um':>11s}  {'dummies':7s} {'ring net':9s} {'contacts':>8s} "
             f"{'ring':5s} {'labels':6s} units from the wiring (D: dummies); rows"]
    for g in res["groups"]:
        off = g["centroid"]["offset_um"]
        off = float("nan") if off is None else off
        units = " ".join(f"{m}:{n}" for m, n in g["units"].items()) + f" D:{g.get('dummy_units', 0)}"
        rows = ", ".join("".join("D" if d in g["dummies"] else "u" for d in r["order"]) for r in g["rows"])
        ring = g["ring"]
        lines.append(f"{g['group']:14s} {g['kind']:5s} {off:11.3f}{' ' if g['centroid_ok'] else 'x'} "
                     f"{'ok' if g['dummies_ok'] else 'FAIL':7s} {str(ring.get('net')):9s} {ring.get('contacts', 0):8d} "
                     f"{'ok' if g['guard_ring_ok'] else 'FAIL':5s} {'ok' if g['labels_ok'] else 'FAIL':6s} "
                     f"{units}; {rows}")
        lines += [f"    {e}" for e in g.get("label_errors", [])]
        if not g["guard_ring_ok"]:
            lines.append(f"    ring: closed diffusion {ring.get('diffusion_closed')}, closed Metal1 "
                         f"{ring.get('metal1_closed')}, on its supply {ring.get('supply')}: "
                         f"{ring.get('reaches_supply')}" + (f" ({ring['why']})" if ring.get("why") else ""))
    for k in ("unresolved", "stray_labels", "other_label_errors"):
        lines += [f"  {k.replace('_', ' ')}: {e}" for e in res.get(k, [])]
    cov = res.get("coverage")
    if cov:
        lines.append(f"area {cov['size_um'][0]:.1f} x {cov['size_um'][1]:.1f} um = {cov['area_um2'] / 1e6:.4f} mm2, "
                     f"{100 * cov['device_fraction']:.1f} % of it devices (Activ, GatPoly, MIM)")
    if "units_found" in res:
        lines.append(f"units from their wiring: {res['units_resolved']} of {res['units_found']} MOS units resolved "
                     f"to a schematic device")
    lines.append(f"layout check: centroid {'ok' if res['centroid_ok'] else 'FAIL'} (tolerance "
                 f"{res['centroid_tol_um']} um), dummies {'ok' if res['dummies_ok'] else 'FAIL'}, guard rings "
                 f"{'ok' if res['guard_ring_ok'] else 'FAIL'}, labels {'ok' if res['labels_ok'] else 'FAIL'}: "
                 f"{'ok' if res['ok'] else 'FAIL'}")
    return "\n".join(lines)


def write(res: dict, path) -> None:
    Path(path).write_text(json.dumps(res, indent=1, default=float))
