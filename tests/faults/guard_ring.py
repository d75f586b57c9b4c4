# DELIBERATE TEST BUG (planted fault): damages the guard ring of one matched group in a
# copy of a layout (removed, cut open, cut off from its supply, or stripped of its
# contacts); the layout check must reject it, and LVS cannot see it.
"""Guard-ring faults on a copy of a block's GDS.

    plant(src, dst, members, dummies, how, keep=0) -> {"target", "notes"}

The group is found by its units' labels (tests/faults/group.py) and its ring as the
macro's own tap diffusion with a hole around every unit. how:
  "remove"   the ring's Activ, Metal1, contacts and Via1, and its own pSD (p+ ring) or
             NWell sides (an n+ ring in a well annulus), all that lies on the ring
             (a shared well over ring and units stays);
  "gap"      a 1 um gap cut across the middle of its left side in Activ, Metal1 and
             the contacts there;
  "vias"     its Via1 cuts to the supply's column removed but `keep` of them (keep 0:
             the ring left floating);
  "contacts" every contact on the ring removed (diffusion and Metal1 stay).
"""
from tests.faults import gds, group
from tests.faults.gds import kdb

GAP = 1000


def plant(src, dst, members, dummies, how, keep=0) -> dict:
    ly = gds.read(src)
    g = group.find(ly, members, dummies)
    cell = g.cell
    on = kdb.Region(g.ring().bbox()) - kdb.Region(kdb.Polygon(list(g.ring().each_point_hole(0))))
    b = g.ring().bbox()
    if how == "remove":
        near = on.sized(400)
        n = {k: group.erase(ly, cell, k, group.shapes_within(ly, cell, k, near))
             for k in ("activ", "m1", "cont", "via1", "psd")}
        nw = [s for s in group.shapes_within(ly, cell, "nwell", on.sized(400))]
        n["nwell"] = group.erase(ly, cell, "nwell", nw)
        what = "removed (" + ", ".join(f"{v} {k}" for k, v in n.items() if v) + ")"
    elif how == "gap":
        yc = round(b.center().y / 5) * 5
        cut = kdb.Region(kdb.Box(b.left - 100, yc - GAP // 2, b.left + (b.width() // 4), yc + GAP // 2)) & on.sized(5)
        for k in ("activ", "m1", "cont"):
            ix = gds.li(ly, k)
            mine = kdb.Region(cell.shapes(ix))
            keep_r = mine - cut if k != "cont" else kdb.Region([p for p in mine.each() if (kdb.Region(p) & cut).is_empty()])
            cell.shapes(ix).clear()
            cell.shapes(ix).insert(keep_r)
        what = f"cut open: a {GAP / 1000:g} um gap across its left side at y = {yc / 1000:.3f} um"
    elif how == "vias":
        vias = sorted(group.shapes_within(ly, cell, "via1", on), key=lambda s: (s.bbox().left, s.bbox().bottom))
        if len(vias) <= keep:
            raise gds.FaultError(f"guard_ring: {len(vias)} Via1 on the ring of {cell.name}, {keep} to keep")
        group.erase(ly, cell, "via1", vias[keep:])
        what = f"{len(vias) - keep} of its {len(vias)} Via1 cuts to the supply column removed, {keep} left"
    elif how == "contacts":
        n = group.erase(ly, cell, "cont", group.shapes_within(ly, cell, "cont", on))
        what = f"all {n} contacts on the ring removed"
    else:
        raise ValueError(f"guard_ring: unknown how {how!r}")
    gds.write(ly, dst)
    return {"target": f"ring of {cell.name} ({b.width() / 1000:.2f} x {b.height() / 1000:.2f} um): {what}",
            "notes": []}
