"""Gates that judge many items at once, each held to ONE item planted just past its
limit while every other item passes: the verdict fails and names that item (the
point and stage of the spec check, the device of the headroom rule, the tap and
voltage of the tap window, the start-up run, the pin of the LVS pin gate, the
rule of the DRC, the point, tap, run or device of an independent check). Just
inside the limit the same item passes.

Every case runs on data made up here (no simulation, no kit tools, no main job):
the gate functions are called directly, and where a gate calls a bench or a
tool, the bench or tool is replaced by one that returns the planted figures.
What the other tests already hold (tests/test_spec.py test_gate_edge, the
tolerance edges of the check functions, the pin pairing statuses) is not
repeated here: these cases add the items' names, their being alone on the
verdict, the sides and the terms not held elsewhere.
Scratch: pytest's tmp_path only.
"""
import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from necsa.spec import check, table as tablemod
from test_spec import full_records, good_value   # every binding row met at every required cell

TABLES = tablemod.load_all()
CHANNEL, BIAS = TABLES["channel"], TABLES["bias"]
PAST = 1e-6           # relative step past (or back inside) an edge: far above check.EPS, far below any margin
MC_RUN = 7            # the Monte Carlo run that carries a planted value


@pytest.fixture(autouse=True)
def _two_jobs(monkeypatch):
    # the gates that run their benches in threads take at most two
    monkeypatch.setenv("NECSA_JOBS", "2")


# =================================================================== the spec check


def edge_value(row, side, where="past"):
    """The edge of the row's limit on `side`, PAST beyond it or PAST back inside."""
    edge = row.edges()[side]
    out = 1 + PAST if side == "above" else 1 - PAST
    return edge * (out if where == "past" else 2 - out)


def source_value(row, value):
    """The source row's value that gives `value` for a derived row."""
    if not row.derived_from:
        return row.key, value
    inverse = {"copy": lambda v: v, "full_scale_over": lambda v: check.electrons(row.full_scale_fC) / v}
    return row.derived_from, inverse[row.formula](value)


def plant(recs, key, corner, stage, value, run=None):
    hit = [r for r in recs if r["row"] == key and r["corner"] == corner and r["stage"] == stage
           and r.get("run") == run]
    assert len(hit) == 1, (key, corner, stage, run)
    hit[0]["value"] = value
    return recs


def sample_cells(table, row):
    """Cells of a row to plant at, as (point, stage, run): every required cell of the
    channel; the first, middle and last of each stage of a bias row (its sets run to
    225 grid points, 45 ramps and 30 zero starts: each cell is judged by the same
    code); the Monte Carlo cell at run MC_RUN."""
    src = table.rows[row.derived_from] if row.derived_from else row
    cells = table.required_cells(src)
    if table.block != "channel":
        pick = []
        for st in ("pre", "post"):
            cs = [c for c in cells if c[1] == st]
            pick += [cs[0], cs[len(cs) // 2], cs[-1]] if cs else []
        cells = list(dict.fromkeys(pick))
    out = [(c, s, None) for c, s in cells]
    mc = table.montecarlo
    if src.key in mc.get("rows", []):
        out.append((mc["corner"], mc["stage"], MC_RUN))
    return out


SPEC_CASES = [(t.block, r.key, side) for t in TABLES.values() for r in t.rows.values() if r.gated
              for side in r.sides()]


@pytest.mark.parametrize("block,key,side", SPEC_CASES, ids=[f"{b}.{k}-{s}" for b, k, s in SPEC_CASES])
def test_spec_one_cell_past_an_edge_alone_names_block_point_stage(block, key, side):
    """One point (or one Monte Carlo run) just past the edge, every other cell of
    every row met: the unmet list holds that cell alone, named by block, row, point
    and stage in the printed list; just inside the edge the row has no entry."""
    t = TABLES[block]
    row = t.rows[key]
    base = full_records(t)
    assert check.evaluate(base, t).unmet == []
    for corner, stage, run in sample_cells(t, row):
        k, v = source_value(row, edge_value(row, side))
        rep = check.evaluate(plant(copy.deepcopy(base), k, corner, stage, v, run), t)
        assert rep.verdict(key, corner, stage) is False, (corner, stage)
        # a derived row's edge may lie past its source's own limit (dynamic range 400 is
        # ENC 312 e-, over the 300 e- row): the source's entry at the same cell, nothing else
        src_fails = check.judge(t.rows[k], v)[0] is False
        want = {key} | ({k} if src_fails else set())
        assert {(u.block, u.row, u.corner, u.stage) for u in rep.unmet} == \
            {(block, w, corner, stage) for w in want}, (corner, stage, [str(u) for u in rep.unmet])
        text = check.format_unmet([rep])
        lines = [ln for ln in text.splitlines() if ln.startswith(f"  {block}: {key} @ ")]
        assert lines == [ln for ln in lines if f" @ {corner}/{stage}: " in ln] and len(lines) == 1, text
        if run is not None:
            assert f"(1 of {t.montecarlo['runs']} runs)" in lines[0], lines[0]
        k, v = source_value(row, edge_value(row, side, "inside"))
        rep = check.evaluate(plant(copy.deepcopy(base), k, corner, stage, v, run), t)
        assert rep.verdict(key, corner, stage) is True and key not in rep.unmet_rows(), (corner, stage)


MC_ROWS = [(t.block, k) for t in TABLES.values() for k in t.montecarlo.get("rows", []) if t.rows[k].gated]


@pytest.mark.parametrize("block,key", MC_ROWS, ids=[f"{b}.{k}" for b, k in MC_ROWS])
def test_spec_monte_carlo_entry_names_its_run(block, key):
    t = TABLES[block]
    row = t.rows[key]
    mc = t.montecarlo
    recs = plant(full_records(t), key, mc["corner"], mc["stage"], edge_value(row, row.sides()[-1]), MC_RUN)
    (u,) = check.evaluate(recs, t).unmet
    assert re.search(rf"\brun {MC_RUN}\b", str(u)), str(u)


LEAK_ROWS = [r for r in CHANNEL.binding() if r.key in CHANNEL.leakage.get("rows", [])]


@pytest.mark.parametrize("key", [r.key for r in LEAK_ROWS])
def test_spec_one_leakage_cell_not_measured_is_named(key):
    """A leakage row left out at one leakage point and stage, every other cell
    measured and met: that cell alone is listed "not measured", with its block."""
    base = full_records(CHANNEL)
    cells = [(p.name, s) for s in ("pre", "post") for p in CHANNEL.leakage_points()]
    assert cells and set(cells) <= set(CHANNEL.required_cells(CHANNEL.rows[key]))
    for corner, stage in cells:
        recs = [r for r in base if not (r["row"] == key and r["corner"] == corner and r["stage"] == stage)]
        assert len(recs) == len(base) - 1
        rep = check.evaluate(recs, CHANNEL)
        assert [(u.block, u.row, u.corner, u.stage, u.reason) for u in rep.unmet] == \
            [("channel", key, corner, stage, "not measured")]
        assert f"  channel: {key} @ {corner}/{stage}: not measured" in check.format_unmet([rep])


# ------------------------------------------------- the tap window: one tap at one voltage
def dc_run(table):
    """A made-up bias DC run (necsa.benches.bias.run_dc's keys the records use): every
    tap at every output voltage mid-window, a supply sensitivity inside its row."""
    from necsa.netlist.bias import TAPS
    mid = good_value(table.rows["tap_current"])
    return {"i_tap": {f"{t}@{v:g}V": mid * 1e-6 for t in TAPS for v in table.conditions["v_tap_V"]},
            "supply_sens_pct_per_V": {t: 10.0 for t in TAPS},
            "power": good_value(table.rows["power"]) * 1e-3}


def with_dc_records(table, point, stage, run):
    """full_records with the DC rows of one cell replaced by necsa.blocks.bias.dc_records
    of a made-up run (cases per tap and voltage)."""
    from necsa.blocks.bias import dc_records
    recs = [r for r in full_records(table) if not (r["corner"] == point and r["stage"] == stage
                                                  and r["row"] in ("tap_current", "supply_sensitivity", "power"))]
    return recs + dc_records(run, point, stage)


def mc_tap_records(table, value_of):
    """The Monte Carlo's tap records as necsa.blocks.bias.Bias.mc writes them: one per
    run and tap (case = the tap)."""
    from necsa.netlist.bias import TAPS
    mc = table.montecarlo
    return [{"row": "tap_current", "corner": mc["corner"], "stage": mc["stage"], "run": i, "case": t,
             "value": value_of(i, t)} for i in range(mc["runs"]) for t in TAPS]


TAP_CELLS = [("grid", "pre"), ("short", "post")]


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("where", TAP_CELLS, ids=[f"{s}/{st}" for s, st in TAP_CELLS])
@pytest.mark.parametrize("case", ["t0@0.3V", "t2@0.55V", "t3@0.8V"])
def test_tap_window_one_tap_at_one_voltage_at_one_point(side, where, case):
    """tap_current (spec/bias.toml): one tap at one output voltage at one point just
    past the low or the high edge, through the bias block's record writer: the
    unmet list names the block, the point, the stage and the tap@voltage case."""
    t = BIAS
    row = t.rows["tap_current"]
    pts = t.point_set(where[0])
    point = pts[len(pts) // 2].name
    stage = where[1]
    run = dc_run(t)
    run["i_tap"][case] = edge_value(row, side) * 1e-6
    rep = check.evaluate(with_dc_records(t, point, stage, run), t)
    assert [(u.block, u.row, u.corner, u.stage) for u in rep.unmet] == [("bias", "tap_current", point, stage)]
    assert rep.unmet[0].reason.startswith(f"{case}: "), rep.unmet[0].reason
    assert f"  bias: tap_current @ {point}/{stage}: {case}: " in check.format_unmet([rep])
    run["i_tap"][case] = edge_value(row, side, "inside") * 1e-6
    assert check.evaluate(with_dc_records(t, point, stage, run), t).unmet == []


@pytest.mark.parametrize("side", ["below", "above"])
def test_tap_window_one_tap_of_one_monte_carlo_run(side):
    t = BIAS
    row = t.rows["tap_current"]
    mc = t.montecarlo
    mid = good_value(row)
    base = [r for r in full_records(t) if r["corner"] != mc["corner"]]
    recs = base + mc_tap_records(t, lambda i, tap: edge_value(row, side) if (i, tap) == (MC_RUN, "t1") else mid)
    rep = check.evaluate(recs, t)
    assert [(u.block, u.row, u.corner, u.stage) for u in rep.unmet] == [("bias", "tap_current", mc["corner"], mc["stage"])]
    assert rep.unmet[0].reason.startswith(f"run {MC_RUN}: t1: "), rep.unmet[0].reason
    recs = base + mc_tap_records(t, lambda i, tap: edge_value(row, side, "inside") if (i, tap) == (MC_RUN, "t1")
                                 else mid)
    assert check.evaluate(recs, t).unmet == []
    # one run's four taps missing: the Monte Carlo cell is short of a run
    recs = [r for r in recs if r.get("run") != MC_RUN]
    (u,) = check.evaluate(recs, t).unmet
    assert (u.block, u.corner, u.reason) == ("bias", mc["corner"], f"not measured: {mc['runs'] - 1} of {mc['runs']} Monte Carlo runs")


def test_supply_sensitivity_one_tap_at_one_point():
    t = BIAS
    row = t.rows["supply_sensitivity"]
    pts = t.point_set("grid")
    point = pts[37].name
    run = dc_run(t)
    run["supply_sens_pct_per_V"]["t3"] = -edge_value(row, "above")      # a falling tap: |value| is judged
    rep = check.evaluate(with_dc_records(t, point, "pre", run), t)
    assert [(u.block, u.row, u.corner, u.stage) for u in rep.unmet] == [("bias", "supply_sensitivity", point, "pre")]
    assert rep.unmet[0].reason.startswith("t3: ")
    run["supply_sens_pct_per_V"]["t3"] = -edge_value(row, "above", "inside")
    assert check.evaluate(with_dc_records(t, point, "pre", run), t).unmet == []


# ------------------------------------------------- the window bench: one point at one edge
class _Window:
    """The window bench's own benches made up: every row met and headroom kept at every
    point and edge, but for one planted (edge tag, point) item."""

    def __init__(self, table, edges_A):
        self.table, self.edges = table, edges_A
        self.rows = {}        # (tag, point) -> {row: value}
        self.margin = {}      # (tag, point) -> margin of the tightest device (V)

    def run_points(self, dut_for, cell, table, stage, points, run_root, **kw):
        tag = Path(run_root).name
        recs = []
        for pt in points:
            vals = {r.key: good_value(r) for r in table.binding() if r.gated and not r.derived_from}
            vals.update(self.rows.get((tag, pt.name), {}))
            recs += [{"row": k, "corner": pt.name, "stage": stage, "value": v} for k, v in vals.items()]
        return recs, {}

    def headroom_points(self, dut_for, cell, table, points, stage, run_root, subckt, i_ref=None, op_root=None):
        tag = Path(run_root).parent.name
        out = {}
        for pt in points:
            m = self.margin.get((tag, pt.name), 0.2)
            out[pt.name] = {"ok": m >= table.headroom_min_V, "tightest": [["M7", m], ["M5T", 0.3], ["M1", 0.4]]}
        return out


@pytest.fixture
def window_bench(monkeypatch):
    from necsa.benches import headroom, suite
    edges = [e * 1e-6 for e in BIAS.rows["tap_current"].limit]
    w = _Window(CHANNEL, edges)
    monkeypatch.setattr(suite, "run_points", w.run_points)
    monkeypatch.setattr(headroom, "run_points", w.headroom_points)
    return w


def _window_run(w, tmp_path):
    from necsa.benches import window
    res = window.run("dut.spice", "necsa_channel", CHANNEL, w.edges, tmp_path, subckt=None)
    return res, window.report_lines(res)


def _failing(res):
    return [(tag, n) for tag, per in res["points"].items() for n, r in per.items() if not r["ok"]]


WINDOW_ROWS = [(r.key, side) for r in CHANNEL.binding() if r.gated and not r.derived_from for side in r.sides()]


@pytest.mark.parametrize("key,side", WINDOW_ROWS, ids=[f"{k}-{s}" for k, s in WINDOW_ROWS])
@pytest.mark.parametrize("edge", [0, 1], ids=["low_edge", "high_edge"])
def test_window_bench_one_row_at_one_point_at_one_edge(window_bench, tmp_path, key, side, edge):
    """The channel at one edge of the tap window, one binding row just past its limit
    at one short-set point (not at a stacked RC pairing, whose peaking misses are
    explained): that point at that edge fails, its report line names the row FAIL."""
    w = window_bench
    tag = f"{w.edges[edge] * 1e6:g}uA"
    pt = next(p for p in CHANNEL.short_set()[1:] if CHANNEL.rows[key].explanation(p) is None)
    row = CHANNEL.rows[key]
    w.rows[(tag, pt.name)] = {key: edge_value(row, side)}
    res, lines = _window_run(w, tmp_path)
    assert not res["ok"] and _failing(res) == [(tag, pt.name)]
    assert dict((k, v) for k, _, v in res["points"][tag][pt.name]["rows"])[key] == "FAIL"
    bad = [ln for ln in lines[1:] if ln.rstrip().endswith("FAIL")]
    assert len(bad) == 1 and bad[0].split()[:2] == [tag, pt.name] and f" {key} " in bad[0] and \
        re.search(rf"\b{key} \S+ FAIL\b", bad[0]), lines
    assert lines[0].endswith("-> FAIL")
    w.rows[(tag, pt.name)] = {key: edge_value(row, side, "inside")}
    res, lines = _window_run(w, tmp_path)
    assert res["ok"] and _failing(res) == [], lines


@pytest.mark.parametrize("edge", [0, 1], ids=["low_edge", "high_edge"])
def test_window_bench_one_point_under_the_headroom_limit(window_bench, tmp_path, edge):
    w = window_bench
    tag = f"{w.edges[edge] * 1e6:g}uA"
    pt = CHANNEL.short_set()[-1]
    w.margin[(tag, pt.name)] = CHANNEL.headroom_min_V - 1e-4
    res, lines = _window_run(w, tmp_path)
    assert not res["ok"] and _failing(res) == [(tag, pt.name)]
    assert not res["points"][tag][pt.name]["headroom_ok"]
    bad = [ln for ln in lines[1:] if ln.rstrip().endswith("FAIL")]
    assert len(bad) == 1 and bad[0].split()[:2] == [tag, pt.name] and "headroom M7 50 mV" in bad[0], lines
    w.margin[(tag, pt.name)] = CHANNEL.headroom_min_V
    assert _window_run(w, tmp_path)[0]["ok"]


def test_window_bench_explained_peaking_miss_does_not_fail(window_bench, tmp_path):
    """A peaking miss at a stacked RC pairing is explained (doc/adr/0011), as on the
    unmet list: the point stays ok and its line says "explained"."""
    w = window_bench
    tag = f"{w.edges[0] * 1e6:g}uA"
    row = CHANNEL.rows["peaking"]
    pt = next(p for p in CHANNEL.short_set() if row.explanation(p))
    w.rows[(tag, pt.name)] = {"peaking": edge_value(row, "above")}
    res, lines = _window_run(w, tmp_path)
    assert res["ok"], lines
    assert any(ln.split()[:2] == [tag, pt.name] and "explained" in ln for ln in lines)


# =================================================================== headroom
def _margins_planted(plant):
    """A made-up headroom bench: every MOS of the channel at 0.2 V but for the planted
    {(stage, point, device): margin}; the run folder tells the stage and point."""
    from necsa.netlist.channel import channel
    devs = [d.name.upper() for d in channel().devices if d.kind in ("nmos", "pmos")]

    def margins(dut_file, cell, run_dir, corner="typical", cond=None):
        stage, point = Path(run_dir).parts[-3], Path(run_dir).parts[-2]
        return {d: plant.get((stage, point, d), 0.2) for d in devs}
    return margins


def _headroom_build(monkeypatch, tmp_path, plant):
    from necsa.benches import headroom
    from necsa.blocks.base import paths, save
    from necsa.netlist.channel import channel
    monkeypatch.setattr(headroom, "margins", _margins_planted(plant))
    p = paths(tmp_path, "channel")
    out = {}
    for stage in ("pre", "post"):
        out[stage] = headroom.run_points(lambda pt: "dut.spice", p["cell"], CHANNEL, CHANNEL.short_set(), stage,
                                         p["runs"], channel(name=p["cell"]))
        save(p["headroom"], stage, out[stage])
    save(p["headroom"], "_limit_V", CHANNEL.headroom_min_V)
    return p, out


def _gated_devices():
    from necsa.benches import headroom
    from necsa.netlist.channel import channel
    s = channel()
    dio = headroom.diodes(s)
    return [d.name.upper() for d in s.devices if d.kind in ("nmos", "pmos") and d.name.upper() not in dio], sorted(dio)


HR_CASES = [("pre", 0, "M1"), ("pre", 4, "M7"), ("post", 2, "MB9"), ("post", 8, "M5T")]


@pytest.mark.parametrize("stage,k,dev", HR_CASES, ids=[f"{s}-{k}-{d}" for s, k, d in HR_CASES])
def test_headroom_one_device_at_one_point_under_the_margin(monkeypatch, tmp_path, stage, k, dev):
    """[headroom].min_margin_mV of spec/channel.toml: one gated MOS just under the
    margin at one short-set point and stage, every other device at every point
    well above: that point fails with that device alone, its report line says
    FAIL: <device>, and the block's verdict (its report sections) fails."""
    from necsa.benches import headroom
    from necsa.blocks.channel import BLOCK
    gated, _ = _gated_devices()
    assert dev in gated
    lim = CHANNEL.headroom_min_V
    assert lim == pytest.approx(CHANNEL.raw["headroom"]["min_margin_mV"] * 1e-3)
    point = CHANNEL.short_set()[k].name
    p, res = _headroom_build(monkeypatch, tmp_path, {(stage, point, dev): lim - 1e-4})
    failing = [(st, n) for st, r in res.items() for n, x in r.items() if not x["ok"]]
    assert failing == [(stage, point)]
    assert res[stage][point]["failures"] == [(dev, pytest.approx(lim - 1e-4))]
    assert res[stage][point]["tightest"][0][0] == dev
    lines = headroom.report_lines(res[stage], stage, lim)
    bad = [ln for ln in lines[1:] if "FAIL" in ln]
    assert len(bad) == 1 and bad[0].split()[0] == point and bad[0].rstrip().endswith(f"FAIL: {dev}"), lines
    md, ok = BLOCK.headroom_gate(p, CHANNEL)
    assert not ok and any(ln.split()[:1] == [point] and ln.rstrip().endswith(f"FAIL: {dev}") for ln in md), md
    # at the margin itself the rule holds
    p, res = _headroom_build(monkeypatch, tmp_path / "at", {(stage, point, dev): lim})
    assert all(x["ok"] for r in res.values() for x in r.values()) and BLOCK.headroom_gate(p, CHANNEL)[1]


@pytest.mark.parametrize("stage", ["pre", "post"])
def test_headroom_a_diode_under_the_margin_is_listed_not_gated(monkeypatch, tmp_path, stage):
    from necsa.blocks.channel import BLOCK
    _, diodes = _gated_devices()
    point = CHANNEL.short_set()[3].name
    plant = {(stage, point, d): -0.03 for d in diodes}
    p, res = _headroom_build(monkeypatch, tmp_path, plant)
    r = res[stage][point]
    assert r["ok"] and r["failures"] == [] and BLOCK.headroom_gate(p, CHANNEL)[1]
    assert r["diodes"] == {d: pytest.approx(-0.03) for d in diodes}
    assert not set(diodes) & {d for d, _ in r["tightest"]}


def test_headroom_summary_of_the_grid_names_the_point_below():
    """The PVT sweep's headroom summary (doc/reports/pvt.json): one point of the grid
    whose tightest device is just under the margin is the worst and the only one below."""
    from necsa.benches import pvt
    lim = CHANNEL.headroom_min_V
    grid = [p.name for p in CHANNEL.pvt_grid()]
    hr = {n: {"tightest": [["M5T", 0.14], ["M1", 0.17]], "ok": True} for n in grid}
    hr[grid[101]] = {"tightest": [["M7", lim - 1e-4], ["M5T", 0.14]], "ok": False}
    s = pvt.headroom_summary(hr, lim)
    assert s["below_limit"] == [grid[101]] and s["worst_point"] == grid[101] and s["worst_device"] == "M7"
    hr[grid[101]]["tightest"][0][1] = lim
    assert pvt.headroom_summary(hr, lim)["below_limit"] == []


# =================================================================== start-up
class _Startup:
    """necsa.benches.bias.run_startup's simulations made up: each tap's current
    enters its +/-2 % band at a planted time (one tap late, the others early), so
    the settling time and ratio come from the bench's own reading of the waveform."""

    def __init__(self, i_dc=8.5e-6):
        self.i_dc, self.late = i_dc, {}      # run name -> (tap, t_settle)

    def run(self, deck, run_dir, name="deck"):
        from necsa.benches.bias import TAPS
        if name == "op":
            return {**{f"i_{t}": self.i_dc for t in TAPS}, "i_ms1": 7e-8}
        t_stop = float(re.search(r'let _r = (\S+)\necho "RESULT t_stop ', deck).group(1))
        out = {f"ts_{t}_{e}": 0.0 for t in TAPS for e in ("lo", "hi")}
        out.update({f"end_{t}": self.i_dc for t in TAPS})
        out.update(i_ms1_end=7e-8, i_ms3_end=1e-15, t_stop=t_stop, n_points=1000.0)
        return out

    def waveform(self, raw_file, vec):
        run = Path(raw_file).parts[-3]
        k = int(re.fullmatch(r"i\(vm(\d)\)", vec).group(1))
        tap, ts = self.late[run]
        t_stop = self.t_stop[run]
        if f"t{k}" != tap:
            ts = ts / 10
        h = min(ts, t_stop - ts) / 100
        # outside the band (0.96) up to ts - h, inside (1.0) from ts + h: the bench's
        # interpolation at the band edge (0.98) reads ts
        return (np.array([0.0, ts - h, ts + h, t_stop]),
                np.array([0.0, 0.96, 1.0, 1.0]) * self.i_dc)


@pytest.fixture(scope="module")
def bias_netlist(tmp_path_factory):
    from necsa.netlist.bias import bias
    f = tmp_path_factory.mktemp("bias") / "necsa_bias.spice"
    f.write_text(bias().spice())
    return f


SU_GROUPS = [("ramp", r) for r in BIAS.startup["ramps_s"]] + [(z, None) for z in BIAS.startup["zero_modes"]]


@pytest.mark.parametrize("stage", ["pre", "post"])
@pytest.mark.parametrize("mode,ramp", SU_GROUPS, ids=[f"{m}{'' if r is None else f'{r:g}s'}" for m, r in SU_GROUPS])
def test_startup_one_run_just_past_its_limit(monkeypatch, tmp_path, bias_netlist, stage, mode, ramp):
    """startup_ramp (ramp times after the ramp, <= 5) and startup_zero (us, <= 5) of
    spec/bias.toml: one run (one MOS corner, temperature and ramp or mode; one tap
    late) just past its limit through the start-up bench's settling reading and the
    block's record writer, every other run met: the unmet list names that run."""
    from necsa.benches import bias as bb
    from necsa.blocks.bias import startup_record
    from necsa import spice
    fake = _Startup()
    monkeypatch.setattr(spice, "run", fake.run)
    monkeypatch.setattr(bb, "waveform", fake.waveform)
    key = "startup_ramp" if mode == "ramp" else "startup_zero"
    row = BIAS.rows[key]
    runs = [p for p in BIAS.startup_points((mode,)) if p.ramp_s == ramp]
    pt = runs[(7 * SU_GROUPS.index((mode, ramp)) + (5 if stage == "post" else 0)) % len(runs)]
    fake.t_stop = {pt.name: (ramp * bb.RAMP_STOP) if mode == "ramp" else bb.ZERO_STOP}
    for where in ("past", "inside"):
        lim = edge_value(row, "above", where)
        ts = ramp * (1 + lim) if mode == "ramp" else lim * 1e-6
        fake.late = {pt.name: ("t2", ts)}
        r = bb.run_startup(bias_netlist, "necsa_bias", tmp_path / where / pt.name, pt.sections, pt.temp_C, mode,
                           ramp, 1.2)
        assert r["t_settle"] == pytest.approx(ts, rel=1e-9) and r["t_settle_tap"]["t2"] == r["t_settle"]
        rec = startup_record(r, pt, stage)
        recs = [x for x in full_records(BIAS) if not (x["row"] == key and x["corner"] == pt.name
                                                      and x["stage"] == stage)] + [rec]
        rep = check.evaluate(recs, BIAS)
        if where == "past":
            assert [(u.block, u.row, u.corner, u.stage) for u in rep.unmet] == [("bias", key, pt.name, stage)]
            assert f"  bias: {key} @ {pt.name}/{stage}: " in check.format_unmet([rep])
        else:
            assert rep.unmet == [], [str(u) for u in rep.unmet]


# =================================================================== the LVS pin gate
def _xref(pins, lay=None, drop_lay=(), drop_sch=(), xref_unpaired=False):
    """The top circuit's cross-reference (read_lvsdb()['top']) of a block whose pins
    all pair by name, but for the planted one: a layout name (lay = {pin: name}),
    a pin missing on one side (drop_lay, drop_sch), listed by the cross-reference
    as unpaired (xref_unpaired) or left out of it."""
    lay = lay or {}
    pairs, lay_pins, sch_pins = [], [], []
    for n in pins:
        a, b = lay.get(n, n), n.upper()
        if n in drop_lay:
            a = None
        if n in drop_sch:
            b = None
        if a is not None:
            lay_pins.append(a)
        if b is not None:
            sch_pins.append(b)
        if a is None or b is None:
            if xref_unpaired:
                pairs.append([a, b, a, b, "Mismatch"])
            continue
        pairs.append([a, b, a, b, "Match"])
    return {"layout": "c", "schematic": "C", "pins": pairs, "layout_pins": lay_pins, "schematic_pins": sch_pins}


def _block_pins():
    from necsa.netlist.bias import PINS as BIAS_PINS
    from necsa.netlist.channel import PINS as CHANNEL_PINS
    return [("channel", n, CHANNEL_PINS) for n in CHANNEL_PINS] + [("bias", n, BIAS_PINS) for n in BIAS_PINS]


PIN_CASES = _block_pins()
PIN_IDS = [f"{b}.{n}" for b, n, _ in PIN_CASES]


def _only_bad_row(rows, status):
    bad = [r for r in rows if r[3] != "ok"]
    assert len(bad) == 1 and bad[0][3].startswith(status), rows
    return bad[0]


@pytest.mark.parametrize("block,pin,pins", PIN_CASES, ids=PIN_IDS)
def test_pin_gate_one_pin_with_another_name(block, pin, pins):
    from necsa.signoff import lvs
    rows, err = lvs.pin_gate_rows(_xref(pins, lay={pin: pin + "_x"}))
    assert err == [f"pin {pin.upper()}: layout pin {pin}_x has another name"]
    assert _only_bad_row(rows, "another name")[:2] == (pin + "_x", pin.upper())


@pytest.mark.parametrize("listed", [True, False], ids=["listed_unpaired", "left_out"])
@pytest.mark.parametrize("side", ["layout", "schematic"])
@pytest.mark.parametrize("block,pin,pins", PIN_CASES, ids=PIN_IDS)
def test_pin_gate_one_pin_unpaired(block, pin, pins, side, listed):
    from necsa.signoff import lvs
    if side == "layout":        # drawn nowhere in the layout
        top = _xref(pins, drop_lay=(pin,), xref_unpaired=listed)
        want, status, pair = f"pin {pin.upper()}: no layout pin", "no layout pin", (None, pin.upper())
    else:                       # a layout pin the schematic does not have
        top = _xref(pins, drop_sch=(pin,), xref_unpaired=listed)
        want, status, pair = f"layout pin {pin}: no schematic pin", "no schematic pin", (pin, None)
    rows, err = lvs.pin_gate_rows(top)
    assert err == [want]
    assert _only_bad_row(rows, status)[:2] == pair
    assert len(rows) == len(pins)


def _labelled_pins(pins, dbu=0.001):
    """Each pin a 10 x 2 um strip of its own metal (alternating Metal2 and Metal3), its
    label at the strip's centre and its pin box the strip's inner 9 x 1.6 um."""
    import klayout.db as kdb
    texts, metal, boxes, strips = [], {}, {}, {}
    for k, n in enumerate(pins):
        layer = (10, 30)[k % 2]
        y = k * 4000
        strip = kdb.Box(0, y, 10000, y + 2000)
        strips[n] = (layer, strip)
        metal.setdefault(layer, kdb.Region()).insert(strip)
        boxes.setdefault(layer, []).append(kdb.Box(500, y + 200, 9500, y + 1800))
        texts.append((n, layer, 5000, y + 1000))
    return texts, {k: v.merged() for k, v in metal.items()}, boxes, strips


@pytest.mark.parametrize("block,pin,pins", PIN_CASES, ids=PIN_IDS)
def test_pin_gate_one_pin_box_not_inside_its_metal(block, pin, pins):
    """Every pin's label and pin box on its own metal but one pin box 5 nm past its
    strip's end (its label still on the metal): that pin alone fails, named."""
    import klayout.db as kdb
    from necsa.signoff import lvs
    texts, metal, boxes, strips = _labelled_pins(pins)
    rows, err = lvs.label_check(texts, metal, boxes)
    assert err == [] and all(r[4] == "ok" for r in rows)
    layer, strip = strips[pin]
    k = pins.index(pin)
    boxes[layer][[b.bottom for b in boxes[layer]].index(strip.bottom + 200)] = \
        kdb.Box(500, strip.bottom + 200, 10005, strip.bottom + 1800)
    rows, err = lvs.label_check(texts, metal, boxes)
    name = lvs.PIN_METALS[layer]
    assert err == [f"pin box of label {pin} (0.500, {strip.bottom / 1000 + 0.2:.3f})-(10.005, "
                   f"{strip.bottom / 1000 + 1.8:.3f}) um on {layer}/2 is not inside {name}"], err
    assert [(r[0], r[4]) for r in rows if r[4] != "ok"] == [(pin, f"pin box not inside {name}")]
    assert rows[k][0] == pin


# =================================================================== DRC
DRC_RULES = ["NW.b", "Act.a", "Gat.a", "Cnt.a", "M1.a", "M1.b", "M2.b", "M3.b", "V1.a", "Ant.a", "Ant.b", "Ant.g"]


def _lyrdb(path, items):
    """A result database as the kit's deck writes it (klayout.rdb): every rule a
    category, `items` {rule: count} the items."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("DRC")
    cell = db.create_cell("necsa_channel")
    cats = {}
    for r in DRC_RULES:
        cats[r] = db.create_category(r)
        cats[r].description = f"{r} : a rule"
    for r, n in items.items():
        for i in range(n):
            it = db.create_item(cell.rdb_id(), cats[r].rdb_id())
            it.add_value(kdb.DEdgePair(kdb.DEdge(0, i, 1, i), kdb.DEdge(0, i + 0.1, 1, i + 0.1)))
    db.save(str(path))
    return path


def fake_drc(monkeypatch, tmp_path, write, rc):
    """run_drc with the kit's runner replaced: write(run folder) leaves its databases,
    rc() its exit code; returns (the drc module, an empty GDS to run on)."""
    import subprocess
    from necsa import kit
    from necsa.signoff import drc

    def fake_run(cmd, **kw):
        write(Path(kw["cwd"]))
        return subprocess.CompletedProcess(cmd, rc(), "", "")
    monkeypatch.setattr(kit, "kit_python", lambda: "python3")
    monkeypatch.setattr(kit, "drc_script", lambda: tmp_path / "run_drc.py")
    monkeypatch.setattr(kit, "tool_env", lambda: {})
    monkeypatch.setattr(drc.subprocess, "run", fake_run)
    gds = tmp_path / "necsa_channel.gds"
    gds.write_bytes(b"")
    return drc, gds


@pytest.mark.parametrize("rule", ["NW.b", "M1.b", "M3.b", "Ant.b"])
def test_drc_one_item_of_one_rule_among_clean_rules(monkeypatch, tmp_path, rule):
    """run_drc's verdict from the result database: one item of one rule, every other
    rule clean, fails (count 1) and names that rule; the same database without the
    item is clean."""
    planted = {rule: 1}
    # the kit's runner exits 1 on violations
    drc, gds = fake_drc(monkeypatch, tmp_path, lambda d: _lyrdb(d / "necsa_channel_necsa_channel_full.lyrdb", planted),
                        lambda: 1 if planted else 0)
    assert drc.count_lyrdb(_lyrdb(tmp_path / "one.lyrdb", planted)) == {rule: 1}
    res = drc.run_drc(gds, tmp_path / "drc")
    assert not res.clean and res.count == 1 and res.by_rule == {rule: 1}
    assert set(DRC_RULES) <= set(res.rules)
    assert res.summary() == f"DRC 1 items ({rule}:1)"
    planted = {}
    res = drc.run_drc(gds, tmp_path / "drc")
    assert res.clean and res.count == 0 and res.by_rule == {}


# =================================================================== the independent checks
class _Serial:
    """necsa.pool's process pool, run in this process (the planted benches stay in force)."""

    def __init__(self, *a, **kw):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *a):
        return False

    def map(self, f, items):
        return [f(x) for x in items]


G_CH, T_PEAK, P_CH, I_BIAS = 20e12, 1.5e-6, 2.5e-4, 5e-5
Q_E = 1.602176634e-19
ENC_PRED = 170.0
SHOT_K = 5e9                  # the made-up CR-RC: ENC (C) = SHOT_K x the noise current density
M1_PARTS = {"M1 thermal": 72.0, "M1 1/f": 100.0}


class _ChannelChecks:
    """necsa.benches.checks.run_checks on a made-up channel: raw.json, headroom.json,
    the sizing's as_drawn.json, the noise budget and the bias block's raw.json written here, and every
    independent simulation replaced by one that returns the bench's own figure over
    a planted ratio (default 1: all agree). plant[(what, stage, point[, device])] =
    ratio of the bench's figure to the independent one."""

    def __init__(self, root, monkeypatch):
        from necsa.blocks.base import paths
        self.p, self.plant, self.bench = paths(root, "channel"), {}, {}
        self.mp = monkeypatch
        self.typ = CHANNEL.typical().name

    def ratio(self, *key):
        return self.plant.get(key, 1.0)

    def write(self):
        t, p = CHANNEL, self.p
        raw = {"pre": {}, "post": {}}
        plan = [("pre", q) for q in t.short_set() + t.leakage_points()] + [("post", q) for q in t.post_points()]
        for st, q in plan:
            r = raw[st]
            n = q.name
            r[f"{n}/tran"] = {"pulse": True, "v_csa": 0.8, "gain": G_CH, "t_peak": T_PEAK, "power": P_CH,
                              "idd_bias": I_BIAS}
            if st == "post" and q.role == "leakage":
                continue                    # a post-layout leakage point: its transient only
            total = ENC_PRED * G_CH * Q_E * self.ratio("enc", st, n)
            r[f"{n}/noise"] = {"onoise_total": total,
                               "contrib": {"xm1": math.hypot(*M1_PARTS.values()) * G_CH * Q_E}}
            if q.role == "leakage":
                ref = SHOT_K * 2 * Q_E * q.leak_A / Q_E
                sim = ref * self.ratio("shot", st, n)
                r[f"{n}/noise_noshot"] = {"onoise_total": math.sqrt(total ** 2 - (sim * G_CH * Q_E) ** 2)}
            else:
                r[f"{n}/inl"] = {"inl_pct": 0.05, "_ref": 0.05 / self.ratio("inl", st, n)}
        # the C_det sweep at typical: ENC on a line of 20 e-/pF, the sizing's on the same
        from necsa.benches.suite import ENC_SLOPE_CDET_PF
        line = {f"{c:g}": 100.0 + 20.0 * c for c in ENC_SLOPE_CDET_PF}
        for c in ENC_SLOPE_CDET_PF:
            raw["pre"][f"{self.typ}/tran_c{c:g}"] = {"gain": G_CH, "pulse": True}
            raw["pre"][f"{self.typ}/noise_c{c:g}"] = {
                "onoise_total": line[f"{c:g}"] * self.ratio("slope", "pre", self.typ) * G_CH * Q_E}
        p["raw"].parent.mkdir(parents=True, exist_ok=True)
        p["raw"].write_text(json.dumps(raw))
        p["sizing"].mkdir(parents=True, exist_ok=True)
        (p["sizing"] / "as_drawn.json").write_text(json.dumps({"c_in": 5.6e-13, "enc_pred": ENC_PRED,
                                                               "enc_parts": M1_PARTS, "enc_cdet": line}))
        from necsa.benches.noise_budget import SUM_TOL
        budget = []
        for st in ("pre", "post"):
            k = self.ratio("budget_sum", st, self.typ)
            budget.append({"stage": st, "point": self.typ, "total_e": ENC_PRED, "sum_ratio": k,
                           "sum_ok": abs(k - 1) <= SUM_TOL})
        (p["dir"] / "noise_budget.json").write_text(json.dumps({"missing": [], "tables": budget}))
        self.tight = {q.name: [["M5T", 0.14], ["M1", 0.17], ["M4", 0.18]] for q in t.short_set()}
        p["headroom"].write_text(json.dumps({"pre": {n: {"tightest": v} for n, v in self.tight.items()}}))
        from necsa.blocks.base import paths
        bp = paths(p["root"], "bias")
        bp["raw"].parent.mkdir(parents=True, exist_ok=True)
        bp["raw"].write_text(json.dumps({"pre": {f"{q.name}/dc": {"idd": I_BIAS / self.ratio("bias_share", "pre", q.name)}
                                                 for q in t.short_set()}}))

    def install(self):
        from necsa import pool
        from necsa.benches import analytic, channel as b, checks, headroom
        from necsa.sizing import hand
        mp, me = self.mp, self

        def where(run_dir):              # <runs>/checks/<stage>/<point>/<bench>
            parts = Path(run_dir).parts
            return parts[-3], parts[-2]

        def op_params(dut, cell, run_dir, corner="typical", names=None, cond=None):
            return {"_at": where(run_dir)}

        def hand_gain(op, pas, c_det, c_in, c_load=1e-12):
            st, n = op["_at"]
            return {"gain": G_CH / me.ratio("hand_gain", st, n), "t_peak": T_PEAK / me.ratio("hand_peak", st, n),
                    "tau1": 1e-6, "tau2": 1e-6, "eta2": 1.0, "tau3": 0.0}

        def ac_impulse(dut, cell, run_dir, corner="typical", cond=None, **kw):
            st, n = where(run_dir)
            return {"gain": G_CH / me.ratio("ac_gain", st, n), "t_peak": T_PEAK / me.ratio("ac_peak", st, n)}

        def enc_from_spectrum(run_dir):          # <runs>/<stage>/<point>/noise
            parts = Path(run_dir).parts
            st, n = parts[-3], parts[-2]
            return ENC_PRED * G_CH * Q_E * me.ratio("enc", st, n) / me.ratio("noise", st, n)

        def reset_sim(dut, cell, run_dir, corner="typical", cond=None, dv=1e-4):
            st, n = where(run_dir)
            return {"i_f": 1e-10, "r_f": analytic.reset_resistance_hand(1e-10, cond.temp) * me.ratio("reset", st, n)}

        def undershoot(dut, cell, run_dir, corner="typical", cond=None, t_stop=40e-6):
            st, n = where(run_dir)
            return {"undershoot_pct": 0.2 * me.ratio("undershoot", st, n), "amp": 0.06}

        def vds_cross(dut, cell, run_dir, subckt, names, corner="typical", cond=None):
            st, n = where(run_dir)
            return {d: (0.3 * me.ratio("vds", st, n, d), 0.3) for d in names}

        def run_power(dut, cell, run_dir, corner="typical", cond=None):
            st, n = where(run_dir)
            return {"power": P_CH / me.ratio("power", st, n)}

        def enc_at_leakage(design, i_leak):
            n = next(q.name for q in CHANNEL.leakage_points() if q.leak_A == i_leak and q.name.startswith(me.typ))
            return ENC_PRED * me.ratio("enc", "pre", n) / me.ratio("enc_leak", "pre", n)

        mp.setattr(pool, "processes", _Serial)
        load = tablemod.load            # the post stage's DUT reads the channel's table at each point: read once
        mp.setattr(tablemod, "load", lambda path=None, block=None:
                   TABLES[block] if path is None and block in TABLES else load(path, block))
        mp.setattr(analytic, "passive_values", lambda *a, **kw: {})
        mp.setattr(analytic, "op_params", op_params)
        mp.setattr(analytic, "hand_gain", hand_gain)
        mp.setattr(analytic, "ac_impulse", ac_impulse)
        mp.setattr(analytic, "reset_resistance_sim", reset_sim)
        mp.setattr(analytic, "enc_parallel", lambda i_density, t1, t2, t3=0.0: SHOT_K * i_density)
        mp.setattr(checks, "enc_from_spectrum", enc_from_spectrum)
        mp.setattr(checks, "inl_from_meas", lambda r, point: r[f"{point}/inl"]["_ref"])
        mp.setattr(b, "run_undershoot", undershoot)
        mp.setattr(b, "run_power", run_power)
        mp.setattr(headroom, "vds_cross", vds_cross)
        mp.setattr(hand, "enc_at_leakage", enc_at_leakage)

    def report(self):
        from necsa.benches import checks
        self.write()
        return checks.report(self.p, CHANNEL)


def _leak_point(base, nA):
    return f"{base}.leak{nA:+g}nA"


_S = [q.name for q in CHANNEL.short_set()]
_TYP = CHANNEL.typical().name
# (what is planted, its figure in the report, its tolerance (None: a one-sided limit), [(stage, point[, device])])
CH_CHECKS = [
    ("ac_gain", "gain mV/fC vs AC impulse", "GAIN_AC_TOL", [("pre", _S[3]), ("post", _leak_point(_S[5], 1))]),
    ("ac_peak", "peaking us vs AC impulse", "PEAK_AC_TOL", [("post", _S[6]), ("pre", _leak_point(_TYP, 2))]),
    ("hand_gain", "gain mV/fC vs hand", "GAIN_TOL", [("post", _S[2]), ("pre", _leak_point(_S[4], 1))]),
    ("hand_peak", "peaking us vs hand", "PEAK_TOL", [("pre", _S[7]), ("post", _leak_point(_TYP, 5))]),
    ("noise", "noise uV rms", "NOISE_TOL", [("post", _S[1]), ("pre", _leak_point(_TYP, 0.5))]),
    ("shot", "shot ENC e-", "SHOT_TOL", [("pre", _leak_point(_S[8], 1)), ("pre", _leak_point(_TYP, 0.1))]),
    ("enc_leak", "ENC e- (sizing, with leakage)", "ENC_TOL", [("pre", _leak_point(_TYP, 2))]),
    ("reset", "reset R_f Mohm vs n U_T/I", "RESET_TOL", [("pre", _leak_point(_S[3], 1)), ("pre", _leak_point(_TYP, 0))]),
    ("vds", "V_DS of M1 V (headroom)", "VDS_TOL", [("pre", _S[4], "M1")]),
    ("power", "power mW", "POWER_TOL", [("pre", _S[5]), ("post", _S[8])]),
    ("bias_share", "bias block supply uA (system vs own)", "BIAS_SHARE_TOL", [("pre", _S[2])]),
    ("enc", "ENC e- (sizing)", "ENC_TOL", [("pre", _TYP), ("post", _TYP)]),
    ("slope", "ENC slope e-/pF (sizing)", "ENC_TOL", [("pre", _TYP)]),
    ("budget_sum", "ENC e- per-device sum (budget)", "BUDGET_SUM_TOL", [("pre", _TYP), ("post", _TYP)]),
    ("inl", "INL %", "INL_TOL", [("pre", _S[1]), ("post", _S[7])]),
    ("undershoot", "undershoot % (limit)", None, [("pre", _leak_point(_TYP, 1)), ("pre", _leak_point(_TYP, 5))]),
]
CH_CASES = [(what, fig, tol, at, side) for what, fig, tol, ats in CH_CHECKS for at in ats
            for side in (("above", "below") if tol else ("above",))]


def _disagreeing(text):
    return [ln for ln in text.splitlines() if ln.rstrip().endswith("DISAGREES")]


def test_channel_checks_all_agree_on_the_made_up_channel(tmp_path, monkeypatch):
    w = _ChannelChecks(tmp_path, monkeypatch)
    w.install()
    text, ok = w.report()
    assert ok and _disagreeing(text) == [], text
    # every figure planted below is a row of the report at its planted point
    for what, fig, tol, ats in CH_CHECKS:
        for at in ats:
            assert any(ln.split()[:2] == list(at[:2]) and fig in ln for ln in text.splitlines()), (fig, at)


@pytest.mark.parametrize("what,fig,tol,at,side", CH_CASES,
                         ids=[f"{w}-{a[0]}-{a[1]}{'-' + a[2] if len(a) > 2 else ''}-{s}" for w, _, _, a, s in CH_CASES])
def test_channel_check_one_item_just_outside_its_tolerance(tmp_path, monkeypatch, what, fig, tol, at, side):
    """necsa.benches.checks: one comparison at one point and stage (one device for
    V_DS) just outside its tolerance, every other comparison at every point exact:
    the report has that one line DISAGREES, naming stage, point and figure, and the
    verdict fails; just inside it agrees."""
    from necsa.benches import checks
    w = _ChannelChecks(tmp_path, monkeypatch)
    w.install()
    if tol is None:             # the undershoot: its limit (0.2 % planted, the limit 1 %)
        lim = CHANNEL.pole_zero["undershoot_max_pct"] / 0.2
        past, inside = lim * (1 + 1e-3), lim * (1 - 1e-3)
    else:
        k = getattr(checks, tol)
        past, inside = (1 + k + 1e-3, 1 + k - 1e-3) if side == "above" else (1 - k - 1e-3, 1 - k + 1e-3)
    w.plant[(what, *at)] = past
    text, ok = w.report()
    bad = _disagreeing(text)
    assert not ok and len(bad) == 1, text
    assert bad[0].split()[:2] == list(at[:2]) and fig in bad[0], bad
    w.plant[(what, *at)] = inside
    text, ok = w.report()
    assert ok and _disagreeing(text) == [], text


class _BiasChecks:
    """necsa.benches.bias_checks.run_checks on a made-up bias block: raw.json written
    here, R_B, the hand current and Pelgrom's estimate replaced; every figure agrees
    with its independent one but for the planted item."""
    I0, R_B, VDD = 8.5e-6, 40e3, 1.2

    def __init__(self, root, monkeypatch):
        from necsa.blocks.base import paths
        self.p, self.mp, self.plant = paths(root, "bias"), monkeypatch, {}

    def ratio(self, *key):
        return self.plant.get(key, 1.0)

    def install(self):
        from necsa.benches import analytic
        from necsa.benches import bias_checks as bc
        self.mp.setattr(analytic, "passive_values", lambda *a, **kw: {"RB": self.R_B})
        self.mp.setattr(bc, "hand_tap_current", lambda params, r_b, run_dir, vdd=1.2, **kw: {"i": self.I0})
        self.mp.setattr(bc, "pelgrom_sigma_pct", lambda *a, **kw: 0.5)

    def write(self):
        from necsa.benches import bias_checks as bc
        t = BIAS
        typ = t.typical().name
        raw = {"pre": {}, "post": {}}
        h = bc.hand_drift_ppm_per_K({x: self.R_B for x in bc.DRIFT_SPAN})
        for st in ("pre", "post"):
            r = raw[st]
            for q in t.short_set():
                i = self.I0 * (self.ratio("tap", st, q.name) if q.name == typ else 1.0)
                dc = {"vdd": q.vdd_V, "i_op": {x: i for x in ("t0", "t1", "t2", "t3")}, "i_ms1": 7e-8,
                      "gm_id_mt0": 11.0, "supply_sens_pct_per_V": {x: 30.0 for x in ("t0", "t1", "t2", "t3")}}
                dc["power"] = bc.hand_power(dc) * self.ratio("power", st, q.name)
                # the planted sensitivity on one tap (t2) alone: the other three agree
                dc["supply_sens_ac_pct_per_V"] = {x: 30.0 / (self.ratio("sens", st, q.name) if x == "t2" else 1.0)
                                                  for x in dc["i_op"]}
                r[f"{q.name}/dc"] = dc
            # the drift: I ~ T over a flat R_B, i.e. exactly the hand figure, scaled at 125 C
            lo, mid, hi = bc.DRIFT_SPAN
            want = h * self.ratio("drift", st, typ)
            i_t = {lo: self.I0 * (bc.T0 + lo) / (bc.T0 + mid), mid: self.I0}
            i_t[hi] = i_t[lo] + want * 1e-6 * i_t[mid] * (hi - lo)
            for q in t.drift_points():
                if q.temp_C in i_t:
                    r[f"{q.name}/drift"] = {"i_op": {"t0": i_t[q.temp_C]}}
            for q in t.startup_points():
                t_meas = 2e-6
                r[f"{q.name}/su"] = {"t_settle": t_meas * self.ratio("settle", st, q.name), "t_settle_meas": t_meas,
                                     "step": 1e-9}
        # t0 1 % above the other three in each run: a pooled spread of 0.5 %, Pelgrom's (planted) figure
        raw["pre"]["mc"] = [{"i_tap": {x: self.I0 * (1.01 if x == "t0" else 1.0) for x in ("t0", "t1", "t2", "t3")}}
                            for _ in range(t.montecarlo["runs"])]      # the table's count: fewer is a missing run
        self.p["raw"].parent.mkdir(parents=True, exist_ok=True)
        self.p["raw"].write_text(json.dumps(raw))

    def report(self):
        from necsa.benches import bias_checks as bc
        self.write()
        return bc.report(self.p, BIAS)


_SU = [q.name for q in BIAS.startup_points()]
_BS = [q.name for q in BIAS.short_set()]
_BTYP = BIAS.typical().name
# (what, figure, tolerance name in bias_checks (settle: its relative part), [(stage, point)])
BIAS_CHECKS = [
    ("tap", "tap current uA vs hand", "TAP_HAND_TOL", [("pre", _BTYP), ("post", _BTYP)]),
    ("drift", "drift ppm/K vs T/R_B(T)", "DRIFT_TOL", [("pre", _BTYP), ("post", _BTYP)]),
    ("power", "power mW vs 6 branches", "POWER_TOL", [("pre", _BS[2]), ("post", _BS[1])]),
    ("sens", "supply sens %/V of t2 vs AC", "SENS_TOL", [("post", _BS[3]), ("pre", _BS[1])]),
    ("settle", "settle us vs meas", "SETTLE_TOL", [("pre", _SU[11]), ("post", _SU[len(_SU) - 4])]),
]
BIAS_CASES = [(w, f, tol, at, side) for w, f, tol, ats in BIAS_CHECKS for at in ats for side in ("above", "below")]


def _bias_ratio_past(what, tol, side, where="past"):
    from necsa.benches import bias_checks as bc
    k = getattr(bc, tol)
    if what == "settle":       # |t - t_meas| within SETTLE_TOL of t_meas (t_meas 2 us: the step of 1 ns is less)
        d = k * (1 + 1e-3) if where == "past" else k * (1 - 1e-3)
    else:
        d = k + 1e-3 if where == "past" else k - 1e-3
    return 1 + d if side == "above" else 1 - d


def test_bias_checks_all_agree_on_the_made_up_block(tmp_path, monkeypatch):
    w = _BiasChecks(tmp_path, monkeypatch)
    w.install()
    text, ok = w.report()
    assert ok and _disagreeing(text) == [], text
    for what, fig, tol, ats in BIAS_CHECKS:
        for st, n in ats:
            assert any(ln.split()[:2] == [st, n] and fig in ln for ln in text.splitlines()), (fig, st, n)


@pytest.mark.parametrize("what,fig,tol,at,side", BIAS_CASES,
                         ids=[f"{w}-{a[0]}-{a[1]}-{s}" for w, _, _, a, s in BIAS_CASES])
def test_bias_check_one_item_just_outside_its_tolerance(tmp_path, monkeypatch, what, fig, tol, at, side):
    """necsa.benches.bias_checks: one comparison at one stage and point (start-up run,
    short-set point, or the typical point of a stage) just outside its tolerance:
    that line alone DISAGREES, named; just inside it agrees."""
    w = _BiasChecks(tmp_path, monkeypatch)
    w.install()
    w.plant[(what, *at)] = _bias_ratio_past(what, tol, side)
    text, ok = w.report()
    bad = _disagreeing(text)
    assert not ok and len(bad) == 1, text
    assert bad[0].split()[:2] == list(at) and fig in bad[0], bad
    w.plant[(what, *at)] = _bias_ratio_past(what, tol, side, "inside")
    text, ok = w.report()
    assert ok and _disagreeing(text) == [], text


@pytest.mark.parametrize("where", ["grid", "mc"])
def test_tap_window_one_case_not_measured_is_named(where):
    """One tap at one voltage left out at one point (or one tap of one Monte Carlo
    run), every other case measured and met: that cell alone is listed, naming the case."""
    t = BIAS
    row = t.rows["tap_current"]
    mc = t.montecarlo
    mid = good_value(row)
    base = [r for r in full_records(t) if r["row"] != "tap_current"]
    cells = [(c, s) for c, s in t.required_cells(row)]
    recs = base + [{"row": "tap_current", "corner": c, "stage": s, "case": k, "value": mid}
                   for c, s in cells for k in ("t0@0.3V", "t1@0.3V", "t2@0.8V")]
    recs += mc_tap_records(t, lambda i, tap: mid)
    assert check.evaluate(recs, t).unmet == []
    if where == "grid":
        c, s = cells[len(cells) // 2]
        recs = [r for r in recs if not (r["corner"] == c and r["stage"] == s and r.get("case") == "t2@0.8V")]
        want = [("tap_current", c, s, "not measured: case t2@0.8V")]
    else:
        c, s = mc["corner"], mc["stage"]
        recs = [r for r in recs if not (r["corner"] == c and r.get("run") == MC_RUN and r.get("case") == "t1")]
        want = [("tap_current", c, s, f"not measured: run {MC_RUN}: case t1")]
    rep = check.evaluate(recs, t)
    assert [(u.row, u.corner, u.stage, u.reason) for u in rep.unmet] == want

