"""The nets of a layout from its drawn wiring (klayout.db LayoutToNetlist): Cont,
Metal1..TopMetal1 and their vias, named by the pin labels on <metal>/25. No device is
extracted and no diffusion, well or substrate conducts: a net is one piece of
connected metal, a device's source and drain stay apart, and a tap ring reaches a
supply only through metal and vias (never through the substrate, as LVS sees it).

    w = Wiring(layout, cell)
    w.net("vss"), w.shapes(net, "m1"), w.net_of("m1", region), w.nets()

The layout check of the matched groups (necsa.signoff.matching) reads a guard ring's
net here; the fault harness (tests/faults) finds its targets here.
"""
from __future__ import annotations

try:
    import klayout.db as kdb
except ImportError:          # inside KLayout's own Python
    import pya as kdb

from necsa.layout.tech import LAYERS, LABEL_DT

STACK = ["cont", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5", "topvia1", "tm1"]
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]


class WiringError(RuntimeError):
    pass


def layer_index(ly, key) -> int:
    ld = LAYERS[key] if isinstance(key, str) else key
    return ly.layer(ld[0], ld[1])


def region(ly, cell, key, flat=True) -> "kdb.Region":
    """The shapes of one layer under cell (its subcells too when flat)."""
    ix = ly.find_layer(*(LAYERS[key] if isinstance(key, str) else key))
    if ix is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(ix)) if flat else kdb.Region(cell.shapes(ix))


class Wiring:
    """The nets of a cell from its drawn conductors, flat (one circuit), named by the
    pin labels of every metal (<metal>/25)."""

    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
        self.layers = {k: l2n.make_layer(layer_index(ly, k), k) for k in STACK}
        for a, b in zip(STACK, STACK[1:]):
            l2n.connect(self.layers[a])
            l2n.connect(self.layers[a], self.layers[b])
        l2n.connect(self.layers[STACK[-1]])
        for m in METALS:
            lab = ly.find_layer(LAYERS[m][0], LABEL_DT)
            if lab is not None:
                l2n.connect(self.layers[m], l2n.make_text_layer(lab, m + "_label"))
        l2n.extract_netlist()
        l2n.netlist().flatten()            # one circuit: a net is all its metal, whatever cell drew it
        self.l2n = l2n
        self.circuit = l2n.netlist().circuit_by_name(cell.name)
        if self.circuit is None:
            raise WiringError(f"no circuit {cell.name} in the wiring")

    def nets(self) -> list:
        return list(self.circuit.each_net())

    def net(self, name: str):
        n = self.circuit.net_by_name(name)
        if n is None:
            raise WiringError(f"no net {name!r} in the wiring of {self.cell.name}")
        return n

    def shapes(self, net, key: str) -> "kdb.Region":
        """The shapes of net on one conductor layer, flat, in the cell's coordinates."""
        return self.l2n.shapes_of_net(net, self.layers[key], True)

    def net_of(self, key: str, probe: "kdb.Region") -> list:
        """The nets whose shapes on layer key overlap probe."""
        return [n for n in self.nets() if not (self.shapes(n, key) & probe).is_empty()]

    def reaches_device(self, net) -> bool:
        """Whether net reaches a device terminal: a contact (MOS, rppd, taps) or a MIM
        plate (Metal5 or TopMetal1 over the MIM layer)."""
        if not self.shapes(net, "cont").is_empty():
            return True
        mim = region(self.ly, self.cell, "mim")
        return not ((self.shapes(net, "m5") + self.shapes(net, "tm1")) & mim).is_empty()
