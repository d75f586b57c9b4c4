# DELIBERATE TEST BUG (planted fault): redraws one MOS unit in a copy of a layout one
# 5 nm grid step off in W (each finger) or in L; LVS must fail on that device alone.
"""One MOS unit drawn one grid step off, in a copy of a block's GDS. Runs in KLayout's
own Python with the kit's library (tests/faults/in_klayout.py).

    plant(src, dst, device, what="w", steps=1) -> {"target", "notes"}

The unit is the device's first copy, found by its label "<device>#0" (TEXT 63/0): the
SG13_dev PCell instance under it. Its PCell parameter is changed on that instance
alone: what="w" widens every finger by steps x 5 nm (the total W by ng x that),
what="l" lengthens the gate by steps x 5 nm. The unit's own wiring stays as drawn.
"""
import pya

GRID_UM = 0.005


def _um(s) -> float:
    return float(str(s).rstrip("u"))


def _fmt(v) -> str:
    return f"{round(v / GRID_UM) * GRID_UM:.3f}".rstrip("0").rstrip(".") + "u"


def plant(src, dst, device, what="w", steps=1) -> dict:
    ly = pya.Layout()
    ly.read(src)
    ix = ly.find_layer(63, 0)
    label = f"{device}#0"
    hits = []
    for c in ly.each_cell():
        for s in (c.shapes(ix).each() if ix is not None else []):
            if s.is_text() and s.text_string == label:
                at = s.text.trans.disp
                hits += [(c, i) for i in c.each_inst() if i.bbox().contains(at)]
    if len(hits) != 1 or not hits[0][1].is_pcell():
        raise RuntimeError(f"mos_size: {len(hits)} PCell instances under label {label}")
    cell, inst = hits[0]
    p = inst.pcell_parameters_by_name()
    if "SG13_dev" != (inst.cell.library().name() if inst.cell.library() else None):
        raise RuntimeError(f"mos_size: {label} is not an SG13_dev PCell (is KLAYOUT_PATH the kit's?)")
    ng = int(p["ng"])
    if what == "w":
        old, new = _um(p["w"]), _um(p["w"]) + ng * steps * GRID_UM
    elif what == "l":
        old, new = _um(p["l"]), _um(p["l"]) + steps * GRID_UM
    else:
        raise ValueError(f"mos_size: what must be w or l, not {what!r}")
    inst.change_pcell_parameter(what, _fmt(new))
    got = _um(inst.pcell_parameters_by_name()[what])
    if abs(got - new) > 1e-6:
        raise RuntimeError(f"mos_size: the PCell took {what}={got} for {new}")
    ly.write(dst)
    return {"target": f"{label} in {cell.name}: {what.upper()} {old:g} -> {new:g} um "
                      f"({'each of its ' + str(ng) + ' fingers ' if what == 'w' else ''}{steps} x 5 nm)",
            "notes": [], "device": device, "what": what, "old_um": old, "new_um": new}
