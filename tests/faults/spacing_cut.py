# DELIBERATE TEST BUG (planted fault): narrows a Metal3 spacing in a copy of a layout
# below its rule (M3.b, 0.21 um) by a bump on one track toward its neighbour; DRC must fail.
"""A Metal3 spacing cut below its rule in a copy of a block's GDS.

    plant(src, dst, to_nm=150) -> {"target", "notes"}

The facing edges of two different Metal3 polygons (klayout.db isolated_check up to
0.6 um, both edges horizontal and at least 1 um long, the pair overlapping by at
least 1 um) are found in the top cell's flat Metal3; the first pair, bottom-left
first, gets a 1 um wide bump on its lower polygon that leaves to_nm between them.
"""
from tests.faults import gds
from tests.faults.gds import kdb


def plant(src, dst, to_nm=150) -> dict:
    ly = gds.read(src)
    cell = gds.top(ly)
    m3 = gds.region(ly, cell, "m3").merged()
    pairs = []
    for ep in m3.isolated_check(600).each():
        e1, e2 = ep.first, ep.second
        if e1.dy() != 0 or e2.dy() != 0 or e1.length() < 1000 or e2.length() < 1000:
            continue
        lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
        hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
        gap = abs(e1.p1.y - e2.p1.y)
        if hi - lo >= 1000 and gap > to_nm:
            pairs.append((min(e1.p1.y, e2.p1.y), lo, hi, gap))
    if not pairs:
        raise gds.FaultError("spacing_cut: no two Metal3 polygons face each other")
    y, lo, hi, gap = sorted(pairs)[0]
    xc = round((lo + hi) / 2 / 5) * 5
    bump = kdb.Box(xc - 500, y, xc + 500, y + gap - to_nm)
    cell.shapes(gds.li(ly, "m3")).insert(bump)
    gds.write(ly, dst)
    return {"target": f"Metal3 gap of {gap} nm at y = {y / 1000:.3f} um, x = {xc / 1000:.3f} um cut to "
                      f"{to_nm} nm by a 1 um bump", "notes": []}
