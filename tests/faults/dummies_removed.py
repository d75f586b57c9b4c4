# DELIBERATE TEST BUG (planted fault): removes the dummy units at both ends of one row
# of a matched group in a copy of a layout; the layout check must reject the row.
"""The dummies of one row of a matched group removed from a copy of a block's GDS.

    plant(src, dst, members, dummies, row=0) -> {"target", "notes"}

The group is found by its units' labels (tests/faults/group.py); in row `row`
(bottom row 0) every unit of a dummy device loses its PCell instance and its label.
The unit's own access wiring (columns, gate strap, tie) stays, as a deleted device
would leave it.
"""
from tests.faults import gds, group


def plant(src, dst, members, dummies, row=0) -> dict:
    ly = gds.read(src)
    g = group.find(ly, members, dummies)
    units = [u for u in g.rows()[row] if u.device in dummies]
    if not units:
        raise gds.FaultError(f"dummies_removed: no dummy in row {row} of {g.cell.name}")
    ix = ly.find_layer(*group.TEXT)
    for u in units:
        u.inst.delete()
        for s in [s for s in g.cell.shapes(ix).each() if s.is_text() and s.text_string == u.label]:
            g.cell.shapes(ix).erase(s)
    gds.write(ly, dst)
    return {"target": f"{g.cell.name} row {row}: dummies {', '.join(u.label for u in units)} removed", "notes": []}
