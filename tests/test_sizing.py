"""The hand analysis: its ENC integral against closed forms, its corner parse
against the kit files, its leakage estimate against the shot-noise closed form,
and the netlist (v2: C_f, the pole-zero copy MI and C_z, the shaper's C_f2)
against the sizing's choices."""
import math

import pytest

from necsa.blocks.channel import dut

from necsa.netlist.channel import ChannelParams, channel
from necsa.sizing import enc, hand


def test_enc_integral_matches_closed_forms():
    tau, c, e2, i2 = 1.5e-6, 6e-12, 2e-18, 1e-28
    assert enc.enc_series(lambda f: e2 + 0 * f, c, tau) == pytest.approx(enc.enc_closed_white_series(e2, c, tau), rel=1e-3)
    assert enc.enc_parallel(lambda f: i2 + 0 * f, tau) == pytest.approx(enc.enc_closed_white_parallel(i2, tau), rel=1e-3)
    af = 2e-22
    # CR-RC 1/f: ENC^2 = (e^2/2) A_f C^2 / q^2, independent of tau
    closed = math.sqrt(math.e ** 2 / 2 * af * c ** 2) / enc.Q_E
    assert enc.enc_series(lambda f: af / f, c, tau) == pytest.approx(closed, rel=1e-3)
    assert enc.enc_series(lambda f: af / f, c, 3 * tau) == pytest.approx(closed, rel=1e-3)


def test_enc_integral_catches_a_factor_of_two():
    tau, c, e2 = 1.5e-6, 6e-12, 2e-18
    ref = enc.enc_closed_white_series(e2, c, tau)
    assert enc.enc_series(lambda f: 4 * e2 + 0 * f, c, tau) == pytest.approx(2 * ref, rel=1e-3)
    assert enc.enc_series(lambda f: e2 + 0 * f, 2 * c, tau) != pytest.approx(ref, rel=0.5)


def test_corner_rc_spread_from_kit_files():
    s = hand.corner_rc_spread()
    # rppd sheet and cmim area factor of the wcs/bcs sections over typical
    assert s["slow"] > 1.15 and s["fast"] < 0.85
    assert s["slow"] == pytest.approx(286 / 260 * 1.1, rel=1e-6)


def test_cmim_side_inverts_the_closed_form_area_and_edge():
    area, edge = 1.5e-15, 4e-17          # F/um^2, F/um (the kit's cap_typ; the solver takes any)
    for side in (10.0, 23.6, 71.0):
        c = area * side ** 2 + edge * 4 * side
        assert hand.cmim_cap(side, (area, edge)) == pytest.approx(c, rel=1e-12)
        assert hand.cmim_side(c, (area, edge)) == pytest.approx(side, rel=1e-9)


def _design_stub(i_gate=20e-12, n_pz=50, t_p=1.5e-6):
    """An as_drawn.json-like dict: zero-leakage parts, MF's and MI's for I_f = I_G (v3: the
    input device's gate current is the reset's floor)."""
    return {"i_gate1": i_gate, "n_pz": n_pz, "t_p": t_p,
            "enc_parts": {"M1 thermal": 70.0, "M1 1/f": 100.0, "MF shot": 50.0, "MI shot": 50.0 / math.sqrt(n_pz),
                          "R_c": 40.0, "gate leakage": 18.0}}


def test_enc_at_leakage_adds_the_closed_form_shot_terms():
    d = _design_stub()
    tau, q = d["t_p"], enc.Q_E
    base = math.sqrt(sum(v * v for v in d["enc_parts"].values()))
    assert hand.enc_at_leakage(d, 0.0) == pytest.approx(base, rel=1e-9)
    i_leak = 1e-9
    parts = hand.enc_leakage_parts(d, i_leak)
    # the leakage's own shot noise; MF and MI carrying I_leak + I_G: their shot
    # noise (power) grows with the current, their ENC with its square root
    i_f0 = d["i_gate1"]
    k = math.sqrt((i_leak + i_f0) / i_f0)
    assert parts["leakage shot"] == pytest.approx(enc.enc_closed_white_parallel(2 * q * i_leak, tau), rel=1e-3)
    assert parts["MF shot"] == pytest.approx(50.0 * k, rel=1e-9)
    assert parts["MI shot"] == pytest.approx(parts["MF shot"] / math.sqrt(d["n_pz"]), rel=1e-9)
    # the leakage-independent parts stay
    for key in ("M1 1/f", "R_c", "gate leakage"):
        assert parts[key] == d["enc_parts"][key]
    assert hand.enc_at_leakage(d, 5e-9) > hand.enc_at_leakage(d, i_leak) > hand.enc_at_leakage(d, 0.0)
    with pytest.raises(ValueError):
        hand.enc_at_leakage(d, -1e-9)      # pushed in beyond I_G: MF off


@pytest.fixture(scope="module")
def design(flow_run):
    import json
    return json.loads((flow_run["sizing"] / "as_drawn.json").read_text())


def test_sizing_meets_its_targets(design, table):
    assert design["enc_pred"] <= table.rows["enc"].limit
    assert design["gain_pred"] * 1e-12 == pytest.approx(table.rows["gain"].limit, rel=1e-6)
    # the source's K_f argument redone for this kit: NMOS flicker well below PMOS
    assert design["kf_pmos"] > 2 * design["kf_nmos"]
    # the full-scale charge fits the CSA's room; ENC vs leakage reported and rising
    assert design["q_fs"] / design["c_f"] < design["v_swing_csa"]
    leak = [design["enc_leakage"][k] for k in ("0 nA", "1 nA", "5 nA")]
    assert leak[0] == pytest.approx(design["enc_pred"], rel=1e-9)
    assert leak[0] < leak[1] < leak[2]


def test_netlist_follows_the_sizing(design):
    p = ChannelParams()
    # the hand analysis is of the netlist as drawn (the optimisation's target is design.json)
    assert (p.w1, p.l1) == (design["w1"], design["l1"])
    assert p.i1 == pytest.approx(design["i1"], rel=1e-9)
    assert p.cf_side == pytest.approx(design["cf_side"], abs=0.05)
    s = channel()
    assert s.device("CF").w == pytest.approx(design["cf_side"], abs=0.05)
    # pole-zero: C_z = n_pz C(cf_side) (area and edge), MI = n_pz fingers of MF
    assert p.n_pz == design["n_pz"]
    assert p.cz_side == pytest.approx(design["cz_side"], abs=0.05)
    assert s.device("CZ").w == pytest.approx(design["cz_side"], abs=0.05)
    mf, mi = s.device("MF"), s.device("MI")
    assert mi.ng * mi.m == design["n_pz"] * mf.ng * mf.m
    assert (mi.w / mi.ng, mi.l) == pytest.approx((mf.w / mf.ng, mf.l))
    # the netlist's C_f2 was trimmed in simulation (centring the gain over the cap
    # corners); more than 10 % from the sizing's means the two have drifted
    cf2 = s.device("CF2")
    assert cf2.w == cf2.l
    assert hand.cmim_cap(cf2.w) == pytest.approx(design["c_f2"], rel=0.10)


def test_input_device_runs_at_the_sized_current(design, flow_run):
    from necsa.benches import analytic
    op = analytic.op_params(dut(flow_run, "pre"), "necsa_channel", flow_run["runs"] / "t_op", "typical", names=("M1",))
    # R2 sets M1's current; the replica bias assumes the sized density
    assert op["M1.ids"] == pytest.approx(design["i1"], rel=0.15)


def test_gate_current_sign_at_the_hot_fast_corner(tmp_path):
    """The optimisation's floor constraint reads the input device's signed gate
    current at ff, 85 C (optimise.HOT_FLOOR): a narrow long device's flows out of
    `in` (+), a wide short one's gate-drain tunnelling pushes current into it (-);
    the sign comes from the kit's PSP models, run here, in both orders."""
    from necsa.sizing import optimise
    from necsa.sizing.characterize import gate_current
    corner, temp = optimise.HOT_FLOOR
    cases = [((400.0, 1.0, 80, 150e-6), 1), ((1600.0, 0.25, 320, 150e-6), -1)]
    for order in (cases, cases[::-1]):
        for (w, l, ng, i), sign in order:
            ig = gate_current("nmos", w, l, ng, i, tmp_path / f"w{w:g}_l{l:g}", v_ds=0.3, corner=corner, temp=temp)
            assert ig * sign > optimise.MIN_FLOOR, (w, l, ig)
