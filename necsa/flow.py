"""The main job on the default design, step by step:

    python -m necsa.flow [all | sizing | pre | layout | signoff | pex | post | report | pvt]
                         [--mc N] [--build DIR]

1. sizing   hand analysis (necsa.sizing.hand) -> build/sizing/design.json
2. netlist  necsa.netlist.channel -> build/channel/necsa_channel.{spice,cdl}
3. pre      the benches at CI's points (spec/channel.toml: the short set of PVT
            points, the leakage points, the stretch benches at typical) + the
            fixed-seed Monte Carlo (schematic) + the headroom bench at the short
            set (build/headroom.json)
4. layout   klayout.db generator with the kit's PCells -> necsa_channel.gds
5. signoff  kit DRC (block level: antenna on, density off) and kit LVS (deep
            mode) with the project's pin gate
6. pex      RC extraction (klayout-pex 2.5D, cmim kept as a device), then one
            netlist per wire-RC corner the post stage uses (doc/adr/0008)
7. post     the short set on the extracted netlist, each point with its RC corner,
            and the headroom bench on it
8. report   figures.json -> spec check (figures + the ONE unmet list), the
            leakage table, independent checks (with the pole-zero undershoot and
            the reset's resistance), headroom, sign-off -> build/report.md;
            exits non-zero on a failed check, headroom or sign-off
`pvt` (not in `all`: `make pvt`) runs the full PVT grid pre-layout and writes
doc/reports/pvt.{md,json} (with the three tightest devices at every point), whose
worst points and least-headroom point make the short set.

Each step writes into the build folder; later steps read what earlier ones wrote.
`ran.json` there lists every point, stage and netlist the benches ran.
"""
import argparse
import json
import sys
import time
from pathlib import Path

from . import BUILD, ROOT
from .netlist.channel import channel

CELL = "necsa_channel"


def paths(root: Path = None) -> dict:
    # absolute: tools run in their own folders (cwd), a relative build path would break
    root = Path(root or BUILD).resolve()
    d = root / "channel"
    return {"root": root, "dir": d, "spice": d / f"{CELL}.spice", "spice_mm": d / f"{CELL}_mm.spice",
            "cdl": d / f"{CELL}.cdl", "gds": d / f"{CELL}.gds", "pex": d / "pex",
            "figures": root / "figures.json", "raw": root / "raw.json", "signoff": root / "signoff.json",
            "ran": root / "ran.json", "report": root / "report.md", "sizing": root / "sizing",
            "headroom": root / "headroom.json"}


def pex_netlist(p, rc=None) -> Path:
    """The extracted netlist, or its copy with the wire parasitics of RC corner rc."""
    return p["pex"] / (f"{CELL}_pex.spice" if rc is None else f"{CELL}_pex_{rc}.spice")


def step_sizing(p):
    from .sizing import hand
    d = hand.size(p["sizing"])
    text = hand.report(d)
    (p["sizing"] / "report.txt").write_text(text + "\n")
    print(text)
    return d


def step_netlist(p, subckt=None):
    s = subckt or channel(name=CELL)
    p["dir"].mkdir(parents=True, exist_ok=True)
    p["spice"].write_text(s.spice())
    p["spice_mm"].write_text(s.spice(mismatch=True))
    p["cdl"].write_text(s.cdl())
    return s


def _merge(path, key, recs):
    data = json.loads(path.read_text()) if path.exists() else {"records": []}
    data["records"] = [r for r in data["records"] if r.get("_step") != key]
    data["records"] += [dict(r, _step=key) for r in recs]
    path.write_text(json.dumps(data, indent=1))


def _save(path, key, value):
    data = json.loads(path.read_text()) if path.exists() else {}
    data[key] = value
    path.write_text(json.dumps(data, indent=1, default=float))


def _ran(p, stage, points, dut_for, table):
    """What the benches of a stage ran: per point its sections, temperature, supply,
    leakage, netlist and (post) RC corner; the tests hold this and the decks to the spec."""
    _save(p["ran"], stage, {pt.name: {"sections": pt.sections, "temp_C": pt.temp_C, "vdd_V": pt.vdd_V,
                                      "leak_nA": pt.leak_nA, "role": pt.role, "dut": str(dut_for(pt)),
                                      "rc": table.rc_corner(pt) if stage == "post" else None,
                                      "run_dir": str(p["root"] / "runs" / stage / pt.name)}
                            for pt in points})


def step_pre(p, table, mc_runs=None):
    from .benches import suite
    t = time.time()
    dut = lambda pt: p["spice"]
    recs, raw = suite.run_stage(dut, CELL, table, "pre", p["root"] / "runs")
    mrecs, mraw = suite.run_mc(p["spice_mm"], CELL, table, p["root"] / "runs", runs=mc_runs)
    _merge(p["figures"], "pre", recs + mrecs)
    _save(p["raw"], "pre", raw)
    _ran(p, "pre", table.short_set() + table.leakage_points(), dut, table)
    _save(p["ran"], "mc", {"runs": len(mraw), "seed": table.montecarlo["seed"], "sections": table.montecarlo["sections"]})
    step_headroom(p, table, "pre", dut)
    print(f"pre-layout benches: {len(recs)} figures, {len(mrecs)} Monte Carlo figures, {time.time() - t:.0f} s")


def step_headroom(p, table, stage, dut_for):
    """|V_DS| - |V_DSsat| of every MOS at every PVT point of the short set (no
    leakage: the rule is held at the spec's PVT points), into build/headroom.json."""
    from .benches import headroom
    res = headroom.run_points(dut_for, CELL, table, table.short_set(), stage, p["root"] / "runs",
                              channel(name=CELL))
    _save(p["headroom"], stage, res)
    _save(p["headroom"], "_limit_V", table.headroom_min_V)
    print("\n".join(headroom.report_lines(res, stage, table.headroom_min_V)))
    return res


# the CSA input and the shaper's summing node run between supply tracks: 12 fF
# from `in` to the inverted shaper output fed back 9 % of the charge gain, and
# 24 fF from `out` to `sin` sat across C_f2 (+3 % peaking time) (doc/adr/0007)
SHIELD = ("in", "sin")


def step_layout(p, subckt, fault=None):
    from .layout.generate import layout
    t = time.time()
    rep = layout(subckt, p["gds"], fault=fault, shield=SHIELD)
    print(f"layout: {p['gds']} {rep.get('size_um')} um, {time.time() - t:.0f} s")
    return rep


def step_signoff(p):
    from .signoff.drc import run_drc
    from .signoff.lvs import run_lvs
    t = time.time()
    drc = run_drc(p["gds"], p["dir"] / "drc", antenna=True)
    lvs = run_lvs(p["gds"], p["cdl"], p["dir"] / "lvs")
    paired = [d for d in lvs.devices if d.get("schematic") and d.get("layout")]
    keys = sorted({k for d in paired for k in d.get("keys", [])})
    res = {"drc_items": drc.count, "drc_by_rule": drc.by_rule,
           "drc_note": "block level: kit deck with the antenna rules, without density (fill belongs to a finished tile)",
           "lvs_match": bool(lvs.match), "lvs_summary": lvs.summary(),
           "lvs_devices": f"{len(paired)} of {len(lvs.devices)} devices paired, parameters compared: {', '.join(keys)}",
           "lvs_params": lvs.param_table(), "lvs_mapped": lvs.mapped, "lvs_pins": lvs.pin_table(),
           "lvs_pin_errors": lvs.pin_errors, "lvs_pin_rows": lvs.pins,
           "drc_rules_checked": len(drc.rules), "drc_antenna_rules": sum(r.startswith("Ant.") for r in drc.rules),
           "seconds": round(time.time() - t)}
    p["signoff"].write_text(json.dumps(res, indent=1))
    print(f"DRC: {drc.count} items over {len(drc.rules)} rules, {res['drc_antenna_rules']} of them antenna "
          f"({res['drc_note']})")
    print(f"LVS: {'match' if lvs.match else 'MISMATCH'}: {lvs.summary()}; {res['lvs_devices']}")
    print("LVS pins:\n" + res["lvs_pins"])
    return res


def step_pex(p, table):
    """Extract once (the kit's typical RC), then write one netlist per RC corner that
    the post stage pairs with its points (wire R and C scaled, doc/adr/0008)."""
    from .signoff import pex, rc_corners
    t = time.time()
    out = pex.extract(p["gds"], CELL, p["cdl"], p["pex"])
    s = pex.load_summary(out)
    print(f"RC extraction: {out} ({s.get('n_parasitic_r')} R, {s.get('n_parasitic_c')} C), {time.time() - t:.0f} s")
    scaled = {}
    for rc in sorted({table.rc_corner(pt) for pt in table.post_points()}):
        f = table.extraction["rc_corners"][rc]
        scaled[rc] = rc_corners.scale_netlist(out, pex_netlist(p, rc), r=f["r"], c_ground=f["c_ground"],
                                              c_coupling=f["c_coupling"])
        print(f"  RC corner {rc}: wire R x{f['r']:g}, C to ground x{f['c_ground']:g}, coupling C x{f['c_coupling']:g}"
              f" -> {pex_netlist(p, rc).name}")
    (p["pex"] / "rc_corners.json").write_text(json.dumps(scaled, indent=1, default=float))
    return out


def step_post(p, table):
    from .benches import suite
    t = time.time()
    dut = lambda pt: pex_netlist(p, table.rc_corner(pt))
    recs, raw = suite.run_stage(dut, CELL, table, "post", p["root"] / "runs")
    _merge(p["figures"], "post", recs)
    _save(p["raw"], "post", raw)
    _ran(p, "post", table.post_points(), dut, table)
    step_headroom(p, table, "post", dut)
    print(f"post-layout benches: {len(recs)} figures, {time.time() - t:.0f} s")


def step_pvt(p, table, out_dir=None):
    """The full PVT grid, pre-layout, into doc/reports/pvt.{md,json}."""
    from .benches import pvt
    out_dir = Path(out_dir or (ROOT / table.pvt["report"]).parent)
    from .benches import leakage
    res = pvt.sweep(p["spice"], CELL, table, p["root"] / "runs")
    res["leak_threshold"] = leakage.gain_threshold(p["spice"], CELL, table, p["root"] / "runs" / "pvt")
    (p["root"] / "pvt_sweep.json").write_text(json.dumps(res, indent=1))
    md = pvt.write(res, table, out_dir)
    print(md)
    return res


def step_report(p, table):
    """Spec check through the same CLI the tests use (prints the figures and the
    ONE unmet list), the leakage table, the independent checks and the sign-off;
    writes build/report.md."""
    import contextlib
    import io
    from .spec import check
    from .benches import checks, leakage
    data = json.loads(p["figures"].read_text())
    clean = p["root"] / "figures.clean.json"
    clean.write_text(json.dumps({"records": [{k: v for k, v in r.items() if not k.startswith("_")}
                                             for r in data["records"]]}, indent=1))
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = check.main([str(clean)])
    text = buf.getvalue()
    raw = json.loads(p["raw"].read_text())
    leak = leakage.table_text(raw["pre"], table, raw.get("post"))
    ind, ind_ok = checks.report(p, table)
    from .benches import headroom
    hr = {k: v for k, v in (json.loads(p["headroom"].read_text()) if p["headroom"].exists() else {}).items()
          if not k.startswith("_")}
    hr_lines = [ln for st, res in hr.items() for ln in headroom.report_lines(res, st, table.headroom_min_V)]
    hr_ok = all(r["ok"] for res in hr.values() for r in res.values())
    so = json.loads(p["signoff"].read_text()) if p["signoff"].exists() else {}
    md = ["# necsa channel: figures", "", "```", text.rstrip(), "```", "",
          "## Detector leakage (typical point, and 1 nA at every short-set point)", "",
          "```", leak, "```", "",
          "## Independent checks", "", "```", ind, "```", "",
          "## Headroom (doc/adr/0010)", "", "```", "\n".join(hr_lines), "```", ""]
    if so:
        md += ["## Sign-off", "", f"- DRC: {so['drc_items']} items over {so['drc_rules_checked']} rules, "
               f"{so['drc_antenna_rules']} of them antenna ({so['drc_note']})",
               f"- LVS (kit deck, deep, with the pin gate): {'match' if so['lvs_match'] else 'MISMATCH'} "
               f"({so['lvs_summary']}); {so.get('lvs_devices', '')}", "",
               "  LVS pins (layout pin, schematic pin, net, status):", "", "```", so.get("lvs_pins", ""), "```", ""]
        if so.get("lvs_mapped"):
            md += ["  schematic view for the kit's bent-rppd quirks (necsa/signoff/lvs.py):"]
            md += [f"  - {m}" for m in so["lvs_mapped"]]
            md += [""]
    pexsum = pex_netlist(p).with_name(f"{CELL}_pex.summary.json")
    if pexsum.exists():
        s = json.loads(pexsum.read_text())
        md += ["## Extraction", "",
               f"- {s.get('n_parasitic_r')} parasitic R, {s.get('n_parasitic_c')} parasitic C "
               f"(klayout-pex 2.5D RC, cmim kept as a device, TICER below 1 ns); re-simulated at the "
               f"short set, each point with its wire-RC corner (the `rc` column above)",
               f"- command: {s.get('kpex', {}).get('cmd', '')}"]
        for name, f in table.extraction["rc_corners"].items():
            pairs = [k for k, v in table.extraction["rc_pairs"].items() if v == name]
            md.append(f"- RC corner {name}: wire R x{f['r']:g}, C to ground x{f['c_ground']:g}, coupling C "
                      f"x{f['c_coupling']:g}; paired with RES/CAP {', '.join(pairs) or '-'}")
        md.append("")
    p["report"].write_text("\n".join(md))
    print(text.rstrip())
    print(leak)
    print(ind)
    print("\n".join(hr_lines))
    return rc | (0 if ind_ok else 1) | (0 if hr_ok else 1)


STEPS_ALL = ["sizing", "pre", "layout", "signoff", "pex", "post", "report"]


def main(argv=None):
    ap = argparse.ArgumentParser(description="necsa main job")
    ap.add_argument("steps", nargs="*", default=["all"])
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo runs (default: the table's CI count)")
    ap.add_argument("--build", default=None)
    a = ap.parse_args(argv)
    from .spec import table as spectable
    table = spectable.load()
    p = paths(a.build)
    steps = [x for st in a.steps for x in (STEPS_ALL if st == "all" else [st])]
    s = step_netlist(p)
    rc = 0
    for st in steps:
        print(f"== {st}", flush=True)
        if st == "sizing":
            step_sizing(p)
        elif st == "pre":
            step_pre(p, table, a.mc)
        elif st == "layout":
            step_layout(p, s)
        elif st == "signoff":
            so = step_signoff(p)
            rc |= 0 if (so["drc_items"] == 0 and so["lvs_match"]) else 1
        elif st == "pex":
            step_pex(p, table)
        elif st == "post":
            step_post(p, table)
        elif st == "report":
            rc |= step_report(p, table)
        elif st == "pvt":
            step_pvt(p, table)
        elif st == "netlist":
            pass
        else:
            ap.error(f"unknown step {st}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
