"""The detector-leakage table: gain, peaking time, the DC levels of `out` and `csa`
and ENC at every leakage point ([leakage] of spec/channel.toml), from the pre-layout
bench results. Gain and peaking are judged against their rows; ENC (with the
leakage's own shot noise, 2 q I) is printed as a stretch figure.
"""
from pathlib import Path

from ..spec import check
from .suite import enc


def rows(raw_pre: dict, table, raw_post: dict = None) -> list:
    """One dict per leakage point, in the table's order (with the post-layout gain
    and peaking time where raw_post has the point)."""
    out = []
    for pt in table.leakage_points():
        tr, nz = raw_pre[f"{pt.name}/tran"], raw_pre[f"{pt.name}/noise"]
        gain = tr["gain"] * 1e-12
        peak = tr["t_peak"] * 1e6 if tr["pulse"] else None
        r = {"point": pt.name, "base": pt.name.rsplit(".leak", 1)[0], "leak_nA": pt.leak_nA,
             "gain": gain, "peaking": peak, "v_out": tr["v_base"], "v_csa": tr["v_csa"],
             "enc": enc(nz, tr) if tr["pulse"] else None,
             "gain_ok": check.judge(table.rows["gain"], gain)[0],
             "peaking_ok": check.judge(table.rows["peaking"], peak)[0]}
        tp = (raw_post or {}).get(f"{pt.name}/tran")
        if tp:
            r["gain_post"] = tp["gain"] * 1e-12
            r["peaking_post"] = tp["t_peak"] * 1e6 if tp["pulse"] else None
            r["gain_post_ok"] = check.judge(table.rows["gain"], r["gain_post"])[0]
            r["peaking_post_ok"] = check.judge(table.rows["peaking"], r["peaking_post"])[0]
        out.append(r)
    return out


def first_gain_miss(rs: list, base: str):
    """The smallest leakage of the signal's polarity at `base` whose gain misses its row."""
    miss = sorted(r["leak_nA"] for r in rs if r["base"] == base and r["leak_nA"] >= 0 and not r["gain_ok"])
    return miss[0] if miss else None


def table_text(raw_pre: dict, table, raw_post: dict = None) -> str:
    rs = rows(raw_pre, table, raw_post)
    f = lambda v, fmt: "no pulse" if v is None else format(v, fmt)
    mark = lambda ok: "ok" if ok else "FAIL"
    post = lambda r, k, fmt: f"{f(r[k], fmt)} {mark(r[k + '_ok'])}" if k in r else "-"
    head = ["point", "I_leak nA", "gain mV/fC", "peaking us", "gain post", "peaking post",
            "V(out) V", "V(csa) V", "ENC e- (stretch)"]
    lines = [head] + [[r["point"], f"{r['leak_nA']:+g}", f"{r['gain']:.3g} {mark(r['gain_ok'])}",
                       f"{f(r['peaking'], '.3f')} {mark(r['peaking_ok'])}", post(r, "gain_post", ".3g"),
                       post(r, "peaking_post", ".3f"), f"{r['v_out']:.3f}",
                       f"{r['v_csa']:.3f}", f(r["enc"], ".0f")] for r in rs]
    widths = [max(len(x[i]) for x in lines) for i in range(len(head))]
    text = ["  ".join(x.ljust(w) for x, w in zip(ln, widths)).rstrip() for ln in lines]
    typ = table.typical().name
    first = first_gain_miss(rs, typ)
    text.append("+ draws the current from `in` (the signal's polarity); V(out) is the baseline; ENC "
                "includes the leakage's shot noise 2 q I; gain and peaking (pre and post) are judged "
                "against their rows")
    text.append("gain row first missed at the typical point, among the listed leakages, at: "
                + (f"none up to {max(table.leakage['typical_nA']):g} nA" if first is None else f"{first:g} nA")
                + " (`make pvt` bisects the edge: doc/reports/pvt.md)")
    return "\n".join(text)


def gain_threshold(dut, cell, table, run_root, hi_nA=None, steps=10) -> dict:
    """The smallest leakage (signal polarity) at the typical point at which the gain
    row is missed, found by bisection between 0 and hi_nA (default: the largest
    [leakage].typical_nA) in a fixed number of transients. Returns
    {"lo_nA": met, "hi_nA": missed (None: met up to hi_nA), "steps": n}."""
    from dataclasses import replace
    from . import channel as b
    from .suite import conditions
    typ = table.typical()
    row = table.rows["gain"]
    cond = conditions(table, typ)

    def met(i_nA, k):
        r = b.run_tran(dut, cell, Path(run_root) / "leak_threshold" / f"s{k:02d}", typ.sections,
                       replace(cond, i_leak=i_nA * 1e-9))
        return bool(check.judge(row, r["gain"] * 1e-12)[0])

    lo, hi = 0.0, float(hi_nA if hi_nA is not None else max(table.leakage["typical_nA"]))
    if met(hi, 0):
        return {"lo_nA": hi, "hi_nA": None, "steps": 1}
    for k in range(1, steps + 1):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if met(mid, k) else (lo, mid)
    return {"lo_nA": lo, "hi_nA": hi, "steps": steps + 1}
