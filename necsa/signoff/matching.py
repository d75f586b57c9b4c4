"""The layout check of the matched groups: common centroid, dummies, guard rings.

    check(gds, groups) -> dict          (groups: necsa.netlist.model.MatchGroup)

Extraction and LVS see neither a permuted centroid order nor a missing guard ring
(the same devices, the same nets); this check reads the drawn layout with klayout.db.

1. Units: every MOS unit carries its name "<device>#<copy>" on TEXT 63/0 at its
   centre (necsa.layout.cell). The unit is the Activ polygon under that text, so a
   text left over a unit that was moved elsewhere names no device area.
2. Common centroid: each member's centroid is the mean centre of its units' Activ
   boxes; the group passes when every member's centroid lies within CENTROID_TOL_UM
   of the group's common centroid (all members' units together).
3. Dummies: the group's units (members and dummies) fall into rows by their centre
   height; in every row the leftmost and the rightmost unit is one of the group's
   dummies. A group without dummy devices fails.
4. Guard ring: a closed ring of tap diffusion around the group: for an nmos group
   p+ (Activ and pSD outside NWell), for a pmos group n+ (Activ inside NWell,
   outside pSD), whose merged polygon has a hole holding every unit of the group;
   and a closed Metal1 ring over it (a hole holding the group too), with contacts.

The verdict of a block: centroid_ok, dummies_ok, guard_ring_ok (every group), ok
(all three), and per group what was measured.
"""
from __future__ import annotations

import json
from pathlib import Path

CENTROID_TOL_UM = 0.1       # 20 grid steps: a permuted unit moves a centroid by a unit pitch (microns)
TEXT = (63, 0)
ACTIV, PSD, NWELL, CONT, M1 = (1, 0), (14, 0), (31, 0), (6, 0), (8, 0)


def _region(ly, cell, ld):
    import klayout.db as kdb
    li = ly.find_layer(*ld)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


def read_units(ly, cell) -> dict:
    """{device: [(label, Activ box in um)]} from the TEXT labels "<device>#<k>" that sit
    on an Activ polygon; labels on no Activ are listed under None."""
    import klayout.db as kdb
    activ = _region(ly, cell, ACTIV).merged()
    li = ly.find_layer(*TEXT)
    out = {}
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text() and "#" in sh.text.string:
            t = sh.text.transformed(it.trans())
            p = kdb.Point(t.x, t.y)
            hit = [poly for poly in activ.each() if poly.inside(p)]
            dev = sh.text.string.split("#", 1)[0]
            if hit:
                b = hit[0].bbox()
                out.setdefault(dev, []).append((sh.text.string, [b.left * ly.dbu, b.bottom * ly.dbu,
                                                                 b.right * ly.dbu, b.top * ly.dbu]))
            else:
                out.setdefault(None, []).append((sh.text.string, [t.x * ly.dbu, t.y * ly.dbu]))
        it.next()
    return out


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


def _encloses(region, box, dbu) -> bool:
    """A polygon of region has a hole that holds box (um)."""
    import klayout.db as kdb
    b = kdb.Region(kdb.Box(*(int(round(v / dbu)) for v in box)))
    for poly in region.each():
        for h in range(poly.holes()):
            if (b - kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))).is_empty():
                return True
    return False


def guard_ring(ly, cell, kind, box) -> dict:
    """Whether a closed tap ring (p+ for nmos, n+ in NWell for pmos) and a closed
    Metal1 ring with contacts surround box (um)."""
    activ, psd, nwell = _region(ly, cell, ACTIV), _region(ly, cell, PSD), _region(ly, cell, NWELL)
    tap = ((activ & psd) - nwell) if kind == "nmos" else ((activ & nwell) - psd)
    tap = tap.merged()
    m1 = _region(ly, cell, M1).merged()
    diff_ok = _encloses(tap, box, ly.dbu)
    m1_ok = _encloses(m1, box, ly.dbu)
    conts = (_region(ly, cell, CONT) & tap).count() if diff_ok else 0
    return {"tap": "p+" if kind == "nmos" else "n+ in NWell", "diffusion_closed": diff_ok,
            "metal1_closed": m1_ok, "contacts": conts, "ok": bool(diff_ok and m1_ok and conts > 0)}


def coverage(ly, cell) -> dict:
    """The block's area (its bounding box) and the fraction of it covered by devices:
    the merged Activ, GatPoly and MIM shapes (transistors, taps, rppd bodies, cmim)."""
    dev = (_region(ly, cell, ACTIV) + _region(ly, cell, (5, 0)) + _region(ly, cell, (36, 0))).merged()
    bb = cell.bbox()
    area = bb.width() * bb.height()
    return {"size_um": [bb.width() * ly.dbu, bb.height() * ly.dbu], "area_um2": area * ly.dbu ** 2,
            "device_area_um2": dev.area() * ly.dbu ** 2, "device_fraction": dev.area() / area if area else 0.0}


def check(gds, groups, cell_name=None) -> dict:
    """The layout check of a block's matched groups (see the module doc)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name) if cell_name else ly.top_cell()
    units = read_units(ly, cell)
    res = []
    for g in groups:
        c = centroid(units, g.members)
        d = rows_and_ends(units, g.members, g.dummies)
        boxes = [b for dev in list(g.members) + list(g.dummies) for _, b in units.get(dev, [])]
        box = [min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
               max(b[3] for b in boxes)] if boxes else None
        ring = guard_ring(ly, cell, g.kind, box) if box else {"ok": False, "why": "no unit of the group drawn"}
        res.append({"group": g.name, "kind": g.kind, "members": list(g.members), "dummies": list(g.dummies),
                    "pattern": g.pattern, "units": {m: len(units.get(m, [])) for m in g.members},
                    "centroid": c, "centroid_ok": c["offset_um"] is not None and c["offset_um"] <= CENTROID_TOL_UM,
                    "rows": d["rows"], "dummies_ok": d["dummies_ok"], "ring": ring,
                    "guard_ring_ok": bool(ring["ok"])})
    out = {"gds": str(gds), "centroid_tol_um": CENTROID_TOL_UM, "groups": res, "coverage": coverage(ly, cell),
           "stray_labels": [x[0] for x in units.get(None, [])],
           "centroid_ok": bool(res) and all(r["centroid_ok"] for r in res),
           "dummies_ok": bool(res) and all(r["dummies_ok"] for r in res),
           "guard_ring_ok": bool(res) and all(r["guard_ring_ok"] for r in res)}
    out["ok"] = out["centroid_ok"] and out["dummies_ok"] and out["guard_ring_ok"]
    return out


def table(res: dict) -> str:
    """One line per group: its centroid offset, its rows' ends, its ring."""
    lines = [f"{'group':14s} {'kind':5s} {'units':>5s} {'centroid off um':>15s}  {'dummies at both ends':22s} ring"]
    for g in res["groups"]:
        off = g["centroid"]["offset_um"]
        off = float("nan") if off is None else off
        rows = ", ".join("".join("D" if d in g["dummies"] else "u" for d in r["order"]) for r in g["rows"])
        lines.append(f"{g['group']:14s} {g['kind']:5s} {sum(g['units'].values()):5d} "
                     f"{off:15.3f}{'' if g['centroid_ok'] else ' x'}  "
                     f"{('yes' if g['dummies_ok'] else 'no') + ' (' + rows + ')':22s} "
                     f"{'closed' if g['guard_ring_ok'] else 'none'}")
    cov = res.get("coverage")
    if cov:
        lines.append(f"area {cov['size_um'][0]:.1f} x {cov['size_um'][1]:.1f} um = {cov['area_um2'] / 1e6:.4f} mm2, "
                     f"{100 * cov['device_fraction']:.1f} % of it devices (Activ, GatPoly, MIM)")
    lines.append(f"layout check: centroid {'ok' if res['centroid_ok'] else 'FAIL'} (tolerance "
                 f"{res['centroid_tol_um']} um), dummies {'ok' if res['dummies_ok'] else 'FAIL'}, guard rings "
                 f"{'ok' if res['guard_ring_ok'] else 'FAIL'}")
    return "\n".join(lines)


def write(res: dict, path) -> None:
    Path(path).write_text(json.dumps(res, indent=1, default=float))
