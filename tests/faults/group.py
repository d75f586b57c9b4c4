"""Shared helpers of the fault harness for matched groups (not a fault itself): find a
group's macro cell, its units and its guard ring in a block's GDS.

A group is found by its units' labels "<device>#<copy>" (TEXT 63/0): the cell that
holds the labels of its members. A unit is the MOS PCell instance of that cell whose
box holds its label. The ring is the cell's own tap diffusion (Activ) merged into a
polygon with a hole around every unit.
"""
from __future__ import annotations

from tests.faults import gds
from tests.faults.gds import kdb

TEXT = (63, 0)


class Unit:
    def __init__(self, label, at, inst, at_top=None):
        self.label, self.at, self.inst = label, at, inst
        self.at_top = at_top or at            # the label's point in the top cell
        self.device = label.split("#", 1)[0]

    def where(self) -> str:
        return f"{self.label} at ({self.at_top.x / 1000:.3f}, {self.at_top.y / 1000:.3f}) um"

    @property
    def box(self) -> kdb.Box:
        return self.inst.bbox()


class Group:
    def __init__(self, ly, cell, units, members, dummies):
        self.ly, self.cell, self.units = ly, cell, units
        self.members, self.dummies = list(members), list(dummies)
        # the cell's place in the top cell (a macro is placed once)
        self.trans = kdb.ICplxTrans()

    def unit(self, label) -> Unit:
        for u in self.units:
            if u.label == label:
                return u
        raise gds.FaultError(f"no unit {label} in {self.cell.name}")

    def rows(self) -> list:
        """The units by row (label height), bottom row first, each row left to right."""
        out = {}
        for u in self.units:
            out.setdefault(u.at.y, []).append(u)
        return [sorted(out[y], key=lambda u: u.at.x) for y in sorted(out)]

    def ring(self) -> kdb.Polygon:
        """The ring: the merged Activ of the cell's own shapes that has a hole holding
        every unit."""
        act = gds.region(self.ly, self.cell, "activ", flat=False).merged()
        units = kdb.Region()
        for u in self.units:
            units.insert(u.box)
        for p in act.each():
            if p.holes() and (units - kdb.Region(p.bbox())).is_empty():
                return p
        raise gds.FaultError(f"no closed tap ring in {self.cell.name}")


def find(ly: kdb.Layout, members, dummies=()) -> Group:
    """The group whose units are labelled with the given members' names."""
    want = set(members) | set(dummies)
    ix = ly.find_layer(*TEXT)
    if ix is None:
        raise gds.FaultError("no unit labels (TEXT 63/0) in the layout")
    for cell in ly.each_cell():
        labels = [(s.text_string, s.text.trans.disp) for s in cell.shapes(ix).each() if s.is_text()]
        if not labels or not any(t.split("#")[0] in members for t, _ in labels):
            continue
        units = []
        insts = [i for i in cell.each_inst()]
        top = ly.top_cell()
        placed = [i for i in top.each_inst() if i.cell_index == cell.cell_index()]
        to_top = placed[0].cplx_trans if len(placed) == 1 else kdb.ICplxTrans()
        for t, at in labels:
            if t.split("#")[0] not in want:
                continue
            hit = [i for i in insts if i.bbox().contains(at)]
            if len(hit) != 1:
                raise gds.FaultError(f"label {t} in {cell.name}: {len(hit)} instances under it")
            units.append(Unit(t, at, hit[0], to_top * at))
        return Group(ly, cell, units, members, dummies)
    raise gds.FaultError(f"no cell holds units of {sorted(members)}")


def shapes_within(ly, cell, key, reg: kdb.Region) -> list:
    """The cell's own shapes of one layer that lie inside reg."""
    ix = ly.find_layer(*gds.LAYERS[key])
    if ix is None:
        return []
    return [s for s in cell.shapes(ix).each() if (kdb.Region(s.polygon) - reg).is_empty()]


def erase(ly, cell, key, shapes) -> int:
    ix = ly.find_layer(*gds.LAYERS[key])
    for s in shapes:
        cell.shapes(ix).erase(s)
    return len(shapes)
