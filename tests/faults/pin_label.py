# DELIBERATE TEST BUG (planted fault): damages a pin label in a copy of a layout (two
# labels swapped, one deleted, or one moved off its metal), which LVS's pin gate must fail.
"""Pin-label faults on a copy of a block's GDS (top cell, texts on <metal>/25).

    plant(src, dst, how, a, b=None) -> {"target", "notes"}

how = "swap":   the texts of pins a and b exchange their strings (each label stays on
                the other's metal; the pin boxes stay);
      "delete": pin a's text and the pin box (<metal>/2) under it are removed;
      "off":    pin a's text moves 3 um left of the cell's bounding box, onto no
                metal; its pin box stays.
The labels are found by their text in the top cell.
"""
from tests.faults import gds
from tests.faults.gds import kdb
from necsa.layout.tech import LAYERS, LABEL_DT, PIN_DT

OFF_UM = 3.0


def _labels(ly, cell):
    out = {}
    for m in gds.METALS:
        ix = ly.find_layer(LAYERS[m][0], LABEL_DT)
        if ix is None:
            continue
        for s in cell.shapes(ix).each():
            if s.is_text():
                out.setdefault(s.text_string.lower(), []).append((m, ix, s))
    return out


def _one(labels, name):
    got = labels.get(name.lower(), [])
    if len(got) != 1:
        raise gds.FaultError(f"pin_label: {len(got)} labels {name!r} in the top cell")
    return got[0]


def plant(src, dst, how, a, b=None) -> dict:
    ly = gds.read(src)
    cell = gds.top(ly)
    labels = _labels(ly, cell)
    ma, ixa, sa = _one(labels, a)
    pa = sa.text.trans.disp
    if how == "swap":
        mb, ixb, sb = _one(labels, b)
        ta, tb = sa.text_string, sb.text_string
        sa.text_string, sb.text_string = tb, ta
        target = f"labels {a} at ({pa.x / 1000:.3f}, {pa.y / 1000:.3f}) um and {b} swapped"
    elif how == "delete":
        pin_ix = ly.find_layer(LAYERS[ma][0], PIN_DT)
        boxes = [s for s in cell.shapes(pin_ix).each() if s.bbox().contains(pa)] if pin_ix is not None else []
        for s in boxes:
            cell.shapes(pin_ix).erase(s)
        cell.shapes(ixa).erase(sa)
        target = f"label {a} at ({pa.x / 1000:.3f}, {pa.y / 1000:.3f}) um and {len(boxes)} pin box(es) deleted"
    elif how == "off":
        bb = cell.bbox()
        to = kdb.Point(bb.left - int(OFF_UM * 1000), pa.y)
        t = sa.text.dup()
        t.trans = kdb.Trans(to.x, to.y)
        sa.text = t
        target = f"label {a} moved to ({to.x / 1000:.3f}, {to.y / 1000:.3f}) um, {OFF_UM:g} um left of the cell"
    else:
        raise ValueError(f"pin_label: unknown how {how!r}")
    gds.write(ly, dst)
    return {"target": target, "notes": [], "at_um": [to.x / 1000, to.y / 1000] if how == "off" else None}
