"""The hand analysis: its ENC integral against closed forms, its corner parse
against the kit files, and the netlist against the sizing's choices."""
import math

import pytest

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


@pytest.fixture(scope="module")
def design(flow_run):
    import json
    return json.loads((flow_run["sizing"] / "design.json").read_text())


def test_sizing_meets_its_targets(design, table):
    assert design["enc_pred"] <= table.rows["enc"].limit
    assert design["gain_pred"] * 1e-12 == pytest.approx(table.rows["gain"].limit, rel=1e-6)
    # the source's K_f argument redone for this kit: NMOS flicker well below PMOS
    assert design["kf_pmos"] > 2 * design["kf_nmos"]


def test_netlist_follows_the_sizing(design):
    p = ChannelParams()
    assert (p.w1, p.l1) == (design["w1"], design["l1"])
    assert p.i1 == pytest.approx(design["i1"], rel=1e-9)
    assert p.cf_side == pytest.approx(design["cf_side"], abs=0.05)
    s = channel()
    side = lambda n: s.device(n).w
    ratio = (side("CC") ** 2) / (side("CF2") ** 2)
    # the netlist's shaper ratio was trimmed in simulation by the shaper's own
    # finite gain (~6 %); more than 10 % apart means the two have drifted
    assert ratio == pytest.approx(design["cc_over_cf2"], rel=0.10)


def test_input_device_runs_at_the_sized_current(design, flow_run):
    from necsa.benches import analytic
    op = analytic.op_params(flow_run["spice"], "necsa_channel", flow_run["root"] / "runs" / "t_op", "typical", names=("M1",))
    # R2 sets M1's current; the replica bias assumes the sized density
    assert op["M1.ids"] == pytest.approx(design["i1"], rel=0.15)
