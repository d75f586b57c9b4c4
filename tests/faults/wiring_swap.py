# DELIBERATE TEST BUG (planted fault): swaps the wiring of two units of different members
# of one matched group in a copy of a layout, so each device now sits in the other's
# slot and the common centroid is broken (LVS sees the same devices on the same nets);
# or, with rewire=False, swaps only the two units' labels, which then lie.
"""Two units of a matched group swapped in their wiring, in a copy of a block's GDS.

    plant(src, dst, members, dummies, move_labels=False, rewire=True) -> {"target", "notes"}

The group is found by its units' labels (tests/faults/group.py). Unit A is the first
member's first unit; unit B the nearest unit in A's row that belongs to another
member. Each unit's terminals are the pieces of the group cell's Cont, Metal1, Via1
and Metal2 (no Via2) that reach into the unit's PCell's x range; each piece ends in a
Metal2 stub with Via2 cuts onto its net's Metal3 track above the row. The two units
have one outline, so their terminals pair by the stub's offset from the unit's
label. For every pair on different tracks, A's stub drops its cuts and takes B's
cut pattern (shifted to A's stub) on B's track, and B's stub likewise on A's: the
stub is lengthened on Metal2 and the track on Metal3 where one does not reach the
other. The unit labels stay where they were (move_labels=True exchanges them too:
the permuted centroid the labels tell the truth about). rewire=False with
move_labels=True exchanges the two labels alone: every device stays in its slot and
two labels name the wrong device.
"""
from tests.faults import gds, group
from tests.faults.gds import kdb

ROW_SLACK = 3000


class _Terminals:
    """The group cell's terminal pieces: Cont, Metal1, Via1, Metal2, without Via2."""

    def __init__(self, ly, cell):
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
        self.layers = {k: l2n.make_layer(gds.li(ly, k), k) for k in ("cont", "m1", "via1", "m2")}
        for a, b in (("cont", "m1"), ("m1", "via1"), ("via1", "m2")):
            l2n.connect(self.layers[a])
            l2n.connect(self.layers[a], self.layers[b])
        l2n.connect(self.layers["m2"])
        l2n.extract_netlist()
        l2n.netlist().flatten()
        self.l2n = l2n
        self.nets = list(l2n.netlist().circuit_by_name(cell.name).each_net())

    def shapes(self, net, key):
        return self.l2n.shapes_of_net(net, self.layers[key], True)


def _terminals(ly, cell, unit, terms, via2, m3):
    """[(offset from the label in x, stub M2 region, its Via2 cuts, its M3 track box)]."""
    ub = unit.box
    out = []
    for n in terms.nets:
        m1 = terms.shapes(n, "m1").bbox()
        if m1.empty() or m1.right <= ub.left or m1.left >= ub.right:
            continue
        if m1.bottom < ub.bottom - ROW_SLACK or m1.top > ub.top + ROW_SLACK:
            continue
        m2 = terms.shapes(n, "m2")
        cuts = via2 & m2
        if cuts.is_empty():
            continue
        tracks = [p.bbox() for p in m3.each() if not (kdb.Region(p) & cuts).is_empty()]
        if len(tracks) != 1:
            raise gds.FaultError(f"wiring_swap: a stub of {unit.label} lands on {len(tracks)} tracks")
        stub = [p for p in m2.each() if not (kdb.Region(p) & cuts).is_empty()]
        out.append((cuts.bbox().center().x - unit.at.x, kdb.Region(stub), cuts, tracks[0]))
    return sorted(out, key=lambda t: t[0])


def _rewire(cell, ly, mine, theirs, dx):
    """mine's stub leaves its track and lands on theirs's (cuts copied, shifted by dx)."""
    off, stub, cuts, track = mine
    _, _, their_cuts, their_track = theirs
    ix2, ix3, ixv = gds.li(ly, "m2"), gds.li(ly, "m3"), gds.li(ly, "via2")
    for s in [s for s in cell.shapes(ixv).each() if not (kdb.Region(s.polygon) & cuts).is_empty()]:
        cell.shapes(ixv).erase(s)
    new = their_cuts.moved(dx, 0)
    cell.shapes(ixv).insert(new)
    nb = new.bbox()
    sb = stub.bbox()
    if sb.top < their_track.top:
        cell.shapes(ix2).insert(kdb.Box(sb.left, sb.top - 10, sb.right, their_track.top))
    if their_track.left > nb.left - 100 or their_track.right < nb.right + 100:
        cell.shapes(ix3).insert(kdb.Box(min(their_track.left, nb.left - 100), their_track.bottom,
                                        max(their_track.right, nb.right + 100), their_track.top))


def plant(src, dst, members, dummies, move_labels=False, rewire=True) -> dict:
    ly = gds.read(src)
    g = group.find(ly, members, dummies)
    units = sorted((u for u in g.units if u.device == members[0]), key=lambda u: u.label)
    if not units:
        raise gds.FaultError(f"wiring_swap: no unit of {members[0]}")
    a = units[0]
    row = next(r for r in g.rows() if a in r)
    others = [u for u in row if u.device in members and u.device != a.device]
    if not others:
        raise gds.FaultError(f"wiring_swap: no unit of another member in the row of {a.label}")
    b = min(others, key=lambda u: (abs(u.at.x - a.at.x), u.at.x))
    terms = _Terminals(ly, g.cell)
    via2 = gds.region(ly, g.cell, "via2", flat=False)
    m3 = gds.region(ly, g.cell, "m3", flat=False).merged()
    ta, tb = _terminals(ly, g.cell, a, terms, via2, m3), _terminals(ly, g.cell, b, terms, via2, m3)
    if [t[0] for t in ta] != [t[0] for t in tb]:
        raise gds.FaultError(f"wiring_swap: {a.label} and {b.label} differ in their stubs "
                             f"({[t[0] for t in ta]} vs {[t[0] for t in tb]})")
    moved = 0
    for x, y in zip(ta, tb):
        if x[3] == y[3]:
            continue
        if rewire:
            _rewire(g.cell, ly, x, y, a.at.x - b.at.x)
            _rewire(g.cell, ly, y, x, b.at.x - a.at.x)
        moved += 1
    if not moved:
        raise gds.FaultError(f"wiring_swap: {a.label} and {b.label} are wired alike")
    if not rewire and not move_labels:
        raise gds.FaultError("wiring_swap: neither the wiring nor the labels to swap")
    said = "labels left in place"
    if move_labels:
        ix = ly.find_layer(*group.TEXT)
        for s in g.cell.shapes(ix).each():
            if s.is_text() and s.text_string in (a.label, b.label):
                s.text_string = b.label if s.text_string == a.label else a.label
        said = "labels swapped along"
    gds.write(ly, dst)
    what = f"swapped in {moved} terminals' wiring, {said}" if rewire else "wired as drawn, their labels swapped"
    return {"target": f"{g.cell.name}: {a.where()} and {b.where()} {what}",
            "notes": []}
