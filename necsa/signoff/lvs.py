"""Kit LVS (deep mode) of a layout against a CDL from Subckt.cdl().

    from necsa.signoff.lvs import run_lvs
    res = run_lvs("build/x/mirror_amp.gds", "build/x/mirror_amp.cdl", "build/x/lvs",
                  pins=["vdd", "vss", ...])      # the spec's pin list: the port order held
    res.match, res.summary(), res.devices, res.mismatches
    res.pins, res.pin_errors, print(res.pin_table())
    res.bodies, res.body_errors, print(res.body_table())

The verdict comes from the .lvsdb cross-reference (KLayout's own circuit
status, read with klayout.db in the kit's Python), never from the script's exit
code (it exits 0 on a mismatch) nor from its printed summary; an exit code other
than 0 is a crash and an error, as is a run that leaves no .lvsdb.
--ignore_top_ports_mismatch is never used.

Tolerance of the compare.  The kit deck sets none for MOS, rppd or cmim (only for
inductors, 5 %, and diodes, 1 %), so KLayout's default applies: MOS W and L, rppd
w, l, b (and ps) and cmim area and perimeter must be equal to a relative 1e-6 of
each other. One 5 nm grid step in one unit's W (5 fingers of M1: 100.025 against
100 um, 2.5e-4) or L (4.005 against 4 um) fails, as the planted faults show
(spec/faults.toml, unit_w_step and unit_l_step).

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
  d. (when the spec's pin list is given, run_lvs(pins=...)) the schematic's
     .SUBCKT ports of the top circuit in exactly that order: LVS pairs pins by
     name and cannot see two ports swapped there, but every bench instantiates
     the block by position, and so do its symbol and LEF.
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

rppd body check.  The kit extractor's rppd l reads only the body edges next to the
two ports (custom_extractor.lvs calc_res_params: the shortest port-side edge, + w
when bent), so a bent rppd whose inner stripes are drawn longer or shorter still
matches while its resistance is off.  So the verdict res.match also needs, for
every rppd of the top circuit (straight and bent):
  a. its layout device paired with its schematic device in the cross-reference,
     and its body found from the device's two port terminals kept in the .lvsdb
     (the body polygon(s) both ports touch; see body_check());
  b. the drawn body -- the deck's own rppd_res (res_derivations.lvs: PolyRes &
     EXTBlock interacting GatPoly, minus the exclusions, & pSD & SalBlock - nSD
     block - nSD), merged over the hierarchy, one per PolyRes region as the
     deck's extractor groups it -- measured as area / w^2 in squares (w from the
     port edges), within body_tolerance() of the same measure of the kit PCell
     drawn at the schematic's w, l, b, ps on the probe layout (measure_rppd_bodies()
     measures both; never the layout under test), and in as many pieces.
The tolerance is one 5 nm grid step at each stripe end, 2 (b + 1) * 5 nm / w
squares (about 2 * 5 nm / l of the body; at most 0.5 %): a stripe 10 % longer is
far outside it.  Each failure names the schematic resistor and is a line of
res.body_errors and of res.mismatches; res.bodies / res.body_table() has one row
per resistor.  The probe's measurements are cached with its bent-l values
(rppd_cache), so a run redraws only parameters not yet measured.
"""
import json
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from necsa import kit, timing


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
    bodies: list = field(default_factory=list)         # per rppd of the top circuit: body check row (dict)
    body_errors: list = field(default_factory=list)    # readable strings (also in mismatches)

    def summary(self) -> str:
        head = "LVS match" if self.match else "LVS MISMATCH"
        gate = "pin gate " + ("passed" if not self.pin_errors else f"failed ({len(self.pin_errors)})")
        gate += ", rppd body check " + ("passed" if not self.body_errors else f"failed ({len(self.body_errors)})")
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
        out += ["  " + e for e in self.pin_errors if e.startswith(("label ", "pin box ", "top ", "port order"))]
        return "\n".join(out)

    def body_table(self) -> str:
        """rppd body check of the top circuit: one row per resistor (schematic name,
        layout device id, schematic w l b ps, drawn squares, the kit PCell's squares
        at those parameters, difference and tolerance in %, status), then the errors."""
        head = ("resistor", "layout", "w", "l", "b", "ps", "squares", "kit PCell", "diff %", "tol %", "status")
        num = lambda v, f: "-" if v is None else f.format(v)
        rows = [(r["schematic"] or "-", "-" if r["layout"] is None else str(r["layout"]), r["w"] or "-",
                 r["l"] or "-", str(r["b"]), r["ps"] or "-", num(r["squares"], "{:.4f}"), num(r["expected"], "{:.4f}"),
                 num(r["diff_pct"], "{:+.4f}"), num(r["tol_pct"], "{:.4f}"), r["status"]) for r in self.bodies]
        w = [max(len(r[i]) for r in [head] + rows) for i in range(len(head))]
        fmt = lambda r: "  ".join(f"{r[i]:<{w[i]}}" for i in range(len(head) - 1)) + "  " + r[-1]
        out = [f"rppd bodies of {self.top or '?'}: "
               + ("body check passed" if not self.body_errors else f"body check FAILED ({len(self.body_errors)})"),
               fmt(head), fmt(tuple("-" * x for x in w))]
        out += [fmt(r) for r in rows]
        out += ["  " + e for e in self.body_errors]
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
    # rppd pairs with the shapes of the layout device's two port terminals (top-cell
    # coordinates, um): the body check finds the device's body from them (body_check)
    dbu = l.internal_layout().dbu
    rppd = []
    for d in x.each_device_pair(c):
        da, db = d.first(), d.second()
        if (da or db).device_class().name.lower() != "rppd":
            continue
        ports = []
        if da is not None:
            for td in da.device_class().terminal_definitions():
                if td.name.lower().endswith("_sub"):
                    continue
                n = da.net_for_terminal(td.id())
                polys = []
                for tr in (n.each_terminal() if n is not None else []):
                    if tr.device().id() == da.id() and tr.terminal_id() == td.id():
                        for reg in l.shapes_of_terminal(tr).values():
                            polys += [[[q.x * dbu, q.y * dbu] for q in poly.each_point_hull()] for poly in reg.each()]
                ports.append({"terminal": td.name, "polygons": polys})
        rppd.append({"layout": da.expanded_name() if da else None, "layout_id": da.id() if da else None,
                     "schematic": db.expanded_name() if db else None, "status": ST.get(d.status(), str(d.status())),
                     "ports": ports, "combined": len(list(da.each_combined_abstract())) if da else 0})
    out["top"] = {"layout": a.name if a else None, "schematic": b.name if b else None, "pins": pins,
                  "layout_pins": [p.name() for p in a.each_pin()] if a else [],
                  "schematic_pins": [p.name() for p in b.each_pin()] if b else [], "rppd": rppd}
    break
print(json.dumps(out))
'''


def read_lvsdb(path, top=None) -> dict:
    p = subprocess.run([kit.kit_python(), "-c", _PARSE, str(path), top or ""], capture_output=True, text=True,
                       env=kit.tool_env(), stdin=subprocess.DEVNULL)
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


_PROBE = r"""
import json
import pya
specs = json.loads(open(SPEC).read())
ly = pya.Layout(); ly.dbu = 0.001
top = ly.create_cell("rppd_probe")
names, boxes = {}, {}
x = 0
for key, (w, l, b, ps) in specs.items():
    c = ly.create_cell("rppd", "SG13_dev", {"w": w, "l": l, "b": int(b), "ps": ps})
    if c is None:
        raise SystemExit("no SG13_dev rppd PCell")
    bb = c.bbox()
    top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(x - bb.left, 0)))
    boxes[key] = [x, bb.bottom, x + bb.width(), bb.top]
    x += bb.width() + 5000
    names[c.name] = key
ly.write(GDS)
open(NAMES, "w").write(json.dumps({"cells": names, "boxes": boxes}))
"""


def rppd_probe(specs: dict, work: Path, extract: bool = True) -> dict:
    """The kit's rppd PCell drawn at each spec's (w, l, b, ps) in one probe layout
    (never the layout under test): key -> {"l": the l (um) the kit extractor
    reports for it (None when extract is False), "body": its body measured by
    measure_rppd_bodies(), the same function that measures the layout under test}.
    work may be relative: it is resolved first (the deck runs with cwd=work)."""
    import klayout.db as kdb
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
    (work / "names.json").unlink(missing_ok=True)
    p = subprocess.run([exe, "-zz", "-r", str(script)], env=kit.tool_env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not (work / "names.json").exists():
        raise LvsError(f"rppd probe layout failed: {p.stdout[-1500:]} {p.stderr[-1500:]}")
    drawn = json.loads((work / "names.json").read_text())
    names, boxes = drawn["cells"], drawn["boxes"]
    # the body of each probe PCell: the one body inside its instance's box
    ly = kdb.Layout()
    ly.read(str(work / "rppd_probe.gds"))
    bodies = measure_rppd_bodies(ly, ly.cell("rppd_probe"))
    out = {k: {"l": None, "body": None} for k in specs}
    for key, (x0, y0, x1, y1) in boxes.items():
        inside = [b for b in bodies if kdb.Box(x0, y0, x1, y1).contains(b["core"].bbox().p1)
                  and kdb.Box(x0, y0, x1, y1).contains(b["core"].bbox().p2)]
        if len(inside) != 1:
            raise LvsError(f"rppd probe {key}: {len(inside)} bodies in the kit PCell (one expected)")
        out[key]["body"] = {k: v for k, v in inside[0].items() if k != "core"}
    if not extract:
        return out
    run = work / "ext"
    p = subprocess.run([kit.kit_python(), str(kit.lvs_script()), f"--layout={work / 'rppd_probe.gds'}",
                        f"--run_dir={run}", "--run_mode=deep", "--net_only"], env=kit.tool_env(),
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=str(work))
    cirs = list(run.glob("*_extracted.cir")) if run.exists() else []
    if not cirs:
        raise LvsError(f"rppd probe extraction left no netlist: {(p.stdout + p.stderr)[-1500:]}")
    cur = None
    for line in cirs[0].read_text().splitlines():
        t = line.split()
        if t and t[0].upper() == ".SUBCKT":
            cur = t[1]
        elif t and t[0].upper().startswith("R") and cur in names and "rppd" in [x.lower() for x in t]:
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            out[names[cur]]["l"] = _um(kv["l"])
    missing = [k for k, v in out.items() if v["l"] is None and int(specs[k][2]) > 0]
    if missing:
        raise LvsError(f"rppd probe: no extracted length for {sorted(missing)}")
    return out


def bent_rppd_lengths(specs: dict, work: Path) -> dict:
    """key -> l (um) that the kit extractor reports for the kit PCell at (w, l, b, ps).
    work may be relative: it is resolved first (the deck runs with cwd=work)."""
    got = rppd_probe(specs, work)
    missing = [k for k in specs if got[k]["l"] is None]
    if missing:
        raise LvsError(f"rppd probe: no extracted length for {sorted(missing)}")
    return {k: got[k]["l"] for k in specs}


# cache entries of the probe's body measurements (beside the bent-l entries, which
# are plain "w=.. l=.. b=.. ps=.." keys); the tag changes when the measure does
BODY_CACHE_TAG = "body/v2 "


def rppd_key(kv: dict):
    """(cache key, [w, l, b, ps]) of an rppd line's parameters; ps defaults to the
    kit's 0.18u (model and PCell), which is also what a straight one is drawn with."""
    kv = {k.lower(): v for k, v in kv.items()}
    b = int(float(kv.get("b", "0")))
    ps = kv.get("ps", "0.18u")
    return f"w={kv['w']} l={kv['l']} b={b} ps={ps}", [kv["w"], kv["l"], b, ps]


def rppd_probes(want: dict, work: Path, cache: Path = None) -> dict:
    """key -> {"l", "body"} of the kit PCell at each wanted (w, l, b, ps), from the
    cache when it holds them, else from one probe layout (rppd_probe()) that draws
    only the missing ones and runs the extractor only when a bent l is missing."""
    cached = {}
    if cache and Path(cache).exists():
        cached = json.loads(Path(cache).read_text())
    need_l = {k for k, v in want.items() if int(v[2]) > 0 and k not in cached}
    need_body = {k for k in want if BODY_CACHE_TAG + k not in cached}
    todo = need_l | need_body
    if todo:
        got = rppd_probe({k: want[k] for k in sorted(todo)}, Path(work) / "rppd_probe", extract=bool(need_l))
        for k, g in got.items():
            if k in need_l:
                cached[k] = g["l"]
            cached[BODY_CACHE_TAG + k] = g["body"]
        if cache:
            Path(cache).parent.mkdir(parents=True, exist_ok=True)
            Path(cache).write_text(json.dumps(cached, indent=1))
    return {k: {"l": cached.get(k), "body": cached[BODY_CACHE_TAG + k]} for k in want}


def lvs_view(cdl_text: str, work: Path, cache: Path = None, probes: dict = None):
    """Return (cdl text for the deck, list of mapping notes).  probes: the result of
    rppd_probes() holding every bent key (measured here when not given)."""
    lines = cdl_text.splitlines()
    rp = _rppd_lines(cdl_text)
    notes = []
    if probes is None:
        want = dict(rppd_key(ps) for _, _, ps in rp if int(float(ps.get("b", "0"))) > 0)
        probes = rppd_probes(want, work, cache) if want else {}
    for i, t, _ in rp:
        head = t[:5]
        kv = dict(x.split("=", 1) for x in t[5:] if "=" in x)
        changed = []
        b = int(float(kv.get("b", "0")))
        if b > 0 and "ps" not in {k.lower() for k in kv}:
            kv["ps"] = "0.18u"
            changed.append("ps=0.18u (kit default)")
        if b > 0:
            new_l = _fmt_um(probes[rppd_key(kv)[0]]["l"])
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


def subckt_ports(cdl_text: str, top: str) -> list | None:
    """The ports of .SUBCKT top in their order (None when the netlist has no such line;
    continuation lines joined)."""
    lines = []
    for ln in cdl_text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        t = ln.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1].lower() == (top or "").lower():
            return [x for x in t[2:] if "=" not in x]
    return None


def port_order_errors(cdl_text: str, top: str, pins) -> list:
    """The pin gate's port-order term: the schematic's .SUBCKT top lists the spec's pins
    in the spec's order (case-insensitive); each error names the pins out of place."""
    if pins is None:
        return []
    got = subckt_ports(cdl_text, top)
    if got is None:
        return [f"port order: no .SUBCKT {top} in the schematic"]
    want = [p.lower() for p in pins]
    have = [p.lower() for p in got]
    if have == want:
        return []
    if sorted(have) != sorted(want):
        return [f"port order: .SUBCKT {top} has ports {' '.join(got)}, the spec's pin list {' '.join(pins)}"]
    off = [f"{h} at {i + 1} where the spec has {w}" for i, (h, w) in enumerate(zip(have, want)) if h != w]
    return [f"port order: .SUBCKT {top} lists {' '.join(got)}, the spec's pin list is {' '.join(pins)} "
            f"({'; '.join(off)})"]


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

# -------------------------------------------------------------- rppd body check
# The kit deck's rppd body (rule_decks/res_derivations.lvs, layers from
# layers_definitions.lvs):
#   polyres_mk = (PolyRes 128/0 & EXTBlock 111/0).interacting(GatPoly 5/0 + 5/22) - polyres_exclude
#   rppd_res   = polyres_mk & pSD 14/0 & SalBlock 28/0 - nSD_block 7/21 - nSD 7/0
#   ports      = edges of rppd_res shared with GatPoly.interacting(rppd_res) - rppd_res
RPPD_LAYERS = {"polyres": [(128, 0)], "extblock": [(111, 0)], "gatpoly": [(5, 0), (5, 22)],
               "psd": [(14, 0)], "salblock": [(28, 0)], "nsd": [(7, 0)], "nsd_block": [(7, 21)],
               # activ, activ_filler, pwell_block, nsd_block, nbulay, thickgateox, trans, emwind,
               # emwihv, activ_mask, recog_diode, recog_esd, ind_drw, ind_pin, substrate
               "polyres_exclude": [(1, 0), (1, 22), (46, 21), (7, 21), (32, 0), (44, 0), (26, 0), (33, 0),
                                   (156, 0), (1, 20), (99, 31), (99, 30), (27, 0), (27, 2), (40, 0)]}
GRID_UM = 0.005                  # the kit's manufacturing grid
BODY_TOL_CAP = 0.005             # never more than 0.5 % of the squares


def _layer_region(layout, cell, layers):
    import klayout.db as kdb
    r = kdb.Region()
    for ln, dt in layers:
        li = layout.find_layer(ln, dt)
        if li is not None:
            r += kdb.Region(cell.begin_shapes_rec(li))
    return r.merged()


def measure_rppd_bodies(layout, cell) -> list:
    """Every rppd body of `cell` (klayout.db Layout and Cell), derived as the kit deck
    does, merged over the hierarchy below the cell.  As the deck's extractor
    (custom_extractor.lvs, GeneralNTerminalExtractor with dev_mk = PolyRes
    interacting rppd_res), one device per merged PolyRes 128/0 region that holds
    rppd_res: its body is the rppd_res inside that region (normally one polygon; a
    shape that cuts it, e.g. an Activ across a stripe, leaves several pieces, which
    the deck still extracts as one resistor).  One dict per body:
      core        klayout.db.Region of the body (dbu, cell coordinates)
      pieces      number of body polygons
      area_um2, perimeter_um, bbox_um [l, b, r, t]
      ports_um    lengths of the body edges shared with its poly ports (two for a resistor)
      w_um        their mean: the width the current enters with
      squares     area / w^2
    Squares as area / w^2: the sheet resistance times area / w^2 is exact for a
    straight body and, for a meander of width w, counts each bend's corner square as
    a full square (a current-flow solution would give ~0.56 of one); the check
    compares the same figure on the kit's PCell drawn at the schematic's w, l, b, ps,
    so that corner term cancels and only a change of the drawn geometry remains.
    Every stripe, bend or width change moves the area, unlike the kit extractor's
    l, which reads only the port-side edges."""
    import klayout.db as kdb
    reg = {k: _layer_region(layout, cell, v) for k, v in RPPD_LAYERS.items()}
    mk = (reg["polyres"] & reg["extblock"]).interacting(reg["gatpoly"]) - reg["polyres_exclude"]
    body = (mk & reg["psd"] & reg["salblock"] - reg["nsd_block"] - reg["nsd"]).merged()
    ports = reg["gatpoly"].interacting(body) - body
    port_edges = body.edges() & ports.edges()
    dbu = layout.dbu
    out = []
    for marker in reg["polyres"].interacting(body).each_merged():
        core = (body & kdb.Region(marker)).merged()
        pe = (core.edges() & port_edges).merged()
        lens = sorted(e.length() * dbu for e in pe.each())
        w = sum(lens) / len(lens) if lens else None
        area = core.area() * dbu * dbu
        bb = core.bbox()
        out.append({"core": core, "pieces": core.count(), "area_um2": round(area, 6),
                    "perimeter_um": round(core.perimeter() * dbu, 4),
                    "bbox_um": [round(v * dbu, 4) for v in (bb.left, bb.bottom, bb.right, bb.top)],
                    "ports_um": [round(v, 4) for v in lens], "w_um": round(w, 6) if w else None,
                    "squares": round(area / (w * w), 6) if w else None})
    return out


def read_rppd_bodies(gds, topcell=None):
    """(dbu, measure_rppd_bodies() of the GDS's top cell)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell) if topcell else ly.top_cell()
    if top is None:
        raise LvsError(f"no cell {topcell} in {gds}")
    return ly.dbu, measure_rppd_bodies(ly, top)


def body_tolerance(squares, w_um, b) -> float:
    """Allowed |measured - expected| in squares.  Every stripe end of the body (two per
    stripe: a port edge or a bend edge, b + 1 stripes) may sit one 5 nm grid step away
    from where the kit PCell puts it when a layout snaps the same geometry to the grid
    in another way; each such step changes the area by GRID * w, i.e. GRID / w squares:
    2 (b + 1) GRID / w in all, about 2 GRID / l of the squares (l per stripe): 0.03 %
    at l = 31 um, 0.1 % at l = 10 um.  Never more than 0.5 % of the squares.  A single
    stripe 10 % longer adds 0.1 l / w squares, l / (20 (b + 1) GRID) tolerances: 28 at
    l = 31 um, b = 10, 8.7 at l = 53.2 um, b = 60; every inner stripe 10 % longer adds
    several percent of the whole body."""
    return min(2 * (b + 1) * GRID_UM / w_um, BODY_TOL_CAP * squares)


def top_rppd_params(cdl_text, top):
    """{device name (upper case, element letter stripped, as KLayout's SPICE reader
    names it): (CDL name, {w, l, b, ps, m})} of the rppd lines of .SUBCKT `top`."""
    out, cur = {}, None
    for line in cdl_text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT" and len(t) > 1:
            cur = t[1]
        elif t[0].upper() == ".ENDS":
            cur = None
        elif (cur or "").lower() == (top or "").lower() and t[0][:1].upper() == "R" and len(t) >= 5 \
                and t[4].lower() == "rppd":
            kv = {k.lower(): v for k, v in (x.split("=", 1) for x in t[5:] if "=" in x)}
            out[t[0][1:].upper()] = (t[0], kv)
    return out


def body_check(pairs, bodies, dbu, params, probes):
    """The body gate (rows, errors).

    pairs  : read_lvsdb()["top"]["rppd"]: the rppd device pairs of the top circuit
             with the layout device's port terminal shapes (um)
    bodies : measure_rppd_bodies() of the layout under test (dbu)
    params : top_rppd_params() of the schematic
    probes : rppd_probes() of every schematic rppd (key rppd_key(params))

    Pairing: the cross-reference pairs each layout device with its schematic device
    (the .lvsdb's device pairs).  The deck built that layout device from one PolyRes
    region's body and gave it as terminals the poly port strips that share an edge
    with that body (res_derivations.lvs: rppd_ports, 5 nm strips just outside it);
    the .lvsdb keeps those terminal shapes in top-cell coordinates.  So the device's
    body is the one measured body that touches both of its port terminals: a port
    strip touches only the body it was cut from, since two bodies are never closer
    than a poly space.  A device without exactly one such body, a body claimed by two
    devices, a device the deck combined from several layout resistors (m > 1,
    series or parallel), or an rppd with one side missing is an error naming the
    schematic resistor.  The expected body is the kit PCell's at the schematic's
    w, l, b, ps (the probe), never the layout under test."""
    import klayout.db as kdb
    rows, errors = [], []
    claimed = {}

    def row(name, lay, kv, meas=None, exp=None, tol=None, status="ok", why=None):
        diff = (meas - exp) / exp * 100 if (meas is not None and exp) else None
        rows.append({"schematic": name, "layout": lay, "w": kv.get("w"), "l": kv.get("l"),
                     "b": kv.get("b", "0"), "ps": kv.get("ps", "0.18u") if kv else None,
                     "squares": meas, "expected": exp,
                     "diff_pct": None if diff is None else round(diff, 4),
                     "tol_pct": None if tol is None or not exp else round(tol / exp * 100, 4), "status": status})
        if status != "ok":
            errors.append(f"rppd {name or '-'} (layout device {'-' if lay is None else lay}): {why or status}")

    def port_region(port):
        r = kdb.Region()
        for pts in port["polygons"]:
            r.insert(kdb.Polygon([kdb.Point(round(x / dbu), round(y / dbu)) for x, y in pts]))
        return r

    for pr in pairs:
        name, lay = pr["schematic"], pr.get("layout_id")
        _, kv = params.get((name or "").upper(), (None, {}))
        if lay is None:
            row(name, None, kv, status="not paired", why="no layout device, so no body to check")
            continue
        if name is None:
            row(None, lay, {}, status="not paired", why="no schematic device to pair the body with")
            continue
        if not kv:
            row(name, lay, {}, status="not paired", why=f"no rppd line for {name} in the schematic's top circuit")
            continue
        if pr.get("combined") or float(kv.get("m", "1")) != 1:
            row(name, lay, kv, status="not paired", why="the deck combined several layout resistors "
                                                            "(or m != 1): no single body to pair")
            continue
        ports = [port_region(pt) for pt in pr["ports"]]
        hits = [i for i, b in enumerate(bodies)
                if len(ports) == 2 and all(not b["core"].interacting(p).is_empty() for p in ports)]
        if len(hits) != 1:
            row(name, lay, kv, status="not paired",
                why=f"body not paired ({len(hits)} bodies touch both ports of the device)")
            continue
        if hits[0] in claimed:
            row(name, lay, kv, status="not paired", why=f"body not paired (its body is also {claimed[hits[0]]}'s)")
            continue
        claimed[hits[0]] = name
        meas = bodies[hits[0]]
        key = rppd_key(kv)[0]
        exp = probes[key]["body"]
        b = int(float(kv.get("b", "0")))
        if meas["squares"] is None:
            row(name, lay, kv, status="no width", why="body without two port edges")
            continue
        tol = body_tolerance(exp["squares"], _um(kv["w"]), b)
        d = meas["squares"] - exp["squares"]
        ok = abs(d) <= tol * (1 + 1e-9) and meas["pieces"] == exp["pieces"]
        why = (f"body {meas['squares']:.6g} squares, schematic w={kv['w']} l={kv['l']} b={b} "
               f"ps={kv.get('ps', '0.18u')} calls for {exp['squares']:.6g} (kit PCell): "
               f"{d / exp['squares'] * 100:+.3f} % (tolerance {tol / exp['squares'] * 100:.3f} %)")
        if meas["pieces"] != exp["pieces"]:
            why += f"; body in {meas['pieces']} pieces, the kit PCell's in {exp['pieces']}"
        row(name, lay, kv, meas["squares"], exp["squares"], tol, "ok" if ok else "OFF", why)
    seen = {(pr["schematic"] or "").upper() for pr in pairs}
    for key, (_, kv) in params.items():
        if key not in seen:
            row(key, None, kv, status="not paired", why="not in the LVS cross-reference of the top circuit")
    return rows, errors


# -------------------------------------------------------------- run
def _differs(d):
    """The compared parameters that differ between the layout and schematic device of a
    pair; a parameter present on one side only differs too (it cannot be compared)."""
    if not (d.get("lay") and d.get("sch")):
        return []          # a device on one side only: its status says so
    bad = []
    for k in d.get("keys", []):
        a, b = d["lay"].get(k), d["sch"].get(k)
        if a is None or b is None:
            bad.append(k)
            continue
        if abs(a - b) > 1e-6 * max(1.0, abs(a), abs(b)):
            bad.append(k)
    return bad


def run_lvs(gds, cdl, run_dir, topcell=None, rppd_cache=None, pins=None) -> LvsResult:
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    spec_pins = list(pins) if pins is not None else None      # `pins` names the pin table below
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
    cdl_text = cdl.read_text()
    cache = Path(rppd_cache) if rppd_cache else None
    # one probe of the kit PCell per distinct schematic rppd: the bent ones' kit l for
    # the schematic view, and every one's body for the body check
    probes = rppd_probes(dict(rppd_key(ps) for _, _, ps in _rppd_lines(cdl_text)), run_dir, cache)
    view, mapped = lvs_view(cdl_text, run_dir, cache=cache, probes=probes)
    view_path = run_dir / (cdl.stem + ".lvs.cdl")
    view_path.write_text(view)
    cmd = [kit.kit_python(), str(script), f"--layout={gds}", f"--netlist={view_path}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    p = subprocess.run(cmd, env=kit.tool_env(), capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       cwd=str(run_dir))
    dt = time.time() - t0
    timing.record("kit LVS", dt)
    (run_dir / "lvs_stdout.txt").write_text(p.stdout + "\n" + p.stderr)
    if p.returncode != 0:
        # the kit's runner exits 0 on a match and on a mismatch alike: anything else is a crash
        raise LvsError(f"kit LVS exited {p.returncode} in {run_dir}: a crash, not a verdict:\n"
                       f"{(p.stdout + p.stderr)[-3000:]}")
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
    pin_err += label_err + port_order_errors(cdl_text, top_name, spec_pins)
    # rppd body check (top circuit): the drawn body against the kit PCell's at the schematic's w, l, b, ps
    bdbu, bodies = read_rppd_bodies(gds, top_name)
    body_rows, body_err = body_check((x.get("top") or {}).get("rppd", []), bodies, bdbu,
                                     top_rppd_params(cdl_text, top_name), probes)
    return LvsResult(gds=str(gds), cdl=str(cdl), run_dir=str(run_dir), match=kit_ok and not pin_err and not body_err,
                     lvsdb=str(dbs[0]), circuits=x["circuits"], devices=devs, mismatches=mism + pin_err + body_err,
                     mapped=mapped, seconds=round(dt, 2), log_tail=(p.stdout + p.stderr)[-2000:],
                     kit_match=kit_ok, top=top_name, pins=pins, pin_errors=pin_err, labels=labels,
                     bodies=body_rows, body_errors=body_err)
