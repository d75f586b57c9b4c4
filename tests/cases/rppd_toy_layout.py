# Toy layout for the LVS rppd body check (necsa/signoff/lvs.py, tests/test_lvs_rppd.py).
#
# Run with KLayout in batch, with the kit's KLAYOUT_PATH set (or SG13_dev is missing):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r tests/cases/rppd_toy_layout.py -rd out=build/x/rppd_toy.gds [-rd stretch_nm=500]
#
# Three rppd drawn with the kit's PCell, each port taken out on a Metal1 stub with a
# pin label, and a hand-drawn substrate tap (VSS) well away from the bodies:
#   R1  w=1u   l=10u b=0  (straight)            pins A1 (bottom), B1 (top)
#   R2  w=0.5u l=5u  b=3  (4 stripes, ports at the bottom)   pins A2 (left), B2 (right)
#   R3  w=0.5u l=6u  b=2  (3 stripes, bottom and top ports)  pins A3 (bottom), B3 (top)
# The matching schematic is tests/cases/rppd_toy.cdl (top cell: rppd_toy).
#
# -rd stretch_nm=D (a multiple of 5, may be negative) edits R2 after placing it: its
# PCell instance becomes a flat copy in which the bottom bend joining its two inner
# stripes (2 and 3) moves down by D (up when D < 0), the stripes between filled with
# their own cross-section: both inner stripes are D longer, the outer stripes, their
# ports and the bends between inner and outer stripes stay.  pSD, SalBlock and
# EXTBlock under the moved bend move with it.  The kit extractor reads l only from the
# outer stripes' port-side edges, so it sees no change.
# Not DRC clean (not checked): it only has to extract.
import pya

CELL = "rppd_toy"
out = globals().get("out") or "rppd_toy.gds"
stretch_nm = int(globals().get("stretch_nm", "0") or 0)
if stretch_nm % 5:
    raise SystemExit("stretch_nm must be a multiple of the 5 nm grid")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(CELL)
M1, M1_PIN, M1_TXT = ly.layer(8, 0), ly.layer(8, 2), ly.layer(8, 25)
POLYRES = (128, 0)
PS = 180                          # stripe spacing (the PCell's ps=0.18u)
BIG = 10 ** 8


def g(v):
    """um -> dbu on the 5 nm grid (round, never int)."""
    return int(round(v / 0.005)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(g(x1), g(y1), g(x2), g(y2)))


def label(text, x, y):
    top.shapes(M1_TXT).insert(pya.Text(text, pya.Trans(g(x), g(y))))
    box(M1_PIN, x - 0.05, y - 0.05, x + 0.05, y + 0.05)


def stretch_down(region, x0, x1, yc, d):
    """Inside the x window [x0, x1] (dbu): everything below y_c moves down by d
    (d < 0: up); the band between is filled with the cross-section at y_c."""
    win = lambda ytop: pya.Region(pya.Box(x0, -BIG, x1, ytop))
    keep = region - win(yc + max(0, -d))
    moved = (region & win(yc + max(0, d))).moved(0, -d)
    return (keep + moved).merged()


def rppd(name, w, l, b, x, y, pins, stretch=0):
    c = ly.create_cell("rppd", "SG13_dev", {"w": w, "l": l, "b": b, "ps": "0.18u"})
    if c is None:
        raise RuntimeError("SG13_dev rppd PCell not found: set KLAYOUT_PATH to the kit")
    t = pya.Trans(g(x), g(y))
    if stretch:
        # flat copy of the PCell with the bottom bend of the inner stripes moved
        wd = g(float(w.rstrip("u")))
        pr = pya.Region(c.begin_shapes_rec(ly.find_layer(*POLYRES))).merged()
        bb = pr.bbox()
        x0 = bb.left + wd + PS // 2             # between stripe 1 and stripe 2
        x1 = bb.right - wd - PS // 2            # between the last two stripes
        yc = int(round((bb.bottom + bb.top) / 2 / 5)) * 5
        flat = ly.create_cell(name + "_stretched")
        for li in ly.layer_indexes():
            reg = pya.Region(c.begin_shapes_rec(li))
            if not reg.is_empty():
                flat.shapes(li).insert(stretch_down(reg, x0, x1, yc, stretch))
        c = flat
    top.insert(pya.CellInstArray(c.cell_index(), t))
    # port stubs: the PCell's two Metal1 pads, each taken 2 um away from the body
    pads = sorted((p.bbox().transformed(t) for p in pya.Region(c.begin_shapes_rec(M1)).merged().each()),
                  key=lambda q: (q.bottom, q.left))
    body = c.bbox().transformed(t)
    if len(pads) != 2:
        raise RuntimeError(f"{name}: {len(pads)} Metal1 pads in the PCell")
    for pad, pin in zip(sorted(pads, key=lambda q: (q.center().y > body.center().y, q.left)), pins):
        down = pad.center().y < body.center().y
        y0, y1 = (pad.bottom - 2000, pad.top) if down else (pad.bottom, pad.top + 2000)
        top.shapes(M1).insert(pya.Box(pad.left, y0, pad.right, y1))
        label(pin, pad.center().x * 0.001, (y0 + 300 if down else y1 - 300) * 0.001)


rppd("R1", "1u", "10u", 0, 0.0, 0.0, ("A1", "B1"))
rppd("R2", "0.5u", "5u", 3, 6.0, 0.0, ("A2", "B2"), stretch=stretch_nm)
rppd("R3", "0.5u", "6u", 2, 14.0, 0.0, ("A3", "B3"))

# substrate tap (hand-drawn Activ + pSD, contacted) 6 um below the bodies, VSS
ACTIV, PSD, CONT = ly.layer(1, 0), ly.layer(14, 0), ly.layer(6, 0)
box(ACTIV, 0.0, -6.4, 17.0, -6.0)
box(PSD, -0.1, -6.5, 17.1, -5.9)
for i in range(20):
    cx = 0.2 + i * 0.8
    box(CONT, cx, -6.28, cx + 0.16, -6.12)
box(M1, -0.05, -6.45, 17.05, -5.95)
label("VSS", 0.5, -6.2)

ly.write(out)
print("rppd_toy_layout: wrote", out, "stretch_nm", stretch_nm)
