"""A planted antenna fault (test input for tests/test_drc_antenna.py): one NMOS gate
(0.13 um x 1 um of gate over Activ) whose poly runs out to a contact and a Metal1
plate of `plate` um square with no diffusion on the net. The plate's area over the
gate's is far past the kit's antenna ratio; plate=0 draws the gate alone.

    python tests/cases/antenna_gate.py OUT.gds PLATE_UM     (plain klayout.db)
"""
import sys

import klayout.db as kdb


def build(out: str, plate_um: float) -> None:
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("antenna_gate")
    L = lambda ln, dt=0: ly.layer(ln, dt)
    box = lambda layer, x0, y0, x1, y1: top.shapes(layer).insert(kdb.Box(x0, y0, x1, y1))
    box(L(1), 0, 0, 2000, 1000)                 # Activ
    box(L(7), -300, -300, 2300, 1300)           # nSD over it
    box(L(5), 935, -500, 1065, 3000)            # GatPoly across the Activ, out to a pad
    box(L(5), 700, 2400, 1300, 3000)            # poly pad for the contact
    box(L(6), 920, 2620, 1080, 2780)            # Cont on the poly pad
    box(L(8), 800, 2500, 1200, 2900)            # Metal1 on the contact
    if plate_um > 0:
        p = round(plate_um * 1000)
        box(L(8), 800, 2500, 800 + p, 2500 + p)  # the antenna: a Metal1 plate on the gate net
    ly.write(out)


if __name__ == "__main__":
    build(sys.argv[1], float(sys.argv[2]))
