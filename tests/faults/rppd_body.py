# DELIBERATE TEST BUG (planted fault): stretches the inner stripes of one bent rppd in a
# copy of a layout just past (or just inside) the LVS body check's tolerance; past it
# LVS must fail naming the resistor, inside it LVS must pass.
"""A bent rppd's body stretched in a copy of a block's GDS. Runs in KLayout's own
Python with the kit's library (tests/faults/in_klayout.py).

    plant(src, dst, device, w, l, b, side="past") -> {"target", "notes", "stretch_nm", ...}

The resistor is the SG13_dev rppd PCell instance whose w, l, b are the schematic's
(the CDL line of `device`, given by the harness); exactly one must match. Its
instance becomes a flat copy in which the bottom bend joining its inner stripes
moves down by D (every layer of the PCell in the window between the first and the
last gap between stripes that no bottom bend crosses, found where the PolyRes body
crosses mid-height; the band is filled with the cross-section at mid-height): each inner
stripe in the window gets D longer, the ports and outer stripes stay (as
tests/cases/rppd_toy_layout.py draws it). D is a multiple of 5 nm: the largest whose
added squares stay within necsa.signoff.lvs.body_tolerance (side "inside") or the
smallest past it (side "past"), measured on the copy's PolyRes.
"""
import pya

from necsa.signoff.lvs import body_tolerance

POLYRES = (128, 0)
BIG = 10 ** 8
GRID = 5


def _um(s) -> float:
    return float(str(s).rstrip("u"))


def _stretch(region, x0, x1, yc, d):
    win = lambda ytop: pya.Region(pya.Box(x0, -BIG, x1, ytop))
    keep = region - win(yc + max(0, -d))
    moved = (region & win(yc + max(0, d))).moved(0, -d)
    return (keep + moved).merged()


def plant(src, dst, device, w, l, b, side="past") -> dict:
    ly = pya.Layout()
    ly.read(src)
    hits = []
    for c in ly.each_cell():
        for inst in c.each_inst():
            if inst.is_pcell() and inst.cell.library() and inst.cell.library().name() == "SG13_dev" \
                    and inst.pcell_declaration().name() == "rppd":
                p = inst.pcell_parameters_by_name()
                if abs(_um(p["w"]) - w) < 1e-6 and abs(_um(p["l"]) - l) < 1e-6 and int(p["b"]) == int(b):
                    hits.append((c, inst))
    if len(hits) != 1:
        raise RuntimeError(f"rppd_body: {len(hits)} rppd PCells drawn at {device}'s w={w} l={l} b={b}")
    if int(b) < 2:
        raise RuntimeError(f"rppd_body: {device} has b={b}: no inner stripes to stretch")
    parent, inst = hits[0]
    pc = inst.cell
    pr = pya.Region(pc.begin_shapes_rec(ly.find_layer(*POLYRES))).merged()
    poly = pr                  # the body: PolyRes over the stripes and bends
    bb = poly.bbox()
    wd = int(round(w * 1000))
    yc = int(round((bb.bottom + bb.top) / 2 / GRID)) * GRID
    # the stripes where they cross mid-height, left to right; the window runs between
    # the middles of the first and the last gap that no bend below mid-height crosses,
    # so every bottom bend in it moves whole and the ports stay
    cross = sorted((p.bbox() for p in (poly & pya.Region(pya.Box(bb.left, yc - 5, bb.right, yc + 5))).each()),
                   key=lambda q: q.left)
    if len(cross) != int(b) + 1:
        raise RuntimeError(f"rppd_body: {len(cross)} stripes cross mid-height of {device}, b={b}")
    lower = poly & pya.Region(pya.Box(bb.left, bb.bottom - 1, bb.right, yc))
    free = [(a.right + c.left) // 2 for a, c in zip(cross, cross[1:])
            if (lower & pya.Region(pya.Box((a.right + c.left) // 2 - 1, bb.bottom - 1,
                                            (a.right + c.left) // 2 + 1, yc))).is_empty()]
    if len(free) < 2:
        raise RuntimeError(f"rppd_body: {device} has no two gaps free of bottom bends")
    x0, x1 = free[0], free[-1]
    per_step = (_stretch(pr, x0, x1, yc, GRID).area() - pr.area()) / wd ** 2      # squares per 5 nm
    squares = pr.area() / wd ** 2
    tol = body_tolerance(squares, w, int(b))
    steps_in = int(tol / per_step)
    if steps_in * per_step >= tol:
        steps_in -= 1
    steps = steps_in if side == "inside" else steps_in + 1
    if steps < 1:
        raise RuntimeError(f"rppd_body: one 5 nm step ({per_step:.3f} squares) is past the tolerance {tol:.3f}")
    d = steps * GRID
    flat = ly.create_cell(pc.name + "_stretched")
    for li in ly.layer_indexes():
        reg = pya.Region(pc.begin_shapes_rec(li))
        if not reg.is_empty():
            flat.shapes(li).insert(_stretch(reg, x0, x1, yc, d))
    t = inst.cell_inst.trans
    inst.delete()
    parent.insert(pya.CellInstArray(flat.cell_index(), t))
    ly.write(dst)
    return {"target": f"{device} (rppd w={w:g} l={l:g} b={b}) in {parent.name}: inner stripes {d} nm longer, "
                      f"+{steps * per_step:.3f} squares against a tolerance of {tol:.3f} ({side})",
            "notes": [], "stretch_nm": d, "added_squares": steps * per_step, "tolerance_squares": tol}
