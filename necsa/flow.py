"""The main job on the default design, step by step:

    python -m necsa.flow [all | sizing | pre | layout | signoff | post | report] [--mc N]

1. sizing   hand analysis (necsa.sizing.hand) -> build/sizing/design.json
2. netlist  necsa.netlist.channel -> build/channel/necsa_channel.{spice,cdl}
3. pre      bench suite at every corner + fixed-seed Monte Carlo (schematic)
4. layout   klayout.db generator with the kit's PCells -> necsa_channel.gds
5. signoff  kit DRC (block level, no density) and kit LVS (deep mode)
6. pex      RC extraction (klayout-pex 2.5D, cmim kept as a device)
7. post     the bench suite on the extracted netlist at the extraction corners
8. report   figures.json -> spec check (figures table + the ONE unmet list),
            independent checks, build/report.md

Each step writes into build/; later steps read what earlier ones wrote.
"""
import argparse
import json
import sys
import time
from pathlib import Path

from . import BUILD
from .netlist.channel import channel

CELL = "necsa_channel"


def paths(root: Path = None) -> dict:
    root = Path(root or BUILD)
    d = root / "channel"
    return {"root": root, "dir": d, "spice": d / f"{CELL}.spice", "spice_mm": d / f"{CELL}_mm.spice",
            "cdl": d / f"{CELL}.cdl", "gds": d / f"{CELL}.gds", "pex": d / "pex",
            "figures": root / "figures.json", "raw": root / "raw.json", "signoff": root / "signoff.json",
            "report": root / "report.md", "sizing": root / "sizing"}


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


def _merge(path, key, recs, raw=None):
    data = json.loads(path.read_text()) if path.exists() else {"records": []}
    data["records"] = [r for r in data["records"] if r.get("_step") != key]
    data["records"] += [dict(r, _step=key) for r in recs]
    path.write_text(json.dumps(data, indent=1))


def step_pre(p, table, mc_runs=None):
    from .benches import suite
    t = time.time()
    recs, raw = suite.run_stage(p["spice"], CELL, table, "pre", p["root"] / "runs")
    mrecs, mraw = suite.run_mc(p["spice_mm"], CELL, table, p["root"] / "runs", runs=mc_runs)
    _merge(p["figures"], "pre", recs + mrecs)
    _save_raw(p, "pre", raw)
    print(f"pre-layout benches: {len(recs)} figures, {len(mrecs)} Monte Carlo figures, {time.time() - t:.0f} s")


def _save_raw(p, key, raw):
    data = json.loads(p["raw"].read_text()) if p["raw"].exists() else {}
    data[key] = raw
    p["raw"].write_text(json.dumps(data, indent=1, default=float))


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
    drc = run_drc(p["gds"], p["dir"] / "drc")
    lvs = run_lvs(p["gds"], p["cdl"], p["dir"] / "lvs")
    paired = [d for d in lvs.devices if d.get("schematic") and d.get("layout")]
    keys = sorted({k for d in paired for k in d.get("keys", [])})
    res = {"drc_items": drc.count, "drc_by_rule": drc.by_rule, "drc_note": "block level: kit deck without density (fill belongs to a finished tile)",
           "lvs_match": bool(lvs.match), "lvs_summary": lvs.summary(),
           "lvs_devices": f"{len(paired)} of {len(lvs.devices)} devices paired, parameters compared: {', '.join(keys)}",
           "lvs_params": lvs.param_table(), "lvs_mapped": lvs.mapped, "seconds": round(time.time() - t)}
    p["signoff"].write_text(json.dumps(res, indent=1))
    print(f"DRC: {drc.count} items ({res['drc_note']})")
    print(f"LVS: {'match' if lvs.match else 'MISMATCH'}: {lvs.summary()}; {res['lvs_devices']}")
    return res


def step_pex(p):
    from .signoff import pex
    t = time.time()
    out = pex.extract(p["gds"], CELL, p["cdl"], p["pex"])
    s = pex.load_summary(out)
    print(f"RC extraction: {out} ({s.get('n_parasitic_r')} R, {s.get('n_parasitic_c')} C), {time.time() - t:.0f} s")
    return out


def step_post(p, table, extracted=None):
    from .benches import suite
    t = time.time()
    dut = Path(extracted or p["pex"] / f"{CELL}_pex.spice")
    recs, raw = suite.run_stage(dut, CELL, table, "post", p["root"] / "runs", stretch=False)
    _merge(p["figures"], "post", recs)
    _save_raw(p, "post", raw)
    print(f"post-layout benches: {len(recs)} figures, {time.time() - t:.0f} s")


def step_report(p, table):
    """Spec check through the same CLI the tests use (prints the figures table and
    the ONE unmet list), then the independent checks; writes build/report.md."""
    import contextlib
    import io
    from .spec import check
    from .benches import checks
    data = json.loads(p["figures"].read_text())
    clean = p["root"] / "figures.clean.json"
    clean.write_text(json.dumps({"records": [{k: v for k, v in r.items() if not k.startswith("_")}
                                             for r in data["records"]]}, indent=1))
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = check.main([str(clean)])
    text = buf.getvalue()
    ind, ind_ok = checks.report(p, table)
    so = json.loads(p["signoff"].read_text()) if p["signoff"].exists() else {}
    md = ["# necsa channel: figures", "", "```", text.rstrip(), "```", "",
          "## Independent checks", "", "```", ind, "```", ""]
    if so:
        md += ["## Sign-off", "", f"- DRC: {so['drc_items']} items ({so['drc_note']})",
               f"- LVS (kit deck, deep): {'match' if so['lvs_match'] else 'MISMATCH'} ({so['lvs_summary']}); "
               f"{so.get('lvs_devices', '')}", ""]
        if so.get("lvs_mapped"):
            md += ["  schematic view for the kit's bent-rppd quirks (necsa/signoff/lvs.py):"]
            md += [f"  - {m}" for m in so["lvs_mapped"]]
            md += [""]
    pexsum = p["pex"] / "necsa_channel_pex.summary.json"
    if pexsum.exists():
        s = json.loads(pexsum.read_text())
        md += ["## Extraction", "",
               f"- {s.get('n_parasitic_r')} parasitic R, {s.get('n_parasitic_c')} parasitic C "
               f"(klayout-pex 2.5D RC, cmim kept as a device, TICER below 1 ns); re-simulated at the "
               f"extraction corners (the post columns above)",
               f"- command: {s.get('kpex', {}).get('cmd', '')}", ""]
    p["report"].write_text("\n".join(md))
    print(text.rstrip())
    print(ind)
    return rc | (0 if ind_ok else 1)


def main(argv=None):
    ap = argparse.ArgumentParser(description="necsa main job")
    ap.add_argument("steps", nargs="*", default=["all"])
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo runs (default: the table's CI count)")
    ap.add_argument("--build", default=None)
    a = ap.parse_args(argv)
    from .spec import table as spectable
    table = spectable.load()
    p = paths(a.build)
    steps = a.steps
    if "all" in steps:
        steps = ["sizing", "pre", "layout", "signoff", "pex", "post", "report"]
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
            step_pex(p)
        elif st == "post":
            step_post(p, table)
        elif st == "report":
            rc |= step_report(p, table)
        elif st == "netlist":
            pass
        else:
            ap.error(f"unknown step {st}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
