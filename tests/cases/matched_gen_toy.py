"""A toy netlist for the matched-group generator (necsa.layout.matched): an NMOS
pair in ABBA over BAAB with its ring on vss, and a PMOS pair whose wells sit on
their own source net `w` (not on the ring's vdd), so its n+ ring gets an NWell of
its own; a free device between them. Every placement and dummy is data, as in the
blocks' netlists.

    toy(**changes) -> Subckt      changes: replace a group's rows ("gn_rows" / "gp_rows")
                                  or a device's size ("size_<dev>" = (w, l, ng, m))
"""
from necsa.netlist.model import Device, MatchGroup, Subckt

GN_ROWS = (("DN", "A", "B", "B", "A", "DN"), ("DN", "B", "A", "A", "B", "DN"))
GP_ROWS = (("DP", "C", "E", "E", "C", "DP"),)


def toy(gn_rows=GN_ROWS, gp_rows=GP_ROWS, **sizes) -> Subckt:
    s = Subckt("necsa_gentoy", ["vdd", "vss", "inp", "inn", "o1", "o2", "w"])
    groups = [MatchGroup("gn", "nmos", ("A", "B"), "ABBA over BAAB", "toy pair", dummies=("DN",),
                         rows=tuple(gn_rows), ring="vss"),
              MatchGroup("gp", "pmos", ("C", "E"), "ABBA", "toy mirror on its own well", dummies=("DP",),
                         rows=tuple(gp_rows), ring="vdd")]
    slots = {n: sum(r.count(n) for g in groups for r in g.rows) for n in ("A", "B", "C", "E", "DN", "DP")}
    size = lambda n, w, l, ng: sizes.get(f"size_{n}", (w, l, ng, slots[n]))
    dev = lambda n, kind, nodes, w, l, ng: Device(n, kind, nodes, *size(n, w, l, ng)[:3], m=size(n, w, l, ng)[3])
    s.add(dev("A", "nmos", ("o1", "inp", "t", "vss"), 2.0, 0.5, 2),
          dev("B", "nmos", ("o2", "inn", "t", "vss"), 2.0, 0.5, 2),
          dev("DN", "nmos", ("vss",) * 4, 2.0, 0.5, 2),
          Device("MT", "nmos", ("t", "inp", "vss", "vss"), 1.0, 1.0, 1),
          dev("C", "pmos", ("o1", "o2", "w", "w"), 1.0, 1.0, 1),
          dev("E", "pmos", ("o2", "o2", "w", "w"), 1.0, 1.0, 1),
          dev("DP", "pmos", ("w",) * 4, 1.0, 1.0, 1))
    s.groups = groups
    s.floorplan = [["@gn", "MT"], ["@gp"]]
    return s
