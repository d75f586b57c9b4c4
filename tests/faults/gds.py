"""Shared helpers of the fault harness (tests/faults): read a block's GDS, find nets
from its wiring with klayout.db, and write a damaged copy. Not a fault itself: the
fault files import it. Nothing here changes the product; every edit is on a copy.

Nets come from the drawn conductors only (Cont, Metal1..TopMetal1 and their vias),
named by the pin labels on <metal>/25: no device is extracted, so a net here is one
piece of connected metal, and a device's source and drain stay apart.
"""
from __future__ import annotations

from pathlib import Path

try:
    import klayout.db as kdb
except ImportError:          # inside KLayout's own Python (tests/faults/in_klayout.py)
    import pya as kdb

from necsa.layout.tech import LAYERS, LABEL_DT

STACK = ["cont", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5", "topvia1", "tm1"]
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]


class FaultError(RuntimeError):
    """A fault could not find its target in the design: the fault run fails, loudly."""


def read(gds) -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


def top(ly: kdb.Layout, name: str | None = None) -> kdb.Cell:
    c = ly.cell(name) if name else ly.top_cell()
    if c is None:
        raise FaultError(f"no cell {name!r} in the layout")
    return c


def li(ly: kdb.Layout, key) -> int:
    ld = LAYERS[key] if isinstance(key, str) else key
    return ly.layer(ld[0], ld[1])


def region(ly, cell, key, flat=True) -> kdb.Region:
    """The shapes of one layer under cell (its subcells too when flat)."""
    ix = ly.find_layer(*(LAYERS[key] if isinstance(key, str) else key))
    if ix is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(ix)) if flat else kdb.Region(cell.shapes(ix))


def write(ly: kdb.Layout, out) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


class Wiring:
    """The nets of a cell from its drawn conductors (klayout.db LayoutToNetlist), named
    by the pin labels of every metal (<metal>/25)."""

    def __init__(self, ly: kdb.Layout, cell: kdb.Cell):
        self.ly, self.cell = ly, cell
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
        self.layers = {}
        for k in STACK:
            self.layers[k] = l2n.make_layer(li(ly, k), k)
        for a, b in zip(STACK, STACK[1:]):
            l2n.connect(self.layers[a])
            l2n.connect(self.layers[a], self.layers[b])
        l2n.connect(self.layers[STACK[-1]])
        for m in METALS:
            lab = ly.find_layer(LAYERS[m][0], LABEL_DT)
            if lab is not None:
                t = l2n.make_text_layer(lab, m + "_label")
                l2n.connect(self.layers[m], t)
        l2n.extract_netlist()
        l2n.netlist().flatten()            # one circuit: a net is all its metal, whatever cell drew it
        self.l2n = l2n
        self.circuit = l2n.netlist().circuit_by_name(cell.name)

    def net(self, name: str):
        n = self.circuit.net_by_name(name) if self.circuit else None
        if n is None:
            raise FaultError(f"no net {name!r} in the wiring of {self.cell.name}")
        return n

    def shapes(self, net, key: str) -> kdb.Region:
        """The shapes of net on one conductor layer, flat, in the cell's coordinates."""
        return self.l2n.shapes_of_net(net, self.layers[key], True)

    def net_at(self, key: str, box: kdb.Box):
        """The net whose shapes on layer key touch box (None when none does)."""
        probe = kdb.Region(box)
        for n in self.circuit.each_net():
            if not (self.shapes(n, key) & probe).is_empty():
                return n
        return None

    def nets(self):
        return list(self.circuit.each_net())

    def reaches_device(self, net) -> bool:
        """Whether net reaches a device terminal: a contact (MOS, rppd, taps) or a MIM
        plate (Metal5 or TopMetal1 over the MIM layer)."""
        if not self.shapes(net, "cont").is_empty():
            return True
        mim = region(self.ly, self.cell, "mim")
        return not ((self.shapes(net, "m5") + self.shapes(net, "tm1")) & mim).is_empty()
