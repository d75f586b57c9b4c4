"""The window bench: what reference current the channel tolerates.

The bias block's tap-current row ([rows.tap_current] of spec/bias.toml) is a window
[low, high]. It is only a spec if the channel meets its own rows anywhere in it, so
this bench runs the channel alone (its schematic, fed by an ideal reference source)
at each edge of the window, at every point of the channel's short set: the
step-charge transient (gain, peaking time, power), .noise (ENC, dynamic range), INL
on the PVT sweep's charges ([pvt].sweep_inl_fC) and the headroom rule. A point
passes an edge when every binding row is met -- or missed only where the row's ADR
explains the miss (the same rule as the unmet list) -- and no device is below the
headroom limit.

    run(dut, cell, table, edges_A, run_root, subckt[, points]) -> {"edges_uA", "points": {edge: {point: ..}}, "ok"}
"""
from pathlib import Path

from ..spec import check
from . import headroom, suite


def _judge(table, point, vals: dict) -> list:
    """(row, value, verdict) per binding row: "ok", "explained" (a measured miss that
    doc/adr explains) or "FAIL"; a value never measured (None, NaN) is a FAIL whatever
    an ADR says: an explanation covers a figure, not a missing one."""
    out = []
    for row in table.binding():
        if not row.gated:
            continue
        v = vals.get(row.key)
        if row.derived_from and v is None:
            src = vals.get(row.derived_from)
            v = check.FORMULAS[row.formula](src, row) if check._finite(src) and src > 0 else None
        ok, _ = check.judge(row, v)
        measured = check._finite(v) or (isinstance(v, (list, tuple)) and all(check._finite(x) for x in v))
        out.append((row.key, v, "ok" if ok else ("explained" if measured and row.explanation(point) else "FAIL")))
    return out


def run(dut, cell, table, edges_A, run_root, subckt, points=None) -> dict:
    """points: default the short set."""
    res = {"edges_uA": [e * 1e6 for e in edges_A], "points": {}, "limit_mV": table.headroom_min_V * 1e3}
    pts = points or table.short_set()
    for e in edges_A:
        tag = f"{e * 1e6:g}uA"
        recs, _ = suite.run_points(lambda pt: dut, cell, table, "pre", pts, Path(run_root) / tag,
                                   inl_charges=table.pvt["sweep_inl_fC"], i_ref=e,
                                   label=f"window {tag} ({len(pts)} points)")
        hr = headroom.run_points(lambda pt: dut, cell, table, pts, "pre", Path(run_root) / tag / "hr", subckt,
                                 i_ref=e, op_root=Path(run_root) / tag)
        per = {}
        for pt in pts:
            vals = {r["row"]: r["value"] for r in recs if r["corner"] == pt.name}
            rows = _judge(table, pt, vals)
            h = hr[pt.name]
            per[pt.name] = {"rows": rows, "tightest": h["tightest"], "headroom_ok": h["ok"],
                            "ok": h["ok"] and all(v != "FAIL" for _, _, v in rows)}
        res["points"][tag] = per
    res["ok"] = all(r["ok"] for per in res["points"].values() for r in per.values())
    return res


def report_lines(res: dict) -> list:
    edges = ", ".join(f"{e:g} uA" for e in res["edges_uA"])
    lines = [f"window bench: the channel alone on an ideal reference at {edges}, every short-set point: "
             f"every binding row (explained misses allowed, as on the unmet list) and headroom >= "
             f"{res['limit_mV']:.0f} mV -> {'ok' if res['ok'] else 'FAIL'}"]
    for tag, per in res["points"].items():
        w = max(len(n) for n in per)
        for name, r in per.items():
            vals = "  ".join(f"{k} {('%.4g' % v) if check._finite(v) else 'none'}"
                             + ("" if verdict == "ok" else f" {verdict}") for k, v, verdict in r["rows"])
            dev, m = r["tightest"][0]
            lines.append(f"  {tag:>7s} {name:{w}s}  {vals}  headroom {dev} {m * 1e3:.0f} mV  "
                         f"{'ok' if r['ok'] else 'FAIL'}")
    return lines
