"""Generic layout generator: any necsa Subckt -> GDS on IHP SG13G2.

Runs inside KLayout's own Python (stdlib + pya only), started by
`klayout -zz -r necsa/layout/run_layout.py -rd spec=<json> -rd gds=<out.gds>`
(from the project venv use necsa.layout.generate.layout()).

Build strategy
  1. place   -- every device becomes one unit per multiplier copy (SG13_dev PCell
               + our gate strap, S/D/gate/bulk Metal2 columns ending on the unit's
               top edge). With a floorplan (Subckt.floorplan: rows, bottom first,
               of devices and "@<group>") the rows are the floorplan's, and each
               matched group is one macro (matched.py: common-centroid units,
               dummies, guard ring, its nets leaving on its top edge); without one,
               units are packed into rows by kind (cmim, rppd, nmos, pmos from the
               bottom up), rows capped at ~1.5 x sqrt(total area).
  2. route   -- channel router (router.py): a routing channel above each row with
               one Metal3 track per net, Metal2 stubs + Via2 from the pins, Metal4
               spines (left field) + Via3 joining a net's tracks across channels;
               cmim plates come down to Metal2 through Via4/Via3/Via2 stacks
               (TopMetal1 -> TopVia1 -> separate Metal5 island for the top plate).
  3. ties    -- hand-drawn substrate/well ties inside each unit (p-tap Activ+pSD
               under every nmos and rppd, n-tap Activ in a per-unit NWell island
               under every pmos), wired as the device's bulk terminal like any
               other pin; PCell ptap1/ntap1 are not used (they extract as devices).
  4. pins    -- each Subckt pin: text on Metal3 30/25 at the centre of the net's
               first track plus a 30/2 pin box equal to that track.
  5. labels  -- each MOS unit's name ("<device>#<copy>") on TEXT 63/0 at its centre,
               for the layout check of the matched groups (necsa.signoff.matching);
               a pin of Subckt.pin_top is labelled on its top-most track.
The top cell is named exactly as the Subckt.

The generator draws the design as its netlist says, always: the planted faults of
the sign-off gates damage copies of its output (tests/faults, spec/faults.toml).
"""
import json
import math

import pya

from . import devices, matched
from .geom import GeomError
from .router import route
from .tech import LAYERS, DEV_GAP, POWER_NETS, COL_WIDE, WIRE

KIND_ROWS = ["cmim", "rppd", "nmos", "pmos"]   # bottom to top


def _load_model():
    from necsa.netlist.model import subckt_from_dict
    return subckt_from_dict


def make_rows(units, aspect=1.5):
    total = sum((u.width + DEV_GAP) * (u.height + 3000) for u in units)
    maxw = max(max(u.width for u in units), int(math.sqrt(total) * aspect))
    rows = []
    for kind in KIND_ROWS:
        group = [u for u in units if u.dev.kind == kind]
        cur, w = [], 0
        for u in group:
            add = u.width + (DEV_GAP if cur else 0)
            if cur and w + add > maxw:
                rows.append(cur)
                cur, w = [], 0
                add = u.width
            cur.append(u)
            w += add
        if cur:
            rows.append(cur)
    return rows


def place_floorplan(ly, floorplan, groups, devs, width_of, shield=()):
    """Rows from the block's floorplan (bottom row first; an item is a device, all its
    units in order, or "@<group>", that matched group's macro). Every device is placed
    exactly once. Returns (rows, free units, group macros)."""
    by_name = {d.name: d for d in devs}
    placed = {}
    rows, units, macros = [], [], []
    for row in floorplan:
        items = []
        for it in row:
            if it.startswith("@"):
                g = groups.get(it[1:])
                if g is None:
                    raise GeomError(f"floorplan: no matched group {it[1:]!r}")
                m = matched.build_group(ly, g, by_name, width_of, shield)
                for n in {n for r in g["rows"] for n in r}:
                    placed[n] = placed.get(n, 0) + 1
                macros.append(m)
                items.append(m)
            else:
                if it not in by_name:
                    raise GeomError(f"floorplan: no device {it!r}")
                placed[it] = placed.get(it, 0) + 1
                us = devices.make_units(ly, by_name[it], width_of)
                units += us
                items += us
        if items:
            rows.append(items)
    missing = sorted(n for n in by_name if n not in placed)
    twice = sorted(n for n, k in placed.items() if k > 1)
    if missing or twice:
        raise GeomError(f"floorplan: devices not placed {missing}, placed twice {twice}")
    return rows, units, macros


def build(spec, gds_path, wide=None, report_path=None, shield=None):
    """Lay out a Subckt (dict, JSON text, or path to a JSON file) into gds_path.

    wide: extra net names routed wide (supply names are always wide).
    shield: sensitive nets routed between supply tracks and spines (router.route).
    Returns a report dict (also written to report_path when given)."""
    if isinstance(spec, str):
        spec = json.loads(open(spec).read()) if not spec.lstrip().startswith("{") else json.loads(spec)
    sub = _load_model()(spec)
    wide_set = set(n.lower() for n in POWER_NETS) | set(n.lower() for n in (wide or []))
    is_wide = lambda n: n.lower() in wide_set
    width_of = lambda n: COL_WIDE if is_wide(n) else WIRE

    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(sub.name)

    # one p-substrate: every nmos bulk and rppd body is the same net (their
    # p-taps tie it); different nets would be shorted through the substrate
    subs = sorted({d.nodes[3] for d in sub.devices if d.kind == "nmos"} |
                  {d.nodes[2] for d in sub.devices if d.kind == "rppd"})
    if len(subs) > 1:
        raise GeomError(f"nmos bulks / rppd bodies on several nets {subs}: one p-substrate, no isolation drawn")

    notes = []
    devs = list(sub.devices)
    groups = {g["name"]: g for g in spec.get("groups", [])}
    floorplan = spec.get("floorplan") or []
    if floorplan:
        rows, units, macros = place_floorplan(ly, floorplan, groups, devs, width_of, shield or ())
    else:
        units = [u for d in devs for u in devices.make_units(ly, d, width_of)]
        rows, macros = make_rows(units), []

    rt = route(rows, is_wide, list(sub.pins), shield=shield or (), pin_top=tuple(sub.pin_top),
               pin_at=dict(sub.pin_at))
    notes += rt.notes

    # emit
    def li(key_or_ld):
        ld = LAYERS[key_or_ld] if isinstance(key_or_ld, str) else key_or_ld
        return ly.layer(ld[0], ld[1])

    for u in units + macros:
        devices.emit(ly, top, u)
    for l, b in rt.shapes.boxes:
        top.shapes(li(l)).insert(pya.Box(*b))
    for ld, b in rt.shapes.raw:
        top.shapes(li(ld)).insert(pya.Box(*b))
    for ld, text, x, y in rt.shapes.texts:
        top.shapes(li(ld)).insert(pya.Text(text, pya.Trans(x, y)))

    ly.write(gds_path)
    bb = top.bbox()
    rep = {
        "cell": sub.name,
        "gds": str(gds_path),
        "size_um": [round(bb.width() * ly.dbu, 3), round(bb.height() * ly.dbu, 3)],
        "units": {u.name: [round(u.ox * ly.dbu, 3), round(u.oy * ly.dbu, 3)] for u in units},
        "groups": {m.name: {"at_um": [round(m.abs_bbox()[0] * ly.dbu, 3), round(m.abs_bbox()[1] * ly.dbu, 3)],
                            "size_um": [round(m.width * ly.dbu, 3), round(m.height * ly.dbu, 3)],
                            "rows": m.placement} for m in macros},
        "rows": len(rows),
        "tracks": len(rt.tracks),
        "spines": sorted(rt.spines),
        "notes": notes,
    }
    if report_path:
        with open(report_path, "w") as f:
            json.dump(rep, f, indent=1)
    return rep
