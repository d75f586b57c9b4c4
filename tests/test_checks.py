"""The independent checks must reject the classic reporting errors: a factor of
2, a swapped sign, a min taken for a max, a swapped edge. Each is planted into
a real bench result (the typical transient of the flow) and must disagree,
while the honest figure agrees."""
import json

import numpy as np
import pytest

from necsa.benches import analytic, channel as b, checks, suite
from necsa.blocks.channel import dut
from necsa.netlist.channel import channel


@pytest.fixture(scope="module")
def typical(flow_run, table):
    raw = json.loads(flow_run["raw"].read_text())
    typ = table.typical()
    tr = raw["pre"][f"{typ.name}/tran"]
    d = flow_run["runs"] / "t_checks"
    s = channel(name="necsa_channel")
    sec = typ.sections
    cond = suite.conditions(table, typ)
    hand = analytic.hand_gain(analytic.op_params(dut(flow_run, "pre"), s.name, d / "op", sec, cond=cond),
                              analytic.passive_values(s, d / "pas", sec),
                              table.conditions["c_det_pF"] * 1e-12,
                              json.loads((flow_run["sizing"] / "as_drawn.json").read_text())["c_in"])
    ac = analytic.ac_impulse(dut(flow_run, "pre"), s.name, d / "ac", sec, cond)
    t, v = b.waveform(flow_run["runs"] / "pre" / typ.name / "tran" / "tran.raw", "v(out)")
    return tr, hand, t, v, ac


def test_honest_figures_agree(typical):
    tr, hand, t, v, ac = typical
    assert checks.check_gain(tr, hand)[0]
    assert checks.check_peaking(tr, hand)[0]
    assert checks.check_gain_ac(tr, ac)[0]
    assert checks.check_peaking_ac(tr, ac)[0]


def test_factor_two_is_caught(typical):
    tr, hand, t, v, ac = typical
    for k in (2.0, 0.5):
        assert not checks.check_gain(dict(tr, gain=tr["gain"] * k), hand)[0]
        assert not checks.check_peaking(dict(tr, t_peak=tr["t_peak"] * k), hand)[0]
        assert not checks.check_gain_ac(dict(tr, gain=tr["gain"] * k), ac)[0]
        assert not checks.check_peaking_ac(dict(tr, t_peak=tr["t_peak"] * k), ac)[0]


def test_swapped_sign_is_caught(typical):
    tr, hand, t, v, ac = typical
    assert not checks.check_gain(dict(tr, gain=-tr["gain"]), hand)[0]
    assert not checks.check_gain_ac(dict(tr, gain=-tr["gain"]), ac)[0]


def test_min_taken_for_max_is_caught(typical):
    tr, hand, t, v, ac = typical
    # the pulse is negative-going: taking the maximum finds the undershoot tail
    sel = t >= tr["t_centroid"]
    wrong = (v[sel].max() - tr["v_base"]) / tr["q"]
    assert not checks.check_gain(dict(tr, gain=wrong), hand)[0]
    assert not checks.check_gain_ac(dict(tr, gain=wrong), ac)[0]


def test_swapped_edge_is_caught(typical):
    tr, hand, t, v, ac = typical
    # time of the opposite extreme (the maximum after the pulse) instead of the peak
    sel = np.nonzero(t >= tr["t_centroid"])[0]
    t_wrong = t[sel[np.argmax(v[sel])]] - tr["t_centroid"]
    assert not checks.check_peaking(dict(tr, t_peak=t_wrong), hand)[0]
    assert not checks.check_peaking_ac(dict(tr, t_peak=t_wrong), ac)[0]


def test_wrong_node_edge_is_caught(typical, flow_run):
    tr, hand, t, v, ac = typical
    # the peak of the CSA's rising edge (a node too early) instead of the shaper's
    typ = flow_run["runs"] / "pre" / table_typ(flow_run)
    tc, vc = b.waveform(typ / "tran" / "tran.raw", "v(csa)")
    sel = np.nonzero(tc >= tr["t_centroid"])[0]
    t_wrong = tc[sel[np.argmax(vc[sel])]] - tr["t_centroid"]
    assert not checks.check_peaking(dict(tr, t_peak=t_wrong), hand)[0]
    assert not checks.check_peaking_ac(dict(tr, t_peak=t_wrong), ac)[0]


def test_enc_check_catches_factor_two():
    design = {"enc_pred": 170.0}
    assert checks.check_enc(180.0, design)[0]
    assert not checks.check_enc(360.0, design)[0]
    assert not checks.check_enc(85.0, design)[0]
    assert not checks.check_enc(-180.0, design)[0]


@pytest.mark.parametrize("tol", [checks.GAIN_TOL, checks.PEAK_TOL, checks.ENC_TOL, checks.M1_TOL, checks.POWER_TOL,
                                 checks.INL_TOL, checks.GAIN_AC_TOL, checks.PEAK_AC_TOL, checks.NOISE_TOL,
                                 checks.SHOT_TOL])
def test_agreement_gate_edges(tol):
    eps = 1e-3
    assert checks.agree(1 + tol - eps, 1.0, tol)[0]
    assert checks.agree(1 - tol + eps, 1.0, tol)[0]
    assert not checks.agree(1 + tol + eps, 1.0, tol)[0]
    assert not checks.agree(1 - tol - eps, 1.0, tol)[0]
    assert not checks.agree(float("nan"), 1.0, tol)[0]
    assert not checks.agree(1.0, 0.0, tol)[0]


def table_typ(flow_run):
    from necsa.spec import table
    return table.load(block="channel").typical().name


def test_inl_check_catches_planted_errors(flow_run):
    raw = json.loads(flow_run["raw"].read_text())["pre"]
    typ = table_typ(flow_run)
    ref = checks.inl_from_meas(raw, typ)
    inl = raw[f"{typ}/inl"]["inl_pct"]
    assert checks.check_inl(inl, ref)[0]
    assert not checks.check_inl(2 * inl, ref)[0]
    # residual over the smallest amplitude instead of full scale: far too large
    amps = raw[f"{typ}/inl"]["amps"]
    assert not checks.check_inl(inl * max(amps) / min(amps), ref)[0]


def test_noise_integral_catches_planted_errors(flow_run, table):
    raw = json.loads(flow_run["raw"].read_text())["pre"]
    typ = table.typical().name
    nz = raw[f"{typ}/noise"]
    d = flow_run["runs"] / "pre" / typ / "noise"
    assert checks.check_noise_integral(nz, d)[0]
    for k in (2.0, 0.5, 2 ** 0.5, -1.0):      # a factor 2, a power taken for rms, a sign
        assert not checks.check_noise_integral(dict(nz, onoise_total=nz["onoise_total"] * k), d)[0]


def test_shot_noise_check_catches_planted_errors(flow_run, table):
    """At the leakage point with a pulse, the bench's shot noise agrees with 2 q I through
    the hand shaper; I taken twice (a factor 2 in the power) or q I for 2 q I fails."""
    from necsa.benches import analytic, suite
    raw = json.loads(flow_run["raw"].read_text())["pre"]
    pts = [p for p in table.leakage_points() if p.leak_nA and raw[f"{p.name}/tran"]["pulse"]]
    assert pts, "no leakage point with a pulse"
    p = pts[0]
    d = flow_run["runs"] / "t_shot"
    s = channel(name="necsa_channel")
    cond = suite.conditions(table, p)
    hand = analytic.hand_gain(analytic.op_params(dut(flow_run, "pre"), s.name, d / "op", p.sections, cond=cond),
                              analytic.passive_values(s, d / "pas", p.sections, p.temp_C),
                              table.conditions["c_det_pF"] * 1e-12,
                              json.loads((flow_run["sizing"] / "as_drawn.json").read_text())["c_in"])
    nz, ns, tr = raw[f"{p.name}/noise"], raw[f"{p.name}/noise_noshot"], raw[f"{p.name}/tran"]
    assert checks.check_shot(nz, ns, tr, hand, p.leak_A)[2]
    assert not checks.check_shot(nz, ns, tr, hand, 4 * p.leak_A)[2]     # ENC x2
    assert not checks.check_shot(nz, ns, tr, hand, 0.25 * p.leak_A)[2]
    assert not checks.check_shot(nz, ns, tr, hand, 2 * p.leak_A)[2]     # q I for 2 q I


def test_rail_edges():
    vdd = 1.2
    assert checks.railed({"v_csa": vdd - checks.RAIL * 0.98}, vdd)
    assert not checks.railed({"v_csa": vdd - checks.RAIL * 1.02}, vdd)
    assert checks.railed({"v_csa": checks.RAIL * 0.98}, vdd)
    assert not checks.railed({"v_csa": checks.RAIL * 1.02}, vdd)


@pytest.mark.parametrize("swap", [False, True])
def test_inl_check_agrees_within_its_absolute_floor_and_still_catches_a_factor_of_two(swap):
    """At a few 0.001 % the two INL methods differ by their amplitude resolution
    (v3 measured 0.0019 against 0.0037 % at fs, bcs/bcs, -40 C, 1.32 V): within
    INL_ABS they agree; a factor of 2 above it, or a difference just past INL_ABS,
    does not."""
    pair = lambda a, b: (b, a) if swap else (a, b)
    assert checks.check_inl(*pair(0.0019, 0.0037))[0]
    assert not checks.check_inl(*pair(2 * checks.INL_ABS, 4 * checks.INL_ABS))[0]
    assert not checks.check_inl(*pair(0.0020 + checks.INL_ABS * 1.01, 0.0020))[0]
    assert checks.check_inl(*pair(0.0020 + checks.INL_ABS * 0.99, 0.0020))[0]
    assert not checks.check_inl(*pair(float("nan"), 0.002))[0]
    assert not checks.check_inl(*pair(-0.0001, 0.0002))[0]
