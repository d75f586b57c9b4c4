# DELIBERATE TEST BUG (planted fault): shorts two nets in a copy of a layout with a
# Metal4 bar and two Via3 cuts between their Metal3 tracks; LVS must fail.
"""Two nets shorted in a copy of a block's GDS.

    plant(src, dst, a, b) -> {"target", "notes"}

Both nets are found by their pin labels in the wiring. Of their Metal3 boxes, the
pair that overlaps most in x (at least 0.6 um) and lies closest in y is joined by a
0.4 um Metal4 bar at a free x in the overlap (no other Metal4 within 0.3 um), with
one 0.19 um Via3 cut on each track.
"""
from tests.faults import gds
from tests.faults.gds import kdb

BAR, CUT, CLEAR = 400, 190, 300


def _boxes(reg):
    return [p.bbox() for p in reg.merged().each()]


def plant(src, dst, a, b) -> dict:
    ly = gds.read(src)
    cell = gds.top(ly)
    w = gds.Wiring(ly, cell)
    na, nb = w.net(a), w.net(b)
    m4 = gds.region(ly, cell, "m4").merged()
    best = None
    for ba in _boxes(w.shapes(na, "m3")):
        for bb in _boxes(w.shapes(nb, "m3")):
            lo, hi = max(ba.left, bb.left), min(ba.right, bb.right)
            if hi - lo < 600 or min(ba.height(), bb.height()) < CUT + 100:
                continue
            dy = max(ba.bottom, bb.bottom) - min(ba.top, bb.top)
            key = (dy, -(hi - lo))
            if best is None or key < best[0]:
                best = (key, ba, bb, lo, hi)
    if best is None:
        raise gds.FaultError(f"net_short: nets {a} and {b} have no Metal3 boxes side by side")
    _, ba, bb, lo, hi = best
    y0, y1 = min(ba.bottom, bb.bottom), max(ba.top, bb.top)
    x = lo + BAR // 2 + 100
    while x + BAR // 2 + 100 <= hi:
        bar = kdb.Box(x - BAR // 2, y0, x + BAR // 2, y1)
        if (m4 & kdb.Region(bar.enlarged(CLEAR, CLEAR))).is_empty():
            break
        x += 100
    else:
        raise gds.FaultError(f"net_short: no free Metal4 column between {a} and {b}")
    x = round(x / 5) * 5
    cell.shapes(gds.li(ly, "m4")).insert(kdb.Box(x - BAR // 2, y0, x + BAR // 2, y1))
    for t in (ba, bb):
        yc = round(t.center().y / 5) * 5
        cell.shapes(gds.li(ly, "via3")).insert(kdb.Box(x - CUT // 2, yc - CUT // 2, x + CUT // 2, yc + CUT // 2))
    gds.write(ly, dst)
    return {"target": f"nets {a} and {b}: Metal4 bar at x = {x / 1000:.3f} um from y = {y0 / 1000:.3f} to "
                      f"{y1 / 1000:.3f} um with a Via3 on each track", "notes": []}
