"""Toy layouts for the layout check of matched groups (necsa.signoff.matching),
drawn here with klayout.db, not by the generator: each unit an Activ box labelled
"<device>#<k>" on TEXT 63/0, a row of units per group with a dummy D at each end,
a closed tap ring (p+ for the nmos group, n+ in NWell for the pmos group) with
contacts, a Metal1 ring over it and the ring net's pin label on it (Metal1 8/25:
vss for the nmos group, vdd for the pmos group). The toy has no gate poly: its units
are given to the check from their labels (tests/test_matching.py), its rings read
through their wiring.

    toy(path, faults=())   faults, each on one group only:
      ("permute", group)          two neighbouring units of different members swapped
                                  (ABBA -> BABA)
      ("shift", group, um)        the last member unit moved right by um
      ("ring_gap", group)         a gap cut in the ring's diffusion (Metal1 kept)
      ("m1_gap", group)           a gap cut in the Metal1 ring (diffusion kept)
      ("no_dummy", group)         the row's right dummy left out
      ("float", group)            the ring's pin label left out (its Metal1 on no supply)
      ("no_contacts", group)      the ring's contacts left out
"""
import klayout.db as kdb

from necsa.netlist.model import MatchGroup

UNIT_W, UNIT_H, PITCH = 3.0, 2.0, 5.0
GROUPS = [MatchGroup("gn", "nmos", ("A", "B"), "ABBA", "toy", dummies=("DN",), ring="vss"),
          MatchGroup("gp", "pmos", ("C", "E"), "ABBA", "toy", dummies=("DP",), ring="vdd")]
ROW = {"gn": ["DN", "A", "B", "B", "A", "DN"], "gp": ["DP", "C", "E", "E", "C", "DP"]}
Y0 = {"gn": 0.0, "gp": 20.0}


def toy(path, faults=()):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOY")
    L = lambda a, b: ly.layer(a, b)
    box = lambda x0, y0, x1, y1: kdb.Box(*(int(round(v * 1000)) for v in (x0, y0, x1, y1)))
    f = {x[1]: x for x in faults}
    for g in GROUPS:
        order = list(ROW[g.name])
        if f.get(g.name, ("",))[0] == "permute":
            order[1], order[2] = order[2], order[1]     # D A B B A D -> D B A B A D
        if f.get(g.name, ("",))[0] == "no_dummy":
            order = order[:-1]
        y = Y0[g.name]
        xs = [i * PITCH for i in range(len(order))]
        if f.get(g.name, ("",))[0] == "shift":
            last = max(i for i, d in enumerate(order) if d not in g.dummies)
            xs[last] += f[g.name][2]
        count = {}
        for x, dev in zip(xs, order):
            k = count[dev] = count.get(dev, -1) + 1
            top.shapes(L(1, 0)).insert(box(x, y, x + UNIT_W, y + UNIT_H))
            top.shapes(L(63, 0)).insert(kdb.Text(f"{dev}#{k}", kdb.Trans(int((x + UNIT_W / 2) * 1000),
                                                                          int((y + UNIT_H / 2) * 1000))))
        # the ring: 1 um wide, 1.5 um from the units
        x0, y0 = -1.5, y - 1.5
        x1, y1 = (len(ROW[g.name]) - 1) * PITCH + UNIT_W + 1.5, y + UNIT_H + 1.5
        outer = kdb.Region(box(x0 - 1, y0 - 1, x1 + 1, y1 + 1))
        ring = outer - kdb.Region(box(x0, y0, x1, y1))
        diff = ring - kdb.Region(box(x1 - 0.5, y0 - 1, x1 + 1, y0 + 0.2)) if f.get(g.name, ("",))[0] == "ring_gap" \
            else ring
        metal = ring - kdb.Region(box(x0 - 1, y1 - 0.2, x0 + 0.5, y1 + 1)) if f.get(g.name, ("",))[0] == "m1_gap" \
            else ring
        top.shapes(L(1, 0)).insert(diff)
        top.shapes(L(8, 0)).insert(metal)
        for i in range(4 if f.get(g.name, ("",))[0] != "no_contacts" else 0):
            cx = x0 + 2 + i * 5
            top.shapes(L(6, 0)).insert(box(cx, y0 - 0.6, cx + 0.16, y0 - 0.44))
        if f.get(g.name, ("",))[0] != "float":
            top.shapes(L(8, 25)).insert(kdb.Text(g.ring, kdb.Trans(int((x0 + 3) * 1000), int((y0 - 0.5) * 1000))))
        if g.kind == "nmos":
            top.shapes(L(14, 0)).insert(outer)
        else:
            top.shapes(L(31, 0)).insert(kdb.Region(box(x0 - 2, y0 - 2, x1 + 2, y1 + 2)))
    ly.write(str(path))
    return path
