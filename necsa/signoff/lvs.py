"""Kit LVS (deep mode) of a layout against a CDL from Subckt.cdl().

    from necsa.signoff.lvs import run_lvs
    res = run_lvs("build/x/mirror_amp.gds", "build/x/mirror_amp.cdl", "build/x/lvs")
    res.match, res.summary(), res.devices, res.mismatches
    res.pins, res.pin_errors, print(res.pin_table())

The verdict comes from the .lvsdb cross-reference (KLayout's own circuit
status, read with klayout.db in the kit's Python), never from the script's exit
code (it exits 0 on a mismatch) nor from its printed summary.
--ignore_top_ports_mismatch is never used.

Pin gate.  The kit deck pairs top-level pins by topology, not by name
(IHP-Open-PDK #443, #484): two swapped pin labels, or a deleted one, still give a
Match (`csa <-> OUT`, `None <-> IBIAS`).  So after the kit's compare
(res.kit_match) the verdict res.match also needs, for the top circuit only (the
GDS top cell / .SUBCKT of the same name):
  a. every schematic pin paired with a layout pin of the same name
     (case-insensitive);
  b. no pin pair with one side missing (no unpaired schematic pin, no extra
     layout pin);
  c. every pin label of the top cell (text on <metal>/25) inside the drawn
     <metal>/0 of the same metal in the merged top-cell geometry (subcells
     included), and every pin box on <metal>/2 inside that metal too.
The pin table (res.pins, res.pin_table()) has one row per pin pair; every
failure is a line of res.pin_errors and of res.mismatches.

Schematic "LVS view" (written next to the results as <stem>.lvs.cdl and listed
in res.mapped), two documented kit quirks, nothing else changes:
  * a bent rppd line (b>0) without ps gets ps=0.18u, the default of both the
    kit's ngspice model and its PCell (the CDL reader would otherwise read ps=0
    and the deck compares ps; for b=0 the extractor itself reports ps=0);
  * a bent rppd (b>0): the kit extractor reports l as the shortest port-side
    body edge + w (IHP-Open-PDK issues #468, #746), while the model and the
    PCell take l per stripe.  The l to compare is measured by the kit's own
    extractor on the kit's PCell drawn with the schematic's w, l, b, ps in a
    separate probe layout (never from the layout under test), so a resistor
    drawn with other parameters still mismatches.
"""
import json
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from necsa import kit


class LvsError(RuntimeError):
    pass


@dataclass
class LvsResult:
    gds: str
    cdl: str
    run_dir: str
    match: bool
    lvsdb: str = ""
    circuits: list = field(default_factory=list)       # (layout, schematic, status)
    devices: list = field(default_factory=list)        # per device pair dict
    mismatches: list = field(default_factory=list)     # readable strings
    mapped: list = field(default_factory=list)         # schematic lines changed for the kit quirks
    seconds: float = 0.0
    log_tail: str = ""
    kit_match: bool = False                            # the kit's own compare, before the pin gate
    top: str = ""                                      # top circuit the pin gate checked
    pins: list = field(default_factory=list)           # (layout pin, schematic pin, net, status)
    pin_errors: list = field(default_factory=list)     # readable strings (also in mismatches)
    labels: list = field(default_factory=list)         # (text, "l/25", x um, y um, status) of the top cell

    def summary(self) -> str:
        head = "LVS match" if self.match else "LVS MISMATCH"
        gate = "pin gate " + ("passed" if not self.pin_errors else f"failed ({len(self.pin_errors)})")
        lines = [f"{head} ({self.seconds:.1f} s, deep; kit compare {'match' if self.kit_match else 'MISMATCH'}, "
                 f"{gate})"]
        lines += ["  " + m for m in self.mismatches]
        return "\n".join(lines)

    def pin_table(self) -> str:
        """Pin gate table of the top circuit: one row per pin pair, then the label
        errors (those the table does not show)."""
        head = ("layout pin", "schematic pin", "net", "status")
        rows = [tuple("-" if v is None else str(v) for v in r) for r in self.pins]
        w = [max(len(r[i]) for r in [head] + rows) for i in range(4)]
        fmt = lambda r: "  ".join(f"{r[i]:<{w[i]}}" for i in range(3)) + "  " + r[3]
        out = [f"pins of {self.top or '?'}: "
               + ("pin gate passed" if not self.pin_errors else f"pin gate FAILED ({len(self.pin_errors)})"),
               fmt(head), fmt(tuple("-" * w[i] for i in range(4)))]
        out += [fmt(r) for r in rows]
        out += ["  " + e for e in self.pin_errors if e.startswith(("label ", "pin box ", "top "))]
        return "\n".join(out)

    def param_table(self) -> str:
        out = []
        for d in self.devices:
            mark = "ok" if d["status"] == "Match" else d["status"]
            diff = ",".join(d.get("differs", []))
            out.append(f"{d['schematic'] or '-':>10} {d['layout'] or '-':>6} {mark:>16} "
                       + " ".join(f"{k}={d['lay'].get(k)}/{d['sch'].get(k)}" for k in d.get("keys", []))
                       + (f"  differs: {diff}" if diff else ""))
        return "\n".join(out)


# -------------------------------------------------------------- lvsdb reader (kit python)
_PARSE = r'''
import json, sys
import klayout.db as kdb
NC = kdb.NetlistCrossReference
ST = {NC.Match: "Match", NC.MatchWithWarning: "MatchWithWarning", NC.Mismatch: "Mismatch",
      NC.NoMatch: "NoMatch", NC.Skipped: "Skipped", NC.None_: "None"}
KEYS = {"sg13_lv_nmos": ["W", "L"], "sg13_lv_pmos": ["W", "L"], "rppd": ["w", "l", "b", "ps"],
        "cap_cmim": ["A", "P", "w", "l"]}
l = kdb.LayoutVsSchematic()
l.read(sys.argv[1])
x = l.xref()
out = {"circuits": [], "devices": [], "nets": [], "pins": [], "subcircuits": []}
def params(d):
    if d is None:
        return {}
    return {p.name: round(d.parameter(p.id()), 6) for p in d.device_class().parameter_definitions()}
for c in x.each_circuit_pair():
    a, b = c.first(), c.second()
    out["circuits"].append([a.name if a else None, b.name if b else None, ST.get(c.status(), str(c.status()))])
    for d in x.each_device_pair(c):
        da, db = d.first(), d.second()
        cls = (da or db).device_class().name
        out["devices"].append({"layout": da.expanded_name() if da else None,
                               "schematic": db.expanded_name() if db else None,
                               "class": cls, "status": ST.get(d.status(), str(d.status())),
                               "lay": params(da), "sch": params(db), "keys": KEYS.get(cls.lower(), [])})
    for n in x.each_net_pair(c):
        na, nb = n.first(), n.second()
        out["nets"].append([na.name if na else None, nb.name if nb else None, ST.get(n.status(), str(n.status()))])
    for p in x.each_pin_pair(c):
        pa, pb = p.first(), p.second()
        out["pins"].append([pa.name() if pa else None, pb.name() if pb else None, ST.get(p.status(), str(p.status()))])
    for s in x.each_subcircuit_pair(c):
        sa, sb = s.first(), s.second()
        out["subcircuits"].append([sa.expanded_name() if sa else None, sb.expanded_name() if sb else None,
                                   ST.get(s.status(), str(s.status()))])
top = sys.argv[2] if len(sys.argv) > 2 and sys.argv[2] else None
out["top"] = None
for c in x.each_circuit_pair():
    a, b = c.first(), c.second()
    names = [n.name.lower() for n in (a, b) if n is not None]
    if top is not None and top.lower() not in names:
        continue
    if top is None and (a is None or l.netlist().top_circuit() is None
                        or a.name != l.netlist().top_circuit().name):
        continue
    pins = []
    for p in x.each_pin_pair(c):
        pa, pb = p.first(), p.second()
        na = a.net_for_pin(pa) if (a is not None and pa is not None) else None
        nb = b.net_for_pin(pb) if (b is not None and pb is not None) else None
        pins.append([pa.name() if pa else None, pb.name() if pb else None,
                     na.expanded_name() if na else None, nb.expanded_name() if nb else None,
                     ST.get(p.status(), str(p.status()))])
    out["top"] = {"layout": a.name if a else None, "schematic": b.name if b else None, "pins": pins,
                  "layout_pins": [p.name() for p in a.each_pin()] if a else [],
                  "schematic_pins": [p.name() for p in b.each_pin()] if b else []}
    break
print(json.dumps(out))
'''


def read_lvsdb(path, top=None) -> dict:
    p = subprocess.run([kit.kit_python(), "-c", _PARSE, str(path), top or ""], capture_output=True, text=True,
                       env=kit.tool_env(), timeout=300)
    if p.returncode != 0:
        raise LvsError(f"cannot read {path}: {p.stderr[-2000:]}")
    return json.loads(p.stdout.strip().splitlines()[-1])


# -------------------------------------------------------------- schematic LVS view
_NUM = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
_SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3, "f": 1e-9}


def _um(v: str) -> float:
    m = _NUM.match(v.strip())
    if not m:
        raise LvsError(f"cannot read number {v!r}")
    return float(m.group(1)) * _SCALE[m.group(2).lower()[:1] if m.group(2) else ""]


def _fmt_um(x: float) -> str:
    return f"{round(x, 4):.4f}".rstrip("0").rstrip(".") + "u"


def _rppd_lines(cdl_text):
    """(line index, tokens, params dict) of rppd lines."""
    out = []
    for i, line in enumerate(cdl_text.splitlines()):
        t = line.split()
        if len(t) >= 5 and t[0][:1].upper() == "R" and t[4].lower() == "rppd":
            ps = dict(kv.split("=", 1) for kv in t[5:] if "=" in kv)
            out.append((i, t, ps))
    return out


_PROBE = r'''
import json, sys
import pya
specs = json.loads(open(sys.argv[-2] if False else SPEC).read())
ly = pya.Layout(); ly.dbu = 0.001
top = ly.create_cell("rppd_probe")
names = {}
x = 0
for key, (w, l, b, ps) in specs.items():
    c = ly.create_cell("rppd", "SG13_dev", {"w": w, "l": l, "b": int(b), "ps": ps})
    if c is None:
        raise SystemExit("no SG13_dev rppd PCell")
    top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(x, 0)))
    x += c.bbox().width() + 5000
    names[c.name] = key
ly.write(GDS)
open(NAMES, "w").write(json.dumps(names))
'''


def bent_rppd_lengths(specs: dict, work: Path) -> dict:
    """key -> l (um) that the kit extractor reports for the kit PCell at (w, l, b, ps).
    work may be relative: it is resolved first (the deck runs with cwd=work)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "spec.json").write_text(json.dumps(specs))
    script = work / "probe.py"
    script.write_text(_PROBE.replace("SPEC", repr(str(work / "spec.json")))
                      .replace("GDS", repr(str(work / "rppd_probe.gds")))
                      .replace("NAMES", repr(str(work / "names.json"))))
    exe = shutil.which("klayout")
    if not exe:
        raise kit.NoKit("klayout not on PATH")
    p = subprocess.run([exe, "-zz", "-r", str(script)], env=kit.tool_env(), capture_output=True, text=True,
                       timeout=300)
    if p.returncode != 0 or not (work / "names.json").exists():
        raise LvsError(f"rppd probe layout failed: {p.stdout[-1500:]} {p.stderr[-1500:]}")
    names = json.loads((work / "names.json").read_text())
    run = work / "ext"
    p = subprocess.run([kit.kit_python(), str(kit.lvs_script()), f"--layout={work / 'rppd_probe.gds'}",
                        f"--run_dir={run}", "--run_mode=deep", "--net_only"], env=kit.tool_env(),
                       capture_output=True, text=True, timeout=600, cwd=str(work))
    cirs = list(run.glob("*_extracted.cir")) if run.exists() else []
    if not cirs:
        raise LvsError(f"rppd probe extraction left no netlist: {(p.stdout + p.stderr)[-1500:]}")
    out, cur = {}, None
    for line in cirs[0].read_text().splitlines():
        t = line.split()
        if t and t[0].upper() == ".SUBCKT":
            cur = t[1]
        elif t and t[0].upper().startswith("R") and cur in names and "rppd" in [x.lower() for x in t]:
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            out[names[cur]] = _um(kv["l"])
    missing = set(specs) - set(out)
    if missing:
        raise LvsError(f"rppd probe: no extracted length for {sorted(missing)}")
    return out


def lvs_view(cdl_text: str, work: Path, cache: Path = None):
    """Return (cdl text for the deck, list of mapping notes)."""
    lines = cdl_text.splitlines()
    rp = _rppd_lines(cdl_text)
    notes = []
    want = {}
    for i, t, ps in rp:
        b = int(float(ps.get("b", "0")))
        if b > 0 and "ps" not in {k.lower() for k in ps}:
            ps["ps"] = "0.18u"
        if b > 0:
            key = f"w={ps['w']} l={ps['l']} b={b} ps={ps['ps']}"
            want[key] = [ps["w"], ps["l"], b, ps["ps"]]
    cached = {}
    if cache and cache.exists():
        cached = json.loads(cache.read_text())
    todo = {k: v for k, v in want.items() if k not in cached}
    if todo:
        cached.update(bent_rppd_lengths(todo, work / "rppd_probe"))
        if cache:
            cache.parent.mkdir(parents=True, exist_ok=True)
            cache.write_text(json.dumps(cached, indent=1))
    for i, t, ps in rp:
        head = t[:5]
        kv = dict(x.split("=", 1) for x in t[5:] if "=" in x)
        changed = []
        b = int(float(kv.get("b", "0")))
        if b > 0 and "ps" not in {k.lower() for k in kv}:
            kv["ps"] = "0.18u"
            changed.append("ps=0.18u (kit default)")
        if b > 0:
            key = f"w={kv['w']} l={kv['l']} b={b} ps={kv['ps']}"
            new_l = _fmt_um(cached[key])
            changed.append(f"l {kv['l']} -> {new_l} (kit extractor length of the kit PCell at b={b})")
            kv["l"] = new_l
        lines[i] = " ".join(head + [f"{k}={v}" for k, v in kv.items()])
        if changed:
            notes.append(f"{t[0]}: " + "; ".join(changed))
    return "\n".join(lines) + "\n", notes


# -------------------------------------------------------------- pin gate
# metal layer -> name; pin text on <layer>/25, drawn metal on <layer>/0, pin box on <layer>/2
PIN_METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
              126: "TopMetal1", 134: "TopMetal2"}
DRAWN_DT, PIN_DT, LABEL_DT = 0, 2, 25


def pin_pair_status(layout_pin, schematic_pin) -> str:
    """'ok' when a top-level pin pair has both sides and the same name
    (case-insensitive), else the reason."""
    if layout_pin is None and schematic_pin is None:
        return "no pin on either side"
    if layout_pin is None:
        return "no layout pin"
    if schematic_pin is None:
        return "no schematic pin"
    if layout_pin.strip().lower() != schematic_pin.strip().lower():
        return "another name"
    return "ok"


def pin_pair_error(layout_pin, schematic_pin, status) -> str:
    if status == "no layout pin":
        return f"pin {schematic_pin}: no layout pin"
    if status == "no schematic pin":
        return f"layout pin {layout_pin}: no schematic pin"
    if status == "another name":
        return f"pin {schematic_pin}: layout pin {layout_pin} has another name"
    return f"pin {schematic_pin or '-'} (layout {layout_pin or '-'}): {status}"


def pin_gate_rows(top: dict):
    """Rows (layout pin, schematic pin, net, status) and errors (a and b of the
    gate) from the top circuit's cross-reference (read_lvsdb()['top']).
    Pins the cross-reference leaves out are added as unpaired.  net is the
    schematic net of the pin (the layout net when there is no schematic pin)."""
    if not top:
        return [], ["top circuit: not in the LVS cross-reference"]
    pairs = [list(p) for p in top.get("pins", [])]
    seen_l = {p[0] for p in pairs if p[0] is not None}
    seen_s = {p[1] for p in pairs if p[1] is not None}
    pairs += [[None, n, None, n, "absent"] for n in top.get("schematic_pins", []) if n not in seen_s]
    pairs += [[n, None, n, None, "absent"] for n in top.get("layout_pins", []) if n not in seen_l]
    order = {n: i for i, n in enumerate(top.get("schematic_pins", []))}
    pairs.sort(key=lambda p: (p[1] is None, order.get(p[1], len(order)), p[0] or ""))
    rows, errors = [], []
    for lay, sch, lnet, snet, kit_status in pairs:
        st = pin_pair_status(lay, sch)
        if st != "ok":
            errors.append(pin_pair_error(lay, sch, st))
        # the kit's own status is shown when it is not a plain Match
        if kit_status not in ("Match", "MatchWithWarning"):
            st = st + f" (kit: {kit_status})"
        rows.append((lay, sch, snet if snet is not None else lnet, st))
    return rows, errors


def point_on_region(x, y, region) -> bool:
    """A label point (dbu) lies inside or on the edge of a polygon of `region`
    (klayout.db.Region): KLayout attaches a text that touches its shape."""
    import klayout.db as kdb
    p = kdb.Point(x, y)
    return any(poly.bbox().contains(p) and poly.inside(p) for poly in region.each_merged())


def shape_in_region(shape, region) -> bool:
    """The whole shape (klayout.db.Box or Polygon, dbu) lies inside `region`."""
    import klayout.db as kdb
    return (kdb.Region(shape) - region).is_empty()


def label_check(texts, metal, pin_shapes, dbu=0.001):
    """Pin labels against their metal (part c of the gate).

    texts      : [(text, layer, x, y)] in dbu, text on <layer>/25
    metal      : {layer: klayout.db.Region of the drawn <layer>/0 (merged)}
    pin_shapes : {layer: [klayout.db.Box or Polygon on <layer>/2]}
    A label's pin shape is the one that holds its point; every pin shape, with a
    label or not, must lie inside the drawn metal of its layer.
    Returns (rows [(text, "l/25", x um, y um, status)], errors)."""
    import klayout.db as kdb
    rows, errors = [], []
    um = lambda v: f"{v * dbu:.3f}"
    polys = {layer: [s if isinstance(s, kdb.Polygon) else kdb.Polygon(s) for s in shapes]
             for layer, shapes in pin_shapes.items()}
    where = lambda q: (f"({um(q.bbox().left)}, {um(q.bbox().bottom)})-({um(q.bbox().right)}, "
                       f"{um(q.bbox().top)}) um")
    labelled = set()
    for text, layer, x, y in texts:
        name = PIN_METALS.get(layer, f"{layer}/{DRAWN_DT}")
        reg = metal.get(layer, kdb.Region())
        bad = []
        if not point_on_region(x, y, reg):
            bad.append(f"not on {name}")
            errors.append(f"label {text} at ({um(x)}, {um(y)}) um on {layer}/{LABEL_DT} is not on {name}")
        for i, q in enumerate(polys.get(layer, [])):
            if not q.inside(kdb.Point(x, y)):
                continue
            labelled.add((layer, i))
            if not shape_in_region(q, reg):
                bad.append(f"pin box not inside {name}")
                errors.append(f"pin box of label {text} {where(q)} on {layer}/{PIN_DT} is not inside {name}")
        rows.append((text, f"{layer}/{LABEL_DT}", round(x * dbu, 3), round(y * dbu, 3), "; ".join(bad) or "ok"))
    for layer, qs in polys.items():
        name = PIN_METALS.get(layer, f"{layer}/{DRAWN_DT}")
        for i, q in enumerate(qs):
            if (layer, i) not in labelled and not shape_in_region(q, metal.get(layer, kdb.Region())):
                errors.append(f"pin box {where(q)} on {layer}/{PIN_DT} (no label) is not inside {name}")
    return rows, errors


def read_pin_labels(gds, topcell=None):
    """(top cell name, texts, metal, pin_shapes, dbu) of a GDS for label_check():
    the top cell's own texts on <metal>/25 and pin shapes on <metal>/2, and the
    drawn <metal>/0 of the whole hierarchy below the top cell, merged."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    if topcell:
        top = ly.cell(topcell)
        if top is None:
            raise LvsError(f"no cell {topcell} in {gds}")
    else:
        tops = list(ly.top_cells())
        if len(tops) != 1:
            raise LvsError(f"{gds}: {len(tops)} top cells {[c.name for c in tops]}; give topcell")
        top = tops[0]
    texts, metal, pin_shapes = [], {}, {}
    for layer in PIN_METALS:
        li = ly.find_layer(layer, LABEL_DT)
        if li is not None:
            for sh in top.shapes(li).each():
                if sh.is_text():
                    t = sh.text
                    texts.append((t.string, layer, t.x, t.y))
        li = ly.find_layer(layer, PIN_DT)
        if li is not None:
            shapes = [sh.polygon for sh in top.shapes(li).each() if sh.is_box() or sh.is_polygon() or sh.is_path()]
            if shapes:
                pin_shapes[layer] = shapes
        li = ly.find_layer(layer, DRAWN_DT)
        metal[layer] = kdb.Region(top.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
    return top.name, texts, metal, pin_shapes, ly.dbu

# -------------------------------------------------------------- run
def _differs(d):
    bad = []
    for k in d.get("keys", []):
        a, b = d["lay"].get(k), d["sch"].get(k)
        if a is None or b is None:
            continue
        if abs(a - b) > 1e-6 * max(1.0, abs(a), abs(b)):
            bad.append(k)
    return bad


def run_lvs(gds, cdl, run_dir, topcell=None, timeout=1800, rppd_cache=None) -> LvsResult:
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    if not gds.exists():
        raise LvsError(f"no layout {gds}")
    if not cdl.exists():
        raise LvsError(f"no schematic {cdl}")
    script = kit.lvs_script()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*_extracted.cir")):
        old.unlink()
    # the pin labels are read first: a GDS without one top cell fails before the deck runs
    top_name, texts, metal, pin_shapes, dbu = read_pin_labels(gds, topcell)
    t0 = time.time()
    view, mapped = lvs_view(cdl.read_text(), run_dir, cache=Path(rppd_cache) if rppd_cache else None)
    view_path = run_dir / (cdl.stem + ".lvs.cdl")
    view_path.write_text(view)
    cmd = [kit.kit_python(), str(script), f"--layout={gds}", f"--netlist={view_path}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    p = subprocess.run(cmd, env=kit.tool_env(), capture_output=True, text=True, timeout=timeout, cwd=str(run_dir))
    dt = time.time() - t0
    (run_dir / "lvs_stdout.txt").write_text(p.stdout + "\n" + p.stderr)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise LvsError(f"LVS left no .lvsdb in {run_dir} (rc {p.returncode}):\n{(p.stdout + p.stderr)[-3000:]}")
    x = read_lvsdb(dbs[0], top=top_name)
    mism = []
    for c in x["circuits"]:
        if c[2] != "Match":
            mism.append(f"circuit {c[0]} / {c[1]}: {c[2]}")
    devs = []
    for d in x["devices"]:
        d["differs"] = _differs(d)
        devs.append(d)
        if d["status"] != "Match":
            if d["layout"] is None:
                mism.append(f"device {d['schematic']} ({d['class']}): in schematic only")
            elif d["schematic"] is None:
                mism.append(f"device {d['layout']} ({d['class']}): in layout only")
            else:
                diff = ", ".join(f"{k} layout {d['lay'].get(k)} vs schematic {d['sch'].get(k)}" for k in d["differs"])
                mism.append(f"device {d['schematic']} ({d['class']}): {d['status']}" + (f": {diff}" if diff else ""))
    for n in x["nets"]:
        if n[2] not in ("Match", "MatchWithWarning"):
            mism.append(f"net {n[1] or '-'} (layout {n[0] or '-'}): {n[2]}")
    for pn in x["pins"]:
        if pn[2] not in ("Match", "MatchWithWarning"):
            mism.append(f"pin {pn[1] or '-'} (layout {pn[0] or '-'}): {pn[2]}")
    kit_ok = bool(x["circuits"]) and all(c[2] == "Match" for c in x["circuits"]) and not mism
    # pin gate (top circuit only): names paired, nothing unpaired, labels on their metal
    pins, pin_err = pin_gate_rows(x.get("top"))
    labels, label_err = label_check(texts, metal, pin_shapes, dbu)
    pin_err += label_err
    return LvsResult(gds=str(gds), cdl=str(cdl), run_dir=str(run_dir), match=kit_ok and not pin_err,
                     lvsdb=str(dbs[0]), circuits=x["circuits"], devices=devs, mismatches=mism + pin_err,
                     mapped=mapped, seconds=round(dt, 2), log_tail=(p.stdout + p.stderr)[-2000:],
                     kit_match=kit_ok, top=top_name, pins=pins, pin_errors=pin_err, labels=labels)
