"""Every reported figure held against an independent calculation or simulation.

- gain and peaking time (transient) vs the impulse response computed from the
  channel's small-signal AC transfer at the same op point (an independent
  simulation, necsa.benches.analytic.ac_impulse): within GAIN_AC_TOL, PEAK_AC_TOL;
- gain (transient) vs Q/C_f through the CSA times the shaper's analytic CR-RC
  peak, with the finite-gain corrections from op-point gm/gds and lone-passive R, C
  (necsa.benches.analytic.hand_gain): within GAIN_TOL; peaking time vs the analytic
  CR-RC peak time: within PEAK_TOL. Applied where the hand model's premise holds
  (every signal device saturated); elsewhere the report says which is not;
- ENC from .noise vs the sizing code's estimate (necsa.sizing.hand, as_drawn.json)
  at the typical point (the hand analysis is written for it): within ENC_TOL, and
  the input device's own share of the .noise total vs the sizing's M1 terms; at
  every point the .noise total vs the same spectrum integrated here (numpy); the
  noise budget's per-device ENCs in quadrature vs the .noise total ENC
  (necsa.benches.noise_budget.SUM_TOL);
- at the typical point's leakage points, ENC from .noise vs the sizing code's
  (necsa.sizing.hand.enc_at_leakage: the reset's and the leakage's shot noise
  added), within ENC_TOL;
- at a leakage point, the leakage's shot noise in the .noise bench vs 2 q I through
  the hand CR-RC (necsa.benches.analytic.enc_parallel); where the channel gives no
  pulse, the CSA output's rail stands in for the hand gain;
- power (transient op) vs the supply current of a separate .op bench; the power
  row carries a quarter of the bias block's current, and that current, read on the
  system bench, vs the bias block's own DC bench at the same point (BIAS_SHARE_TOL);
- the pole-zero cancellation ([pole_zero] of the spec): at its leakages of the
  typical point a long transient's undershoot after the peak stays under
  undershoot_max_pct of the amplitude (a gate: a mis-sized copy fails it);
- headroom: at each short-set point (pre) the three tightest devices' V_DS from the
  model against the node voltages of the same .op (within VDS_TOL);
- at every leakage point the adaptive reset's small-signal resistance, MF simulated
  alone at the channel's op-point voltages, vs n U_T / I_f by hand: within RESET_TOL;
- INL vs the INL of ngspice's own `meas` amplitudes through a separate fit.

Each tolerance passes the design's real modelling gaps (a few %) and fails a
factor of 2, a swapped sign or edge, and a min taken for a max; tests plant each.
A point, stage or record a check needs and does not find (a transient, a noise run,
the headroom record, the bias block's DC record) is a failing row that names it:
a missing input never shrinks the checks to those that agree.
"""
import json
import math
from dataclasses import replace
from pathlib import Path

from .noise_budget import SUM_TOL
from .suite import ENC_SLOPE_CDET_PF

GAIN_TOL = 0.10
PEAK_TOL = 0.15
ENC_TOL = 0.30
M1_TOL = 0.25
POWER_TOL = 0.02
INL_TOL = 0.10
INL_ABS = 0.004        # %: the resolution of the two INL methods (below), where they agree absolutely
NOISE_TOL = 0.05
GAIN_AC_TOL = 0.10     # the 3.2 fC transient vs the small-signal response: the channel's
PEAK_AC_TOL = 0.05     # own nonlinearity (up to ~5 % where it misses INL) must pass
SIGNAL_DEVICES = ("M1", "M3", "M4", "MF", "MI", "M5B", "M6A", "M7", "M8")   # the hand gain assumes them saturated
SHOT_TOL = 0.25
VDS_TOL = 0.01         # the same .op read two ways
RESET_TOL = 0.30       # MF alone vs n U_T / I_f: n is a hand figure (1.3); a factor of 2 fails
BIAS_SHARE_TOL = 0.03  # the taps into the channel loads (~0.5 V) vs held at 0.55 V: their output conductance
BUDGET_SUM_TOL = SUM_TOL   # the noise budget's per-device sum vs the .noise total (necsa.benches.noise_budget)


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


def check_gain_ac(tran: dict, ac: dict) -> tuple:
    """Transient gain vs the AC impulse response's (analytic.ac_impulse)."""
    return agree(tran["gain"], ac["gain"], GAIN_AC_TOL)


def check_peaking_ac(tran: dict, ac: dict) -> tuple:
    return agree(tran["t_peak"], ac["t_peak"], PEAK_AC_TOL)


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


def slope_pair(raw_stage: dict, point: str, design: dict) -> tuple:
    """(bench slope, sizing slope) in e-/pF: the least-squares slope over the fit's
    C_det range of the C_det sweep's ENC (the benches), and of the sizing model's
    ENC at the same C_det (as_drawn.json's enc_cdet)."""
    from .suite import cdet_sweep, slope_fit
    sw = cdet_sweep(raw_stage, point)
    c = [x["c_det_pF"] for x in sw]
    sim = slope_fit(c, [x["enc_e"] for x in sw])[0]
    ref = slope_fit(c, [design["enc_cdet"][f"{x:g}"] for x in c])[0]
    return sim, ref


def check_undershoot(u: dict, table) -> tuple:
    """(ok, ratio): the long transient's undershoot (%) under [pole_zero]'s limit;
    a pulse that is not there (no amplitude) never passes."""
    from .channel import AMP_MIN
    lim = table.pole_zero["undershoot_max_pct"]
    v = u.get("undershoot_pct", float("nan"))
    ok = math.isfinite(v) and u.get("amp", 0) >= AMP_MIN and v < lim
    return ok, v / lim if math.isfinite(v) else float("nan")


def check_power(tran: dict, power_op: dict) -> tuple:
    return agree(tran["power"], power_op["power"], POWER_TOL)


def inl_from_meas(raw_stage: dict, point: str) -> float:
    """INL (%) from ngspice's own `meas ... min` amplitudes (not the waveform
    parabola the bench uses), through a separate least-squares line."""
    import numpy as np
    charges = raw_stage[f"{point}/inl"]["charges_fC"]
    q = np.array(charges) * 1e-15
    a = np.array([raw_stage[f"{point}/inl_q{x:g}"]["amp_meas"] for x in charges])
    A = np.vstack([q, np.ones_like(q)]).T
    coef, *_ = np.linalg.lstsq(A, a, rcond=None)
    return float(100 * np.max(np.abs(a - A @ coef)) / np.max(np.abs(a)))


def check_inl(inl_pct: float, inl_meas: float) -> tuple:
    """INL_TOL relative, or within INL_ABS absolute: ngspice's `meas min` reads each
    amplitude on the transient's time points (at most 20 ns apart), off the peak by
    up to (10 ns / 1.5 us)^2 / 2 ~ 2e-5 of itself, a different amount per charge:
    up to ~0.002 % of full scale between the two methods (v3 measured 0.0019 against
    0.0037 % at fs, bcs/bcs, -40 C, 1.32 V, 250 times under the limit). INL_ABS is
    twice that; a factor of 2 above it is still caught."""
    ok, ratio = agree(inl_pct, inl_meas, INL_TOL)
    if not ok and all(isinstance(x, (int, float)) and math.isfinite(x) and x >= 0 for x in (inl_pct, inl_meas)):
        ok = abs(inl_pct - inl_meas) <= INL_ABS
    return ok, ratio


def enc_from_spectrum(run_dir) -> float:
    """Output noise (V rms) integrated here from the spectrum the .noise bench wrote
    (noise.txt: f, onoise V/sqrt(Hz)), by numpy's trapezoid rule on its own grid:
    a second integration of the same spectrum, independent of ngspice's total."""
    import numpy as np
    d = np.loadtxt(Path(run_dir) / "noise.txt")
    f, v = d[:, 0], d[:, 1]
    return float(np.sqrt(np.trapezoid(v * v, f)))


def check_noise_integral(noise: dict, run_dir) -> tuple:
    return agree(noise["onoise_total"], enc_from_spectrum(run_dir), NOISE_TOL)


def check_shot(noise: dict, noshot: dict, tran: dict, hand: dict, i_leak: float) -> tuple:
    """The leakage's shot noise in the .noise bench against the CR-RC hand figure:
    sqrt(ENC(with)^2 - ENC(without)^2) vs ENC of 2 q |I| through the hand shaper."""
    from .analytic import enc_parallel
    from .channel import Q_E
    sim = math.sqrt(max(noise["onoise_total"] ** 2 - noshot["onoise_total"] ** 2, 0.0)) / (tran["gain"] * Q_E)
    ref = enc_parallel(2 * Q_E * abs(i_leak), hand["tau1"], hand["tau2"] / hand["eta2"], hand["tau3"]) / Q_E
    return sim, ref, *agree(sim, ref, SHOT_TOL)


RAIL = 0.05     # V: a CSA output within this of a supply rail has no gain left
RAIL_GAIN_MAX = 0.5e12     # V/C (0.5 mV/fC): the most a railed CSA may still show as gain


def railed(tran: dict, vdd: float) -> bool:
    return tran["v_csa"] > vdd - RAIL or tran["v_csa"] < RAIL


def run_checks(p: dict, table) -> tuple:
    """Run the independent sims (lone passives, op points, AC impulse responses, a
    separate .op for power) at every point the benches ran, in parallel, and compare
    with build/raw.json. Returns (rows, notes); a row is
    (stage, point, figure, bench value, independent value, ok, ratio)."""
    from .. import pool
    from .suite import jobs
    from ..blocks.base import load
    raw = load(p["raw"])        # absent: every check lists its record missing; garbled: an error naming it
    design = json.loads((Path(p["sizing"]) / "as_drawn.json").read_text())
    plan = [("pre", pt) for pt in table.short_set() + table.leakage_points()]
    plan += [("post", pt) for pt in table.post_points()]
    nan = float("nan")
    missing = [(st, pt.name, f"MISSING transient record ({st})", nan, nan, False, nan)
               for st, pt in plan if f"{pt.name}/tran" not in raw.get(st, {})]
    plan = [(st, pt) for st, pt in plan if f"{pt.name}/tran" in raw.get(st, {})]
    with pool.processes(jobs()) as ex:
        done = list(ex.map(_point_checks, [(p, table, st, pt, raw[st], design) for st, pt in plan]))
    return missing + [r for rows, _ in done for r in rows] + budget_rows(p), [n for _, notes in done for n in notes]


def budget_rows(p: dict) -> list:
    """The noise budget's sum check (noise_budget.json): per stage and point, the
    per-device ENCs in quadrature against the .noise bench's total ENC; a missing
    record, or a stage the budget could not read, is a failing row."""
    from ..blocks.base import load
    nb = load(Path(p["dir"]) / "noise_budget.json")
    nan = float("nan")
    if not nb:
        return [("post", "-", "MISSING noise budget record", nan, nan, False, nan)]
    rows = [("-", m, "MISSING noise budget point", nan, nan, False, nan) for m in nb.get("missing", [])]
    for t in nb.get("tables", []):
        rows.append((t["stage"], t["point"], "ENC e- per-device sum (budget)", t["sum_ratio"] * t["total_e"],
                     t["total_e"], bool(t["sum_ok"]), t["sum_ratio"]))
    if not nb.get("tables"):
        rows.append(("-", "-", "MISSING noise budget tables", nan, nan, False, nan))
    return rows


def _point_checks(args) -> tuple:
    """The independent checks of one point and stage: (rows, notes)."""
    p, table, stage, pt, r, design = args
    from ..blocks.channel import dut as dut_of
    from ..netlist.channel import channel
    from . import analytic, channel as b, suite
    cell = p["cell"]
    rows, notes = [], []
    row = lambda what, v, ref, ok, ratio: rows.append((stage, pt.name, what, v, ref, ok, ratio))
    nan = float("nan")
    lack = lambda what: row(f"MISSING {what}", nan, nan, False, nan)
    cond = suite.conditions(table, pt)
    cond_dut = replace(cond, klu=stage == "post",       # KLU on the extracted DUT (not for .noise)
                       nodeset=suite.nodeset_of(p["runs"], stage, pt.name))    # the benches' op
    d = Path(p["runs"]) / "checks" / stage / pt.name
    pas = analytic.passive_values(channel(name=cell), d / "passives", pt.sections, pt.temp_C)
    # the hand model's op point: the schematic system, as the pre-layout benches ran it
    cond_pre = replace(cond, nodeset=suite.nodeset_of(p["runs"], "pre", pt.name))
    op = analytic.op_params(dut_of(p, "pre"), cell, d / "op", pt.sections, cond=cond_pre)
    hand = analytic.hand_gain(op, pas, table.conditions["c_det_pF"] * 1e-12, design["c_in"])
    tr, nz = r[f"{pt.name}/tran"], r.get(f"{pt.name}/noise")
    dut = dut_of(p, stage, pt)
    if not tr["pulse"] and railed(tr, pt.vdd_V):
        # no pulse: the CSA sits at a rail, where no small-signal model holds; the
        # rail is the independent evidence: what gain the bench still read must be
        # nil (ratio: the gain read over RAIL_GAIN_MAX)
        g = abs(tr["gain"]) if isinstance(tr.get("gain"), (int, float)) and math.isfinite(tr["gain"]) else nan
        row("gain mV/fC (no pulse, csa railed)", tr["gain"] * 1e-12, tr["v_csa"], g <= RAIL_GAIN_MAX,
            g / RAIL_GAIN_MAX)
    else:
        ac = analytic.ac_impulse(dut, cell, d / "ac", pt.sections, cond_dut)
        row("gain mV/fC vs AC impulse", tr["gain"] * 1e-12, ac["gain"] * 1e-12, *check_gain_ac(tr, ac))
        row("peaking us vs AC impulse", tr["t_peak"] * 1e6, ac["t_peak"] * 1e6, *check_peaking_ac(tr, ac))
        off = [n for n in SIGNAL_DEVICES if op.get(f"{n}.sat", 0.0) < 0]
        if not off:     # the hand model's premise: every signal device saturated
            row("gain mV/fC vs hand", tr["gain"] * 1e-12, hand["gain"] * 1e-12, *check_gain(tr, hand))
            row("peaking us vs hand", tr["t_peak"] * 1e6, hand["t_peak"] * 1e6, *check_peaking(tr, hand))
        else:
            notes.append(f"{stage} {pt.name}: hand gain not applied, {', '.join(off)} out of saturation")
    if nz is None:          # a post-layout leakage point: its transient only
        if not (stage == "post" and pt.role == "leakage"):
            lack(f"noise record ({stage})")
        return rows, notes
    run_dir = Path(p["runs"]) / stage / pt.name
    row("noise uV rms", nz["onoise_total"] * 1e6, enc_from_spectrum(run_dir / "noise") * 1e6,
        *check_noise_integral(nz, run_dir / "noise"))
    if pt.role == "leakage":
        if tr["pulse"] and pt.leak_nA:
            sim, ref, ok, ratio = check_shot(nz, r[f"{pt.name}/noise_noshot"], tr, hand, pt.leak_A)
            row("shot ENC e-", sim, ref, ok, ratio)
        t0 = table.typical()
        if tr["pulse"] and (pt.mos, pt.res, pt.cap, pt.temp_C, pt.vdd_V) == \
                (t0.mos, t0.res, t0.cap, t0.temp_C, t0.vdd_V):
            # ENC with the reset's and the leakage's shot noise vs the sizing code
            from ..sizing.hand import enc_at_leakage
            enc = nz["onoise_total"] / (tr["gain"] * b.Q_E)
            ref = enc_at_leakage(design, pt.leak_A)
            row("ENC e- (sizing, with leakage)", enc, ref, *agree(enc, ref, ENC_TOL))
        rs = analytic.reset_resistance_sim(dut, cell, d / "reset", pt.sections, cond_dut)
        r_hand = analytic.reset_resistance_hand(rs["i_f"], pt.temp_C)
        row("reset R_f Mohm vs n U_T/I", rs["r_f"] * 1e-6, r_hand * 1e-6, *agree(rs["r_f"], r_hand, RESET_TOL))
        if pt.name in {q.name for q in table.pole_zero_points()}:
            u = b.run_undershoot(dut, cell, d / "undershoot", pt.sections, cond_dut,
                                 table.pole_zero["t_stop_us"] * 1e-6)
            row("undershoot % (limit)", u["undershoot_pct"], table.pole_zero["undershoot_max_pct"],
                *check_undershoot(u, table))
        return rows, notes
    if stage == "pre":
        # headroom: the three tightest devices' V_DS, model vs node voltages
        from . import headroom
        hr = json.loads(Path(p["headroom"]).read_text()).get("pre", {}).get(pt.name) \
            if Path(p["headroom"]).exists() else None
        if hr:
            xs = headroom.vds_cross(dut, cell, d / "vds", channel(name=cell),
                                    [n for n, _ in hr["tightest"]], pt.sections, cond_pre)
            for n, (vm, vn) in xs.items():
                row(f"V_DS of {n} V (headroom)", vm, vn, *agree(vm, vn, VDS_TOL))
        elif pt.role != "leakage":
            lack(f"headroom record ({p['headroom']})")
    pw = b.run_power(dut, cell, d / "power", pt.sections, cond_dut)
    row("power mW", tr["power"] * 1e3, pw["power"] * 1e3, *check_power(tr, pw))
    if stage == "pre":
        # the bias share: the system's bias supply current vs the bias block's own DC
        # bench at the same point (taps held at 0.55 V instead of the channel loads)
        from ..blocks.base import load, paths
        bdc = load(paths(p["root"], "bias")["raw"]).get("pre", {}).get(f"{pt.name}/dc")
        if bdc:
            row("bias block supply uA (system vs own)", tr["idd_bias"] * 1e6, bdc["idd"] * 1e6,
                *agree(tr["idd_bias"], bdc["idd"], BIAS_SHARE_TOL))
        else:
            lack(f"bias block DC record at {pt.name}")
    typ = pt.name == table.typical().name
    if typ:
        enc = nz["onoise_total"] / (tr["gain"] * b.Q_E)
        row("ENC e- (sizing)", enc, design["enc_pred"], *check_enc(enc, design))
    il = r[f"{pt.name}/inl"]["inl_pct"]
    im = inl_from_meas(r, pt.name)
    row("INL %", il, im, *check_inl(il, im))
    if stage == "pre" and typ and all(f"{pt.name}/{b}_c{c:g}" in r for b in ("tran", "noise") for c in ENC_SLOPE_CDET_PF):
        # the ENC slope of the C_det sweep against the sizing model's at the same C_det
        sim, ref = slope_pair(r, pt.name, design)
        row("ENC slope e-/pF (sizing)", sim, ref, *agree(sim, ref, ENC_TOL))
    elif stage == "pre" and typ:
        lack("C_det sweep record (pre, typical)")
    if stage == "pre" and typ:
        ok, ratio = check_m1(nz, tr, design)
        m1 = nz["contrib"]["xm1"] / (tr["gain"] * b.Q_E)
        row("ENC of M1 e-", m1, m1 / ratio if ratio else float("nan"), ok, ratio)
    return rows, notes


def save_rows(p: dict, rows: list) -> None:
    """The block's independent checks of this run, one dict a row, into checks.json
    (the items of the request read their verdicts from it)."""
    keys = ("stage", "point", "figure", "bench", "independent", "ok", "ratio")
    (Path(p["dir"]) / "checks.json").write_text(json.dumps(
        {"rows": [dict(zip(keys, (*r[:5], bool(r[5]), r[6]))) for r in rows]}, indent=1, default=float))


def report(p: dict, table) -> tuple:
    rows, notes = run_checks(p, table)
    w = max([len(r[1]) for r in rows] + [5])
    lines = [f"{'stage':5s} {'point':{w}s} {'figure':34s} {'bench':>10s} {'independent':>12s} {'ratio':>7s}  verdict"]
    for stage, point, what, v, ref, ok, r in rows:
        lines.append(f"{stage:5s} {point:{w}s} {what:34s} {v:10.4g} {ref:12.4g} {r:7.3f}  {'agrees' if ok else 'DISAGREES'}")
    ok_all = bool(rows) and all(r[5] for r in rows)
    save_rows(p, rows)
    lines += notes
    lines.append(f"independent checks: {sum(r[5] for r in rows)} of {len(rows)} agree"
                 f" (gain vs AC impulse {GAIN_AC_TOL:.0%}, peaking vs AC impulse {PEAK_AC_TOL:.0%},"
                 f" gain vs hand {GAIN_TOL:.0%}, peaking vs hand {PEAK_TOL:.0%}, ENC and its C_det slope vs sizing"
                 f" {ENC_TOL:.0%} at typical,"
                 f" M1 {M1_TOL:.0%}, noise integral {NOISE_TOL:.0%}, shot noise {SHOT_TOL:.0%},"
                 f" V_DS {VDS_TOL:.0%}, reset R {RESET_TOL:.0%}, undershoot under {table.pole_zero['undershoot_max_pct']:g} %,"
                 f" power {POWER_TOL:.0%}, bias share {BIAS_SHARE_TOL:.0%}, INL {INL_TOL:.0%} or {INL_ABS:g} % absolute)")
    return "\n".join(lines), ok_all
