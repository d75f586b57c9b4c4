"""The adaptive reset and its pole-zero copy (doc/adr/0009): the undershoot after
the peak stays under [pole_zero]'s limit at its leakages, and the reset's
small-signal resistance agrees with n U_T / I at every leakage point -- both read
from the main job's independent checks. The undershoot gate is held just past its
limit, and a pole-zero copy mis-sized in the schematic (20 % short of n_pz fingers) fails it."""
import math
import os
import time

import pytest

from necsa import BUILD
from necsa.benches import analytic, channel as b, checks, suite
from necsa.netlist.channel import ChannelParams, channel

RUN = BUILD / "test_pole_zero" / f"run-{os.getpid()}-{int(time.time() * 1000)}"


def _check_lines(flow_run, what):
    text = flow_run["report"].read_text()
    return [ln for ln in text.splitlines() if what in ln and ln.startswith("pre ")]


def test_spec_holds_the_issue_figures(table):
    pz = table.pole_zero
    assert pz["undershoot_max_pct"] == 1.0
    assert pz["leak_nA"] == [0.0, 1.0, 5.0]
    assert [p.leak_nA for p in table.pole_zero_points()] == pz["leak_nA"]


def test_flow_undershoot_under_limit_at_each_leakage(flow_run, table):
    lines = _check_lines(flow_run, "undershoot % (limit)")
    assert {ln.split()[1] for ln in lines} == {p.name for p in table.pole_zero_points()}
    assert all(ln.rstrip().endswith("agrees") for ln in lines), "\n".join(lines)


def test_flow_reset_resistance_at_each_leakage_point(flow_run, table):
    lines = _check_lines(flow_run, "reset R_f Mohm vs n U_T/I")
    assert {ln.split()[1] for ln in lines} == {p.name for p in table.leakage_points()}
    assert all(ln.rstrip().endswith("agrees") for ln in lines), "\n".join(lines)


@pytest.mark.parametrize("pct,ok", [(0.99, True), (1.01, False), (float("nan"), False)])
def test_undershoot_gate_just_past_limit(table, pct, ok):
    assert checks.check_undershoot({"undershoot_pct": pct, "amp": 0.06}, table)[0] is ok
    # no pulse is no pass, whatever the crossing
    assert not checks.check_undershoot({"undershoot_pct": 0.0, "amp": 0.0}, table)[0]


def test_undershoot_measure_sign_and_size():
    import numpy as np
    t = np.linspace(0, 10, 1001)
    base, amp = 0.7, 0.05
    v = base - amp * (t / 1.0) * np.exp(1 - t / 1.0)       # negative-going CR-RC, no crossing
    assert b.undershoot(t, v, 1.0, base, amp) == 0.0
    v2 = v + 0.002 * (t > 4)                               # 2 mV above the baseline after the peak
    assert b.undershoot(t, v2, 1.0, base, amp) == pytest.approx(4.0, rel=0.05)


def test_reset_resistance_check_catches_factor_two():
    r = analytic.reset_resistance_hand(1e-9, 27.0)
    assert r == pytest.approx(1.3 * 0.025852 / 1e-9, rel=1e-3)
    assert checks.agree(r * 1.1, r, checks.RESET_TOL)[0]
    for k in (2.0, 0.5, -1.0):
        assert not checks.agree(r * k, r, checks.RESET_TOL)[0]


def test_missized_copy_in_schematic_fails_undershoot(table):
    """MI drawn with 20 % fewer fingers than C_z = n_pz C_f needs: the copy passes 20 % too little of
    the reset's current; the tail crosses the baseline."""
    n_short = round(ChannelParams().n_pz * 0.8)
    p = ChannelParams(n_pz=n_short)
    s = channel(p)
    assert s.device("MI").ng * s.device("MI").m == n_short and s.device("CZ").w == ChannelParams().cz_side
    dut = RUN / f"mi{n_short}.spice"
    dut.parent.mkdir(parents=True, exist_ok=True)
    dut.write_text(s.spice())
    verdicts = []
    for pt in table.pole_zero_points():
        u = b.run_undershoot(dut, s.name, RUN / pt.name, pt.sections, suite.conditions(table, pt),
                             table.pole_zero["t_stop_us"] * 1e-6)
        verdicts.append((pt.leak_nA, u["undershoot_pct"], checks.check_undershoot(u, table)[0]))
    assert not all(ok for _, _, ok in verdicts), verdicts
    assert any(v > table.pole_zero["undershoot_max_pct"] for _, v, _ in verdicts if math.isfinite(v))


@pytest.mark.parametrize("k,ok", [(1.0 + checks.RESET_TOL - 1e-3, True), (1.0 + checks.RESET_TOL + 1e-3, False),
                                  (1.0 - checks.RESET_TOL + 1e-3, True), (1.0 - checks.RESET_TOL - 1e-3, False)])
def test_reset_resistance_tolerance_just_past(k, ok):
    r = analytic.reset_resistance_hand(1e-9, 27.0)
    assert checks.agree(r * k, r, checks.RESET_TOL)[0] is ok
