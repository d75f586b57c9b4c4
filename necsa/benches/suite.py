"""The channel's bench suite: every bench at every point the spec names, for one
DUT netlist (schematic = stage "pre", extracted = stage "post"), plus the
fixed-seed Monte Carlo. Jobs run in parallel, one ngspice thread each, each in its
own run folder.

A point (necsa.spec.table.Point) fixes the corner sections, the temperature, the
supply and, for a leakage point, the detector leakage drawn from `in`.
- PVT point: step-charge transient (gain, peaking, power, DC levels), .noise
  (ENC), one transient per INL charge;
- leakage point: the transient (gain, peaking, the DC levels of `out` and `csa`)
  and .noise with the leakage's shot noise (ENC, printed as a stretch table);
- at the typical point (pre-layout): the stretch benches (ENC slope, PSRR).

Records follow necsa.spec.check: {"row", "corner": point name, "stage", "value"[, "run"]},
values in the units of spec/channel.toml.
"""
import os
import sys
import time
from concurrent.futures import as_completed
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import channel as b
from .. import pool

INL_CHARGES_FC = (0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 15.0, 20.0)
# an INL transient needs only the pulse's amplitude, and a point's step-charge
# transient only its amplitude, peak time and the levels before it: both stop this
# long after the pulse starts. The latest peak of the short set is 1.92 us after the charge
# (post-layout, ss wcs/wcs 85 C, 1 nA); 3.5 us leaves 1.5 us past it. The run up to
# the stop is the step-charge transient's own, so the amplitude is the same.
INL_AFTER_PULSE_S = 3.5e-6
# the detector-capacitance sweep at the typical point (ENC and gain; a stretch table):
# the ENC slope row is the least-squares slope over ENC_SLOPE_FIT_PF
ENC_SLOPE_CDET_PF = (0.0, 1.0, 2.0, 5.0, 10.0, 20.0)
ENC_SLOPE_FIT_PF = (1.0, 10.0)


def slope_fit(cdet_pf, enc_e, lo=ENC_SLOPE_FIT_PF[0], hi=ENC_SLOPE_FIT_PF[1]) -> tuple:
    """(slope e-/pF, intercept e-) of the least-squares line through the points with
    lo <= C_det <= hi; fewer than two such points is an error."""
    pts = [(c, e) for c, e in zip(cdet_pf, enc_e) if lo <= c <= hi]
    if len(pts) < 2:
        raise ValueError(f"the ENC slope needs two points from {lo:g} to {hi:g} pF, not {len(pts)}")
    c = np.array([x for x, _ in pts], float)
    e = np.array([y for _, y in pts], float)
    k, b0 = np.polyfit(c, e, 1)
    return float(k), float(b0)


def cdet_sweep(raw: dict, name: str) -> list:
    """[{"c_det_pF", "enc_e", "gain_mV_fC"}] of a point's C_det sweep (raw keyed by
    (point, bench) or "point/bench")."""
    get = lambda b: raw[(name, b)] if (name, b) in raw else raw[f"{name}/{b}"]
    out = []
    for c in ENC_SLOPE_CDET_PF:
        tr, nz = get(f"tran_c{c:g}"), get(f"noise_c{c:g}")
        out.append({"c_det_pF": c, "enc_e": enc(nz, tr), "gain_mV_fC": tr["gain"] * 1e-12})
    return out


def jobs() -> int:
    """Parallel ngspice runs: NECSA_JOBS, else the cores (CI plans for 2)."""
    return int(os.environ.get("NECSA_JOBS") or max(1, min(8, os.cpu_count() or 2)))


def conditions(table, point=None) -> b.Conditions:
    """Bench conditions of the spec, at a point's temperature, supply and leakage."""
    c = table.conditions
    cond = b.Conditions(vdd=c["vdd_V"], c_det=c["c_det_pF"] * 1e-12,
                        i_pulse=c["pulse_nA"] * 1e-9, t_pulse=c["pulse_ns"] * 1e-9,
                        temp=c["temperature_C"])
    if point is not None:
        cond = replace(cond, vdd=point.vdd_V, temp=point.temp_C, i_leak=point.leak_A)
    return cond


def _inl(raw, name, charges):
    """INL of one point from its per-charge transients (jobs inl_q<fC>)."""
    amps = [raw[(name, f"inl_q{q:g}")]["amp"] for q in charges]
    val, k = b.inl(np.array(charges) * 1e-15, amps)
    return {"inl_pct": val, "inl_slope": k, "amps": amps, "charges_fC": list(charges)}


def enc(noise, tran):
    """ENC (e-) from the .noise output total and the transient's charge gain."""
    return noise["onoise_total"] / (tran["gain"] * b.Q_E)


class Progress:
    """A progress line every `every` finished jobs (long runs print progress)."""

    def __init__(self, total, label, every=None):
        self.total, self.label, self.done, self.t0 = total, label, 0, time.time()
        self.every = every or max(1, total // 10)

    def tick(self, _=None):
        self.done += 1
        if self.done % self.every == 0 or self.done == self.total:
            print(f"  {self.label}: {self.done}/{self.total} runs, {time.time() - self.t0:.0f} s",
                  file=sys.stderr, flush=True)


def point_jobs(dut, cell, table, point, run_dir, inl_charges, stretch=False, noise=True,
               i_ref=None, klu=False, nodeset="") -> dict:
    """The benches of one point: {(point name, bench): (function, args)}.
    i_ref: the ideal reference current of a DUT without the bias block (default:
    the one the channel was sized for); klu: KLU for its op and transients (an
    extracted DUT); nodeset: the point's solved op (channel.run_op)."""
    cond = replace(point_conditions(table, point, klu, i_ref), nodeset=nodeset)
    sec, n, d = point.sections, point.name, Path(run_dir)
    jobs_ = {}
    if inl_charges:
        # the INL charges' transients in one ngspice run (read and op'd once), the
        # longest job first so that no worker waits on it at the end
        c_inl = replace(cond, t_stop=cond.t0 + INL_AFTER_PULSE_S)
        jobs_[(n, "inl_runs")] = (b.run_inl, (dut, cell, d / "inl", sec, c_inl,
                                              tuple(q * 1e-15 for q in inl_charges)))
    # the step-charge transient stops where the INL ones do: its figures (gain, peaking,
    # the DC levels before the pulse, power) are all read by then (doc/adr/0014)
    jobs_[(n, "tran")] = (b.run_tran, (dut, cell, d / "tran", sec, replace(cond, t_stop=cond.t0 + INL_AFTER_PULSE_S)))
    if noise:
        jobs_[(n, "noise")] = (b.run_noise, (dut, cell, d / "noise", sec, cond))
    if noise and point.role == "leakage":   # the same .noise without the leakage's shot noise (its check)
        jobs_[(n, "noise_noshot")] = (b.run_noise, (dut, cell, d / "noise_noshot", sec, replace(cond, shot=False)))
    if stretch:
        for cdet in ENC_SLOPE_CDET_PF:
            cc = replace(cond, c_det=cdet * 1e-12)
            jobs_[(n, f"tran_c{cdet:g}")] = (b.run_tran, (dut, cell, d / f"tran_c{cdet:g}", sec, cc))
            jobs_[(n, f"noise_c{cdet:g}")] = (b.run_noise, (dut, cell, d / f"noise_c{cdet:g}", sec, cc))
        jobs_[(n, "psrr")] = (b.run_psrr, (dut, cell, d / "psrr", sec, cond))
    return jobs_


def point_conditions(table, point, klu=False, i_ref=None) -> b.Conditions:
    """A point's bench conditions (its op and every bench but the ones that change
    C_det or the shot noise share them)."""
    cond = replace(conditions(table, point), klu=klu)
    return cond if i_ref is None else replace(cond, i_ref=i_ref)


def op_dir(run_root, stage, point_name) -> Path:
    """Where run_points solves a point's op (its op.nodeset)."""
    return Path(run_root) / stage / point_name / "op"


def nodeset_of(run_root, stage, point_name) -> str:
    """The op.nodeset run_points wrote for a point of a stage, or "" (then a bench
    solves its op from scratch)."""
    f = op_dir(run_root, stage, point_name) / "op.nodeset"
    return str(f) if f.exists() else ""


def point_records(raw, point, stage, rows=None) -> list:
    """Spec records of one point from its raw bench results (rows: only these)."""
    n = point.name
    tr, nz = raw[(n, "tran")], raw.get((n, "noise"))
    vals = {"gain": tr["gain"] * 1e-12,                       # V/C -> mV/fC
            "peaking": tr["t_peak"] * 1e6 if tr["pulse"] else None,
            "power": tr["power"] * 1e3}
    if nz is not None:
        vals["enc"] = enc(nz, tr)
    if (n, "inl") in raw:
        vals["inl"] = raw[(n, "inl")]["inl_pct"]
    if (n, "psrr") in raw:
        sw = cdet_sweep(raw, n)
        vals["enc_slope"] = slope_fit([x["c_det_pF"] for x in sw], [x["enc_e"] for x in sw])[0]
        vals["psrr_10k"] = raw[(n, "psrr")]["psrr_db"]
    return [{"row": k, "corner": n, "stage": stage, "value": None if v is None else float(v)}
            for k, v in vals.items() if rows is None or k in rows]


def run_points(dut_for, cell, table, stage, points, run_root, inl_charges=INL_CHARGES_FC,
               stretch_at=None, rows_for=None, label=None, noise_for=None, i_ref=None) -> tuple:
    """All benches at the given points. dut_for(point) -> netlist file (the post stage
    pairs each point with its wire-RC corner's netlist). Leakage points run the
    transient and .noise only. stretch_at: the point name that also runs the stretch
    benches. rows_for(point) -> rows to record (None: all); noise_for(point) -> False
    skips its .noise benches (default: run them); i_ref: the ideal reference of a
    DUT without the bias block. The post stage's (extracted) DUT runs with KLU.
    Returns (records, raw) with raw {"<point>/<bench>": results}."""
    run_root = Path(run_root)
    klu = stage == "post"
    by_name = {p.name: p for p in points}

    def benches(p, nodeset=""):
        return point_jobs(dut_for(p), cell, table, p, run_root / stage / p.name,
                          () if p.role == "leakage" else inl_charges, stretch=(p.name == stretch_at),
                          noise=noise_for(p) if noise_for else True, i_ref=i_ref, klu=klu, nodeset=nodeset)

    # a point with several benches solves its op once first, and its benches start
    # from it as soon as it is solved; a lone bench solves its own
    shared = [p for p in points if len(benches(p)) > 1]
    prog = Progress(len(shared) + sum(len(benches(p)) for p in points), label or f"{stage} benches")
    futs = {}

    def submit(p, nodeset=""):
        for key, (fn, args) in benches(p, nodeset).items():
            futs[key] = ex.submit(fn, *args)
            futs[key].add_done_callback(prog.tick)

    with pool.processes(jobs()) as ex:
        ops = {ex.submit(b.run_op, dut_for(p), cell, op_dir(run_root, stage, p.name), p.sections,
                         point_conditions(table, p, klu, i_ref)): p.name for p in shared}
        for p in points:
            if p not in shared:
                submit(p)
        for f in as_completed(ops):
            prog.tick()
            submit(by_name[ops[f]], f.result()["nodeset"])
        raw = {}
        for p in points:
            for k in benches(p):
                if k[1] == "inl_runs":      # one run of every charge: one entry per charge
                    raw.update({(p.name, f"inl_q{q:g}"): r for q, r in zip(inl_charges, futs[k].result())})
                else:
                    raw[k] = futs[k].result()
    for p in points:
        if p.role != "leakage":
            raw[(p.name, "inl")] = _inl(raw, p.name, inl_charges)
    recs = []
    for p in points:
        recs += point_records(raw, p, stage, rows_for(p) if rows_for else None)
    return recs, {f"{k[0]}/{k[1]}": v for k, v in raw.items()}


def run_stage(dut_for, cell, table, stage, run_root) -> tuple:
    """CI's benches of one stage: the short set (pre and post), and, pre-layout, the
    leakage points (their rows: [leakage].rows) and the stretch benches at typical."""
    lk = set(table.leakage["rows"])
    rows_for = lambda p: lk if p.role == "leakage" else None
    if stage == "pre":
        points = table.short_set() + table.leakage_points()
        return run_points(dut_for, cell, table, stage, points, run_root,
                          stretch_at=table.typical().name, rows_for=rows_for)
    # post: the leakage points run their transient only (their rows: gain, peaking)
    return run_points(dut_for, cell, table, stage, table.post_points(), run_root, rows_for=rows_for,
                      noise_for=lambda p: p.role != "leakage")


def run_mc(dut_mm, cell, table, run_root, runs=None, seed=None) -> tuple:
    """Fixed-seed Monte Carlo (mismatch sections, run i uses seed + i) at the
    typical point's temperature and supply."""
    mc = table.montecarlo
    runs = runs or mc["runs"]
    seed = mc["seed"] if seed is None else seed
    sec = mc["sections"]
    cond = conditions(table)
    with pool.processes(jobs()) as ex:
        futs = [ex.submit(b.run_tran, dut_mm, cell, Path(run_root) / "mc" / f"run{i:03d}", sec, cond, None, seed=seed + i)
                for i in range(runs)]
        prog = Progress(runs, "Monte Carlo")
        for f in futs:
            f.add_done_callback(prog.tick)
        raw = [f.result() for f in futs]
    recs = []
    for i, r in enumerate(raw):
        for row, val in (("gain", r["gain"] * 1e-12), ("peaking", r["t_peak"] * 1e6), ("power", r["power"] * 1e3)):
            if row in mc["rows"]:
                recs.append({"row": row, "corner": mc["corner"], "stage": mc["stage"], "run": i, "value": val})
    return recs, raw
