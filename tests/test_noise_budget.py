"""The noise budget per device (necsa.benches.noise_budget) and the sizing code's
optimisation (necsa.sizing.optimise): the .noise log's reduction held to a hand
sum on a two-device toy netlist, the factor and sum checks at their edges, the
worst point and the chosen candidate in both orders, the ENC slope fit on a
made-up line, and, from the main job, the tables the report prints."""
import json
import math

import pytest

from necsa.benches import noise_budget as nb
from necsa.benches import suite
from necsa.sizing import optimise

Q_E = 1.602176634e-19
K_B = 1.380649e-23


# ------------------------------------------------------------------ the log's reduction
def _psp(path, model, total, parts):
    lines = [f"onoise_total_n.{path}.{model} = {total:e}"]
    lines += [f"onoise_total_n.{path}.{model}_{k} = {v:e}" for k, v in parts]
    return lines


def synthetic_log():
    """A .noise `print all` of the integrated plot: M1 with PSP's two flicker lines
    (one zero), a post-layout M1 in two fingers, an rppd, a cmim's series r1, an
    extracted wiring resistor with its part lines, a bias-block device."""
    lines = ["onoise_total = 5.000000e-04"]
    m1 = [("flicker", 0.0), ("flicker", 3e-4), ("idid", 2e-4), ("igig", 1e-4), ("igs", 3e-5), ("igd", 4e-5)]
    lines += _psp("x1.xm1", "nsg13_lv_nmos", math.sqrt(sum(v * v for _, v in m1)), m1)
    lines += ["onoise_total_n.x1.xr2.nr1 = 7.000000e-05", "onoise_total_n.x1.xr2.nr1_body thermal noise = 6.9e-05"]
    lines += ["onoise_total_r.x1.xcf.r1 = 1.000000e-07", "onoise_total_r.x1.xcf.r1_thermal = 1.000000e-07"]
    lines += ["onoise_total_r.x1.rpar_12 = 3.000000e-06", "onoise_total_r.x1.rpar_12_thermal = 3.000000e-06",
              "onoise_total_r.x1.rpar_12_1overf = 0.000000e+00"]
    lines += _psp("xb.xmpb", "nsg13_lv_pmos", 5e-5, [("idid", 5e-5)])
    return "\n".join(lines) + "\n"


def test_device_totals_count_each_device_once():
    d = nb.device_totals(synthetic_log())
    assert d == {"x1.xm1": pytest.approx(math.sqrt(14.25) * 1e-4), "x1.xr2": 7e-5, "r:x1.xcf.r1": 1e-7, "r:x1.rpar_12": 3e-6, "xb.xmpb": 5e-5}


def test_m1_parts_take_each_line_once():
    g = 20e12                      # V/C
    parts = nb.m1_parts(synthetic_log(), g, "pre")
    e = lambda v: v / (g * Q_E)
    assert parts["M1 1/f"] == pytest.approx(e(3e-4))             # the zero flicker line adds nothing
    assert parts["M1 thermal"] == pytest.approx(e(math.hypot(2e-4, 1e-4)))
    assert parts["gate leakage"] == pytest.approx(e(math.hypot(3e-5, 4e-5)))
    # the parts in quadrature are the device's total line; the flicker counted twice is not
    assert math.sqrt(sum(v * v for v in parts.values())) == pytest.approx(e(math.sqrt(14.25) * 1e-4), rel=1e-9)
    assert math.sqrt(sum(v * v for v in parts.values()) + e(3e-4) ** 2) != pytest.approx(
        e(math.sqrt(14.25) * 1e-4), rel=0.05)


@pytest.mark.parametrize("path, stage, name", [
    ("x1.xm1", "pre", "m1"), ("x1.xmm1__f3", "post", "m1"), ("x1.xmm5a__f31", "post", "m5a"),
    ("x1.xrrc", "post", "rc"), ("r:x1.xcf.r1", "pre", "cf"), ("r:x1.xccf.r1", "post", "cf"),
    ("xb.xmpb", "pre", "xb.mpb"), ("xb.xmmpb__f2", "post", "xb.mpb"), ("r:x1.rpar_12", "post", "wiring R"),
    ("r:xb.rpar_3", "post", "xb.wiring R"), ("r:x1.r7", "pre", "r7"), ("xlt1_m5t", "pre", "xl:t1_m5t")])
def test_device_names(path, stage, name):
    assert nb.device_name(path, stage) == name


def test_device_names_refuse_what_they_cannot_place():
    with pytest.raises(nb.BudgetError):
        nb.device_name("x1.xm1", "post")            # an extracted device without the doubled letter
    with pytest.raises(nb.BudgetError):
        nb.device_name("x1", "pre")                 # not inside the DUT


def test_a_log_without_devices_or_numbers_fails():
    with pytest.raises(nb.BudgetError):
        nb.device_totals("onoise_total = 1e-4\n")
    with pytest.raises(nb.BudgetError):
        nb.device_totals("onoise_total_n.x1.xm1.nsg13_lv_nmos = garbled\n")
    with pytest.raises(nb.BudgetError):
        nb.total("no total here\n")
    with pytest.raises(nb.BudgetError):
        nb.m1_parts("onoise_total_n.x1.xm3.nsg13_lv_nmos_idid = 1e-5\n", 20e12, "pre")


def toy_deck(r1=1e6, r2=2e6, c=1e-12):
    """Two resistors and a capacitor in a subcircuit X1 on node `out`, driven by an
    AC current: each resistor's noise at out is 4kT/R_i |Z|^2, Z = R_p/(1 + s R_p C)."""
    from necsa import spice
    return f"""* toy: two noisy devices
.subckt toy out
R1 out 0 {r1}
R2 out 0 {r2}
C1 out 0 {c}
.ends
.temp 27
Iin 0 out DC 0 AC 1
X1 out toy
.control
noise v(out) Iin dec 50 1 1e11 1
setplot noise2
{spice.echo('onoise_total', 'onoise_total')}
print all
.endc
.end
"""


def test_toy_netlist_reduction_against_a_hand_sum(tmp_path):
    """ngspice's per-device lines of a two-resistor toy, reduced to ENC per device,
    against 4kT/R_i through the RC by hand: integral of R_p^2/(1 + (w R_p C)^2) is
    R_p/(4 C), so v_i^2 = k T R_p / (R_i C); the two in quadrature are the total."""
    from necsa import spice
    r1, r2, c = 1e6, 2e6, 1e-12
    spice.run(toy_deck(r1, r2, c), tmp_path, "toy")
    log = (tmp_path / "toy.out").read_text()
    gain = 10e12                       # V/C: any scale; ENC = V / (gain q)
    enc = nb.enc_by_device(log, gain, "pre")
    assert set(enc) == {"r1", "r2"}
    kt = K_B * 300.15
    rp = r1 * r2 / (r1 + r2)
    hand = {n: math.sqrt(kt * rp / (r * c)) / (gain * Q_E) for n, r in (("r1", r1), ("r2", r2))}
    for n in hand:
        assert enc[n] == pytest.approx(hand[n], rel=0.01), n
    # R1 carries twice R2's noise power; swapped, the check fails
    assert enc["r1"] == pytest.approx(math.sqrt(2) * enc["r2"], rel=0.01)
    total = nb.total(log) / (gain * Q_E)
    assert nb.sum_ok(enc, total)[0]
    assert not nb.sum_ok({"r1": enc["r1"]}, total)[0]      # a device dropped: the sum falls short


# ------------------------------------------------------------------ the checks' edges
F, FL = nb.FACTOR, nb.FLOOR


@pytest.mark.parametrize("hand, ok", [
    (100 * F * 0.999, True), (100 * F * 1.001, False),          # the sizing above ngspice
    (100 / F * 1.001, True), (100 / F / 1.001, False)])         # below
def test_factor_edges(hand, ok):
    assert nb.pair_ok(100.0, hand, 150.0)[0] is ok


def test_floor_edges():
    total = 200.0
    lo = FL * total
    # both under the floor: passes at any ratio
    assert nb.pair_ok(lo * 0.999, lo * 0.999 / 3, total) == (True, pytest.approx(1 / 3), "both under floor")
    # one of them just over the floor, outside the factor: fails (each side in turn)
    assert not nb.pair_ok(lo * 1.001, lo * 1.001 / 3, total)[0]
    assert not nb.pair_ok(lo / 3, lo * 1.001, total)[0]


@pytest.mark.parametrize("sim, hand", [(float("nan"), 10.0), (10.0, None), (10.0, -5.0), (10.0, float("inf"))])
def test_a_missing_figure_never_agrees(sim, hand):
    assert nb.pair_ok(sim, hand, 200.0)[0] is False


@pytest.mark.parametrize("k, ok", [(1 + nb.SUM_TOL * 0.99, True), (1 + nb.SUM_TOL * 1.01, False),
                                   (1 - nb.SUM_TOL * 0.99, True), (1 - nb.SUM_TOL * 1.01, False)])
def test_sum_edges(k, ok):
    dev = {"a": 30.0, "b": 40.0}                  # 50 in quadrature
    assert nb.sum_ok(dev, 50.0 / k)[0] is ok


def test_one_source_past_the_factor_fails_the_table():
    """table(): every source agrees but one, just past the factor: that row fails,
    the others pass."""
    log = synthetic_log()
    g = 20e12
    dev = nb.enc_by_device(log, g, "pre")
    src, _ = nb.by_source(dev)
    total = math.sqrt(sum(v * v for v in dev.values()))
    hand = {"by_source": dict(src), "parts": nb.m1_parts(log, g, "pre"), "enc": total}
    t = nb.table(log, g, "pre", total, hand)
    assert all(r["ok"] for r in t["rows"]) and t["sum_ok"]
    # each source's row lists its devices with their ENC
    bias = [r for r in t["rows"] if r["source"] == "bias reference"][0]
    assert bias["devices"] == {"xb.mpb": pytest.approx(5e-5 / (g * Q_E))}
    hand["by_source"]["M1"] = src["M1"] * F * 1.001
    t = nb.table(log, g, "pre", total, hand)
    assert [r["source"] for r in t["rows"] if not r["ok"]] == ["M1"]
    assert t["unmodelled"] and "wiring R" in t["unmodelled"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_point_is_the_greatest_in_either_order(order):
    encs = {"a": 200.0, "b": 272.0}
    assert nb.worst_point({k: encs[k] for k in order}) == "b"


def test_worst_point_without_figures_fails():
    with pytest.raises(nb.BudgetError):
        nb.worst_point({})
    with pytest.raises(nb.BudgetError):
        nb.worst_point({"a": 200.0, "b": float("nan")})


# ------------------------------------------------------------------ the ENC slope
@pytest.mark.parametrize("rev", [False, True])
def test_slope_fit_on_a_made_up_line(rev):
    c = [0.0, 1.0, 2.0, 5.0, 10.0, 20.0]
    e = [100.0 + 12.5 * x for x in c]
    e[0], e[-1] = 0.0, 1e4             # outside 1-10 pF: must not count
    pts = list(zip(c, e))[::-1] if rev else list(zip(c, e))
    k, b0 = suite.slope_fit([x for x, _ in pts], [y for _, y in pts])
    assert k == pytest.approx(12.5, rel=1e-9) and b0 == pytest.approx(100.0, rel=1e-9)


def test_slope_fit_needs_two_points():
    with pytest.raises(ValueError):
        suite.slope_fit([0.0, 5.0, 20.0], [1.0, 2.0, 3.0])


# ------------------------------------------------------------------ the optimisation
GOOD = {"power_worst_mW": 0.40, "eta1": 0.95, "gm_gds1": 15.0, "i_gate1": 20e-12, "i_gate_hot": 10e-12}


@pytest.mark.parametrize("key, past", [
    ("power_worst_mW", optimise.POWER_MARGIN * 0.6 * 1.001), ("eta1", optimise.ETA_MIN * 0.999),
    ("gm_gds1", optimise.MIN_INTRINSIC_GAIN * 0.999), ("i_gate1", optimise.MAX_GATE_LEAK * 1.001),
    ("i_gate_hot", optimise.MIN_FLOOR * 0.999), ("i_gate_hot", -5e-12), ("eta1", float("nan")),
    ("power_worst_mW", None), ("i_gate_hot", None)])
def test_each_constraint_just_past_its_edge(key, past):
    assert optimise.violations(GOOD, 0.6) == []
    assert len(optimise.violations(dict(GOOD, **{key: past}), 0.6)) == 1


@pytest.mark.parametrize("key, inside", [
    ("power_worst_mW", optimise.POWER_MARGIN * 0.6 * 0.999), ("eta1", optimise.ETA_MIN * 1.001),
    ("gm_gds1", optimise.MIN_INTRINSIC_GAIN * 1.001), ("i_gate1", optimise.MAX_GATE_LEAK * 0.999),
    ("i_gate_hot", optimise.MIN_FLOOR * 1.001)])
def test_each_constraint_just_inside_its_edge(key, inside):
    assert optimise.violations(dict(GOOD, **{key: inside}), 0.6) == []


@pytest.mark.parametrize("rev", [False, True])
def test_the_chosen_candidate_is_the_least_feasible_enc(rev):
    cands = [{"enc": 100.0, "feasible": False}, {"enc": 130.0, "feasible": True}, {"enc": 120.0, "feasible": True},
             {"enc": 190.0, "feasible": True}]
    assert optimise.choose(cands[::-1] if rev else cands)["enc"] == 120.0
    with pytest.raises(RuntimeError):
        optimise.choose([dict(c, feasible=False) for c in cands])


def test_weak_inversion_scaling():
    from necsa.sizing.characterize import DevicePoint
    d = DevicePoint("pmos", 0.5, 4.0, 1, 100e-12, 0.1, 0.6, 3e-9, 1e-12, 1e-15, 1e-10, 1e-12, 1.0, 0.0,
                    6e-29, 3e-27)
    e = optimise.scaled_weak(d, 300e-12)
    assert e.i_white == pytest.approx(3 * d.i_white) and e.i_flicker == pytest.approx(9 * d.i_flicker)
    assert e.gm == pytest.approx(3 * d.gm)


def test_pvt_power_reads_the_worst_and_typical(tmp_path):
    pts = {"tt.typ-typ.27C.1.20V": {"power": 0.25}, "ff.x": {"power": 0.38}, "ss.x": {"power": 0.15}}
    for order in (list(pts), list(pts)[::-1]):
        f = tmp_path / "pvt.json"
        f.write_text(json.dumps({"points": {k: pts[k] for k in order}}))
        pw = optimise.pvt_power(f)
        assert pw["worst_point"] == "ff.x" and pw["ratio"] == pytest.approx(0.38 / 0.25)


def test_the_optimisation_uses_the_spec_limit_and_the_committed_report(table):
    """The power limit the optimisation holds is the spec's row (0.6 mW), and its
    ratio comes from the committed PVT report's own worst and typical points."""
    assert table.rows["power"].limit == 0.6
    pw = optimise.pvt_power()
    rep = json.loads(optimise.PVT_REPORT.read_text())
    assert pw["worst_mW"] == max(v["power"] for v in rep["points"].values())
    assert pw["typ_mW"] == rep["points"][table.typical().name]["power"]


# ------------------------------------------------------------------ the main job's tables
@pytest.fixture(scope="module")
def budget(flow_run):
    return json.loads((flow_run["dir"] / "noise_budget.json").read_text())


def test_budget_tables_at_typical_and_worst_both_stages(budget, table):
    got = {(t["stage"], t["point"]) for t in budget["tables"]}
    for st in ("pre", "post"):
        assert (st, table.typical().name) in got
        assert (st, budget[f"worst_{st}"]) in got
    assert not budget["missing"]
    for t in budget["tables"]:
        assert t["sum_ok"], (t["stage"], t["point"], t["sum_ratio"])
        names = {r["source"] for r in t["rows"]}
        assert {"M1", "output leg", "MF", "R_c", "shaper amplifier", "bias reference"} <= names


def test_budget_worst_point_is_the_greatest_enc_of_the_short_set(budget, flow_run, table):
    from necsa.blocks.base import load
    raw = load(flow_run["raw"])
    for st in ("pre", "post"):
        encs = {pt.name: suite.enc(raw[st][f"{pt.name}/noise"], raw[st][f"{pt.name}/tran"]) for pt in table.short_set()}
        assert budget[f"worst_{st}"] == max(encs, key=encs.get)
        t = [x for x in budget["tables"] if x["stage"] == st and x["point"] == budget[f"worst_{st}"]][0]
        assert t["total_e"] == pytest.approx(encs[budget[f"worst_{st}"]], rel=1e-9)


def test_report_prints_budget_sweeps_and_chosen_point(flow_run):
    text = flow_run["report"].read_text()
    for s in ("### Noise budget per device", "devices: m4 ", "ENC slope over 1-10 pF", "ENC against detector leakage",
              "### The sizing code's chosen point", "ENC (e-) against W (um) and I_D (uA)"):
        assert s in text, s
    fig = json.loads(flow_run["figures"].read_text())
    assert fig["noise_budget"]["tables"]


def test_design_json_holds_the_chosen_point_beside_the_drawn_channel(flow_run):
    d = json.loads((flow_run["sizing"] / "design.json").read_text())
    b = d["chosen"]
    assert d["drawn"] == "channel v3" and d["n_candidates"] >= 2 and d["enc_pred"] == b["enc"]
    assert b["feasible"] and b["power_worst_mW"] <= optimise.POWER_MARGIN * 0.6
    assert b["eta1"] >= optimise.ETA_MIN and b["i_gate_hot"] >= optimise.MIN_FLOOR
    assert b["enc"] <= min(x["enc"] for x in d["enc_vs_w_i"]) + 1e-9
    assert d["worst"]["enc"] > b["enc"]          # the worst PVT point costs ENC
