"""Every worst, least or greatest value the flow judges or prints, held on unequal
made-up inputs in both orders (the inputs as given and reversed): each test fails
when a min is taken for a max (or an argmin for an argmax) in the code it covers.
No simulator runs here: pure functions, or functions whose ngspice call and file
reads are replaced by fixed made-up results."""
import math
import re
from types import SimpleNamespace

import pytest

from necsa.benches import analytic, bias as bb, checks, headroom, leakage, pvt
from necsa.benches import channel as bch
from necsa.blocks.bias import short_set_check, tap_table
from necsa.signoff.matching import centroid
from necsa.spec import check
from necsa.spec.table import Row


def _row(key, sense, figure, tolerance=None, kind="binding", at=None):
    return Row(key, f"{key} (made up)", kind, "bench", "u", sense, figure, tolerance, at=at)


def _res(row, value, ok, case):
    return check.Result(row, "p", "pre", value, ok, case=case)


def _both(seq):
    """The inputs as given and reversed."""
    return [list(seq), list(reversed(seq))]


# ------------------------------------------------------------ 1. spec/check.py _worst
WORST_CASES = [
    # (sense, figure, tolerance, [(value, ok)], index of the expected worst)
    ("max", 10.0, None, [(3.0, True), (7.0, True), (5.0, True)], 1),
    ("max", 10.0, None, [(4.0, False), (6.0, False), (9.0, True)], 1),    # the failing ones first
    ("min", 10.0, None, [(13.0, True), (11.0, True), (12.0, True)], 1),
    ("min", 10.0, None, [(20.0, False), (15.0, False), (11.0, True)], 1),
    ("window", 10.0, 0.1, [(9.7, True), (10.05, True), (10.6, True)], 2),   # |log 1.06| > |log 0.97|
    ("window", 10.0, 0.1, [(9.3, True), (10.05, True), (10.6, True)], 0),   # |log 0.93| > |log 1.06|
    ("window", 10.0, 0.1, [(8.0, False), (11.5, False), (10.2, True)], 0),
    ("between", [5.0, 13.0], None, [(6.0, True), (12.5, True), (9.0, True)], 1),   # 12.5/13 > 5/6
    ("between", [5.0, 13.0], None, [(5.1, True), (12.5, True), (9.0, True)], 0),   # 5/5.1 > 12.5/13
    ("between", [5.0, 13.0], None, [(4.0, False), (14.0, False), (12.9, True)], 0),  # 5/4 > 14/13
]


@pytest.mark.parametrize("sense,figure,tol,vals,k", WORST_CASES)
def test_worst_per_sense_prefers_failing_both_orders(sense, figure, tol, vals, k):
    """_worst picks the worst value for the row's sense among the failing results
    (among all when none fails), whatever the order of the results; the printed
    cell (_cell_text) shows that value."""
    row = _row("x", sense, figure, tol)
    rs = [_res("x", v, ok, f"c{j}") for j, (v, ok) in enumerate(vals)]
    for order in _both(rs):
        w = check._worst(row, order)
        assert w.case == f"c{k}" and w.value == vals[k][0], (sense, [r.value for r in order], w.value)
        mark = "ok" if all(ok for _, ok in vals) else "FAIL"
        assert check._cell_text(row, order) == f"n=3 {vals[k][0]:.4g} {mark}"


def test_worst_of_judged_results_both_orders():
    """The same through judge(): the verdicts come from the row's limit."""
    row = _row("tap", "between", [5.0, 13.0])
    vals = [9.0, 5.2, 12.8, 7.0]          # 5/5.2 = 0.9615 < 12.8/13 = 0.9846: 12.8 is nearest an edge
    rs = [check.Result("tap", "p", "pre", v, check.judge(row, v)[0], case=str(v)) for v in vals]
    assert all(r.ok for r in rs)
    for order in _both(rs):
        assert check._worst(row, order).value == 12.8
    rs.append(check.Result("tap", "p", "pre", 13.5, check.judge(row, 13.5)[0], case="13.5"))
    rs.append(check.Result("tap", "p", "pre", 4.6, check.judge(row, 4.6)[0], case="4.6"))
    for order in _both(rs):
        # both miss; 5/4.6 = 1.087 > 13.5/13 = 1.038
        assert check._worst(row, order).value == 4.6
        assert check._cell_text(row, order) == "n=6 4.6 FAIL"


# ------------------------------------------------------------ 2. blocks/bias.py
class _FakeBiasTable:
    """What short_set_check and tap_table read of a table: binding(), pvt_grid(),
    short_set() (points with a name)."""

    def __init__(self, rows, grid, short):
        self.rows = {r.key: r for r in rows}
        self._grid = list(grid)
        self._short = list(short)

    def binding(self):
        return [r for r in self.rows.values() if r.binding]

    def pvt_grid(self):
        return [SimpleNamespace(name=n) for n in self._grid]

    def short_set(self):
        return [SimpleNamespace(name=n) for n in self._short]


GRID_ROWS = [_row("tap_current", "between", [5.0, 13.0], at={"pre": "grid", "post": "short"}),
             _row("supply_sensitivity", "max", 40.0, at={"pre": "grid", "post": "short"}),
             _row("power", "max", 0.12, at={"pre": "grid", "post": "short"}),
             _row("startup_zero", "max", 5.0, at={"pre": "startup_zero"})]

# per point: tap cases (uA), sensitivity cases (%/V), power (mW)
GRID_CASES = {
    "pa": {"tap_current": [6.0, 12.5, 9.0], "supply_sensitivity": [1.0, 30.0], "power": [0.05]},
    "pb": {"tap_current": [5.5, 11.0, 8.0], "supply_sensitivity": [20.0, 25.0], "power": [0.09]},
    "pc": {"tap_current": [7.0, 9.0, 8.5], "supply_sensitivity": [2.0, 3.0], "power": [0.07]},
}


def _grid_recs():
    recs = []
    for pt, rows in GRID_CASES.items():
        for key, vals in rows.items():
            for j, v in enumerate(vals):
                rec = {"row": key, "corner": pt, "stage": "pre", "value": v}
                if len(vals) > 1:
                    rec["case"] = f"t{j}"
                recs.append(rec)
    # neither the post stage nor a point off the grid counts
    recs.append({"row": "tap_current", "corner": "pc", "stage": "post", "case": "t0", "value": 1.0})
    recs.append({"row": "tap_current", "corner": "offgrid", "stage": "pre", "case": "t0", "value": 99.0})
    return recs


def test_short_set_check_worst_grid_point_both_orders():
    """The low side's worst is the point with the lowest lowest case (pb, 5.5 uA),
    the high side's the point with the highest highest case (pa, 12.5 uA); the
    largest sensitivity (pa, 30) and power (pb, 0.09): records in both orders."""
    t = _FakeBiasTable(GRID_ROWS, GRID_CASES, ["pa", "pb"])
    for recs in _both(_grid_recs()):
        sc = short_set_check(recs, t)
        assert sc["worst"] == {
            "tap_current": {"below": {"point": "pb", "value": 5.5}, "above": {"point": "pa", "value": 12.5}},
            "supply_sensitivity": {"above": {"point": "pa", "value": 30.0}},
            "power": {"above": {"point": "pb", "value": 0.09}},
        }
        assert sc["ok"] and sc["missing"] == []
    t = _FakeBiasTable(GRID_ROWS, GRID_CASES, ["pa", "pc"])
    for recs in _both(_grid_recs()):
        sc = short_set_check(recs, t)
        assert not sc["ok"] and sc["missing"] == ["pb"]


def _dc(i_tap_uA, sens):
    return {"i_tap": {k: v * 1e-6 for k, v in i_tap_uA.items()}, "supply_sens_pct_per_V": sens,
            "power": 0.1e-3, "i_ms1": 30e-9, "v_vn": 0.4, "v_vp": 0.7}


def _tap_fields(lines):
    """{point/stage: (min uA, max uA, sensitivity)} from tap_table's lines."""
    out = {}
    for ln in lines[2:]:
        name, span, s = ln.split()[:3]
        lo, hi = span.split("..")
        out[name] = (float(lo), float(hi), float(s))
    return out


def test_tap_table_lowest_highest_and_largest_sensitivity_both_orders():
    """tap_table prints the lowest and the highest tap current over the taps and
    voltages, and the largest |supply sensitivity| (a negative one the largest)."""
    taps = [("t0@0.3V", 8.1), ("t0@0.55V", 5.6), ("t1@0.8V", 12.2), ("t2@0.55V", 9.4), ("t3@0.3V", 7.7)]
    sens = [("t0", 0.5), ("t1", -1.7), ("t2", 1.2), ("t3", -0.3)]
    t = _FakeBiasTable([], [], ["pa"])
    for tp, sp in zip(_both(taps), _both(sens)):
        raw = {"pre": {"pa/dc": _dc(dict(tp), dict(sp))},
               "post": {"pa/dc": _dc({k: v * 1.01 for k, v in tp}, {k: v * 2 for k, v in sp})}}
        f = _tap_fields(tap_table(raw, t))
        assert f["pa/pre"] == (5.6, 12.2, 1.7)
        assert f["pa/post"] == (pytest.approx(5.656), pytest.approx(12.322), 3.4)


# ------------------------------------------------------------ 3. headroom
def test_headroom_tightest_least_first_both_orders():
    """tightest: the k gated devices with the least margin, least first; a diode
    with a smaller margin is left out."""
    m = [("M1", 0.21), ("M2", 0.06), ("M3", 0.35), ("M4", 0.12), ("MD", 0.01), ("M5", 0.09)]
    for order in _both(m):
        assert headroom.tightest(dict(order), {"MD"}) == [("M2", 0.06), ("M5", 0.09), ("M4", 0.12)]
        assert headroom.tightest(dict(order), {"MD"}, k=1) == [("M2", 0.06)]
        ok, bad = headroom.judge(dict(order), {"MD"}, 0.10)
        assert not ok and bad == [("M2", 0.06), ("M5", 0.09)]


def test_headroom_margins_least_finger_both_orders(monkeypatch, tmp_path):
    """margins: a device's margin is its least finger's; the .op reading is replaced
    by made-up finger margins, the fingers in both orders."""
    fingers = {"M1": [0.30, 0.12, 0.25], "M2": [0.05, 0.20]}
    for flip in (False, True):
        vals = {n: (v[::-1] if flip else v) for n, v in fingers.items()}
        # the extracted netlist's instances: XM<device>__f<finger>, lower case
        by_inst = {f"xm{n.lower()}__f{k}": x for n, v in vals.items() for k, x in enumerate(v)}
        devs = {inst: (inst[2:].split("__")[0].upper(), "sg13_lv_nmos") for inst in by_inst}

        def fake_run(deck, run_dir, name="deck", **kw):
            out = {}
            lines = deck.splitlines()
            for a, b in zip(lines, lines[1:]):
                m = re.match(r"let _r = abs\(@n\.x1\.(\S+?)\.nsg13", a)
                r = re.match(r'echo "RESULT (\S+) ', b)
                if m and r:
                    out[r.group(1)] = by_inst[m.group(1)]
            return out

        monkeypatch.setattr(headroom, "devices_of", lambda dut: devs)
        monkeypatch.setattr(headroom, "spice", SimpleNamespace(echo=headroom.spice.echo, run=fake_run,
                                                               SpiceError=RuntimeError))
        monkeypatch.setattr(bch, "_frame", lambda *a, **k: "")
        m = headroom.margins("dut.spice", "cell", tmp_path)
        assert m == {"M1": 0.12, "M2": 0.05}
        monkeypatch.undo()


def test_pvt_headroom_summary_least_margin_both_orders():
    """headroom_summary: the point whose tightest device has the least margin."""
    hr = [("pa", [["M2", 0.071], ["M4", 0.09]]), ("pb", [["M7", 0.043], ["M2", 0.05]]),
          ("pc", [["M1", 0.12], ["M3", 0.2]])]
    for order in _both(hr):
        hs = pvt.headroom_summary({n: {"tightest": t, "ok": True} for n, t in order}, 0.05)
        assert hs == {"worst_point": "pb", "worst_device": "M7", "worst_margin_V": 0.043, "below_limit": ["pb"]}


# ------------------------------------------------------------ 4. benches/bias.py start-up
def test_settle_time_last_excursion_both_orders():
    """settle_time is the last time outside the band: of two excursions the later
    one counts, whichever is the larger (interpolated at the edge it crosses)."""
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    # large excursion first, small one last: leaves the band last at t=4 (1.1 > 1.02)
    assert bb.settle_time(t, [0.5, 1.0, 1.0, 1.0, 1.1, 1.0, 1.0], 1.0) == pytest.approx(4.8)
    # small one first, large one last: leaves the band last at t=4 (0.5 < 0.98)
    assert bb.settle_time(t, [1.1, 1.0, 1.0, 1.0, 0.5, 1.0, 1.0], 1.0) == pytest.approx(4.96)


def _tap_wave(t_out, t_end=10e-6, n=101):
    """A tap current 1 uA: 10 % high until t_out, then at its DC value."""
    t = [t_end * k / (n - 1) for k in range(n)]
    return t, [1.1e-6 if x < t_out - 1e-12 else 1.0e-6 for x in t]


def test_run_startup_t_settle_is_the_slowest_tap_both_orders(monkeypatch, tmp_path):
    """run_startup's t_settle is the largest of the taps' settling times (two taps
    settling at 3 and 7 us, in both orders of the taps) and t_settle_meas the largest
    of ngspice's band-edge crossings over taps and edges; the deck and the .raw
    read are replaced by made-up results."""
    for slow, fast in (("t0", "t1"), ("t1", "t0")):
        settle = {slow: 7e-6, fast: 3e-6, "t2": 0.0, "t3": 0.0}
        meas = {slow: (7.0e-6, 1.0e-6), fast: (2.0e-6, 3.0e-6), "t2": (0.0, 0.0), "t3": (0.0, 0.0)}
        r = {f"ts_{tp}_{tag}": v for tp, (lo, hi) in meas.items() for tag, v in (("lo", lo), ("hi", hi))}
        r.update({f"end_{tp}": 1e-6 for tp in bb.TAPS}, i_ms1_end=0.0, i_ms3_end=0.0, t_stop=10e-6,
                 n_points=101.0)
        monkeypatch.setattr(bb, "startup_deck", lambda *a, **k: "")
        monkeypatch.setattr(bb, "spice", SimpleNamespace(run=lambda *a, **k: dict(r)))
        monkeypatch.setattr(bb, "waveform", lambda raw, tr: _tap_wave(settle[bb.TAPS[int(tr[-2])]]))
        op = {f"i_{tp}": 1e-6 for tp in bb.TAPS} | {"i_ms1": 0.0}
        out = bb.run_startup("dut.spice", "cell", tmp_path, mode="ramp", ramp=1e-6, op=op)
        monkeypatch.undo()
        # the 10 % step falls back inside between the samples at 6.9 and 7.0 us:
        # interpolated at 1.02 uA, 0.8 of the step
        assert out["t_settle_tap"][slow] == pytest.approx(6.98e-6)
        assert out["t_settle_tap"][fast] == pytest.approx(2.98e-6)
        assert out["t_settle_tap"]["t2"] == 0.0
        assert out["t_settle"] == pytest.approx(6.98e-6)
        assert out["settle_ratio"] == pytest.approx((6.98e-6 - 1e-6) / 1e-6)
        assert out["t_settle_meas_tap"] == {slow: 7.0e-6, fast: 3.0e-6, "t2": 0.0, "t3": 0.0}
        assert out["t_settle_meas"] == 7.0e-6


# ------------------------------------------------------------ 5. signoff/matching.py centroid
def _box(cx, cy):
    return [cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5]


def test_centroid_largest_member_offset_both_orders():
    """offset_um is the largest member distance from the common centroid of all
    units (A: 2 units, B: 1, C: 3): B's, by hand."""
    units = {"A": [(0, _box(0, 0)), (1, _box(4, 0))],
             "B": [(2, _box(10, 0))],
             "C": [(3, _box(1, 3)), (4, _box(3, 3)), (5, _box(5, 3))]}
    # common: (0 + 4 + 10 + 1 + 3 + 5) / 6 = 23/6, (0 + 0 + 0 + 3 + 3 + 3) / 6 = 1.5
    cx, cy = 23 / 6, 1.5
    d = {"A": math.hypot(2 - cx, 0 - cy), "B": math.hypot(10 - cx, 0 - cy), "C": math.hypot(3 - cx, 3 - cy)}
    assert d["B"] > d["A"] > d["C"]
    for members in _both(["A", "B", "C"]):
        for flip in (False, True):
            u = {m: (v[::-1] if flip else v) for m, v in (reversed(units.items()) if flip else units.items())}
            c = centroid(u, members)
            assert c["common"] == [pytest.approx(cx), pytest.approx(cy)]
            assert c["members"] == {"A": [2.0, 0.0], "B": [10.0, 0.0], "C": [3.0, 3.0]}
            assert c["offset_um"] == pytest.approx(d["B"])
            assert c["offset_um"] == pytest.approx(math.sqrt((10 - 23 / 6) ** 2 + 1.5 ** 2))


# ------------------------------------------------------------ 6. benches/leakage.py
def test_first_gain_miss_smallest_missing_leakage_both_orders():
    """first_gain_miss: the smallest leakage of the signal's polarity at the base
    point whose gain misses (2 nA), not a met one, another point's or a negative one."""
    rs = [{"base": "typ", "leak_nA": 10.0, "gain_ok": False},
          {"base": "typ", "leak_nA": 2.0, "gain_ok": False},
          {"base": "typ", "leak_nA": 5.0, "gain_ok": False},
          {"base": "typ", "leak_nA": 1.0, "gain_ok": True},
          {"base": "typ", "leak_nA": 0.5, "gain_ok": True},
          {"base": "typ", "leak_nA": -3.0, "gain_ok": False},
          {"base": "other", "leak_nA": 0.1, "gain_ok": False}]
    for order in _both(rs):
        assert leakage.first_gain_miss(order, "typ") == 2.0
        assert leakage.first_gain_miss(order, "other") == 0.1
        assert leakage.first_gain_miss([r for r in order if r["gain_ok"]], "typ") is None


# ------------------------------------------------------------ 7. the sizing code's choice
# The choice of the input device and the other sources is necsa.sizing.optimise.choose
# (the least ENC among the feasible candidates), held in both orders in
# tests/test_noise_budget.py (test_the_chosen_candidate_is_the_least_feasible_enc).


# ------------------------------------------------------------ 8. peaks of the responses
def _rez(f, bumps, sig=0.2e-6):
    """Re Z(f) of h(t) = sum a exp(-((t - t0)/sig)^2 / 2): Gaussian bumps of height a at t0."""
    import numpy as np
    g = sig * np.sqrt(2 * np.pi) * np.exp(-2 * np.pi ** 2 * sig ** 2 * f ** 2)
    return sum(a * g * np.cos(2 * np.pi * f * t0) for a, t0 in bumps)


@pytest.mark.parametrize("t_neg,t_pos", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_impulse_from_ac_negative_peak_both_orders(t_neg, t_pos):
    """impulse_from_ac: gain and t_peak from the most negative sample of h (a dip of
    1.0 at t_neg), h_max from the largest (a bump of 0.6 at t_pos); dip first, then last."""
    import numpy as np
    f = np.logspace(1, 7.5, 6501)
    r = analytic.impulse_from_ac(f, _rez(f, [(-1.0, t_neg), (0.6, t_pos)]), grid_dec=1000, t_max=5e-6, dt=10e-9)
    assert r["t_peak"] == pytest.approx(t_neg, abs=10e-9)
    assert r["gain"] == pytest.approx(1.0, rel=1e-3)
    assert r["h_max"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("tau1,tau2", [(1.5e-6, 0.5e-6), (0.5e-6, 1.5e-6)])
def test_step_peak_is_the_maximum_both_orders(tau1, tau2):
    """step_peak: the argmax of the CR-RC step response equals the closed form
    crrc_peak, the time constants in both orders (its minimum is 0 at t = 0)."""
    h, t = analytic.crrc_peak(tau1, tau2)
    y, tp = analytic.step_peak(tau1, tau2)
    assert y == pytest.approx(h, rel=1e-6)
    assert tp == pytest.approx(t, abs=6 * max(tau1, tau2) / 24000)
    assert tp > 0 and y > 0.1


def test_pulse_shape_negative_peak_both_orders():
    """pulse_shape: the negative-going peak (argmin) of the waveform after t_from, a
    positive bump elsewhere; the dip first, then the waveform reversed (dip last)."""
    t = [float(k) for k in range(12)]
    v = [0.5, 0.5, 0.4, 0.2, 0.4, 0.5, 0.5, 0.6, 0.9, 0.6, 0.5, 0.5]   # dip at 3, bump at 8
    amp, tp = bch.pulse_shape(t, v, 0.0, 0.5)
    assert (amp, tp) == (pytest.approx(0.3), pytest.approx(3.0))
    amp, tp = bch.pulse_shape(t, v[::-1], 0.0, 0.5)
    assert (amp, tp) == (pytest.approx(0.3), pytest.approx(8.0))


def test_inl_from_meas_largest_residual_both_orders():
    """inl_from_meas: INL = largest |residual| of the least-squares line over the
    largest |amplitude| (%), computed here by hand; charges in both orders."""
    qs = [1.0, 2.0, 3.0, 4.0]
    amps = [0.010, 0.020, 0.030, 0.044]
    # least squares by hand: slope = sum((q - qm)(a - am)) / sum((q - qm)^2)
    qm, am = sum(qs) / 4, sum(amps) / 4
    k = sum((q - qm) * (a - am) for q, a in zip(qs, amps)) / sum((q - qm) ** 2 for q in qs)
    res = [a - (am + k * (q - qm)) for q, a in zip(qs, amps)]
    want = 100 * max(abs(x) for x in res) / max(abs(a) for a in amps)
    assert want != pytest.approx(100 * min(abs(x) for x in res) / max(amps))
    for order in _both(list(zip(qs, amps))):
        raw = {"pt/inl": {"charges_fC": [q for q, _ in order]}}
        raw.update({f"pt/inl_q{q:g}": {"amp_meas": a} for q, a in order})
        assert checks.inl_from_meas(raw, "pt") == pytest.approx(want, rel=1e-9)
        inl, _ = bch.inl([q for q, _ in order], [a for _, a in order])
        assert inl == pytest.approx(want, rel=1e-9)


# ------------------------------------------------------------ 9. pvt.analyse, independently
class _FakePvtTable:
    def __init__(self, rows, grid=()):
        self.rows = {r.key: r for r in rows}
        self.grid = list(grid) or [n for n, _ in PVT_POINTS]

    def binding(self):
        return [r for r in self.rows.values() if r.binding]

    def pvt_grid(self):
        """The made-up sweep's points: the spec's grid of this fake table."""
        return [SimpleNamespace(name=n) for n in self.grid]


PVT_ROWS = [_row("gain", "window", 20.0, 0.15), _row("enc", "max", 300.0), _row("dr", "min", 400.0),
            _row("tap", "between", [5.0, 13.0]), _row("psrr", "measure", None, kind="stretch"),
            _row("enc_150", "max", 150.0, kind="stretch")]
PVT_POINTS = [("p1", {"gain": 21.0, "enc": 250.0, "dr": 450.0, "tap": 8.0}),
              ("p2", {"gain": 16.5, "enc": 310.0, "dr": 500.0, "tap": 12.0}),
              ("p3", {"gain": 23.5, "enc": 200.0, "dr": 410.0, "tap": 5.5}),
              ("p4", {"gain": 19.0, "enc": 280.0, "dr": 380.0, "tap": 13.5})]


def _independent(points, rows):
    """The worst point of each gated binding row on each side, written out: the
    largest value above, the smallest below."""
    out = {}
    for row in rows:
        if not (row.binding and row.sense != "measure"):
            continue
        vals = [(n, v[row.key]) for n, v in points]
        hi = vals[0]
        lo = vals[0]
        for n, x in vals[1:]:
            if x > hi[1]:
                hi = (n, x)
            if x < lo[1]:
                lo = (n, x)
        sides = {"max": ["above"], "min": ["below"]}.get(row.sense, ["below", "above"])
        out[row.key] = {s: (lo if s == "below" else hi) for s in sides}
    return out


def test_pvt_analyse_worst_points_independent_both_orders():
    """pvt.analyse (and worst_point) against the worst points computed here: each
    row's largest value on its high side, its smallest on its low side, and the
    misses; the points in both orders."""
    ind = _independent(PVT_POINTS, PVT_ROWS)
    assert ind == {"gain": {"below": ("p2", 16.5), "above": ("p3", 23.5)},
                   "enc": {"above": ("p2", 310.0)}, "dr": {"below": ("p4", 380.0)},
                   "tap": {"below": ("p3", 5.5), "above": ("p4", 13.5)}}
    t = _FakePvtTable(PVT_ROWS)
    for order in _both(PVT_POINTS):
        pts = {n: dict(v) for n, v in order}
        a = pvt.analyse({"points": pts}, t)
        got = {k: {s: (w["point"], w["value"]) for s, w in sides.items()} for k, sides in a["worst"].items()}
        assert got == ind
        for key, sides in ind.items():
            for side, (n, _) in sides.items():
                assert pvt.worst_point(pts, key, side) == n
        # gain 16.5 < 17 and 23.5 > 23, enc 310 > 300, dr 380 < 400, tap 13.5 > 13
        assert {(m["point"], m["row"]) for m in a["misses"]} == {
            ("p2", "gain"), ("p3", "gain"), ("p2", "enc"), ("p4", "dr"), ("p4", "tap")}
        assert a["miss_counts"] == {"gain": 2, "enc": 1, "dr": 1, "tap": 1}
        assert a["n_meet_all"] == 1 and a["n_points"] == 4
        assert {k: {s: w["ok"] for s, w in sides.items()} for k, sides in a["worst"].items()} == {
            "gain": {"below": False, "above": False}, "enc": {"above": False}, "dr": {"below": False},
            "tap": {"below": True, "above": False}}


def test_pvt_analyse_on_the_channel_table_independent_both_orders(table):
    """The same on the channel's own table: three made-up points with unequal
    values for every gated binding row, the worst points computed here."""
    rows = [r for r in table.binding() if r.gated]
    scale = {"p1": 1.00, "p2": 1.07, "p3": 0.94}
    shift = {"p1": 0.0, "p2": -0.3, "p3": 0.5}

    def value(row, n):
        base = row.limit * (0.5 if row.sense == "max" else 1.5 if row.sense == "min" else 1.0)
        return base * scale[n] + shift[n] * (row.limit * 0.01)

    points = [(n, {r.key: value(r, n) for r in rows}) for n in scale]
    ind = _independent(points, rows)
    for order in _both(points):
        a = pvt.analyse({"points": {n: dict(v) for n, v in order}}, table)
        got = {k: {s: (w["point"], w["value"]) for s, w in sides.items()} for k, sides in a["worst"].items()}
        assert got == ind
        for key, sides in got.items():
            for side, (n, _) in sides.items():
                assert n == ("p2" if side == "above" else "p3"), (key, side)
