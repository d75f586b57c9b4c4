"""The full PVT sweep (`make pvt`): every point of the spec's grid (MOS corner x
RES/CAP pairing x temperature x supply), pre-layout on the system bench (the channel
fed by the bias block, necsa.blocks.channel.dut), every binding row (INL on
[pvt].sweep_inl_fC). Writes doc/reports/pvt.json (every point's figures, the worst
point of each row on each side, the misses) and doc/reports/pvt.md (the same for
people). The worst points make CI's short set ([pvt.short] in spec/channel.toml);
tests/test_pvt.py holds the two together.
"""
import json
import math
import os
import time
from pathlib import Path

from ..spec import check
from . import suite

def sweep(dut, cell, table, run_root) -> dict:
    """Run the grid; returns {"points": {name: {row: value}}, "seconds", "cores", "jobs"}."""
    grid = table.pvt_grid()
    t0 = time.time()
    recs, _ = suite.run_points(lambda p: dut, cell, table, "pre", grid, Path(run_root) / "pvt",
                               inl_charges=table.pvt["sweep_inl_fC"], label=f"PVT sweep ({len(grid)} points)")
    pts = {p.name: {} for p in grid}
    for r in recs:
        pts[r["corner"]][r["row"]] = r["value"]
    for row in table.binding():
        if row.derived_from:
            for name, v in pts.items():
                src = v.get(row.derived_from)
                v[row.key] = check.FORMULAS[row.formula](src, row) if check._finite(src) and src > 0 else None
    from . import headroom
    from ..netlist.channel import channel
    hr = headroom.run_points(lambda p: dut, cell, table, grid, "pvt_headroom", Path(run_root), channel(name=cell))
    return {"points": pts, "seconds": round(time.time() - t0, 1), "cores": os.cpu_count(),
            "jobs": suite.jobs(), "inl_fC": list(table.pvt["sweep_inl_fC"]),
            "headroom": {n: {"tightest": r["tightest"], "ok": r["ok"]} for n, r in hr.items()}}


def headroom_summary(hr: dict, min_v: float) -> dict:
    """The point with the least gated margin, and the points below min_v."""
    worst = min(hr, key=lambda n: hr[n]["tightest"][0][1])
    dev, v = hr[worst]["tightest"][0]
    return {"worst_point": worst, "worst_device": dev, "worst_margin_V": v,
            "below_limit": sorted(n for n, r in hr.items() if r["tightest"][0][1] < min_v)}


def worst_point(pts: dict, key: str, side: str) -> str:
    """The point with the largest value of a row ("above") or the smallest ("below");
    a point without a value (no pulse) is the worst on either side."""
    big = math.inf if side == "above" else -math.inf
    val = lambda n: pts[n][key] if check._finite(pts[n].get(key)) else big
    return (max if side == "above" else min)(pts, key=val)


def analyse(res: dict, table) -> dict:
    """Per binding row: the worst point on each side of its limit, the misses and
    the count of points meeting every binding row; a grid point of the spec that the
    sweep lacks is listed (missing_points) and fails: its worst cannot be known."""
    pts = res["points"]
    missing = sorted({p.name for p in table.pvt_grid()} - set(pts))
    worst, misses = {}, []
    ok_all = {n: True for n in pts}
    for row in table.binding():
        if not row.gated:
            continue
        worst[row.key] = {}
        for side in row.sides():
            name = worst_point(pts, row.key, side)
            v = pts[name].get(row.key)
            worst[row.key][side] = {"point": name, "value": v, "ok": bool(check.judge(row, v)[0])}
        for n, v in pts.items():
            ok, note = check.judge(row, v.get(row.key))
            if not ok:
                ok_all[n] = False
                misses.append({"point": n, "row": row.key, "value": v.get(row.key), "note": note})
    counts = {row.key: sum(1 for m in misses if m["row"] == row.key) for row in table.binding() if row.gated}
    return {"worst": worst, "misses": misses, "miss_counts": counts, "missing_points": missing,
            "n_points": len(pts), "n_meet_all": sum(ok_all.values())}


def short_set_from(report: dict, table, headroom_worst: str = None) -> list:
    """The worst points of the report (every row, every side), in row order, then
    the point with the least headroom."""
    out = []
    for row, sides in report["worst"].items():
        for side, w in sides.items():
            if w["point"] not in out:
                out.append(w["point"])
    if headroom_worst and headroom_worst not in out:
        out.append(headroom_worst)
    return out


def write(res: dict, table, out_dir: Path) -> str:
    """Write the report ([pvt].report, e.g. pvt.json) and its .md twin into out_dir;
    returns the markdown."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    # figures rounded once, so the committed report re-derives its own worst points
    pts = {n: {k: (round(float(v), 6) if check._finite(v) else None) for k, v in vals.items()}
           for n, vals in res["points"].items()}
    a = analyse({"points": pts}, table)
    if a["missing_points"]:
        raise ValueError(f"the PVT sweep lacks {len(a['missing_points'])} grid points of the spec "
                         f"(first {a['missing_points'][0]}): no report from an incomplete sweep")
    hr = {n: {"tightest": [[d, round(float(v), 4)] for d, v in r["tightest"]], "ok": r["ok"]}
          for n, r in res["headroom"].items()}
    hs = headroom_summary(hr, table.headroom_min_V)
    rep = {"grid": {"cornerMOSlv": table.pvt["cornerMOSlv"], "rc_pairings": table.pvt["rc_pairings"],
                    "temperatures_C": table.pvt["temperatures_C"], "supplies_V": table.pvt["supplies_V"]},
           "run": {k: res[k] for k in ("seconds", "cores", "jobs", "inl_fC")}
           | {k: res.get(k, "unknown") for k in ("commit", "command")},
           "leak_threshold": res.get("leak_threshold"),
           "worst": a["worst"], "short_set": short_set_from(a, table, hs["worst_point"]),
           "miss_counts": a["miss_counts"], "headroom_summary": hs, "headroom": hr,
           "n_points": a["n_points"], "n_meet_all": a["n_meet_all"], "misses": a["misses"],
           "points": pts}
    name = Path(table.pvt["report"]).name
    (out_dir / name).write_text(json.dumps(rep, indent=1) + "\n")
    md = markdown(rep, table)
    (out_dir / name).with_suffix(".md").write_text(md + "\n")
    return md


def _threshold(t) -> str:
    if not t:
        return "not measured"
    if t["hi_nA"] is None:
        return f"the gain row holds up to {t['lo_nA']:g} nA"
    return (f"the gain row is met at {t['lo_nA']:.3g} nA and missed from {t['hi_nA']:.3g} nA on "
            f"(bisection, {t['steps']} transients)")


def _v(v):
    return "none" if v is None else f"{v:.4g}"


def markdown(rep: dict, table) -> str:
    g = rep["grid"]
    run = rep["run"]
    lines = ["# PVT sweep of the channel (pre-layout, on the system bench)", "",
             f"Made at commit {run.get('commit', 'unknown')} by `{run.get('command', 'make pvt')}`.", "",
             "Written by `make pvt` (necsa/benches/pvt.py); the data is in the .json beside this file. "
             "The channel is fed through tap t0 by the bias block (its schematic), the other taps loaded as "
             "a channel loads them; the power row carries a quarter of the bias block's current.",
             "",
             f"- grid: {len(g['cornerMOSlv'])} MOS corners ({', '.join(g['cornerMOSlv'])}) x "
             f"{len(g['rc_pairings'])} RES/CAP pairings "
             f"({', '.join(q['cornerRES'] + '/' + q['cornerCAP'] for q in g['rc_pairings'])}) x "
             f"{len(g['temperatures_C'])} temperatures ({', '.join(f'{t:g}' for t in g['temperatures_C'])} C) x "
             f"{len(g['supplies_V'])} supplies ({', '.join(f'{v:g}' for v in g['supplies_V'])} V) = "
             f"{rep['n_points']} points",
             f"- run: {rep['run']['seconds']:.0f} s on {rep['run']['jobs']} parallel ngspice runs "
             f"({rep['run']['cores']} cores), INL on {', '.join(f'{q:g}' for q in rep['run']['inl_fC'])} fC",
             f"- points meeting every binding row: {rep['n_meet_all']} of {rep['n_points']}",
             f"- detector leakage at the typical point: {_threshold(rep.get('leak_threshold'))}",
             "", "## Worst point of each binding row, on each side", "",
             "| row | limit | side | worst point | value | verdict |", "|---|---|---|---|---|---|"]
    for key, sides in rep["worst"].items():
        row = table.rows[key]
        for side, w in sides.items():
            lines.append(f"| {key} | {row.limit_text()} | {side} | {w['point']} | {_v(w['value'])} | "
                         f"{'ok' if w['ok'] else 'MISS'} |")
    lines += ["", "Short set for CI (the worst points above, [pvt.short] in spec/channel.toml): "
              + ", ".join(rep["short_set"]), "", "## Misses per row", "",
              "| row | points missing it |", "|---|---|"]
    lines += [f"| {k} | {n} of {rep['n_points']} |" for k, n in rep["miss_counts"].items()]
    lines += ["", "## Every miss", "", "| point | row | value | reason |", "|---|---|---|---|"]
    lines += [f"| {m['point']} | {m['row']} | {_v(m['value'])} | {m['note']} |" for m in rep["misses"]]
    hs = rep["headroom_summary"]
    lim = table.headroom_min_V * 1e3
    lines += ["", "## Headroom: the three tightest devices at every point", "",
              f"|V_DS| - |V_DSsat| (PSP vdss) of every MOS but the diode-connected ones; limit {lim:.0f} mV "
              "(doc/adr/0010). "
              f"Least margin: {hs['worst_device']} {hs['worst_margin_V'] * 1e3:.0f} mV at {hs['worst_point']}; "
              f"points below the limit: {len(hs['below_limit'])} of {rep['n_points']}.", "",
              "| point | tightest | second | third |", "|---|---|---|---|"]
    lines += [f"| {n} | " + " | ".join(f"{d} {v * 1e3:.0f} mV" for d, v in r["tightest"]) + " |"
              for n, r in rep["headroom"].items()]
    return "\n".join(lines)
