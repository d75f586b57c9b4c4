# DELIBERATE TEST BUG (planted fault): opens a net in a copy of a layout by removing
# the via cuts that join one of its device terminals to the rest of the net; LVS must fail.
"""A net opened in a copy of a block's GDS.

    plant(src, dst, net) -> {"target", "notes"}

The net is found by its pin label in the wiring (tests/faults/gds.py: Cont and
Metal1..TopMetal1 with their vias). Its via cuts are grouped into arrays (cuts of
one layer within 0.3 um of each other); the arrays are tried Via2 first (a stub
cut from its track), then Via3, Via1 and Via4, bottom-left first, and the first whose removal splits the net into two
pieces that each reach a device (a contact or a MIM plate) is removed.
"""
from tests.faults import gds
from tests.faults.gds import kdb

VIAS = ("via2", "via3", "via1", "via4")     # routing vias first: a stub cut from its track


def _arrays(reg):
    groups = reg.sized(150).merged()
    out = []
    for g in groups.each():
        cuts = reg & kdb.Region(g)
        out.append(cuts)
    return sorted(out, key=lambda r: (r.bbox().bottom, r.bbox().left))


def plant(src, dst, net) -> dict:
    ly = gds.read(src)
    cell = gds.top(ly)
    w = gds.Wiring(ly, cell)
    n = w.net(net)
    old = {m: w.shapes(n, m) for m in gds.METALS}
    for v in VIAS:
        for cuts in _arrays(w.shapes(n, v)):
            trial = gds.read(src)
            tc = gds.top(trial)
            _remove(trial, tc, v, cuts)
            tw = gds.Wiring(trial, tc)
            # the pieces of the old net: the nets of the copy on its metal, each reaching a device
            touched = [p for p in tw.nets() if any(not (tw.shapes(p, m) & old[m]).is_empty() for m in gds.METALS)]
            if len(touched) >= 2 and all(tw.reaches_device(p) for p in touched):
                gds.write(trial, dst)
                b = cuts.bbox()
                return {"target": f"net {net}: {cuts.count()} {v} cuts at ({b.center().x / 1000:.3f}, "
                                  f"{b.center().y / 1000:.3f}) um removed; the net falls into {len(touched)} "
                                  f"pieces, each reaching a device", "notes": []}
    raise gds.FaultError(f"net_open: no via array of net {net} whose removal opens it")


def _remove(ly, cell, v, cuts):
    """Delete every cut of layer v whose box lies in cuts (any cell under the top, in
    the coordinates of the top cell)."""
    ix = gds.li(ly, v)
    it = cell.begin_shapes_rec(ix)
    doomed = []
    while not it.at_end():
        s = it.shape()
        if not (kdb.Region(s.polygon.transformed(it.trans())) - cuts).is_empty():
            it.next()
            continue
        doomed.append((ly.cell(it.cell().cell_index()), s))
        it.next()
    if not doomed:
        raise gds.FaultError(f"net_open: no {v} shape found to remove")
    for c, s in doomed:
        c.shapes(ix).erase(s)
