"""The main job, one flow for every block:

    python -m necsa.flow [all | sizing | pre | layout | signoff | pex | post | report | pvt | netlist]
                         [--block channel|bias|all] [--mc N] [--build DIR]

--block picks the block (channel by default; `make` runs all, in build order: the
bias block first, since the channel's benches run on its netlists). Per block
(necsa.blocks.<name>, spec/<name>.toml), into <build>/<block>/:

1. netlist  the block's generator -> necsa_<block>.{spice,cdl} (+ _mm.spice with mismatch)
2. sizing   the block's hand analysis -> sizing/ (the channel: as_drawn.json and the optimisation's design.json)
3. pre      the block's benches on the schematic at CI's points, its Monte Carlo
4. layout   klayout.db generator with the kit's PCells and our router -> necsa_<block>.gds
5. signoff  kit DRC (block level: antenna on, density off) and kit LVS (deep mode)
            with the project's pin gate (names, labels, the spec's port order) ->
            signoff.json; the layout check of the matched groups, its units found
            from their wiring through that LVS run -> matching.json
   faults   the fixed list of planted faults (spec/faults.toml), each damaging a copy
            of this run's GDS, CDL or SPICE (tests/faults, one file per kind), through
            its gate beside the clean case -> faults.json; run as its own process
            (python -m tests.faults): the product has no fault switch
6. pex      RC extraction (klayout-pex 2.5D, cmim kept as a device), then one netlist
            per wire-RC corner of [extraction.rc_corners] (doc/adr/0008)
7. post     the block's benches on the extracted netlist (each point with its RC corner)
8. report   every block's figures against its spec table, the items of the request
            (spec/deliverables.toml) this run built, and ONE unmet list over the blocks
            and the items (python -m necsa.spec.check), the blocks' own sections,
            independent checks (checks.json), sign-off and extraction ->
            <build>/report.md; exits non-zero on a failed check, gate or sign-off
`pvt` (not in `all`: `make pvt`) runs the channel's full PVT grid on the system
bench and writes doc/reports/pvt.{md,json}, whose worst points make its short set.

Each step writes into the build folder; later steps read what earlier ones wrote.
A block's ran.json lists every point, stage and netlist its benches ran. A run
from the first step writes <build>/run.json (its start, steps and blocks; the
report adds its time so far): evidence older than the run's start builds no item.
"""
import argparse
import contextlib
from concurrent.futures import ThreadPoolExecutor
import io
import json
import sys
import time

from . import pool, timing
from .blocks import BLOCKS, ORDER
from .blocks.base import load, paths, pex_netlist

STEPS_ALL = ["sizing", "pre", "layout", "signoff", "faults", "pex", "post", "report"]


def step_netlist(p, block):
    s = block.netlist()
    p["dir"].mkdir(parents=True, exist_ok=True)
    p["spice"].write_text(s.spice())
    p["spice_mm"].write_text(s.spice(mismatch=True))
    p["cdl"].write_text(s.cdl())
    return s


def step_layout(p, block):
    from .layout.generate import layout
    t = time.time()
    rep = layout(block.netlist(), p["gds"], wide=block.wide or None, shield=block.shield or None)
    print(f"layout: {p['gds']} {rep.get('size_um')} um, {time.time() - t:.0f} s")
    return rep


def step_signoff(p, block=None):
    from .signoff.drc import run_drc
    from .signoff.lvs import run_lvs
    from .signoff import matching
    from .spec import table as spectable
    t = time.time()
    drc = run_drc(p["gds"], p["dir"] / "drc", antenna=True)
    # LVS holds the spec's pin order too (the .SUBCKT line)
    lvs = run_lvs(p["gds"], p["cdl"], p["dir"] / "lvs", pins=spectable.load(block=p["block"]).pins)
    if block is not None:
        # the layout check of the matched groups, which extraction and LVS cannot see:
        # its units found from their wiring through this LVS run's database
        mres = matching.check(p["gds"], block.match_groups(), lvs.lvsdb, block.netlist().devices)
        matching.write(mres, p["dir"] / "matching.json")
        print(f"layout check of the matched groups ({p['block']}):\n" + matching.table(mres))
    paired = [d for d in lvs.devices if d.get("schematic") and d.get("layout")]
    keys = sorted({k for d in paired for k in d.get("keys", [])})
    res = {"drc_items": drc.count, "drc_by_rule": drc.by_rule,
           "drc_note": "block level: kit deck with the antenna rules, without density (fill belongs to a finished tile)",
           "lvs_match": bool(lvs.match), "lvs_summary": lvs.summary(),
           "lvs_devices": f"{len(paired)} of {len(lvs.devices)} devices paired, parameters compared: {', '.join(keys)}",
           "lvs_params": lvs.param_table(), "lvs_mapped": lvs.mapped, "lvs_pins": lvs.pin_table(),
           "lvs_pin_errors": lvs.pin_errors, "lvs_pin_rows": lvs.pins,
           "lvs_kit_match": bool(lvs.kit_match), "lvs_top": lvs.top, "lvs_labels": lvs.labels,
           "lvs_bodies": lvs.body_table(), "lvs_body_errors": lvs.body_errors,
           "drc_rules_checked": len(drc.rules), "drc_antenna_rules": sum(r.startswith("Ant.") for r in drc.rules),
           "seconds": round(time.time() - t)}
    p["signoff"].write_text(json.dumps(res, indent=1))
    print(f"DRC ({p['block']}): {drc.count} items over {len(drc.rules)} rules, {res['drc_antenna_rules']} of them "
          f"antenna ({res['drc_note']})")
    print(f"LVS ({p['block']}): {'match' if lvs.match else 'MISMATCH'}: {lvs.summary()}; {res['lvs_devices']}")
    print("LVS pins:\n" + res["lvs_pins"])
    print("LVS rppd bodies:\n" + res["lvs_bodies"])
    return res


def step_pex(p, table):
    """Extract once (the kit's typical RC), then write one netlist per RC corner of
    the table (wire R and C scaled, doc/adr/0008); the post stage pairs each point
    with its corner, and the channel's system bench takes the bias block's."""
    from .signoff import pex, rc_corners
    t = time.time()
    out = pex.extract(p["gds"], p["cell"], p["cdl"], p["pex"])
    s = pex.load_summary(out)
    print(f"RC extraction ({p['block']}): {out} ({s.get('n_parasitic_r')} R, {s.get('n_parasitic_c')} C), "
          f"{time.time() - t:.0f} s")
    scaled = {}
    for rc, f in table.extraction["rc_corners"].items():
        scaled[rc] = rc_corners.scale_netlist(out, pex_netlist(p, rc), r=f["r"], c_ground=f["c_ground"],
                                              c_coupling=f["c_coupling"])
        print(f"  RC corner {rc}: wire R x{f['r']:g}, C to ground x{f['c_ground']:g}, coupling C x{f['c_coupling']:g}"
              f" -> {pex_netlist(p, rc).name}")
    (p["pex"] / "rc_corners.json").write_text(json.dumps(scaled, indent=1, default=float))
    return out


def _signoff_md(p, table) -> list:
    so = load(p["signoff"])
    md = []
    if so:
        md += [f"- DRC: {so['drc_items']} items over {so['drc_rules_checked']} rules, "
               f"{so['drc_antenna_rules']} of them antenna ({so['drc_note']})",
               f"- LVS (kit deck, deep, with the pin gate): {'match' if so['lvs_match'] else 'MISMATCH'} "
               f"({so['lvs_summary']}); {so.get('lvs_devices', '')}", "",
               "  LVS pins (layout pin, schematic pin, net, status):", "", "```", so.get("lvs_pins", ""), "```", ""]
        if so.get("lvs_mapped"):
            md += ["  schematic view for the kit's bent-rppd quirks (necsa/signoff/lvs.py):"]
            md += [f"  - {m}" for m in so["lvs_mapped"]] + [""]
    mres = load(p["dir"] / "matching.json")
    if mres:
        from .signoff import matching
        md += ["", "  Layout check of the matched groups (necsa.signoff.matching; doc/adr/0015):", "", "```",
               matching.table(mres), "```", ""]
    lay = load(p["dir"] / f"{p['cell']}.layout.json")
    if lay:
        md.append(f"- layout: {lay['size_um'][0]:.1f} x {lay['size_um'][1]:.1f} um "
                  f"({lay['size_um'][0] * lay['size_um'][1] / 1e6:.4f} mm2), {len(lay['units'])} device units, "
                  f"{lay['rows']} rows")
    s = load(pex_netlist(p).with_name(f"{p['cell']}_pex.summary.json"))
    if s:
        dec = s.get("decoupled_c", {})
        md += [f"- extraction: {s.get('n_parasitic_r')} parasitic R, {s.get('n_parasitic_c')} parasitic C "
               f"(klayout-pex 2.5D RC, cmim kept as a device, TICER below 1 ns; {dec.get('count', 0)} couplings "
               f"under {dec.get('below_aF', 0):g} aF, {dec.get('fF', 0):.1f} of {dec.get('of_fF', 0):.0f} fF, to "
               f"ground at both ends); re-simulated at the short set, each point with its wire-RC corner "
               f"(the `rc` column)",
               f"- command: {s.get('kpex', {}).get('cmd', '')}"]
        for name, f in table.extraction["rc_corners"].items():
            pairs = [k for k, v in table.extraction["rc_pairs"].items() if v == name]
            md.append(f"- RC corner {name}: wire R x{f['r']:g}, C to ground x{f['c_ground']:g}, coupling C "
                      f"x{f['c_coupling']:g}; paired with RES/CAP {', '.join(pairs) or '-'}")
    return md + [""]


def signoff_failures(p) -> list:
    """What fails a block's sign-off in this build: DRC items, an LVS mismatch, the
    layout check of the matched groups; a missing or incomplete record fails too."""
    out = []
    so = load(p["signoff"])
    need = ("drc_items", "lvs_match", "drc_rules_checked")
    if not so or any(k not in so for k in need):
        out.append(f"no complete sign-off record ({p['signoff']})")
    else:
        if so["drc_items"] != 0 or not so["drc_rules_checked"]:
            out.append(f"DRC: {so['drc_items']} items over {so['drc_rules_checked']} rules")
        if so["lvs_match"] is not True:
            out.append("LVS: mismatch")
    m = load(p["dir"] / "matching.json")
    if not m or "ok" not in m:
        out.append(f"no layout check of the matched groups ({p['dir'] / 'matching.json'})")
    elif m["ok"] is not True:
        out.append("layout check of the matched groups: " + ", ".join(
            t for t in ("centroid_ok", "dummies_ok", "guard_ring_ok", "labels_ok") if not m.get(t)) or "FAIL")
    return out


def step_report(root, names, tables):
    """Every block's figures against its table and ONE unmet list (through the same
    CLI the tests use), then per block its own sections, the independent checks and
    the sign-off; writes <build>/report.md. Returns the exit status."""
    from .spec import check
    ps = {n: paths(root, n) for n in names}
    root = ps[names[0]]["root"]
    clean = root / "figures.clean.json"
    recs = [{k: v for k, v in r.items() if not k.startswith("_")}
            for n in names for r in load(ps[n]["figures"]).get("records", [])]
    clean.write_text(json.dumps({"records": recs}, indent=1))
    run = load(root / "run.json")
    if run:
        run["seconds"] = round(time.time() - run["started"])
        (root / "run.json").write_text(json.dumps(run, indent=1))
    # the independent checks first: their verdicts (checks.json) are evidence of the items.
    # The blocks' checks run side by side: the bias block's are serial hand-model runs,
    # which would otherwise leave a core idle after the channel's parallel ones
    with ThreadPoolExecutor(len(names)) as tp:
        futs = {n: tp.submit(lambda n: (BLOCKS[n].sections(ps[n], tables[n]), BLOCKS[n].checks(ps[n], tables[n])), n)
                for n in names}
        done = {n: futs[n].result() for n in names}
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = check.main([str(clean), "--build", str(root)]
                        + [a for n in names for a in ("--table", str(tables[n].path))])
    text = buf.getvalue()
    md = [f"# necsa: {', '.join(names)}", "",
          "## Figures and the unmet list (every block)", "", "```", text.rstrip(), "```", ""]
    printed = [text.rstrip()]
    for n in names:
        p, t = ps[n], tables[n]
        (sec, ok), (ind, ind_ok) = done[n]
        md += [f"## Block {n}", ""] + sec + ["### Independent checks", "", "```", ind, "```", "",
                                             "### Sign-off", ""] + _signoff_md(p, t)
        printed += [f"== block {n}"] + [ln for ln in sec if ln not in ("```", "")] + [ind]
        rc |= (0 if ok else 1) | (0 if ind_ok else 1)
        bad = signoff_failures(p)
        if bad:
            printed += [f"SIGN-OFF FAILS ({n}): {b}" for b in bad]
            md += [f"- SIGN-OFF FAILS: {b}" for b in bad] + [""]
            rc |= 1
    md += ["## Step times and tool runs (timing.json; the report's own runs so far)", "", "```",
           timing.table(timing.summary(root)), "```", ""]
    ps[names[0]]["report"].write_text("\n".join(md))
    print("\n".join(printed))
    return rc


def _ensure_needs(root, block, step, tables):
    """The channel's post-layout benches run on the bias block's extracted netlists:
    extract the bias block first when they are missing."""
    for dep in block.needs:
        dp, db = paths(root, dep), BLOCKS[dep]
        if step == "post" and not all(pex_netlist(dp, rc).exists() for rc in tables[dep].extraction["rc_corners"]):
            print(f"== {dep}: layout and extraction first (the {block.name} block's post-layout benches use them)")
            step_layout(dp, db)
            step_pex(dp, tables[dep])


def main(argv=None):
    ap = argparse.ArgumentParser(description="necsa main job")
    ap.add_argument("steps", nargs="*", default=["all"])
    ap.add_argument("--block", default="channel", choices=list(ORDER) + ["all"])
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo runs (default: the table's CI count)")
    ap.add_argument("--build", default=None)
    a = ap.parse_args(argv)
    from .spec import table as spectable
    tables = spectable.load_all()
    names = list(ORDER) if a.block == "all" else [a.block]
    steps = [x for st in a.steps for x in (STEPS_ALL if st == "all" else [st])]
    bad = [s for s in steps if s not in STEPS_ALL + ["pvt", "netlist"]]
    if bad:
        ap.error(f"unknown step {bad[0]}")
    root = paths(a.build)["root"]
    if steps and steps[0] == STEPS_ALL[0]:
        # a run from the first step: the evidence of the items of the request is this run's
        root.mkdir(parents=True, exist_ok=True)
        (root / "run.json").write_text(json.dumps({"started": time.time(), "steps": steps, "blocks": names},
                                                  indent=1))
        timing.start(root)
    else:
        timing.resume(root)
    rc = 0
    for n in names:
        blk = BLOCKS[n]
        for dep in blk.needs:          # the channel's benches run on the bias block's netlists
            step_netlist(paths(root, dep), BLOCKS[dep])
        step_netlist(paths(root, n), blk)
    with pool.processes(1) as background:
        extraction = {}
        for n, st in order(names, steps):
            blk, p, t = BLOCKS[n], paths(root, n), tables[n]
            if st == "pex" and "layout" in steps:
                # kpex is one single-threaded process: it runs beside the benches
                # from the block's layout on (doc/adr/0014)
                print(f"== {n}: pex (beside the next steps)", flush=True)
                extraction[n] = background.submit(_pex_beside, str(root), n)
                continue
            for b in [x for x in [n] + list(blk.needs) if x in extraction] if st == "post" else []:
                extraction.pop(b).result()          # the extracted netlists the post benches use
            print(f"== {n}: {st}", flush=True)
            with timing.step(n, st):
                rc |= _run_step(root, blk, p, t, st, tables, a.mc)
        for f in extraction.values():
            f.result()
    if "report" in steps:
        print("== report", flush=True)
        with timing.step("all", "report"):
            rc |= step_report(root, names, tables)
        print("step times and tool runs of this run (timing.json):\n" + timing.table(timing.summary(root)))
    return rc


def order(names, steps) -> list:
    """(block, step) in the order the flow runs them: each block's steps in the
    order given, except that a run with layout and pex starts each block's pex right
    after its layout (it then runs beside the next steps) and holds every block's
    post-layout benches until the other blocks' steps before post are done, so the
    extraction of one block overlaps the benches of the others."""
    steps = [s for s in steps if s not in ("report", "netlist")]
    if not ("layout" in steps and "pex" in steps):
        return [(n, s) for n in names for s in steps]
    early = [s for s in steps if s not in ("pex", "post")]
    at = early.index("layout") + 1
    early = early[:at] + ["pex"] + early[at:]
    return [(n, s) for n in names for s in early] + [(n, "post") for n in names if "post" in steps]


def _pex_beside(root: str, name: str) -> None:
    """A block's extraction in the background worker (its own timing step)."""
    from .spec import table as spectable
    with timing.step(name, "pex"):
        step_pex(paths(root, name), spectable.load(block=name))


def _run_step(root, blk, p, t, st, tables, mc) -> int:
    """One step of one block; 1 when its sign-off failed."""
    _ensure_needs(root, blk, st, tables)
    if st == "sizing":
        blk.sizing(p)
    elif st == "pre":
        blk.pre(p, t, mc)
    elif st == "layout":
        step_layout(p, blk)
    elif st == "signoff":
        step_signoff(p, blk)
        return 1 if signoff_failures(p) else 0
    elif st == "faults":
        return 0 if blk.faults(p, t) else 1
    elif st == "pex":
        step_pex(p, t)
    elif st == "post":
        blk.post(p, t)
    elif st == "pvt":
        blk.pvt(p, t)
    return 0


if __name__ == "__main__":
    sys.exit(main())
