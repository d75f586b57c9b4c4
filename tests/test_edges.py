"""Gate edges, each held on both sides: a value just past the limit fails and a value
just inside it passes (made-up inputs to the functions that apply each limit; the
only klayout runs draw the small toy layouts of tests/cases/matched_toy.py).

1. matched groups (necsa.signoff.matching): the row tolerance of rows_and_ends()
   and the guard ring's contact count (verdict() on the toy);
2. the LVS rppd body check (necsa.signoff.lvs.body_check): the body's piece count
   against the kit PCell's;
3. the channel bench's pulse (AMP_MIN of necsa.benches.channel, applied in
   _figures()) and the pole-zero undershoot gate (necsa.benches.checks.check_undershoot):
   its amplitude floor and its undershoot limit;
4. the tap-current window: the bias block's [rows.tap_current] limit
   (necsa.spec.check.judge), the window bench's verdict (necsa.benches.window._judge
   and run(), with made-up bench results) and the headroom rule it applies
   (necsa.benches.headroom.judge);
5. the ENC fit (necsa.benches.enc_fit.consistent): a > 0, b > 0 and FIT_TOL;
6. the figure reference's tolerance per row (tests/test_timing.py compare());
7. the freshness slack of the request's evidence (necsa.spec.deliverables._Run.fresh).
"""
import json
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from necsa.signoff import matching

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from matched_toy import GROUPS, toy  # noqa: E402
from test_lvs_rppd import _body_layout  # noqa: E402  (the straight rppd body drawn by hand)
from test_matching import labelled_units  # noqa: E402  (the toy's units from their labels)

# relative step past / inside an edge: far above float rounding and the judges' EPS
# (1e-9), far below any other scale of the inputs
STEP = 1e-4


# ================================================================== 1. matched groups
def _unit(y_lo, x_lo, h=2.0, w=3.0):
    return [x_lo, y_lo, x_lo + w, y_lo + h]


def _row_units(dy):
    """D A D in one row, A's centre raised by dy (um) over the dummies'."""
    return {"D": [("D#0", _unit(0.0, 0.0)), ("D#1", _unit(0.0, 10.0))],
            "A": [("A#0", _unit(dy, 5.0))]}


@pytest.mark.parametrize("tol", [None, 0.5, 1.2])
@pytest.mark.parametrize("k,one_row", [(1 - STEP, True), (1 + STEP, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_row_tolerance_edge_each_side(tol, k, one_row, sign):
    """Two unit centres apart by just under the row tolerance fall in one row (D A D:
    dummies at both ends, ok); just over, in two rows (D D and A alone: the A row has
    no dummy at its ends, so the dummies fail). None: the default row_tol_um (0.5)."""
    row_tol = 0.5 if tol is None else tol
    units = _row_units(sign * row_tol * k)
    kw = {} if tol is None else {"row_tol_um": tol}
    d = matching.rows_and_ends(units, ("A",), ("D",), **kw)
    if one_row:
        assert [r["order"] for r in d["rows"]] == [["D", "A", "D"]]
        assert [r["ends_ok"] for r in d["rows"]] == [True]
        assert d["dummies_ok"] is True
    else:
        want = [["A"], ["D", "D"]] if sign < 0 else [["D", "D"], ["A"]]
        assert [r["order"] for r in d["rows"]] == want
        assert [r["ends_ok"] for r in d["rows"]] == [len(o) == 2 for o in want]
        assert d["dummies_ok"] is False


def test_row_tolerance_default_is_half_a_micron():
    import inspect
    assert inspect.signature(matching.rows_and_ends).parameters["row_tol_um"].default == 0.5


def _toy_verdict(gds, extra_contacts=0):
    """verdict() of the toy, with extra_contacts Cont boxes added on the gn ring's
    bottom diffusion (the toy's ring: x0 = y0 = -1.5 um, diffusion from y0 - 1 to y0)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.top_cell()
    for i in range(extra_contacts):
        cx = 0.5 + 5 * i
        cell.shapes(ly.layer(6, 0)).insert(kdb.Box(*(int(round(v * 1000)) for v in (cx, -2.1, cx + 0.16, -1.94))))
    res = matching.verdict(ly, cell, GROUPS, labelled_units(ly, cell))
    return res, {g["group"]: g for g in res["groups"]}


@pytest.mark.parametrize("faults,extra,contacts,ok", [
    ([("no_contacts", "gn")], 0, 0, False),     # just past: no contact on the ring
    ([("no_contacts", "gn")], 1, 1, True),      # just inside: one contact
    ([], 0, 4, True),                           # the clean toy
])
def test_guard_ring_contact_count_edge(tmp_path, faults, extra, contacts, ok):
    res, g = _toy_verdict(toy(tmp_path / "toy.gds", faults), extra)
    ring = g["gn"]["ring"]
    assert ring["contacts"] == contacts, ring
    assert ring["diffusion_closed"] and ring["metal1_closed"] and ring["reaches_supply"], ring
    assert ring["ok"] is ok and g["gn"]["guard_ring_ok"] is ok and res["guard_ring_ok"] is ok
    # the other group and the other terms are untouched
    assert g["gp"]["guard_ring_ok"] and g["gp"]["ring"]["contacts"] == 4
    assert res["centroid_ok"] and res["dummies_ok"] and res["labels_ok"]


# ================================================================== 2. rppd body pieces
def _pair(name, lay_id):
    below = [[0, -0.005], [0, 0], [1, 0], [1, -0.005]]
    above = [[0, 10], [0, 10.005], [1, 10.005], [1, 10]]
    return {"schematic": name, "layout": f"${lay_id}", "layout_id": lay_id, "status": "Match", "combined": 0,
            "ports": [{"terminal": f"rppd_{i + 1}", "polygons": [pts]} for i, pts in enumerate((below, above))]}


@pytest.mark.parametrize("cut,probe_pieces,ok", [
    (False, 1, True),      # 1 piece, the PCell's 1
    (True, 2, True),       # 2 pieces, the PCell's 2
    (True, 1, False),      # one piece more than the PCell's
    (False, 2, False),     # one piece fewer than the PCell's
])
def test_rppd_body_piece_count_edge(cut, probe_pieces, ok):
    """The same squares as the kit PCell's (the probe is the measured body itself),
    only the piece count differs: equal passes, one more or one fewer fails, naming
    the resistor and both counts."""
    import klayout.db as kdb
    from necsa.signoff import lvs
    ly, c = _body_layout([((1, 0), kdb.Box(-300, 4000, 1300, 4500))] if cut else [])
    bodies = lvs.measure_rppd_bodies(ly, c)
    assert len(bodies) == 1 and bodies[0]["pieces"] == (2 if cut else 1)
    kv = {"w": "1u", "l": "10u", "b": "0", "m": "1"}
    body = {k: v for k, v in bodies[0].items() if k != "core"}
    body["pieces"] = probe_pieces
    probes = {lvs.rppd_key(kv)[0]: {"l": None, "body": body}}
    rows, err = lvs.body_check([_pair("R1", 7)], bodies, ly.dbu, {"R1": ("RR1", kv)}, probes)
    assert len(rows) == 1 and rows[0]["diff_pct"] == 0.0
    if ok:
        assert err == [] and rows[0]["status"] == "ok", err
    else:
        assert rows[0]["status"] == "OFF" and len(err) == 1
        assert err[0].startswith("rppd R1 (layout device 7): ")
        assert f"body in {bodies[0]['pieces']} pieces, the kit PCell's in {probe_pieces}" in err[0]


# ================================================================== 3. pulse and undershoot
def _fake_wave(amp):
    """t, v of a negative-going pulse from a 0 V baseline whose minimum -amp sits on
    a sample with symmetric neighbours (the parabola refinement keeps it exactly)."""
    t = np.linspace(0.0, 10e-6, 1001)
    v = -amp * np.exp(-((t - 3e-6) / 0.5e-6) ** 2)
    return t, v


@pytest.mark.parametrize("k,pulse", [(1 + STEP, True), (1 - STEP, False)])
def test_pulse_amplitude_floor_each_side(monkeypatch, k, pulse):
    """_figures() reads a shaper pulse of amplitude just above AMP_MIN as a pulse,
    just below as no pulse."""
    from necsa.benches import channel as b
    amp = b.AMP_MIN * k
    monkeypatch.setattr(b, "waveform", lambda raw, trace: _fake_wave(amp))
    r = b._figures({"t_centroid": 1e-6, "v_base": 0.0, "q": 3.2e-15}, "no.raw")
    assert r["amp"] == pytest.approx(amp, rel=1e-12)
    assert r["t_peak"] == pytest.approx(2e-6, rel=1e-9)
    assert r["pulse"] is pulse


def test_pulse_amplitude_floor_is_one_millivolt():
    from necsa.benches import channel as b
    assert b.AMP_MIN == 1e-3


@pytest.mark.parametrize("amp,ok", [
    (1e-3 * (1 + STEP), True), (1e-3 * (1 - STEP), False), (0.0, False)])
def test_undershoot_gate_amplitude_floor_each_side(table, amp, ok):
    """The pole-zero gate counts only a pulse: an amplitude just above the 1 mV floor
    (the channel bench's AMP_MIN) with a small undershoot passes, just below fails."""
    from necsa.benches import channel as b, checks
    assert checks.check_undershoot({"undershoot_pct": 0.1, "amp": amp}, table)[0] is ok
    # the gate's floor is the bench's pulse floor
    assert (amp >= b.AMP_MIN) is ok


@pytest.mark.parametrize("k,ok", [(1 - STEP, True), (1 + STEP, False), (1.0, False)])
def test_undershoot_gate_limit_each_side(table, k, ok):
    """Undershoot just under [pole_zero].undershoot_max_pct passes, just over fails;
    the limit itself is not under it."""
    from necsa.benches import checks
    lim = table.pole_zero["undershoot_max_pct"]
    got, ratio = checks.check_undershoot({"undershoot_pct": lim * k, "amp": 0.06}, table)
    assert got is ok and ratio == pytest.approx(k, rel=1e-12)


# ================================================================== 4. the tap-current window
@pytest.mark.parametrize("value,ok", [
    (5.0 * (1 - STEP), False), (5.0 * (1 + STEP), True), (5.0, True),
    (13.0 * (1 - STEP), True), (13.0 * (1 + STEP), False), (13.0, True)])
def test_tap_current_row_edges(bias_table, value, ok):
    """[rows.tap_current] of spec/bias.toml: [5, 13] uA, edges included."""
    from necsa.spec import check
    row = bias_table.rows["tap_current"]
    assert row.sense == "between" and list(row.limit) == [5.0, 13.0]
    got, why = check.judge(row, value)
    assert got is ok
    assert (why == "") is ok


# a channel that meets every gated binding row with room (mV/fC, us, e-, %, -, mW)
GOOD = {"gain": 20.0, "peaking": 1.5, "enc": 250.0, "inl": 0.5, "power": 0.4}


def _edge_cases(table):
    """(row, side, value just inside, value just past) of every gated binding row of
    the channel's table."""
    out = []
    for row in table.binding():
        if not row.gated:
            continue
        for side, e in row.edges().items():
            sgn = 1 if side == "above" else -1
            out.append((row.key, side, e * (1 - sgn * STEP), e * (1 + sgn * STEP)))
    return out


def test_window_judge_edge_each_side(table):
    """window._judge: each gated binding row of the channel just inside each of its
    edges is "ok", just past it "FAIL" at the typical point, while every other row
    stays "ok"; dynamic_range is judged from the record given, or derived from enc."""
    from necsa.benches import window
    typ = table.typical()
    cases = _edge_cases(table)
    keys = {r.key for r in table.binding() if r.gated}
    assert {(k, s) for k, s, _, _ in cases} == {
        ("gain", "below"), ("gain", "above"), ("peaking", "below"), ("peaking", "above"),
        ("enc", "above"), ("inl", "above"), ("dynamic_range", "below"), ("power", "above")}
    base = window._judge(table, typ, dict(GOOD))
    assert {k for k, _, _ in base} == keys and all(v == "ok" for _, _, v in base), base
    for key, side, inside, past in cases:
        for value, want in ((inside, "ok"), (past, "FAIL")):
            vals = dict(GOOD, **{key: value})
            got = {k: (v, verdict) for k, v, verdict in window._judge(table, typ, vals)}
            assert got[key] == (value, want), (key, side, value, got[key])
            assert all(verdict == "ok" for k, (_, verdict) in got.items() if k != key), (key, got)


def test_window_judge_dynamic_range_derived_from_enc_edge(table):
    """With no dynamic_range record the window derives it from enc: an enc just under
    full scale / 400 gives a dynamic range just over 400 (ok), just over it one just
    under 400 (FAIL)."""
    from necsa.benches import window
    from necsa.spec import check
    row = table.rows["dynamic_range"]
    enc_edge = check.electrons(row.full_scale_fC) / row.limit
    typ = table.typical()
    for k, want in ((1 - STEP, "ok"), (1 + STEP, "FAIL")):
        vals = {"gain": 20.0, "peaking": 1.5, "enc": enc_edge * k, "inl": 0.5, "power": 0.4}
        got = {key: (v, verdict) for key, v, verdict in window._judge(table, typ, vals)}
        assert got["dynamic_range"][1] == want, got["dynamic_range"]
        assert got["dynamic_range"][0] == pytest.approx(row.limit / k, rel=1e-9)


def test_window_judge_explained_miss(table):
    """peaking just past its edge at a wcs/wcs point is an explained miss (its ADR),
    not a FAIL; enc just past its edge there is still a FAIL."""
    from necsa.benches import window
    pt = next(p for p in table.short_set() if p.rc_pairing == "wcs/wcs")
    e = table.rows["peaking"].edges()
    for value in (e["above"] * (1 + STEP), e["below"] * (1 - STEP)):
        got = {k: v for k, _, v in window._judge(table, pt, dict(GOOD, peaking=value))}
        assert got["peaking"] == "explained" and all(v == "ok" for k, v in got.items() if k != "peaking")
    got = {k: v for k, _, v in window._judge(table, pt, dict(GOOD, enc=300.0 * (1 + STEP)))}
    assert got["enc"] == "FAIL"


@pytest.mark.parametrize("d,ok", [(STEP, True), (-STEP, False), (0.0, True)])
def test_headroom_rule_edge_each_side(table, d, ok):
    """headroom.judge: a gated device at the limit (plus 0.1 uV) passes, just under
    fails naming it; a diode-connected device under the limit is not gated."""
    from necsa.benches import headroom
    lim = table.headroom_min_V
    assert lim == pytest.approx(0.05)
    m = {"M1": lim + d * 1e-3, "M7": 0.2, "MD": 0.0}
    got, bad = headroom.judge(m, {"MD"}, lim)
    assert got is ok
    assert bad == ([] if ok else [("M1", lim + d * 1e-3)])


def _fake_window(monkeypatch, table, values_at, margin_at):
    """window.run with the benches replaced: values_at(i_ref) -> {row: value},
    margin_at(i_ref) -> the M7 margin (V); returns the fake run's calls."""
    from necsa.benches import headroom, suite
    calls = []

    def run_points(dut_for, cell, tbl, stage, pts, run_root, inl_charges=None, i_ref=None, label=None, **kw):
        calls.append(("bench", i_ref, [p.name for p in pts]))
        return [{"row": k, "corner": p.name, "stage": stage, "value": v}
                for p in pts for k, v in values_at(i_ref).items()], {}

    def margins(dut_file, cell, run_dir, corner="typical", cond=None):
        calls.append(("headroom", cond.i_ref))
        return {"M1": 0.3, "M7": margin_at(cond.i_ref), "MD": 0.0}

    monkeypatch.setattr(suite, "run_points", run_points)
    monkeypatch.setattr(headroom, "margins", margins)
    return calls


def _subckt():
    """Just what headroom.diodes() reads: MD is diode-connected (drain = gate)."""
    dev = lambda name, nodes: SimpleNamespace(name=name, kind="nmos", nodes=nodes)
    return SimpleNamespace(devices=[dev("M1", ("a", "b", "c", "c")), dev("M7", ("o", "g", "s", "s")),
                                    dev("MD", ("d", "d", "s", "s"))])


@pytest.mark.parametrize("which,inside", [
    ("gain_low", True), ("gain_low", False), ("power_high", True), ("power_high", False),
    ("headroom", True), ("headroom", False)])
def test_window_verdict_from_made_up_results(monkeypatch, tmp_path, table, which, inside):
    """window.run at the tap window's edges (5 and 13 uA) on made-up bench results:
    the verdict is ok when, at both edges, every row and the headroom margin is just
    inside its limit, and FAIL when one of them at one edge is just past it (gain at
    the 5 uA edge, power or the M7 headroom at the 13 uA edge)."""
    from necsa.benches import window
    pt = table.typical()
    g_lo = table.rows["gain"].edges()["below"]
    p_hi = table.rows["power"].edges()["above"]
    lim = table.headroom_min_V
    s = (1 - STEP) if inside else (1 + STEP)

    def values_at(i_ref):
        v = dict(GOOD)
        if which == "gain_low" and i_ref == 5e-6:
            v["gain"] = g_lo / s
        if which == "power_high" and i_ref == 13e-6:
            v["power"] = p_hi * s
        return v

    def margin_at(i_ref):
        return lim / s if (which == "headroom" and i_ref == 13e-6) else 0.2

    calls = _fake_window(monkeypatch, table, values_at, margin_at)
    res = window.run("dut.spice", "necsa_channel", table, [5e-6, 13e-6], tmp_path, _subckt(), points=[pt])
    assert res["edges_uA"] == pytest.approx([5.0, 13.0])
    assert sorted(res["points"]) == ["13uA", "5uA"]
    assert ("bench", 5e-6, [pt.name]) in calls and ("bench", 13e-6, [pt.name]) in calls
    assert ("headroom", 5e-6) in calls and ("headroom", 13e-6) in calls
    bad_edge = "5uA" if which == "gain_low" else "13uA"
    for tag, per in res["points"].items():
        r = per[pt.name]
        want = inside or tag != bad_edge
        assert r["ok"] is want, (tag, r)
        assert r["headroom_ok"] is (want or which != "headroom"), (tag, r)
    assert res["ok"] is inside
    lines = window.report_lines(res)
    assert lines[0].endswith("ok" if inside else "FAIL")


def test_window_bench_runs_at_the_bias_rows_edges(monkeypatch, tmp_path, table):
    """The channel block runs the window bench at the edges of [rows.tap_current]
    of spec/bias.toml, 5 and 13 uA (in A)."""
    from necsa.benches import window
    from necsa.blocks import BLOCKS
    seen = {}

    def run(dut, cell, tbl, edges_A, run_root, subckt, points=None):
        seen["edges"] = list(edges_A)
        return {"edges_uA": [e * 1e6 for e in edges_A], "points": {}, "limit_mV": 50.0, "ok": True}

    monkeypatch.setattr(window, "run", run)
    p = {"spice": tmp_path / "c.spice", "cell": "necsa_channel", "runs": tmp_path / "runs", "dir": tmp_path}
    BLOCKS["channel"].window(p, table)
    assert seen["edges"] == pytest.approx([5e-6, 13e-6], rel=1e-12)
    assert json.loads((tmp_path / "window.json").read_text())["edges_uA"] == pytest.approx([5.0, 13.0])


# ================================================================== 5. the ENC fit
TP = np.array([0.8, 1.2, 1.5, 2.2, 2.8]) * 1e-6
A0, B0 = 0.008, 3.3e4            # e-^2 s, e-^2: the sizes of the main job's fit


@pytest.mark.parametrize("a_frac,ok", [(1e-3, True), (-1e-3, False)])
def test_enc_fit_a_sign_edge(a_frac, ok):
    """ENC^2 = a/tau + b exactly, a slightly positive (passes) or slightly negative
    (fails), b and the fit's error well inside."""
    from necsa.benches import enc_fit
    a = a_frac * B0 * TP.min()         # a/tau a thousandth of b
    enc = np.sqrt(a / TP + B0)
    got, err, fa, fb = enc_fit.consistent(TP, enc)
    assert fa == pytest.approx(a, rel=1e-6) and fb == pytest.approx(B0, rel=1e-9)
    assert err < 1e-9
    assert got is ok


@pytest.mark.parametrize("b_frac,ok", [(1e-3, True), (-1e-3, False)])
def test_enc_fit_b_sign_edge(b_frac, ok):
    """The same with b: slightly positive passes, slightly negative fails."""
    from necsa.benches import enc_fit
    b = b_frac * A0 / TP.max()
    enc = np.sqrt(A0 / TP + b)
    got, err, fa, fb = enc_fit.consistent(TP, enc)
    assert fa == pytest.approx(A0, rel=1e-9) and fb == pytest.approx(b, rel=1e-5, abs=1e-12)
    assert err < 1e-9
    assert got is ok


def test_enc_fit_worst_point_edge_each_side():
    """One point of an exact curve bent until the fit's worst point is just under
    FIT_TOL (consistent) and just over it (not), above and below the curve."""
    from necsa.benches import enc_fit
    assert enc_fit.FIT_TOL == 0.05
    enc = np.sqrt(A0 / TP + B0)

    def err_at(k):
        bent = enc.copy()
        bent[2] *= k
        return enc_fit.consistent(TP, bent)

    for lo, hi in ((1.0, 1.2), (1.0, 0.8)):          # bend up, bend down
        assert err_at(lo)[1] < enc_fit.FIT_TOL < err_at(hi)[1]
        for _ in range(80):                           # bisect the bend where the error is FIT_TOL
            mid = (lo + hi) / 2
            if err_at(mid)[1] < enc_fit.FIT_TOL:
                lo = mid
            else:
                hi = mid
        k_in = 1 + (lo - 1) * (1 - 1e-3)
        k_out = 1 + (lo - 1) * (1 + 1e-3)
        ok_in, err_in, a_in, b_in = err_at(k_in)
        ok_out, err_out, a_out, b_out = err_at(k_out)
        assert enc_fit.FIT_TOL * 0.99 < err_in < enc_fit.FIT_TOL < err_out < enc_fit.FIT_TOL * 1.01
        assert a_in > 0 and b_in > 0 and a_out > 0 and b_out > 0
        assert ok_in is True and ok_out is False


# ================================================================== 6. the figure reference
def _ref_pair(row, x, y):
    rec = {"row": row, "corner": "tt.typ-typ.27C.1.20V", "stage": "pre", "value": x}
    return [rec], [dict(rec, value=y)]


def _rel_cases():
    import test_timing
    out = []
    for row, rel in test_timing.REL.items():
        x = 10.0                                   # REL x 10 is over every ABS: the relative tolerance binds
        assert rel * x > test_timing.ABS.get(row, 0.0)
        for sign in (1, -1):
            out.append((row, x, x * (1 + sign * rel * (1 - 1e-3)), True))
            out.append((row, x, x * (1 + sign * rel * (1 + 1e-3)), False))
    return out


def test_figure_reference_tolerance_every_rel_row_each_side():
    """compare() of tests/test_timing.py: for every row of REL, a figure just inside
    its relative tolerance above and below the reference is not named; just past it,
    above and below, is named once with the reference, the new value and the tolerance."""
    import test_timing
    cases = _rel_cases()
    assert len(cases) == 4 * len(test_timing.REL)
    for row, x, y, ok in cases:
        ref, now = _ref_pair(row, x, y)
        bad = test_timing.compare(ref, now)
        if ok:
            assert bad == [], (row, x, y, bad)
        else:
            key = (None, row, "tt.typ-typ.27C.1.20V", "pre", None, None)
            tol = test_timing.REL[row] * x
            assert bad == [f"{key}: {x:.6g} -> {y:.6g} (tolerance {tol:.3g})"], (row, x, y, bad)


def test_figure_reference_tolerance_negative_reference():
    """A negative reference (psrr-like figures) holds the same band: |x| scales it."""
    import test_timing
    for row, rel in test_timing.REL.items():
        x = -10.0
        for sign in (1, -1):
            assert test_timing.compare(*_ref_pair(row, x, x + sign * rel * 10 * (1 - 1e-3))) == [], row
            assert len(test_timing.compare(*_ref_pair(row, x, x + sign * rel * 10 * (1 + 1e-3)))) == 1, row


def test_figure_reference_absolute_floor_each_side():
    """Near zero the absolute tolerance of ABS binds: a reference of 0 holds a figure
    within ABS on either side, and names one just past it."""
    import test_timing
    for row, tol in test_timing.ABS.items():
        for sign in (1, -1):
            assert test_timing.compare(*_ref_pair(row, 0.0, sign * tol * (1 - 1e-3))) == [], row
            assert len(test_timing.compare(*_ref_pair(row, 0.0, sign * tol * (1 + 1e-3)))) == 1, row


def test_figure_reference_range_values_each_side():
    """A range figure ([shortest, longest]) is held element by element."""
    import test_timing
    rel = test_timing.REL["peaking"]
    x = [1.0, 2.0]
    assert test_timing.compare(*_ref_pair("peaking", x, [1.0 * (1 - rel * 0.999), 2.0 * (1 + rel * 0.999)])) == []
    assert len(test_timing.compare(*_ref_pair("peaking", x, [1.0, 2.0 * (1 + rel * 1.001)]))) == 1
    assert len(test_timing.compare(*_ref_pair("peaking", x, [1.0 * (1 - rel * 1.001), 2.0]))) == 1


# ================================================================== 7. the freshness slack
T0 = 1_700_000_000.0


def _run_folder(tmp_path, offset_s):
    """A build folder whose run.json says started = T0, with one evidence file of
    mtime T0 + offset_s."""
    from necsa.spec import deliverables
    root = tmp_path / "build"
    root.mkdir()
    (root / "run.json").write_text(json.dumps({"started": T0}))
    f = root / "channel" / "evidence.json"
    f.parent.mkdir()
    f.write_text("{}")
    os.utime(f, (T0 + offset_s, T0 + offset_s))
    assert f.stat().st_mtime == pytest.approx(T0 + offset_s, abs=1e-6)
    return deliverables._Run(root), f


@pytest.mark.parametrize("offset,fresh", [
    (-(1.0 + 0.01), False),       # older than the start by just more than SLACK_S: stale
    (-(1.0 - 0.01), True),        # by just less: fresh
    (-1.0, True),                 # by exactly SLACK_S: fresh (the file time's resolution)
    (+0.01, True),                # just newer than the start
    (-0.01, True),                # just older than the start, well within the slack
    (+3600.0, True),              # an hour newer
])
def test_evidence_freshness_slack_each_side(tmp_path, offset, fresh):
    from necsa.spec import deliverables
    assert deliverables.SLACK_S == 1.0
    run, f = _run_folder(tmp_path, offset)
    assert run.started == T0
    why = run.fresh(f)
    if fresh:
        assert why is None
    else:
        assert why == "build/channel/evidence.json older than this run"


def test_stale_figures_are_not_read(tmp_path):
    """records() reads a block's figures.json only when it is fresh: just past the
    slack it gives None, just inside the records."""
    from necsa.spec import deliverables
    root = tmp_path / "build"
    (root / "channel").mkdir(parents=True)
    (root / "run.json").write_text(json.dumps({"started": T0}))
    f = root / "channel" / "figures.json"
    f.write_text(json.dumps({"records": [{"row": "gain"}]}))
    for offset, want in ((-(deliverables.SLACK_S + 0.01), None),
                         (-(deliverables.SLACK_S - 0.01), [{"row": "gain"}])):
        os.utime(f, (T0 + offset, T0 + offset))
        assert deliverables._Run(root).records("channel") == want, offset
