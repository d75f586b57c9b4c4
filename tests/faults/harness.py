"""The fault harness: every planted fault of spec/faults.toml on one block's design of
one run, each through its gate beside the clean case -> build/<block>/faults.json.

    python -m tests.faults --build build/ci --block channel [--jobs N]

1. The clean case is this run's: the block's GDS, CDL and SPICE in build/<block>/,
   its sign-off (signoff.json: kit DRC, kit LVS with the pin gate and the rppd body
   check) and its layout check (matching.json). A missing one fails the run.
2. Each fault (tests/faults/<kind>.py) writes its damaged copy into
   build/<block>/runs/faults/<name>/; the other two files are the clean ones.
3. Its gate judges the copy, and every gate of `others` too (a gate whose inputs are
   the clean files takes the clean verdict, and says so); a "row:" gate runs its
   bench on the copy and on the clean netlist alike.
4. Per fault: its target (what the fault found and did), gate, expectation, the
   clean verdict, the copy's verdict and what the gate said, the other gates'
   verdicts, and ok: the clean case passes, every other gate passes, and the gate
   rejects the copy (expect "fail") or accepts it (expect "pass").
The gates run in a process pool started by forkserver (necsa.pool: never a fork
of this process); a gate that cannot run records its error and counts as not ok.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

from necsa import ROOT, kit, pool

LIST = ROOT / "spec" / "faults.toml"
HERE = Path(__file__).resolve().parent
IN_KLAYOUT = ("mos_size", "rppd_body")        # kinds that redraw a kit PCell
GROUP_KINDS = ("wiring_swap", "guard_ring", "dummies_removed")
GATES = ("lvs", "drc", "layout")
TERMS = ("centroid", "dummies", "guard_ring", "labels")


def load_list(path=LIST, block=None) -> list:
    with open(path, "rb") as f:
        d = tomllib.load(f)
    out, seen = [], set()
    for f in d.get("fault", []):
        for k in ("block", "name", "kind", "copy", "gate", "expect", "section", "what"):
            if k not in f:
                raise ValueError(f"{path}: fault {f.get('name')} lacks {k}")
        if (f["block"], f["name"]) in seen:
            raise ValueError(f"{path}: fault {f['block']}/{f['name']} twice")
        seen.add((f["block"], f["name"]))
        if f["expect"] not in ("fail", "pass"):
            raise ValueError(f"{path}: {f['name']}: expect is fail or pass")
        if f["copy"] not in ("gds", "cdl", "spice"):
            raise ValueError(f"{path}: {f['name']}: copy is gds, cdl or spice")
        g = f["gate"]
        if not (g in ("lvs", "drc") or (g.startswith("layout:") and g[7:] in TERMS) or g.startswith("row:")):
            raise ValueError(f"{path}: {f['name']}: unknown gate {g}")
        if not (HERE / f"{f['kind']}.py").is_file():
            raise ValueError(f"{path}: {f['name']}: no tests/faults/{f['kind']}.py")
        f.setdefault("others", [])
        f.setdefault("request", False)
        f.setdefault("args", {})
        if block is None or f["block"] == block:
            out.append(f)
    return out


def _groups(block):
    from necsa.blocks import BLOCKS
    return {g.name: g for g in BLOCKS[block].match_groups()}


def _cdl_device(cdl: Path, name: str) -> dict:
    for ln in cdl.read_text().splitlines():
        t = ln.split()
        if t and t[0][1:].upper() == name.upper() and t[0][0].upper() in "MRC":
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            return {k: float(v.rstrip("u")) if k in ("w", "l") else int(float(v)) for k, v in kv.items()
                    if k in ("w", "l", "b", "m", "ng")}
    raise RuntimeError(f"no device {name} in {cdl}")


def plant(fault: dict, clean: dict, out_dir: Path, block: str) -> dict:
    """Write the fault's damaged copy; returns {"files": {gds, cdl, spice}, "target", ...}."""
    import importlib
    out_dir.mkdir(parents=True, exist_ok=True)
    src = clean[fault["copy"]]
    dst = out_dir / f"{src.stem}{src.suffix}"
    args = dict(fault["args"])
    if fault["kind"] in GROUP_KINDS:
        g = _groups(block)[args.pop("group")]
        args.update(members=list(g.members), dummies=list(g.dummies))
    if fault["kind"] == "rppd_body":
        d = _cdl_device(clean["cdl"], args["device"])
        args.update(w=d["w"], l=d["l"], b=d.get("b", 0))
    if fault["kind"] in IN_KLAYOUT:
        a = out_dir / "fault_args.json"
        res = out_dir / "fault_result.json"
        a.write_text(json.dumps({"src": str(src), "dst": str(dst), "result": str(res), **args}))
        env = kit.tool_env()
        env["TMPDIR"] = str(out_dir / "tmp")
        (out_dir / "tmp").mkdir(exist_ok=True)
        p = subprocess.run([kit.have_tool("klayout"), "-zz", "-r", str(HERE / "in_klayout.py"), "-rd",
                            f"fault={fault['kind']}", "-rd", f"args={a}"], env=env, capture_output=True, text=True,
                           cwd=str(ROOT), stdin=subprocess.DEVNULL)
        if p.returncode != 0 or not res.exists():
            raise RuntimeError(f"{fault['kind']} in KLayout failed (rc {p.returncode}):\n{(p.stdout + p.stderr)[-2000:]}")
        info = json.loads(res.read_text())
    else:
        mod = importlib.import_module(f"tests.faults.{fault['kind']}")
        info = mod.plant(str(src), str(dst), **args)
    files = dict(clean)
    files[fault["copy"]] = dst
    return {"files": {k: str(v) for k, v in files.items()}, **info}


# ------------------------------------------------------------------ gates
def _pins(block):
    from necsa.spec import table as spectable
    return spectable.load(block=block).pins


def gate_lvs(files, run_dir, cache, block) -> dict:
    from necsa.signoff.lvs import run_lvs
    res = run_lvs(files["gds"], files["cdl"], Path(run_dir), rppd_cache=cache, pins=_pins(block))
    said = res.mismatches[:6] or ["LVS match: kit compare, pin gate and rppd body check all pass"]
    return {"passes": bool(res.match), "kit_match": bool(res.kit_match), "said": said,
            "differs": [[x["schematic"], x["differs"]] for x in res.devices if x.get("differs")],
            "pin_errors": res.pin_errors, "body_errors": res.body_errors,
            "bodies": [{k: b.get(k) for k in ("schematic", "status", "squares", "expected", "diff_pct", "tol_pct")} for b in res.bodies]}


def gate_drc(files, run_dir) -> dict:
    from necsa.signoff.drc import run_drc
    res = run_drc(files["gds"], Path(run_dir), antenna=True)
    return {"passes": res.count == 0, "items": res.count, "by_rule": res.by_rule,
            "said": [f"{k}: {v}" for k, v in sorted(res.by_rule.items())] or ["DRC: 0 items"]}


def gate_layout(files, block, run_dir, cache, term=None) -> dict:
    """The layout check on the copy, its units found from their wiring through an LVS
    run of the copy (its own, in run_dir/lvs)."""
    from necsa.blocks import BLOCKS
    from necsa.signoff import matching
    from necsa.signoff.lvs import run_lvs
    lv = run_lvs(files["gds"], files["cdl"], Path(run_dir) / "lvs", rppd_cache=cache, pins=_pins(block))
    res = matching.check(files["gds"], list(_groups(block).values()), lv.lvsdb, BLOCKS[block].netlist().devices)
    key = f"{term}_ok" if term else "ok"
    failed = [g["group"] for g in res["groups"] if not (g[key] if term else all(g[t] for t in matching.TERMS))]
    said = []
    for g in res["groups"]:
        if g["group"] in failed:
            r = g["ring"]
            off = g["centroid"]["offset_um"]
            said.append(f"{g['group']}: centroid off {float('nan') if off is None else off:.3f} um, dummies "
                        f"{'ok' if g['dummies_ok'] else 'FAIL'}, ring on {r.get('net')} with {r.get('contacts')} "
                        f"contacts, closed {r.get('diffusion_closed')}/{r.get('metal1_closed')}, "
                        f"labels {'ok' if g['labels_ok'] else 'FAIL: ' + '; '.join(g['label_errors'][:2])}")
    said += [f"block: {e}" for k in ("unresolved", "stray_labels", "other_label_errors") for e in res.get(k, [])][:3]
    said = said or [f"layout check: {term or 'every term'} ok in every group"]
    return {"passes": bool(res[key]), "failed_groups": failed, "said": said,
            "groups": {g["group"]: {t: g[t] for t in matching.TERMS} | {"ring_net": g["ring"].get("net"),
                                                                      "ring_contacts": g["ring"].get("contacts")}
                       for g in res["groups"]}, "table": matching.table(res)}


def gate_row(files, block, row, run_dir) -> dict:
    """The bench of a spec row on the copy's SPICE: the channel's step-charge transient
    at typical (gain, peaking), the bias block's start-ups with VDD up at its coldest
    temperature at every MOS corner (startup_zero)."""
    from necsa.spec import check, table as spectable
    t = spectable.load(block=block)
    r = t.rows[row]
    cell = f"necsa_{block}"
    if block == "channel" and row in ("gain", "peaking"):
        from necsa.benches import channel as b
        x = b.run_tran(Path(files["spice"]), cell, Path(run_dir) / "tran", "typical")
        v = x["gain"] * 1e-12 if row == "gain" else x["t_peak"] * 1e6
        ok, why = check.judge(r, v)
        return {"passes": bool(ok), "value": v, "unit": r.unit, "said": [why or f"{v:.4g} {r.unit} within the limit"]}
    if block == "bias" and row == "startup_zero":
        from necsa.benches import bias as bb
        cold = min(t.startup["temperatures_C"])
        vals, why = {}, []
        for pt in t.startup_points(("zero_state",)):
            if pt.temp_C != cold:
                continue
            x = bb.run_startup(Path(files["spice"]), cell, Path(run_dir) / pt.name, pt.sections, pt.temp_C,
                               "zero_state", vdd=pt.vdd_V)
            vals[pt.name] = x["t_settle"] * 1e6
            ok, w = check.judge(r, vals[pt.name])
            if not ok:
                why.append(f"{pt.name}: {w}")
        if not vals:
            raise RuntimeError("no zero-state start-up point at the coldest temperature")
        return {"passes": not why, "value": max(vals.values()), "values": vals, "unit": r.unit,
                "said": why or [f"every start within {r.limit_text()}"]}
    raise ValueError(f"no bench for row {row} of the {block} block")


def _gate(task) -> tuple:
    key, gate, files, block, run_dir, cache = task
    t = time.time()
    try:
        if gate == "lvs":
            v = gate_lvs(files, run_dir, cache, block)
        elif gate == "drc":
            v = gate_drc(files, run_dir)
        elif gate == "layout":
            v = gate_layout(files, block, run_dir, cache)
        elif gate.startswith("layout:"):
            v = gate_layout(files, block, run_dir, cache, gate[7:])
        elif gate.startswith("row:"):
            v = gate_row(files, block, gate[4:], run_dir)
        else:
            raise ValueError(f"unknown gate {gate}")
    except Exception as e:          # a gate that cannot run: recorded, never a pass
        v = {"passes": None, "error": f"{type(e).__name__}: {e}", "said": [f"gate could not run: {e}"]}
    v["seconds"] = round(time.time() - t, 1)
    return key, gate, v


def clean_verdicts(p: dict) -> dict:
    """The clean design's verdicts of this run: sign-off and layout check."""
    from necsa.blocks.base import load
    so, mres = load(p["signoff"]), load(p["dir"] / "matching.json")
    if not so or not mres:
        raise RuntimeError(f"planted faults need this run's sign-off and layout check of the clean design "
                           f"({p['signoff']}, {p['dir'] / 'matching.json'})")
    out = {"lvs": {"passes": bool(so["lvs_match"]), "said": [so["lvs_summary"].splitlines()[0]]},
           "drc": {"passes": so["drc_items"] == 0, "said": [f"{so['drc_items']} items"]},
           "layout": {"passes": bool(mres["ok"]), "said": ["layout check ok" if mres["ok"] else "layout check FAILS"]}}
    for term in TERMS:
        out[f"layout:{term}"] = {"passes": bool(mres[f"{term}_ok"]), "said": [f"{term} {'ok' if mres[f'{term}_ok'] else 'FAIL'}"]}
    return out


def run_block(build, block: str, jobs: int = 1) -> dict:
    from necsa.blocks.base import paths
    from necsa.signoff import lvs
    p = paths(build, block)
    clean = {"gds": p["gds"], "cdl": p["cdl"], "spice": p["spice"]}
    for k, f in clean.items():
        if not f.exists():
            raise RuntimeError(f"planted faults need this run's clean {k}: {f} is missing")
    cv = clean_verdicts(p)
    faults = load_list(block=block)
    if not faults:
        raise RuntimeError(f"spec/faults.toml lists no fault for the {block} block")
    root = Path(p["runs"]) / "faults"
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    # the rppd probe of every schematic resistor, once: every LVS run reads the cache
    cache = root / "rppd_cache.json"
    want = dict(lvs.rppd_key(ps) for _, _, ps in lvs._rppd_lines(p["cdl"].read_text()))
    if want:
        lvs.rppd_probes(want, root, cache)
    out, tasks = {}, []
    for f in faults:
        d = root / f["name"]
        rec = {k: f[k] for k in ("block", "name", "kind", "copy", "gate", "expect", "others", "request", "section",
                                 "what", "args")}
        try:
            info = plant(f, clean, d, block)
        except Exception as e:
            rec.update(target=None, error=f"the fault could not be planted: {type(e).__name__}: {e}")
            out[f["name"]] = rec
            continue
        rec.update(target=info.pop("target"), files=info.pop("files"), fault_info=info)
        out[f["name"]] = rec
        for g in [f["gate"]] + list(f["others"]):
            base = "layout" if g.startswith("layout") else g
            same = {"lvs": ("gds", "cdl"), "drc": ("gds",), "layout": ("gds",)}.get(base, ())
            if same and all(Path(rec["files"][k]) == clean[k] for k in same):
                rec.setdefault("verdicts", {})[g] = dict(cv[g], said=["the clean inputs (unchanged by this fault): "
                                                                      "the run's own verdict"] + cv[g]["said"])
                continue
            tasks.append((f["name"], g, rec["files"], block, str(d / g.replace(":", "_")), str(cache)))
    # the row gates' clean cases: the same bench on the clean netlist
    rows = sorted({f["gate"] for f in faults if f["gate"].startswith("row:")})
    for g in rows:
        tasks.append(("_clean", g, {k: str(v) for k, v in clean.items()}, block,
                      str(root / "_clean" / g.replace(":", "_")), str(cache)))
    n = len(tasks)
    print(f"planted faults ({block}): {len(faults)} faults, {n} gate runs on {jobs} worker(s)", flush=True)
    done = 0
    clean_rows = {}
    with pool.processes(jobs) as ex:
        for key, gate, v in ex.map(_gate, tasks):
            done += 1
            if key == "_clean":
                clean_rows[gate] = v
            else:
                out[key].setdefault("verdicts", {})[gate] = v
            if done % 5 == 0 or done == n:
                print(f"  planted faults ({block}): {done}/{n} gate runs", flush=True)
    for name, rec in out.items():
        judge(rec, cv, clean_rows)
    (Path(p["dir"]) / "faults.json").write_text(json.dumps(out, indent=1, default=float))
    (Path(p["dir"]) / "faults.txt").write_text(table(out) + "\n")
    return out


def judge(rec: dict, cv: dict, clean_rows: dict) -> None:
    """ok: the clean case passes the gate, every other gate passes the copy, and the
    gate rejects the copy (expect fail) or passes it (expect pass). A gate that did
    not run (None) is never a pass."""
    g = rec["gate"]
    clean = clean_rows.get(g) if g.startswith("row:") else cv.get(g)
    rec["clean"] = clean
    rec["clean_passes"] = bool(clean and clean.get("passes") is True)
    v = (rec.get("verdicts") or {}).get(g)
    rec["gate_passes"] = None if not v else v.get("passes")
    rec["caught"] = rec["gate_passes"] is False
    others = {o: (rec.get("verdicts") or {}).get(o, {}).get("passes") for o in rec["others"]}
    rec["others_pass"] = others
    want = rec["caught"] if rec["expect"] == "fail" else rec["gate_passes"] is True
    rec["ok"] = bool(not rec.get("error") and rec["clean_passes"] and want and all(x is True for x in others.values()))
    if rec["ok"]:
        rec["why_not"] = None
    elif rec.get("error"):
        rec["why_not"] = rec["error"]
    elif not rec["clean_passes"]:
        rec["why_not"] = f"the clean case fails its gate {g}"
    elif not want:
        said = "; ".join((v or {}).get("said", [])[:2])
        rec["why_not"] = (f"{g} passes the copy: {said}" if rec["expect"] == "fail"
                          else f"{g} rejects the copy (an edge case inside its tolerance): {said}")
    else:
        rec["why_not"] = "other gates reject the copy: " + ", ".join(o for o, x in others.items() if x is not True)


def table(faults: dict) -> str:
    """One line per fault: block, name, gate, expectation, clean verdict, the copy's
    verdict, the other gates, then what the fault did and what the gate said."""
    lines = [f"{'block':7s} {'fault':20s} {'gate':18s} {'want':5s} {'clean':6s} {'copy':6s} {'others':24s} verdict"]
    word = {True: "pass", False: "FAIL", None: "error"}
    for n, f in faults.items():
        oth = ",".join(f"{o}:{word[x]}" for o, x in (f.get("others_pass") or {}).items()) or "-"
        verdict = ("ok" if f.get("ok") else "MISS") + (" (request)" if f.get("request") else "")
        lines.append(f"{f['block']:7s} {n:20s} {f['gate']:18s} {f['expect']:5s} "
                     f"{word[f.get('clean_passes')]:6s} {word[f.get('gate_passes')]:6s} {oth:24s} {verdict}")
        lines.append(f"        target: {f.get('target') or f.get('error')}")
        v = (f.get("verdicts") or {}).get(f["gate"]) or {}
        if v.get("said"):
            lines.append(f"        {f['gate']} said: {'; '.join(v['said'][:3])}")
        if f.get("why_not"):
            lines.append(f"        why: {f['why_not']}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="planted faults on copies of a block's design (spec/faults.toml)")
    ap.add_argument("--build", required=True)
    ap.add_argument("--block", required=True)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NECSA_JOBS", "1") or 1))
    a = ap.parse_args(argv)
    t = time.time()
    res = run_block(a.build, a.block, a.jobs)
    print(table(res))
    print(f"planted faults ({a.block}): {sum(f['ok'] for f in res.values())} of {len(res)} as expected, "
          f"{time.time() - t:.0f} s")
    return 0
