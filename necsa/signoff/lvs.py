"""Kit LVS (deep mode) of a layout against a CDL from Subckt.cdl().

    from necsa.signoff.lvs import run_lvs
    res = run_lvs("build/x/mirror_amp.gds", "build/x/mirror_amp.cdl", "build/x/lvs")
    res.match, res.summary(), res.devices, res.mismatches

The verdict comes from the .lvsdb cross-reference (KLayout's own circuit
status, read with klayout.db in the kit's Python), never from the script's exit
code (it exits 0 on a mismatch) nor from its printed summary.
--ignore_top_ports_mismatch is never used.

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

    def summary(self) -> str:
        head = "LVS match" if self.match else "LVS MISMATCH"
        lines = [f"{head} ({self.seconds:.1f} s, deep)"]
        lines += ["  " + m for m in self.mismatches]
        return "\n".join(lines)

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
print(json.dumps(out))
'''


def read_lvsdb(path) -> dict:
    p = subprocess.run([kit.kit_python(), "-c", _PARSE, str(path)], capture_output=True, text=True,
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
    """key -> l (um) that the kit extractor reports for the kit PCell at (w, l, b, ps)."""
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
    x = read_lvsdb(dbs[0])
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
    ok = bool(x["circuits"]) and all(c[2] == "Match" for c in x["circuits"]) and not mism
    return LvsResult(gds=str(gds), cdl=str(cdl), run_dir=str(run_dir), match=ok, lvsdb=str(dbs[0]),
                     circuits=x["circuits"], devices=devs, mismatches=mism, mapped=mapped,
                     seconds=round(dt, 2), log_tail=(p.stdout + p.stderr)[-2000:])
