"""The independent checks must reject the classic reporting errors: a factor of
2, a swapped sign, a min taken for a max, a swapped edge. Each is planted into
a real bench result (the typical transient of the flow) and must disagree,
while the honest figure agrees."""
import json

import numpy as np
import pytest

from necsa.benches import analytic, channel as b, checks
from necsa.netlist.channel import channel


@pytest.fixture(scope="module")
def typical(flow_run, table):
    raw = json.loads(flow_run["raw"].read_text())
    tr = raw["pre"]["typical/tran"]
    d = flow_run["root"] / "runs" / "t_checks"
    s = channel(name="necsa_channel")
    sec = table.corners["typical"].sections
    hand = analytic.hand_gain(analytic.op_params(flow_run["spice"], s.name, d / "op", sec),
                              analytic.passive_values(s, d / "pas", sec),
                              table.conditions["c_det_pF"] * 1e-12,
                              json.loads((flow_run["sizing"] / "design.json").read_text())["c_in"])
    t, v = b.waveform(flow_run["root"] / "runs" / "pre" / "typical" / "tran" / "tran.raw", "v(out)")
    return tr, hand, t, v


def test_honest_figures_agree(typical):
    tr, hand, t, v = typical
    assert checks.check_gain(tr, hand)[0]
    assert checks.check_peaking(tr, hand)[0]


def test_factor_two_is_caught(typical):
    tr, hand, t, v = typical
    for k in (2.0, 0.5):
        assert not checks.check_gain(dict(tr, gain=tr["gain"] * k), hand)[0]
        assert not checks.check_peaking(dict(tr, t_peak=tr["t_peak"] * k), hand)[0]


def test_swapped_sign_is_caught(typical):
    tr, hand, t, v = typical
    assert not checks.check_gain(dict(tr, gain=-tr["gain"]), hand)[0]


def test_min_taken_for_max_is_caught(typical):
    tr, hand, t, v = typical
    # the pulse is negative-going: taking the maximum finds the undershoot tail
    sel = t >= tr["t_centroid"]
    wrong = (v[sel].max() - tr["v_base"]) / tr["q"]
    assert not checks.check_gain(dict(tr, gain=wrong), hand)[0]


def test_swapped_edge_is_caught(typical):
    tr, hand, t, v = typical
    # time of the opposite extreme (the maximum after the pulse) instead of the peak
    sel = np.nonzero(t >= tr["t_centroid"])[0]
    t_wrong = t[sel[np.argmax(v[sel])]] - tr["t_centroid"]
    assert not checks.check_peaking(dict(tr, t_peak=t_wrong), hand)[0]


def test_wrong_node_edge_is_caught(typical, flow_run):
    tr, hand, t, v = typical
    # the peak of the CSA's rising edge (a node too early) instead of the shaper's
    tc, vc = b.waveform(flow_run["root"] / "runs" / "pre" / "typical" / "tran" / "tran.raw", "v(csa)")
    sel = np.nonzero(tc >= tr["t_centroid"])[0]
    t_wrong = tc[sel[np.argmax(vc[sel])]] - tr["t_centroid"]
    assert not checks.check_peaking(dict(tr, t_peak=t_wrong), hand)[0]


def test_enc_check_catches_factor_two():
    design = {"enc_pred": 170.0}
    assert checks.check_enc(180.0, design)[0]
    assert not checks.check_enc(360.0, design)[0]
    assert not checks.check_enc(85.0, design)[0]
    assert not checks.check_enc(-180.0, design)[0]


@pytest.mark.parametrize("tol", [checks.GAIN_TOL, checks.PEAK_TOL, checks.ENC_TOL, checks.M1_TOL, checks.POWER_TOL, checks.INL_TOL])
def test_agreement_gate_edges(tol):
    eps = 1e-3
    assert checks.agree(1 + tol - eps, 1.0, tol)[0]
    assert checks.agree(1 - tol + eps, 1.0, tol)[0]
    assert not checks.agree(1 + tol + eps, 1.0, tol)[0]
    assert not checks.agree(1 - tol - eps, 1.0, tol)[0]
    assert not checks.agree(float("nan"), 1.0, tol)[0]
    assert not checks.agree(1.0, 0.0, tol)[0]


def test_inl_check_catches_planted_errors(flow_run):
    raw = json.loads(flow_run["raw"].read_text())["pre"]
    ref = checks.inl_from_meas(raw, "typical")
    inl = raw["typical/inl"]["inl_pct"]
    assert checks.check_inl(inl, ref)[0]
    assert not checks.check_inl(2 * inl, ref)[0]
    # residual over the smallest amplitude instead of full scale: far too large
    amps = raw["typical/inl"]["amps"]
    assert not checks.check_inl(inl * max(amps) / min(amps), ref)[0]
