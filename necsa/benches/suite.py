"""The channel's bench suite: every bench at every corner of the spec table, for
one DUT netlist (schematic = stage "pre", extracted = stage "post"), plus the
fixed-seed Monte Carlo. Jobs run in parallel, each in its own run folder.

Records follow necsa.spec.check: {"row", "corner", "stage", "value"[, "run"]},
values in the units of spec/channel.toml.
"""
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import channel as b

INL_CHARGES_FC = (0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 15.0, 20.0)
ENC_SLOPE_CDET_PF = (0.0, 10.0)


def jobs() -> int:
    """Parallel ngspice runs: NECSA_JOBS, else the cores (CI plans for 2)."""
    return int(os.environ.get("NECSA_JOBS") or max(1, min(8, os.cpu_count() or 2)))


def conditions(table) -> b.Conditions:
    c = table.conditions
    return b.Conditions(vdd=c["vdd_V"], c_det=c["c_det_pF"] * 1e-12,
                        i_pulse=c["pulse_nA"] * 1e-9, t_pulse=c["pulse_ns"] * 1e-9,
                        temp=c["temperature_C"])


def _inl(raw, name):
    """INL of one corner from its per-charge transients (jobs inl_q<fC>)."""
    amps = [raw[(name, f"inl_q{q:g}")]["amp"] for q in INL_CHARGES_FC]
    val, k = b.inl(np.array(INL_CHARGES_FC) * 1e-15, amps)
    return {"inl_pct": val, "inl_slope": k, "amps": amps}


def _enc(noise, tran):
    return noise["onoise_total"] / (tran["gain"] * b.Q_E)


def run_stage(dut, cell, table, stage, run_root, corners=None, stretch=True) -> tuple:
    """All benches of one stage at the given corners (default: the table's, or the
    extraction corners for "post"). Returns (records, raw) where raw keeps every
    bench's numbers for the report and the independent checks."""
    run_root = Path(run_root)
    cond = conditions(table)
    names = corners or (list(table.corners) if stage == "pre" else list(table.extraction["corners"]))
    tasks = {}
    with ProcessPoolExecutor(jobs()) as ex:
        for name in names:
            sec = table.corners[name].sections
            d = run_root / stage / name
            tasks[(name, "tran")] = ex.submit(b.run_tran, dut, cell, d / "tran", sec, cond)
            tasks[(name, "noise")] = ex.submit(b.run_noise, dut, cell, d / "noise", sec, cond)
            for q in INL_CHARGES_FC:     # one job per charge: they spread over the workers
                tasks[(name, f"inl_q{q:g}")] = ex.submit(b.run_tran, dut, cell, d / "inl" / f"q{q:g}", sec, cond, q * 1e-15)
            if stretch and table.corners[name].role == "typical":
                for cdet in ENC_SLOPE_CDET_PF:
                    cc = replace(cond, c_det=cdet * 1e-12)
                    tasks[(name, f"tran_c{cdet:g}")] = ex.submit(b.run_tran, dut, cell, d / f"tran_c{cdet:g}", sec, cc)
                    tasks[(name, f"noise_c{cdet:g}")] = ex.submit(b.run_noise, dut, cell, d / f"noise_c{cdet:g}", sec, cc)
                tasks[(name, "psrr")] = ex.submit(b.run_psrr, dut, cell, d / "psrr", sec, cond)
        raw = {k: f.result() for k, f in tasks.items()}
    for name in names:
        raw[(name, "inl")] = _inl(raw, name)

    recs = []

    def rec(row, corner, value):
        recs.append({"row": row, "corner": corner, "stage": stage, "value": value})

    for name in names:
        tr, nz, il = raw[(name, "tran")], raw[(name, "noise")], raw[(name, "inl")]
        rec("gain", name, tr["gain"] * 1e-12)            # V/C -> mV/fC
        rec("peaking", name, tr["t_peak"] * 1e6)
        rec("enc", name, _enc(nz, tr))
        rec("inl", name, il["inl_pct"])
        rec("power", name, tr["power"] * 1e3)
        if (name, "psrr") in raw:
            encs = [_enc(raw[(name, f"noise_c{c:g}")], raw[(name, f"tran_c{c:g}")]) for c in ENC_SLOPE_CDET_PF]
            rec("enc_slope", name, (encs[1] - encs[0]) / (ENC_SLOPE_CDET_PF[1] - ENC_SLOPE_CDET_PF[0]))
            rec("psrr_10k", name, raw[(name, "psrr")]["psrr_db"])
    return recs, {f"{k[0]}/{k[1]}": v for k, v in raw.items()}


def run_mc(dut_mm, cell, table, run_root, runs=None, seed=None) -> tuple:
    """Fixed-seed Monte Carlo (mismatch sections, run i uses seed + i)."""
    mc = table.montecarlo
    runs = runs or mc["runs"]
    seed = mc["seed"] if seed is None else seed
    sec = mc["sections"]
    cond = conditions(table)
    with ProcessPoolExecutor(jobs()) as ex:
        futs = [ex.submit(b.run_tran, dut_mm, cell, Path(run_root) / "mc" / f"run{i:03d}", sec, cond, None, seed=seed + i)
                for i in range(runs)]
        raw = [f.result() for f in futs]
    recs = []
    for i, r in enumerate(raw):
        for row, val in (("gain", r["gain"] * 1e-12), ("peaking", r["t_peak"] * 1e6), ("power", r["power"] * 1e3)):
            if row in mc["rows"]:
                recs.append({"row": row, "corner": mc["corner"], "stage": mc["stage"], "run": i, "value": val})
    return recs, raw
