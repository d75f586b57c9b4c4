"""The channel's noise budget per device, from ngspice's .noise, beside the sizing
code's figure for the same source (necsa.sizing.budget).

1. The .noise bench (necsa.benches.channel.noise_deck) prints, after the
   integration, every noise generator's output-referred total (V rms at `out`):
   one line per device and one per part of it (PSP's channel, flicker, gate
   currents..., the rppd body's thermal and 1/f, an R's thermal). device_totals
   reads the device lines only, so no part is counted twice (PSP's two `flicker`
   lines, one of them zero, included) and m1_parts splits the input device into
   its flicker, channel and gate-current parts, each line once.
2. Each device's ENC is its total over the transient's charge gain (as the ENC
   row: V rms / (gain q)); an extracted device drawn as fingers (MM1__f0 ...)
   sums its fingers in quadrature, and the extracted wiring resistors
   (rpar_*) form one entry. Devices group into the sizing code's sources
   (necsa.sizing.budget.SOURCES); what no source holds is listed as not modelled.
3. The checks: the per-device sum in quadrature against the bench's total ENC
   (SUM_TOL: the generators are independent, so their powers add; a class of
   generator the parser missed shows here), and each source's ngspice figure
   against the sizing code's within FACTOR, or both under FLOOR of the total.

FACTOR = 1.5: the sizing code refers each source by one first-order transfer
(ideal mirrors, the ideal CR-RC, a two-pole amplifier; no induced gate noise, no
parasitic C beyond the input device's) and the ratios it shows at typical run
from 0.7 to 1.05; a source off by a factor of 2 in ENC (4 in power) fails.
FLOOR = 0.10: a source under a tenth of the total ENC on both sides moves the
total by under 0.5 % and passes without the factor.
"""
import json
import math
import re
from pathlib import Path

FACTOR = 1.5
FLOOR = 0.10
SUM_TOL = 0.01

_DEV = re.compile(r"^onoise_total_n\.(\S+?)\.(n?sg13_lv_[np]mos|nr1)\s*=\s*(\S+)\s*$", re.M)
_RES = re.compile(r"^onoise_total_r\.(\S+?)\s*=\s*(\S+)\s*$", re.M)
_R_PART = re.compile(r"_(thermal|1overf)$")
_PART = re.compile(r"^onoise_total_n\.(\S+?)\.(n?sg13_lv_[np]mos)_(\S+)\s*=\s*(\S+)\s*$", re.M)
_TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$", re.M)


class BudgetError(RuntimeError):
    """A .noise log the budget cannot be read from."""


def _num(text, where):
    try:
        return float(text)
    except ValueError:
        raise BudgetError(f"{where}: {text!r} is not a number") from None


def device_totals(log: str) -> dict:
    """{instance path: V rms at out} of every noise-generating device of a .noise
    log (its `print all` of the integrated plot): the kit MOS and rppd lines by
    their model's name, ngspice's own resistors (the cmim's series r1, extracted
    wiring) by their name without a part suffix."""
    out = {}
    for m in _DEV.finditer(log):
        out[m.group(1)] = _num(m.group(3), m.group(0))
    for m in _RES.finditer(log):
        if not _R_PART.search(m.group(1)):
            out["r:" + m.group(1)] = _num(m.group(2), m.group(0))
    if not out:
        raise BudgetError("no device totals in the .noise log (no `print all` of the integrated plot?)")
    return out


def total(log: str) -> float:
    m = _TOTAL.search(log)
    if not m:
        raise BudgetError("no onoise_total line in the .noise log")
    return _num(m.group(1), m.group(0))


def device_name(path: str, stage: str) -> str:
    """The schematic's device name (lower case) of an instance path of the bench:
    x1.xm1 -> m1; the extracted x1.xmm1__f3 -> m1 (the extraction doubles the
    device letter and numbers the fingers, and a cap's further plates, __p1); the cmim's series resistor
    r:x1.xccf.r1 -> cf; the bias block's xb.xmmn1__f0 -> xb.mn1; the extracted
    wiring r:x1.rpar_12 -> "wiring R" (another plain resistor r:x1.r7 -> r7); the
    bench's loads of the other taps (xlt1_m5t...) -> "xl:" and their name."""
    p = path[2:] if path.startswith("r:") else path
    parts = p.split(".")
    top = parts[0]
    if top.startswith("xl"):
        return "xl:" + top[2:]
    if len(parts) < 2:
        raise BudgetError(f"device path {path!r} is not inside the DUT")
    inner = parts[1]
    if path.startswith("r:") and len(parts) == 2:
        # ngspice's own resistor in the DUT: the extraction's wiring (rpar_*), or
        # one of the netlist's (by its name)
        name = "wiring R" if inner.startswith("rpar") else inner
        return name if top == "x1" else f"{top}.{name}"
    name = re.sub(r"__[fp]\d+$", "", inner)
    if not name.startswith("x"):
        raise BudgetError(f"device path {path!r}: {inner!r} is not a subcircuit instance")
    name = name[1:]
    if stage == "post":
        if len(name) < 2 or name[0] != name[1]:
            raise BudgetError(f"extracted device {inner!r} does not carry the extraction's doubled letter")
        name = name[1:]
    return name if top == "x1" else f"{top}.{name}"


def enc_by_device(log: str, gain: float, stage: str) -> dict:
    """{device: ENC e-}: each device's output noise over gain x q, its fingers in
    quadrature."""
    from .channel import Q_E
    acc = {}
    for path, v in device_totals(log).items():
        n = device_name(path, stage)
        acc[n] = acc.get(n, 0.0) + v * v
    return {n: math.sqrt(v2) / (gain * Q_E) for n, v2 in acc.items()}


def m1_parts(log: str, gain: float, stage: str) -> dict:
    """The input device's ENC by part (its fingers together): "M1 1/f" (flicker
    lines), "gate leakage" (gate-current shot noise: igs, igd) and "M1 thermal"
    (the channel noise and the rest: idid, igig, rgate, junctions...)."""
    from .channel import Q_E
    acc = {"M1 thermal": 0.0, "M1 1/f": 0.0, "gate leakage": 0.0}
    seen = False
    for m in _PART.finditer(log):
        if device_name(m.group(1), stage) != "m1":
            continue
        seen = True
        part, v = m.group(3), _num(m.group(4), m.group(0))
        key = "M1 1/f" if part.startswith("flicker") else "gate leakage" if part in ("igs", "igd") else "M1 thermal"
        acc[key] += v * v
    if not seen:
        raise BudgetError("no part lines of the input device M1 in the .noise log")
    return {k: math.sqrt(v) / (gain * Q_E) for k, v in acc.items()}


def _member(device: str, patterns) -> bool:
    for pat in patterns:
        if pat.endswith("*"):
            if device.startswith(pat[:-1]):
                return True
        elif device == pat:
            return True
    return False


def by_source(dev_enc: dict) -> tuple:
    """({source: ENC e-} over necsa.sizing.budget.SOURCES, {device: ENC e-} of the
    devices no source holds)."""
    from ..sizing.budget import SOURCES
    src, rest = {}, dict(dev_enc)
    for name, patterns, _ in SOURCES:
        members = [d for d in dev_enc if _member(d, patterns)]
        src[name] = math.sqrt(sum(dev_enc[d] ** 2 for d in members))
        for d in members:
            rest.pop(d, None)
    return src, rest


def pair_ok(sim: float, hand: float, total_enc: float, factor=FACTOR, floor=FLOOR) -> tuple:
    """(ok, ratio hand/sim, how): within the factor either way, or both under the
    floor (a fraction of the total ENC). A missing, negative or non-finite figure
    fails."""
    try:
        ratio = hand / sim
    except (TypeError, ZeroDivisionError):
        ratio = float("nan")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x >= 0 for x in (sim, hand, total_enc)):
        return False, float("nan"), "missing"
    if math.isfinite(ratio) and 1 / factor <= ratio <= factor:
        return True, ratio, "within factor"
    if sim < floor * total_enc and hand < floor * total_enc:
        return True, ratio, "both under floor"
    return False, ratio, "outside factor"


def sum_ok(dev_enc: dict, total_enc: float, tol=SUM_TOL) -> tuple:
    """(ok, ratio): the per-device ENCs in quadrature against the bench's total."""
    s = math.sqrt(sum(v * v for v in dev_enc.values()))
    ratio = s / total_enc if total_enc else float("nan")
    return (math.isfinite(ratio) and abs(ratio - 1) <= tol), ratio


def worst_point(enc_by_point: dict) -> str:
    """The point of greatest ENC; a missing or non-finite ENC is an error."""
    if not enc_by_point:
        raise BudgetError("no ENC at any point to pick the worst from")
    bad = [n for n, v in enc_by_point.items() if not (isinstance(v, (int, float)) and math.isfinite(v))]
    if bad:
        raise BudgetError(f"no ENC at {', '.join(bad)}")
    return max(enc_by_point, key=lambda n: enc_by_point[n])


def table(log: str, gain: float, stage: str, total_enc: float, hand: dict) -> dict:
    """One stage and point: the per-device ENCs, the sources (ngspice beside the
    sizing's, with the verdict), the input device's parts, the unmodelled rest
    and the sum check. hand: {"by_source": .., "parts": .., "enc": ..} of
    necsa.sizing.budget.Budget."""
    dev = enc_by_device(log, gain, stage)
    src, rest = by_source(dev)
    from ..sizing.budget import SOURCES
    pats = {name: patterns for name, patterns, _ in SOURCES}
    rows = []
    for name, sim in src.items():
        h = hand["by_source"].get(name)
        ok, ratio, how = pair_ok(sim, h, total_enc)
        members = {d: v for d, v in sorted(dev.items(), key=lambda kv: -kv[1]) if _member(d, pats[name])}
        rows.append({"source": name, "ngspice_e": sim, "sizing_e": h, "ratio": ratio, "ok": ok, "how": how,
                     "devices": members})
    m1 = m1_parts(log, gain, stage)
    for k, v in m1.items():
        h = hand["parts"].get(k)
        ok, ratio, how = pair_ok(v, h, total_enc)
        rows.append({"source": k, "ngspice_e": v, "sizing_e": h, "ratio": ratio, "ok": ok, "how": how, "part_of": "M1"})
    s_ok, s_ratio = sum_ok(dev, total_enc)
    return {"stage": stage, "total_e": total_enc, "sizing_total_e": hand["enc"], "rows": rows,
            "unmodelled": dict(sorted(rest.items(), key=lambda kv: -kv[1])),
            "unmodelled_e": math.sqrt(sum(v * v for v in rest.values())),
            "devices": dict(sorted(dev.items(), key=lambda kv: -kv[1])),
            "sum_ok": s_ok, "sum_ratio": s_ratio}


LEVELS = {"v_a1": "v(x1.a1)", "v_cn": "v(x1.vcn)", "v_csa": "v(csa)", "v_in": "v(in)", "v_sin": "v(x1.sin)"}


def node_levels(dut_file, cell, run_dir, corner, cond) -> dict:
    """The DC levels (V) of the channel's nodes the model's devices sit between,
    from the op of the same bench frame."""
    from .. import spice
    from .channel import _frame
    ctrl = ".control\nop\n" + "\n".join(spice.echo(k, v) for k, v in LEVELS.items()) + "\n.endc\n.end\n"
    return spice.run(_frame(dut_file, cell, corner, cond, "") + ctrl, Path(run_dir), "levels")


def point_op(p: dict, table_, point, run_dir):
    """The model's Op (necsa.sizing.budget.Op) of the channel as drawn at one point:
    the op of the schematic system there (each device's current, the node levels)."""
    from . import analytic, suite
    from ..blocks.channel import dut
    from ..sizing import budget as B
    d = Path(run_dir)
    cond = suite.conditions(table_, point)
    op = analytic.op_params(dut(p, "pre"), p["cell"], d / "op", point.sections, names=B.OP_DEVICES, cond=cond)
    op.update(node_levels(dut(p, "pre"), p["cell"], d / "levels", point.sections, cond))
    return B.op_from_sim(op, vdd=point.vdd_V)


def point_inputs(p: dict, table_, point, run_dir) -> dict:
    """What the model needs at one point besides the devices' sizes: the as-drawn
    channel's Op there (point_op), its lone passives, the bias block's tap noise,
    and the characterizers at the point's corner and temperature (and the weak-
    inversion one at typical, 27 C: necsa.sizing.budget.characterize_devices)."""
    from . import analytic
    from ..blocks.channel import bias_paths
    from ..netlist.channel import channel
    from ..sizing import budget as B
    d = Path(run_dir)
    return {"op": point_op(p, table_, point, d),
            "pas": B.passives_from(analytic.passive_values(channel(), d / "passives", point.sections, point.temp_C)),
            "tap": B.tap_noise(bias_paths(p)["spice"], d / "tap", point.sections, point.temp_C, point.vdd_V),
            "chz": B.Characterizer(d / "devices", point.sections, point.temp_C),
            "chz_weak": B.Characterizer(d / "devices_wi", "typical", 27.0)}


def hand_at_point(p: dict, table_, point, run_dir) -> dict:
    """The sizing code's budget (necsa.sizing.budget) of the channel as drawn at one
    point (point_inputs: its op, passives, devices and the bias tap there)."""
    from ..netlist.channel import ChannelParams
    from ..sizing import budget as B
    x = point_inputs(p, table_, point, run_dir)
    geo, o = ChannelParams(), x["op"]
    dev = B.characterize_devices(B.device_specs(geo, o), o, x["chz"], x["chz_weak"])
    c = table_.conditions
    b = B.budget(geo.n_pz, o, x["pas"], dev, x["tap"], c["c_det_pF"] * 1e-12, c["peaking_us"] * 1e-6, point.temp_C)
    return {"by_source": b.by_source, "parts": b.parts, "enc": b.enc, "split": b.split, "f_u": b.f_u}


def run(p: dict, table_) -> dict:
    """The budget at the typical point and at each stage's worst-ENC point of the
    short set, pre- and post-layout, from the benches' .noise logs and raw records
    (raw.json) -> noise_budget.json. A point whose record or log is missing is
    listed under "missing" (the gate fails on it)."""
    from ..blocks.base import load
    from .suite import enc
    raw = load(p["raw"])
    res = {"factor": FACTOR, "floor": FLOOR, "sum_tol": SUM_TOL, "tables": [], "missing": []}
    hands = {}
    for stage in ("pre", "post"):
        r = raw.get(stage, {})
        encs = {}
        for pt in table_.short_set():
            tr, nz = r.get(f"{pt.name}/tran"), r.get(f"{pt.name}/noise")
            encs[pt.name] = enc(nz, tr) if tr and nz else float("nan")
        missing = [n for n, v in encs.items() if not math.isfinite(v)]
        if missing:
            res["missing"] += [f"{stage} {n}" for n in missing]
            continue
        worst = worst_point(encs)
        res[f"worst_{stage}"] = worst
        for name in dict.fromkeys((table_.typical().name, worst)):
            pt = table_.point(name)
            log_file = Path(p["runs"]) / stage / name / "noise" / "noise.out"
            if not log_file.exists():
                res["missing"].append(f"{stage} {name}: {log_file}")
                continue
            if name not in hands:
                hands[name] = hand_at_point(p, table_, pt, Path(p["runs"]) / "budget" / name)
            t = table(log_file.read_text(), r[f"{name}/tran"]["gain"], stage, encs[name], hands[name])
            t["point"] = name
            t["role"] = "typical" if name == table_.typical().name else "worst ENC of the short set"
            res["tables"].append(t)
    res["ok"] = not res["missing"] and bool(res["tables"]) and all(
        t["sum_ok"] and all(row["ok"] for row in t["rows"]) for t in res["tables"])
    (Path(p["dir"]) / "noise_budget.json").write_text(json.dumps(res, indent=1, default=float))
    return res


def report_lines(res: dict) -> list:
    lines = []
    for t in res["tables"]:
        lines.append(f"{t['stage']} {t['point']} ({t['role']}): ENC {t['total_e']:.1f} e- from the .noise bench, "
                     f"per-device sum {t['sum_ratio'] * t['total_e']:.1f} e- ({'agrees' if t['sum_ok'] else 'DISAGREES'}"
                     f" within {res['sum_tol']:.0%}); sizing code {t['sizing_total_e']:.1f} e-")
        lines.append(f"  {'source':18s} {'ngspice e-':>10s} {'sizing e-':>10s} {'sizing/ngspice':>14s}  verdict")
        for row in t["rows"]:
            name = ("  " if row.get("part_of") else "") + row["source"]
            h = row["sizing_e"]
            lines.append(f"  {name:18s} {row['ngspice_e']:10.1f} {h if h is None else format(h, '10.1f'):>10s} "
                         f"{row['ratio']:14.2f}  {row['how'] if row['ok'] else 'FAILS: ' + row['how']}")
            devs = [(k, v) for k, v in row.get("devices", {}).items() if v >= 0.05]
            if len(devs) > 1:
                more = len(devs) - 8
                lines.append(f"  {'':18s}   devices: " + ", ".join(f"{k} {v:.1f}" for k, v in devs[:8])
                             + (f", ... ({more} more)" if more > 0 else ""))
        top = ", ".join(f"{k} {v:.1f}" for k, v in list(t["unmodelled"].items())[:6])
        lines.append(f"  {'not modelled':18s} {t['unmodelled_e']:10.1f}  ({top}{', ...' if len(t['unmodelled']) > 6 else ''})")
        lines.append("")
    for m in res["missing"]:
        lines.append(f"MISSING: {m}: the noise budget cannot be judged there")
    lines.append(f"factor {res['factor']:g} either way, or both under {res['floor']:.0%} of the total ENC "
                 f"(necsa.benches.noise_budget): {'every source agrees' if res['ok'] else 'NOT every source agrees'}")
    return lines
