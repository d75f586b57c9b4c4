"""Where the main job's time goes, and that no time is saved by dropping runs or
moving figures.

- necsa.timing logs every tool run under its block and step; timing.json folds it
  into wall times and run counts per bench (the report and CI print the table).
- No dropped runs: the main job's count of simulator runs per step and bench is at
  least what the spec's points, benches and Monte Carlo runs require, computed here
  from the spec tables.
- Same figures: every figure CI reports, pre- and post-layout, point by point,
  against a committed reference (tests/fixtures/figures_reference.json; its "made"
  line says from which commit and why: first before the run-time levers, made again
  only when a design change moves figures, the matched placement of ADR 0015),
  within a tolerance per row tight enough to catch a real change.
"""
import json
import math
import os
from pathlib import Path

import pytest

from necsa import timing
from necsa.benches import suite
from necsa.spec import table as tablemod

REPO = Path(__file__).resolve().parent.parent
REFERENCE = REPO / "tests" / "fixtures" / "figures_reference.json"
TABLES = tablemod.load_all()


# ------------------------------------------------------------------ the log
def test_timing_log_folds_into_steps_and_benches(tmp_path, monkeypatch):
    monkeypatch.delenv(timing.ENV_FILE, raising=False)
    timing.record("tran", 1.0)                      # outside the flow: nothing is logged
    assert not (tmp_path / "timing.jsonl").exists()
    timing.start(tmp_path)
    with timing.step("channel", "pre"):
        timing.record("tran", 2.0)
        timing.record("tran", 3.0)
        timing.record("noise", 4.5)
    with timing.step("bias", "post"):
        timing.record("dc", 0.25)
    data = timing.summary(tmp_path)
    assert json.loads((tmp_path / "timing.json").read_text()) == data
    pre = data["steps"]["channel/pre"]
    assert pre["runs"] == 3 and pre["benches"]["tran"] == {"runs": 2, "s": 5.0}
    assert pre["sim_s"] == pytest.approx(9.5) and pre["wall_s"] >= 0
    assert data["steps"]["bias/post"]["benches"] == {"dc": {"runs": 1, "s": 0.25}}
    assert data["total_runs"] == 4
    text = timing.table(data)
    assert "channel/pre" in text and "tran 2 (5)" in text and "noise 1 (4)" in text
    # a run of some steps adds to the log; a new run from the first step starts it anew
    timing.resume(tmp_path)
    with timing.step("channel", "report"):
        timing.record("ac", 1.0)
    assert timing.summary(tmp_path)["total_runs"] == 5
    timing.start(tmp_path)
    assert timing.summary(tmp_path)["total_runs"] == 0


def test_report_prints_the_step_table(flow_run):
    """The main job's timing.json has every step of every block, and the report
    prints it as a table."""
    from necsa.flow import STEPS_ALL
    data = json.loads((flow_run["root"] / "timing.json").read_text())
    want = {f"{b}/{st}" for b in TABLES for st in STEPS_ALL if st != "report"} | {"all/report"}
    assert want <= set(data["steps"]), sorted(want - set(data["steps"]))
    assert all(v["wall_s"] > 0 or not v["runs"] for v in data["steps"].values())
    text = flow_run["report"].read_text().split("## Step times and tool runs", 1)[1]
    for k in want - {"all/report"}:
        assert f"\n{k} " in text, k


# ------------------------------------------------------------------ no dropped runs
def required_runs() -> dict:
    """{(block/step, bench): the least count of runs the spec asks for}."""
    ch, bi = TABLES["channel"], TABLES["bias"]
    short, leak = ch.short_set(), ch.leakage_points()
    n_inl = len(suite.INL_CHARGES_FC)
    n_cdet = len(suite.ENC_SLOPE_CDET_PF)
    return {
        # every short-set point: a transient, its INL charges and a .noise; every leakage
        # point: a transient and .noise with and without the leakage's shot noise; the
        # stretch benches at typical; the Monte Carlo's transients
        ("channel/pre", "tran"): len(short) * (1 + n_inl) + len(leak) + n_cdet + ch.montecarlo["runs"],
        ("channel/pre", "noise"): len(short) + 2 * len(leak) + n_cdet,
        ("channel/pre", "psrr"): 1,
        ("channel/pre", "headroom"): len(short),
        # post: the short set with its INL charges, the leakage points' transients
        ("channel/post", "tran"): len(short) * (1 + n_inl) + len(leak),
        ("channel/post", "noise"): len(short),
        ("channel/post", "headroom"): len(short),
        # the bias block: DC at every grid point, the drift temperatures and the Monte
        # Carlo pre; its short set and drift post; every start-up run at both stages
        ("bias/pre", "dc"): len(bi.pvt_grid()) + len(bi.drift_points()) + bi.montecarlo["runs"],
        ("bias/pre", "tran"): len(bi.startup_points()),
        ("bias/post", "dc"): len(bi.short_set()) + len(bi.drift_points()),
        ("bias/post", "tran"): len(bi.startup_points()),
    }


def test_required_runs_are_the_spec_counts():
    """The formula's own numbers, for the tables as they stand (a check of the check)."""
    req = required_runs()
    ch = TABLES["channel"]
    # 11 short-set points (typical, the PVT report's 8 worst points, one at fs and one at
    # sf) x (1 + 8 INL charges), the leakage points, the C_det sweep's six transients at
    # typical, the Monte Carlo
    assert req[("channel/pre", "tran")] == 11 * 9 + len(ch.leakage_points()) + 6 + 40
    assert req[("bias/pre", "dc")] == 225 + 7 + 40 and req[("bias/post", "tran")] == 75


def test_no_simulator_run_dropped(flow_run):
    data = json.loads((flow_run["root"] / "timing.json").read_text())
    short = {}
    for (step, bench), n in required_runs().items():
        got = data["steps"].get(step, {}).get("benches", {}).get(bench, {}).get("runs", 0)
        if got < n:
            short[f"{step} {bench}"] = f"{got} of {n}"
    assert not short, short


def test_a_dropped_run_is_caught(tmp_path, monkeypatch):
    """The same comparison on a made-up log one transient short of the channel's
    post-layout count fails, naming that step and bench."""
    timing.start(tmp_path)
    for (step, bench), n in required_runs().items():
        block, name = step.split("/")
        with timing.step(block, name):
            for _ in range(n - ((step, bench) == ("channel/post", "tran"))):
                timing.record(bench, 0.0)
    data = timing.summary(tmp_path)
    got = {k: data["steps"][k[0]]["benches"][k[1]]["runs"] for k in required_runs()}
    short = [k for k, n in required_runs().items() if got[k] < n]
    assert short == [("channel/post", "tran")]
    monkeypatch.delenv(timing.ENV_FILE, raising=False)


# ------------------------------------------------------------------ same figures
# relative tolerance per row (absolute where a figure sits near zero); a lever that
# moves a figure past it is not taken
REL = {"gain": 0.005, "peaking": 0.005, "power": 0.005, "enc": 0.01, "dynamic_range": 0.01, "inl": 0.02,
       "enc_slope": 0.02, "tap_current": 0.005, "supply_sensitivity": 0.02, "tap_spread": 0.02,
       "ref_drift": 0.02, "startup_zero": 0.02, "startup_ramp": 0.02}
ABS = {"psrr_10k": 0.05, "inl": 0.002, "startup_ramp": 0.01, "startup_zero": 0.02, "supply_sensitivity": 0.05}


def _key(r):
    return (r.get("block"), r["row"], r["corner"], r["stage"], r.get("run"), r.get("case"))


def compare(reference: list, records: list) -> list:
    """Every reference figure against this run's: the ones missing or moved past
    their tolerance, named."""
    now = {_key(r): r["value"] for r in records}
    bad = []
    for r in reference:
        k = _key(r)
        if k not in now:
            bad.append(f"{k}: not reported")
            continue
        a, b = r["value"], now[k]
        pairs = list(zip(a, b)) if isinstance(a, list) else [(a, b)]
        for x, y in pairs:
            if x is None or y is None:
                if x != y:
                    bad.append(f"{k}: {x} -> {y}")
                continue
            tol = max(REL.get(k[1], 0.005) * abs(x), ABS.get(k[1], 0.0))
            if not (math.isfinite(y) and abs(y - x) <= tol):
                bad.append(f"{k}: {x:.6g} -> {y:.6g} (tolerance {tol:.3g})")
    return bad


def test_same_figures_as_the_reference(flow_run):
    ref = json.loads(REFERENCE.read_text())
    recs = json.loads((flow_run["root"] / "figures.clean.json").read_text())["records"]
    bad = compare(ref["records"], recs)
    assert not bad, f"{len(bad)} figures moved: " + "; ".join(bad[:20])


@pytest.mark.parametrize("row,k", [("gain", 1.0051), ("peaking", 0.9949), ("enc", 1.0101), ("tap_current", 1.0051)])
def test_a_moved_figure_is_caught(row, k):
    """One figure moved just past its tolerance among the reference's own: named."""
    ref = json.loads(REFERENCE.read_text())["records"]
    recs = [dict(r) for r in ref]
    hit = next(r for r in recs if r["row"] == row and isinstance(r["value"], float) and r["value"] > 0)
    hit["value"] *= k
    bad = compare(ref, recs)
    assert len(bad) == 1 and str(_key(hit)) in bad[0], bad
    hit["value"] = hit["value"] / k * (1 + (k - 1) * 0.9)     # back inside
    assert compare(ref, recs) == []


if __name__ == "__main__":
    # python tests/test_timing.py FIGURES COMMIT "RUN" [WHEN]: write the reference from the
    # figures.clean.json FIGURES of the run RUN (its command) at COMMIT
    import sys
    src, commit = Path(sys.argv[1]), sys.argv[2]
    run = sys.argv[3] if len(sys.argv) > 3 else "HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run in a fresh clone"
    when = sys.argv[4] if len(sys.argv) > 4 else ""
    recs = json.loads(src.read_text())["records"]
    REFERENCE.parent.mkdir(parents=True, exist_ok=True)
    REFERENCE.write_text(json.dumps({
        "made": f"{src} of {run} (NECSA_JOBS={os.environ.get('NECSA_JOBS', '?')}) at commit {commit}"
                f"{', ' + when if when else ''}; written by python tests/test_timing.py {src} {commit}",
        "records": recs}, separators=(",", ":")).replace('},{', '},\n{'))
    print(f"{REFERENCE}: {len(recs)} records")


def test_extraction_runs_beside_the_next_steps():
    """A run with layout and pex starts each block's pex right after its layout and
    holds the post-layout benches until every block's earlier steps ran; each post
    comes after its own pex (and the bias block's, whose netlists the channel uses)."""
    from necsa.flow import STEPS_ALL, order
    seq = order(["bias", "channel"], STEPS_ALL)
    at = {x: i for i, x in enumerate(seq)}
    assert sorted(seq) == sorted((b, s) for b in ("bias", "channel") for s in STEPS_ALL if s != "report")
    for b in ("bias", "channel"):
        assert at[(b, "pex")] == at[(b, "layout")] + 1
        assert at[(b, "post")] > max(at[(x, s)] for x in ("bias", "channel") for s in STEPS_ALL if s not in
                                     ("post", "report"))
    assert at[("bias", "post")] < at[("channel", "post")]
    # without layout in the same run, pex runs where it is given
    assert order(["channel"], ["pex", "post"]) == [("channel", "pex"), ("channel", "post")]


# ------------------------------------------------------------------ the levers, one by one
AC_400 = REPO / "tests" / "fixtures" / "ac_zin_post_ss_wcs_85C_400dec.txt"


def test_ac_impulse_from_20_points_a_decade_is_the_400_point_one():
    """The AC impulse check solves 20 points a decade and splines Re Z onto the
    transform's 400 a decade: against ngspice's own 400 (the fixture, an extracted
    channel at a stacked corner), gain within 10 ppm and the same peak time; the
    plain transform of the same 20 points, without the spline, is far off (the test
    would see a lever that dropped the spline)."""
    import numpy as np
    from necsa.benches import analytic
    f, re_z = np.loadtxt(AC_400, unpack=True)
    assert len(f) == 3080 and f[0] == 1.0 and f[-1] == pytest.approx(5e7)
    full = analytic.impulse_from_ac(f, re_z)
    step = analytic.AC_GRID_DEC // analytic.AC_PTS_DEC
    idx = np.r_[np.arange(0, len(f), step), len(f) - 1] if (len(f) - 1) % step else np.arange(0, len(f), step)
    coarse = analytic.impulse_from_ac(f[idx], re_z[idx])
    assert full["gain"] > 1e12                     # V/C: ~20 mV/fC
    assert coarse["gain"] == pytest.approx(full["gain"], rel=1e-5)
    assert coarse["t_peak"] == full["t_peak"]
    unsplined = analytic.impulse_from_ac(f[idx], re_z[idx], grid_dec=analytic.AC_PTS_DEC)
    assert abs(unsplined["gain"] / full["gain"] - 1) > 0.01
