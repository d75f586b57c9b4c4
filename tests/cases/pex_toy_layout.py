# Toy layout for developing and testing RC extraction (necsa/signoff/pex.py).
#
# Run with KLayout in batch, with the kit's KLAYOUT_PATH set (or SG13_dev is missing):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r tests/cases/pex_toy_layout.py -rd out=build/x/pex_toy.gds
#
# A common-source stage: M1 nmos (w=2u l=0.5u ng=2) with an rppd load (w=0.5u l=2u)
# to VDD and a 10u x 10u cmim from OUT to VSS, plus a hand-drawn substrate tap to VSS.
# The matching schematic is tests/cases/pex_toy_schematic.cdl (top cell: pex_toy).
# Not DRC clean (not checked): it only has to extract.
#
# Trap: SG13_dev PCell parameters are strings with units ("2u"); a float is read in
# metres (w=2.0 draws a 2 m transistor and takes minutes).
import pya

CELL = "pex_toy"
out = globals().get("out") or "pex_toy.gds"
tap = str(globals().get("tap", "1")) != "0"   # -rd tap=0: no substrate tap (floating body)

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(CELL)

L = {name: ly.layer(ln, dt) for name, (ln, dt) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}.items()}


def g(v):
    """um -> dbu on the 5 nm grid (round, never int)."""
    return int(round(v / 0.005)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(g(x1), g(y1), g(x2), g(y2)))


def label(layer, text, x, y):
    top.shapes(L[layer + ".text"]).insert(pya.Text(text, pya.Trans(g(x), g(y))))
    # pin shape inside the drawn metal (DRC Pin rules)
    box(layer + ".pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)


def pcell(name, params, x, y, rot=0):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise RuntimeError("SG13_dev PCell %s not found: set KLAYOUT_PATH to the kit" % name)
    top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(rot, False, g(x), g(y))))
    return c


VIA_UP = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"),
          ("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5")]


def via_stack(x, y, frm, to, n=2):
    """n x n vias between metal frm (1..5) and to, centred at x, y, with pads."""
    for lo, via, hi in VIA_UP[frm - 1:to - 1]:
        s, p = 0.19, 0.5  # via size, pitch
        span = (n - 1) * p + s
        for i in range(n):
            for j in range(n):
                vx = x - span / 2 + i * p
                vy = y - span / 2 + j * p
                box(via, vx, vy, vx + s, vy + s)
        e = 0.1
        box(lo, x - span / 2 - e, y - span / 2 - e, x + span / 2 + e, y + span / 2 + e)
        box(hi, x - span / 2 - e, y - span / 2 - e, x + span / 2 + e, y + span / 2 + e)


# ---- M1: nmos w=2u l=0.5u ng=2 at the origin --------------------------------
# PCell: S strips x 0.07-0.23 and 1.83-1.99, D strip 0.95-1.11 (y 0..1),
# gates x 0.34-0.84 and 1.22-1.72, poly y -0.18..1.18; gate fingers not joined.
pcell("nmos", {"w": "2u", "l": "0.5u", "ng": "2", "m": "1"}, 0, 0)
# gate strap (poly) joining both fingers above the active, with a contact
box("GatPoly", 0.34, 1.18, 1.72, 1.54)
box("Cont", 0.51, 1.28, 0.67, 1.44)
box("Metal1", 0.44, 1.21, 0.74, 1.51)
box("Metal1", -2.0, 1.21, 0.74, 1.51)           # IN stub to the left
label("Metal1", "IN", -1.7, 1.36)
# sources down to the VSS bar
box("Metal1", 0.07, -0.9, 0.23, 0.0)
box("Metal1", 1.83, -0.9, 1.99, 0.0)
# substrate tap (hand drawn Activ + pSD, contacted) under the VSS bar
if tap:
    box("Activ", 0.0, -2.0, 2.06, -1.6)
    box("pSD", -0.1, -2.1, 2.16, -1.5)
    for i in range(5):
        cx = 0.15 + i * 0.42
        box("Cont", cx, -1.88, cx + 0.16, -1.72)
box("Metal1", -2.0, -2.05, 2.16, -0.6)         # VSS bar
label("Metal1", "VSS", -1.7, -1.3)
# drain up to Metal2 (OUT)
box("Metal1", 0.95, 0.0, 1.11, 2.6)
box("Metal1", 0.78, 2.3, 1.28, 3.1)
via_stack(1.03, 2.7, 1, 2, n=1)
box("Metal2", 0.78, 2.45, 6.0, 2.95)           # OUT bar on Metal2

# ---- R1: rppd w=0.5u l=2u, rotated so it runs along y ----------------------
# PCell terminals (unrotated): bottom M1 (0.02,-0.43;0.48,-0.13), top M1 (0.02,2.13;0.48,2.43)
rx, ry = 4.0, 3.6
pcell("rppd", {"w": "0.5u", "l": "2u", "b": "0", "m": "1"}, rx, ry)
# bottom terminal -> OUT (Metal2)
box("Metal1", rx + 0.02, ry - 0.9, rx + 0.48, ry - 0.13)
via_stack(rx + 0.25, ry - 0.7, 1, 2, n=1)
box("Metal2", rx - 0.05, ry - 1.15, rx + 0.55, 2.95)
# top terminal -> VDD (Metal1 pin)
box("Metal1", rx + 0.02, ry + 2.13, rx + 2.0, ry + 2.43)
label("Metal1", "VDD", rx + 1.7, ry + 2.28)

# ---- C1: cmim 10u x 10u, top plate (TopMetal1) = OUT, bottom (Metal5) = VSS --
cx0, cy0 = 8.0, -6.0
pcell("cmim", {"w": "10u", "l": "10u", "m": "1"}, cx0, cy0)
# bottom plate Metal5 spans (-0.6..10.6); drop it to Metal1 VSS at its lower-left
# Trap: shapes drawn in the parent over the MIM area split the plate across the
# hierarchy and the LVS MIM extractor then drops the device ("No. of ports exist
# for cap_cmim btmmetal is 2"); so the parent only touches the plates outside MIM.
box("Metal5", cx0 - 1.6, cy0 - 0.6, cx0 - 0.3, cy0 + 10.6)
via_stack(cx0 - 1.0, cy0 + 7.5, 1, 5, n=2)
box("Metal1", 2.16, -2.05, cx0 - 0.4, -0.6)    # VSS bar extended to the cap
box("Metal1", cx0 - 1.6, -0.6, cx0 - 0.4, cy0 + 8.1)
# top plate TopMetal1 (-0.04..10.04): extend right to a separate Metal5 island
box("TopMetal1", cx0 + 10.0, cy0 + 2.0, cx0 + 14.0, cy0 + 6.0)
for i in range(2):
    for j in range(2):
        vx, vy = cx0 + 12.0 + i * 0.9, cy0 + 3.2 + j * 0.9
        box("TopVia1", vx, vy, vx + 0.42, vy + 0.42)
box("Metal5", cx0 + 11.6, cy0 + 2.8, cx0 + 13.8, cy0 + 5.0)
via_stack(cx0 + 12.7, cy0 + 3.9, 2, 5, n=2)
# OUT Metal2 from the drain bar to the top-plate stack
box("Metal2", 5.5, 2.45, 6.0, 2.95)
box("Metal2", 5.5, cy0 + 3.3, cx0 + 13.3, cy0 + 4.5)
box("Metal2", 5.5, cy0 + 3.3, 6.0, 2.95)
label("Metal2", "OUT", 5.75, 2.0)

ly.write(out)
print("pex_toy_layout: wrote", out)
