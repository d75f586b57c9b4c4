"""Every reported figure held against an independent calculation or simulation.

- gain (transient) vs Q/C_f through the CSA times the shaper's analytic CR-RC
  peak, with the finite-gain corrections from op-point gm/gds and lone-passive R, C
  (necsa.benches.analytic.hand_gain): within GAIN_TOL;
- peaking time (transient) vs the analytic CR-RC peak time: within PEAK_TOL;
- ENC from .noise vs the sizing code's estimate (necsa.sizing.hand): within ENC_TOL,
  and the input device's own share of the .noise total vs the sizing's M1 terms;
- power (transient op) vs the supply current of a separate .op bench;
- INL vs the INL of ngspice's own `meas` amplitudes through a separate fit.

Each tolerance passes the design's real modelling gaps (a few %) and fails a
factor of 2, a swapped sign or edge, and a min taken for a max; tests plant each.
"""
import json
import math
from pathlib import Path

GAIN_TOL = 0.10
PEAK_TOL = 0.15
ENC_TOL = 0.30
M1_TOL = 0.25
POWER_TOL = 0.02
INL_TOL = 0.10


def agree(value, ref, tol) -> tuple:
    """(ok, ratio): value/ref within [1 - tol, 1 + tol]; a negative or non-finite
    ratio never agrees."""
    try:
        ratio = value / ref
    except (TypeError, ZeroDivisionError):
        return False, float("nan")
    ok = math.isfinite(ratio) and (1 - tol) <= ratio <= (1 + tol)
    return ok, ratio


def check_gain(tran: dict, hand: dict) -> tuple:
    """tran: run_tran's dict (gain = amplitude/charge of the negative-going pulse)."""
    return agree(tran["gain"], hand["gain"], GAIN_TOL)


def check_peaking(tran: dict, hand: dict) -> tuple:
    return agree(tran["t_peak"], hand["t_peak"], PEAK_TOL)


def check_enc(enc_noise: float, design: dict) -> tuple:
    return agree(enc_noise, design["enc_pred"], ENC_TOL)


def check_m1(noise: dict, tran: dict, design: dict) -> tuple:
    from .channel import Q_E
    m1 = noise["contrib"]["xm1"] / (tran["gain"] * Q_E)
    parts = design["enc_parts"]
    ref = math.hypot(parts["M1 thermal"], parts["M1 1/f"])
    return agree(m1, ref, M1_TOL)


def check_power(tran: dict, power_op: dict) -> tuple:
    return agree(tran["power"], power_op["power"], POWER_TOL)


def inl_from_meas(raw_stage: dict, corner: str) -> float:
    """INL (%) from ngspice's own `meas ... min` amplitudes (not the waveform
    parabola the bench uses), through a separate least-squares line."""
    import numpy as np
    from .suite import INL_CHARGES_FC
    q = np.array(INL_CHARGES_FC) * 1e-15
    a = np.array([raw_stage[f"{corner}/inl_q{x:g}"]["amp_meas"] for x in INL_CHARGES_FC])
    A = np.vstack([q, np.ones_like(q)]).T
    coef, *_ = np.linalg.lstsq(A, a, rcond=None)
    return float(100 * np.max(np.abs(a - A @ coef)) / np.max(np.abs(a)))


def check_inl(inl_pct: float, inl_meas: float) -> tuple:
    return agree(inl_pct, inl_meas, INL_TOL)


def run_checks(p: dict, table, corners=None) -> list:
    """Run the independent sims (lone passives, op points, a separate .op for
    power) and compare with the recorded bench results in build/raw.json."""
    from ..netlist.channel import channel
    from . import analytic, channel as b
    raw = json.loads(Path(p["raw"]).read_text())
    design = json.loads((Path(p["sizing"]) / "design.json").read_text())
    from ..flow import CELL as cell
    s = channel(name=cell)
    rows = []
    corners = corners or list(table.corners)
    for stage in ("pre", "post"):
        if stage not in raw:
            continue
        for name in corners:
            key = f"{name}/tran"
            if key not in raw[stage]:
                continue
            sec = table.corners[name].sections
            d = Path(p["root"]) / "runs" / "checks" / name
            pas = analytic.passive_values(s, d / "passives", sec)
            op = analytic.op_params(p["spice"], cell, d / "op", sec)
            hand = analytic.hand_gain(op, pas, table.conditions["c_det_pF"] * 1e-12, design["c_in"])
            tr = raw[stage][key]
            nz = raw[stage][f"{name}/noise"]
            rows.append((stage, name, "gain mV/fC", tr["gain"] * 1e-12, hand["gain"] * 1e-12, *check_gain(tr, hand)))
            rows.append((stage, name, "peaking us", tr["t_peak"] * 1e6, hand["t_peak"] * 1e6, *check_peaking(tr, hand)))
            dut = p["spice"] if stage == "pre" else Path(p["pex"]) / f"{cell}_pex.spice"
            pw = b.run_power(dut, cell, d / f"power_{stage}", sec)
            rows.append((stage, name, "power mW", tr["power"] * 1e3, pw["power"] * 1e3, *check_power(tr, pw)))
            enc = nz["onoise_total"] / (tr["gain"] * b.Q_E)
            rows.append((stage, name, "ENC e-", enc, design["enc_pred"], *check_enc(enc, design)))
            il = raw[stage][f"{name}/inl"]["inl_pct"]
            im = inl_from_meas(raw[stage], name)
            rows.append((stage, name, "INL %", il, im, *check_inl(il, im)))
            if stage == "pre" and table.corners[name].role == "typical":
                ok, r = check_m1(nz, tr, design)
                m1 = nz["contrib"]["xm1"] / (tr["gain"] * b.Q_E)
                rows.append((stage, name, "ENC of M1 e-", m1, m1 / r if r else float("nan"), ok, r))
    return rows


def report(p: dict, table) -> tuple:
    rows = run_checks(p, table)
    lines = [f"{'stage':5s} {'corner':8s} {'figure':14s} {'bench':>10s} {'independent':>12s} {'ratio':>7s}  verdict"]
    for stage, corner, what, v, ref, ok, r in rows:
        lines.append(f"{stage:5s} {corner:8s} {what:14s} {v:10.4g} {ref:12.4g} {r:7.3f}  {'agrees' if ok else 'DISAGREES'}")
    ok_all = bool(rows) and all(r[5] for r in rows)
    lines.append(f"independent checks: {sum(r[5] for r in rows)} of {len(rows)} agree"
                 f" (gain within {GAIN_TOL:.0%}, peaking {PEAK_TOL:.0%}, ENC {ENC_TOL:.0%}, M1 {M1_TOL:.0%},"
                 f" power {POWER_TOL:.0%}, INL {INL_TOL:.0%})")
    return "\n".join(lines), ok_all
