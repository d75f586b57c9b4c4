"""Independent checks of the bias block's figures (necsa.benches.bias).

- tap current vs the beta multiplier by hand (hand_tap_current): I R_B n = V_GS1(I)
  - V_GS2(I), each V_GS read from the sizing code's characterization of a lone
  device (necsa.sizing.characterize: MN1's unit as a diode, MN2's K units at the
  V_DS the PMOS mirror leaves it), n (the body effect of MN2's source at I R_B)
  from the unit's g_m/I_d in weak inversion, R_B simulated alone
  (necsa.benches.analytic.passive_values); a fixed number of iterations from the
  weak-inversion start U_T ln(K) / R_B: within TAP_HAND_TOL;
- the current's temperature drift (-40..125 C) vs I ~ T / R_B(T) (n held
  T-independent, R_B(T) simulated alone): within DRIFT_TOL and of the same sign;
- the Monte Carlo spread of the four taps (pooled within-run sigma: the common vp
  cancels) vs Pelgrom's estimate for one tap from the kit's mismatch parameters
  (parsed from sg13g2_moslv_mismatch.lib): ratio within [1/PELGROM_FACTOR,
  PELGROM_FACTOR];
- the start-up settling time from the waveform (python) vs ngspice's own `meas`
  of the band edges: within SETTLE_TOL or one output step.
Both stages (pre, post), the Monte Carlo runs, every short-set point and every
start-up run are expected: one that the record lacks is a failing row naming it.

A note on the hand formula: with MN2's body at vss (not at its source), the
textbook weak-inversion result is I = U_T ln(K) / R_B -- the body effect cancels n
(EKV: I = I_S exp((V_P - V_S)/U_T) with V_S referred to the bulk). The n U_T ln K
form the design was sized with holds for a source-tied body; here it stands in
for the moderate-inversion excess of V_GS1 - V_GS2 over U_T ln K, with n read
from gm/Id (> the true slope factor in moderate inversion). TAP_HAND_TOL absorbs
that difference, which the report states.
"""
import math
import re

from .. import kit
from .checks import agree, save_rows

K_Q = 1.380649e-23 / 1.602176634e-19     # k/q (V/K)
T0 = 273.15

TAP_HAND_TOL = 0.25    # catches a factor of 2 (R_B or K wrong); moderate inversion costs ~15 %
DRIFT_TOL = 0.30       # PTAT over R_B: n and V_GS's own drift in moderate inversion move it ~10-20 %
PELGROM_FACTOR = 1.5   # 40 runs x 3 dof: the sigma estimate itself is +/-7 % (1 sigma); a factor 1.5 is ~6 sigma
SETTLE_TOL = 0.05      # the same waveform read twice (interpolated crossings): 5 % of meas's or one step
DRIFT_SPAN = (-40.0, 27.0, 125.0)   # C: the temperature range and its reference


def u_t(temp_c: float) -> float:
    return K_Q * (T0 + temp_c)


# --- the weak-inversion slope and the hand current ------------------------------
def n_from_characterization(params, i_d, run_dir, corner="typical", temp=27.0, v_ds=None) -> dict:
    """n = I_d / (g_m U_T) of MN1's unit geometry (params: BiasParams wn, ln, ngn)
    at drain current i_d, by necsa.sizing.characterize. MN1 is a diode (V_DS =
    V_GS): characterized first at V_DS = 0.25 V, then once more at the V_GS found
    (one iteration; V_GS moves by < 10 mV, n by < 1 %). v_ds given: that one run.
    Returns {"n", "gm_id", "v_gs", "i_d", "v_ds"} (i_d the characterization's own
    op current: characterize finds V_GS at 27 C, so at another temp it differs)."""
    from pathlib import Path
    from ..sizing.characterize import characterize
    run_dir = Path(run_dir)
    if v_ds is None:
        p0 = characterize("nmos", params.wn, params.ln, params.ngn, i_d, run_dir / "vds0",
                          v_ds=0.25, corner=corner, temp=temp)
        v_ds = round(p0.v_gs, 4)
    p = characterize("nmos", params.wn, params.ln, params.ngn, i_d, run_dir / "diode",
                     v_ds=v_ds, corner=corner, temp=temp)
    gm_id = p.gm / p.i_d
    return {"n": 1 / (gm_id * u_t(temp)), "gm_id": gm_id, "v_gs": p.v_gs, "i_d": p.i_d, "v_ds": v_ds}


def weak_inversion_current(r_b: float, k: float, temp_c: float = 27.0) -> float:
    """The beta multiplier with MN2's body at vss, both devices deep in weak
    inversion: I = U_T ln(K) / R_B (EKV: the source term carries no n)."""
    return u_t(temp_c) * math.log(k) / r_b


def hand_tap_current(params, r_b: float, run_dir, vdd: float = 1.2, corner="typical", iters: int = 5) -> dict:
    """The tap current by hand from characterized devices: MN1 (one unit, a diode)
    and MN2 (K units) carry the same I; V_GS1(I) = V_GS2(I) + n I R_B (MN2's source
    at I R_B lifts its threshold by (n - 1) I R_B), so I = (V_GS1 - V_GS2) / (n R_B).
    V_GS1 at V_DS = V_GS1; V_GS2 at the V_DS the mirror leaves it, VDD - |V_GS| of
    the PMOS unit at I - I R_B (each read from necsa.sizing.characterize); n from
    the unit's g_m/I_d at I/100 (weak inversion). `iters` fixed iterations from the
    weak-inversion start. Returns {"i": A, "n", "v_gs1", "v_gs2", "v_ds2", "i_wi"}."""
    from pathlib import Path
    from ..sizing.characterize import characterize
    d = Path(run_dir)
    i_wi = weak_inversion_current(r_b, params.k)
    lo = characterize("nmos", params.wn, params.ln, params.ngn, i_wi / 100, d / "n", v_ds=0.2, corner=corner)
    n = lo.i_d / (lo.gm * u_t(27.0))
    i = i_wi
    for it in range(iters):
        a = characterize("nmos", params.wn, params.ln, params.ngn, i, d / f"mn1_{it}", v_ds=0.2, corner=corner)
        a = characterize("nmos", params.wn, params.ln, params.ngn, i, d / f"mn1d_{it}", v_ds=round(a.v_gs, 4),
                         corner=corner)
        pm = characterize("pmos", params.wp, params.lp, params.ngp, i, d / f"mp_{it}", v_ds=0.5, corner=corner)
        v_ds2 = vdd - pm.v_gs - i * r_b
        b = characterize("nmos", params.wn * params.k, params.ln, params.ngn * params.k, i, d / f"mn2_{it}",
                         v_ds=round(v_ds2, 4), corner=corner)
        i = (a.v_gs - b.v_gs) / (n * r_b)
    return {"i": i, "n": n, "v_gs1": a.v_gs, "v_gs2": b.v_gs, "v_ds2": v_ds2, "i_wi": i_wi}


def check_tap_current(i_sim: float, i_hand: float) -> tuple:
    return agree(i_sim, i_hand, TAP_HAND_TOL)


# --- temperature drift ----------------------------------------------------------
def drift_ppm_per_K(i_of_t: dict) -> float:
    """(I(125) - I(-40)) / (I(27) x 165 K) x 1e6 from a dict temp_C -> current (A)."""
    lo, mid, hi = DRIFT_SPAN
    i = {float(k): v for k, v in i_of_t.items()}
    return (i[hi] - i[lo]) / (i[mid] * (hi - lo)) * 1e6


def hand_drift_ppm_per_K(r_of_t: dict) -> float:
    """The same metric for I(T) ~ T / R_B(T) (n taken T-independent), from R_B
    simulated alone at each temperature (dict temp_C -> ohm). Expected: positive
    (PTAT) and about +3100 ppm/K: T alone gives 165/300.15/165 K = +3330 ppm/K, and
    rppd's +170 ppm/K (plus its +0.4 ppm/K^2) takes ~200 ppm/K off."""
    return drift_ppm_per_K({t: (T0 + float(t)) / r for t, r in r_of_t.items()})


def check_drift(sim_ppm: float, hand_ppm: float) -> tuple:
    """(ok, ratio): same sign (explicitly) and within DRIFT_TOL."""
    ok, ratio = agree(sim_ppm, hand_ppm, DRIFT_TOL)
    same_sign = math.isfinite(sim_ppm) and math.isfinite(hand_ppm) and (sim_ppm > 0) == (hand_ppm > 0)
    return ok and same_sign, ratio


# --- mismatch -------------------------------------------------------------------
def mismatch_params(kind: str) -> dict:
    """{"delvto": V um, "factuo": um} of sg13g2_lv_<kind>, parsed from the kit's
    sg13g2_moslv_mismatch.lib (the model file scales them by 1/sqrt(m l w 1e12),
    i.e. by the gate area in um^2). Raises NoKit when the file is missing."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind must be nmos or pmos, not {kind!r}")
    path = kit.need(kit.ngspice_dir() / "models" / "sg13g2_moslv_mismatch.lib")
    text = path.read_text()
    out = {}
    for key in ("delvto", "factuo"):
        m = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_{key}_mm\s*=\s*([-+\d.eE]+)", text, re.M | re.I)
        if not m:
            raise kit.NoKit(f"sg13g2_lv_{kind}_{key}_mm not in {path}")
        out[key] = float(m.group(1))
    return out


def pelgrom_sigma_pct(kind: str, w: float, l: float, m: int = 1, gm_id: float = 20.0) -> float:
    """Relative sigma (%) of one MOS's drain current at fixed gate voltage:
    sigma_I/I = sqrt((gm/Id sigma_VT)^2 + sigma_beta^2), with sigma_VT =
    delvto_mm / sqrt(m w l) and sigma_beta = factuo_mm / sqrt(m w l) (w total, l in
    um). The kit's w and l mismatch (4 nm, 2 nm absolute) is left out: < 0.05 %
    for these sizes."""
    mm = mismatch_params(kind)
    area = m * w * l
    s_vt = mm["delvto"] / math.sqrt(area)
    s_b = mm["factuo"] / math.sqrt(area)
    return 100 * math.hypot(gm_id * s_vt, s_b)


def mc_spread_pct(runs) -> float:
    """runs: one list of the four tap currents per Monte Carlo run. The pooled
    within-run sigma (ddof=1 in each run, the variances averaged over runs) over the
    mean of all currents, in %: the spread of the taps about their own run's mean,
    where the draw of the common vp (MPB, the core) cancels."""
    import numpy as np
    a = np.asarray(runs, float)
    if a.ndim != 2 or a.shape[1] < 2:
        raise ValueError("runs: a list of per-run tap-current lists (>= 2 taps each)")
    var = a.var(axis=1, ddof=1).mean()
    return float(100 * math.sqrt(var) / a.mean())


def check_pelgrom(mc_pct: float, hand_pct: float) -> tuple:
    """(ok, ratio): mc/hand within [1/PELGROM_FACTOR, PELGROM_FACTOR]."""
    try:
        ratio = mc_pct / hand_pct
    except (TypeError, ZeroDivisionError):
        return False, float("nan")
    ok = math.isfinite(ratio) and 1 / PELGROM_FACTOR <= ratio <= PELGROM_FACTOR
    return ok, ratio


# --- start-up timing read twice -------------------------------------------------
def check_settle(t_py: float, t_meas: float, step: float) -> tuple:
    """(ok, diff): the waveform's settling time vs ngspice's meas (the reference)
    within SETTLE_TOL of the meas time or one output step (max time step),
    whichever is larger. A tap that never reached its band reads t_stop in python
    and 0 in meas: that disagrees, and the gate fails on t_settle anyway."""
    diff = abs(t_py - t_meas)
    ok = math.isfinite(diff) and diff <= max(SETTLE_TOL * abs(t_meas), step)
    return ok, diff


# --- the report ----------------------------------------------------------------
POWER_TOL = 0.05       # six mirror branches of one current plus the residual; mirror CLM costs ~2 %
SENS_TOL = 0.30        # the sweep's chord over 1.08..1.32 V vs the slope at the point's own VDD


def hand_power(r: dict) -> float:
    """The bias block's supply power by hand from one DC run's tap currents: the four
    taps, the core's two branches (1:1 copies of a tap: mean of the taps) and the
    start-up residual, at the run's VDD."""
    taps = list(r["i_op"].values())
    return r["vdd"] * (sum(taps) + 2 * sum(taps) / len(taps) + r["i_ms1"])


def run_checks(p: dict, table) -> list:
    """Every independent check of the bias block's figures; rows of (stage, point,
    figure, bench value, independent value, ok, ratio)."""
    from pathlib import Path
    from ..netlist.bias import BiasParams, bias
    from .analytic import passive_values
    from ..blocks.base import load
    raw = load(p["raw"])        # absent: every check lists its record missing; garbled: an error naming it
    d = Path(p["runs"]) / "checks"
    typ = table.typical()
    params = BiasParams()
    rows = []
    row = lambda st, pt, what, v, ref, ok, ratio: rows.append((st, pt, what, v, ref, ok, ratio))
    nan = float("nan")
    lack = lambda st, pt, what: row(st, pt, f"MISSING {what}", nan, nan, False, nan)
    for s in ("pre", "post"):
        if not raw.get(s):
            lack(s, "-", f"the {s} stage's record ({p['raw']})")
    stages = [s for s in ("pre", "post") if raw.get(s)]
    # 1. the tap current at typical vs the beta multiplier by hand
    r_b = passive_values(bias(params), d / "rb", typ.sections, typ.temp_C)["RB"]
    hand = hand_tap_current(params, r_b, d / "hand", vdd=typ.vdd_V)
    for st in stages:
        dc = raw[st].get(f"{typ.name}/dc")
        if not dc:
            lack(st, typ.name, "DC record at the typical point")
            continue
        i = dc["i_op"]["t0"]
        row(st, typ.name, "tap current uA vs hand", i * 1e6, hand["i"] * 1e6, *check_tap_current(i, hand["i"]))
    # 2. the drift vs I ~ T / R_B(T) (R_B alone at each temperature), sign and size
    lo, mid, hi = DRIFT_SPAN
    r_of_t = {t: passive_values(bias(params), d / f"rb_{t:g}C", typ.sections, t)["RB"] for t in DRIFT_SPAN}
    h = hand_drift_ppm_per_K(r_of_t)
    for st in stages:
        gone = [pt.name for pt in table.drift_points() if pt.temp_C in DRIFT_SPAN
                and f"{pt.name}/drift" not in raw[st]]
        if gone or not any(pt.temp_C in DRIFT_SPAN for pt in table.drift_points()):
            lack(st, typ.name, f"drift records {', '.join(gone) or '(no drift point)'}")
            continue
        i_of_t = {pt.temp_C: raw[st][f"{pt.name}/drift"]["i_op"]["t0"] for pt in table.drift_points()
                  if pt.temp_C in DRIFT_SPAN}
        v = drift_ppm_per_K(i_of_t)
        row(st, typ.name, "drift ppm/K vs T/R_B(T)", v, h, *check_drift(v, h))
    # 3. the Monte Carlo spread of the taps vs Pelgrom for one tap (gm/Id from the
    #    typical op without mismatch)
    if not raw.get("pre", {}).get("mc"):
        lack("pre", "mc", "Monte Carlo runs")
    elif len(raw["pre"]["mc"]) < table.montecarlo["runs"]:
        lack("pre", "mc", f"Monte Carlo runs: {len(raw['pre']['mc'])} of {table.montecarlo['runs']}")
    else:
        runs = [[r["i_tap"][t] for t in ("t0", "t1", "t2", "t3")] for r in raw["pre"]["mc"]]
        sim = mc_spread_pct(runs)
        gm_id = raw["pre"][f"{typ.name}/dc"]["gm_id_mt0"]
        ref = pelgrom_sigma_pct("pmos", params.wp, params.lp, 1, gm_id)
        row("pre", "mc", f"tap spread % vs Pelgrom ({len(runs)} runs)", sim, ref, *check_pelgrom(sim, ref))
    # 4. power and 5. supply sensitivity at every short-set point
    for st in stages:
        for pt in table.short_set():
            r = raw[st].get(f"{pt.name}/dc")
            if not r:
                lack(st, pt.name, "DC record")
                continue
            hp = hand_power(r)
            row(st, pt.name, "power mW vs 6 branches + residual", r["power"] * 1e3, hp * 1e3,
                *agree(r["power"], hp, POWER_TOL))
            for t in sorted(r["supply_sens_pct_per_V"]):       # every tap the row judges
                s, a = r["supply_sens_pct_per_V"][t], r["supply_sens_ac_pct_per_V"][t]
                row(st, pt.name, f"supply sens %/V of {t} vs AC at VDD", s, a, *agree(s, a, SENS_TOL))
    # 6. every start-up run: the waveform's settling time vs ngspice's own meas
    for st in stages:
        for pt in table.startup_points():
            r = raw[st].get(f"{pt.name}/su")
            if not r:
                lack(st, pt.name, "start-up record")
            else:
                ok, diff = check_settle(r["t_settle"], r["t_settle_meas"], r["step"])
                ratio = r["t_settle"] / r["t_settle_meas"] if r["t_settle_meas"] else float("nan")
                row(st, pt.name, "settle us vs meas", r["t_settle"] * 1e6, r["t_settle_meas"] * 1e6, ok, ratio)
    return rows


def report(p: dict, table) -> tuple:
    rows = run_checks(p, table)
    w = max([len(r[1]) for r in rows] + [5])
    lines = [f"{'stage':5s} {'point':{w}s} {'figure':36s} {'bench':>10s} {'independent':>12s} {'ratio':>7s}  verdict"]
    for st, pt, what, v, ref, ok, ratio in rows:
        lines.append(f"{st:5s} {pt:{w}s} {what:36s} {v:10.4g} {ref:12.4g} {ratio:7.3f}  "
                     f"{'agrees' if ok else 'DISAGREES'}")
    ok_all = bool(rows) and all(r[5] for r in rows)
    save_rows(p, rows)
    lines.append(f"independent checks: {sum(r[5] for r in rows)} of {len(rows)} agree (tap current vs hand "
                 f"{TAP_HAND_TOL:.0%}, drift vs T/R_B {DRIFT_TOL:.0%} and its sign, tap spread vs Pelgrom within "
                 f"x{PELGROM_FACTOR:g}, power {POWER_TOL:.0%}, supply sensitivity vs AC {SENS_TOL:.0%}, settling "
                 f"{SETTLE_TOL:.0%} or one step)")
    return "\n".join(lines), ok_all
