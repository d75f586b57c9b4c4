"""The bias block's benches and checks as pure functions (no simulation, fast):
each tolerance just past its limit on either side, the Monte Carlo spread on
made-up data, Pelgrom's area scaling, the hand current, the settling-time reading,
the decks' text, and a missing kit failing with `nokit` (never a skip)."""
import math

import numpy as np
import pytest

from necsa import kit
from necsa.benches import bias as bb, bias_checks as bc

K_Q = 1.380649e-23 / 1.602176634e-19


# --- tolerances just past their limits --------------------------------------
@pytest.mark.parametrize("ratio,ok", [(1 + bc.TAP_HAND_TOL - 1e-3, True), (1 + bc.TAP_HAND_TOL + 1e-3, False),
                                      (1 - bc.TAP_HAND_TOL + 1e-3, True), (1 - bc.TAP_HAND_TOL - 1e-3, False),
                                      (2.0, False), (0.5, False), (-1.0, False), (float("nan"), False)])
def test_tap_hand_tolerance_just_past(ratio, ok):
    i_hand = 8.5e-6
    assert bc.check_tap_current(ratio * i_hand, i_hand)[0] is ok


@pytest.mark.parametrize("ratio,ok", [(1 + bc.DRIFT_TOL - 1e-3, True), (1 + bc.DRIFT_TOL + 1e-3, False),
                                      (1 - bc.DRIFT_TOL + 1e-3, True), (1 - bc.DRIFT_TOL - 1e-3, False),
                                      (-1.0, False), (float("nan"), False)])
def test_drift_tolerance_just_past(ratio, ok):
    hand = 3100.0
    assert bc.check_drift(ratio * hand, hand)[0] is ok


def test_drift_sign_check_is_explicit():
    # both negative: agree()'s ratio is positive, the sign check still holds them equal
    assert bc.check_drift(-3000.0, -3100.0)[0]
    # opposite signs never pass, whatever the size
    assert not bc.check_drift(-3100.0, 3100.0)[0]
    assert not bc.check_drift(3100.0, -3100.0)[0]


@pytest.mark.parametrize("ratio,ok", [(bc.PELGROM_FACTOR * 0.999, True), (bc.PELGROM_FACTOR * 1.001, False),
                                      (1 / bc.PELGROM_FACTOR * 1.001, True), (1 / bc.PELGROM_FACTOR * 0.999, False),
                                      (float("nan"), False)])
def test_pelgrom_factor_just_past(ratio, ok):
    assert bc.check_pelgrom(ratio * 0.22, 0.22)[0] is ok
    assert not bc.check_pelgrom(0.22, 0.0)[0]


@pytest.mark.parametrize("rel,ok", [(bc.SETTLE_TOL * 0.98, True), (bc.SETTLE_TOL * 1.02, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_tolerance_just_past(rel, ok, sign):
    t = 2e-6
    assert bc.check_settle(t * (1 + sign * rel), t, step=1e-9)[0] is ok


def test_settle_tolerance_one_step_floor():
    # a settling time near 0: one output step is the floor of the agreement
    assert bc.check_settle(15e-9, 0.0, step=20e-9)[0]
    assert not bc.check_settle(25e-9, 0.0, step=20e-9)[0]
    # never settled (python: t_stop) against meas's 0 (no crossing): they disagree
    assert not bc.check_settle(20e-6, 0.0, step=20e-9)[0]


# --- Monte Carlo spread -------------------------------------------------------
def test_mc_spread_exact_small_case():
    # one run: sample sigma of 1,2,3,4 (ddof=1) over the mean 2.5
    assert bc.mc_spread_pct([[1, 2, 3, 4]]) == pytest.approx(100 * np.std([1, 2, 3, 4], ddof=1) / 2.5)
    # two runs: the variances (not the sigmas) are averaged
    v1, v2 = np.var([1, 2, 3, 4], ddof=1), np.var([2, 2, 2, 6], ddof=1)
    want = 100 * math.sqrt((v1 + v2) / 2) / np.mean([1, 2, 3, 4, 2, 2, 2, 6])
    assert bc.mc_spread_pct([[1, 2, 3, 4], [2, 2, 2, 6]]) == pytest.approx(want)


def test_mc_spread_known_sigma_and_common_part_cancels():
    rng = np.random.default_rng(1729)
    n_runs, i0, sigma = 4000, 8.5e-6, 0.01
    common = 1 + 0.05 * rng.standard_normal((n_runs, 1))      # a run-wide draw (vp): 5 %, must cancel
    runs = i0 * (common + sigma * rng.standard_normal((n_runs, 4)))
    got = bc.mc_spread_pct(runs)
    assert got == pytest.approx(100 * sigma, rel=0.04)          # 12000 dof: ~0.7 % standard error


def test_mc_spread_rejects_one_tap():
    with pytest.raises(ValueError):
        bc.mc_spread_pct([1.0, 2.0, 3.0])


# --- Pelgrom ------------------------------------------------------------------
def test_pelgrom_scales_as_one_over_sqrt_area():
    for kind in ("nmos", "pmos"):
        a = bc.pelgrom_sigma_pct(kind, 8.0, 1.0, 1, 15.0)
        assert bc.pelgrom_sigma_pct(kind, 32.0, 1.0, 1, 15.0) == pytest.approx(a / 2)
        assert bc.pelgrom_sigma_pct(kind, 8.0, 4.0, 1, 15.0) == pytest.approx(a / 2)
        assert bc.pelgrom_sigma_pct(kind, 8.0, 1.0, 4, 15.0) == pytest.approx(a / 2)
        assert bc.pelgrom_sigma_pct(kind, 8.0, 1.0, 100, 15.0) == pytest.approx(a / 10)


def test_pelgrom_value_from_the_kit_parameters():
    mm = bc.mismatch_params("pmos")
    assert 0 < mm["delvto"] < 0.05 and 0 < mm["factuo"] < 0.05
    area = 32.0 * 4.0
    want = 100 * math.hypot(11.0 * mm["delvto"] / math.sqrt(area), mm["factuo"] / math.sqrt(area))
    assert bc.pelgrom_sigma_pct("pmos", 32.0, 4.0, 1, 11.0) == pytest.approx(want)
    # gm/Id = 0: the beta term alone
    assert bc.pelgrom_sigma_pct("pmos", 1.0, 1.0, 1, 0.0) == pytest.approx(100 * mm["factuo"])
    with pytest.raises(ValueError):
        bc.pelgrom_sigma_pct("npn", 1.0, 1.0)


def test_missing_kit_raises_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))          # an empty folder: no kit
    with pytest.raises(kit.NoKit) as e:
        bc.pelgrom_sigma_pct("pmos", 32.0, 4.0, 1, 11.0)
    assert "nokit" in str(e.value)
    from necsa.sizing.bias import rsh_rppd
    with pytest.raises(kit.NoKit) as e:
        rsh_rppd()
    assert "nokit" in str(e.value)


# --- hand figures ---------------------------------------------------------------
def test_weak_inversion_current_made_up_values():
    r, k = 10e3, 8
    want = K_Q * 300.15 * math.log(8) / 10e3           # 5.38 uA: no n, MN2's body at vss
    assert bc.weak_inversion_current(r, k, 27.0) == pytest.approx(want, rel=1e-9)
    assert bc.weak_inversion_current(r, k, 27.0) == pytest.approx(5.376e-6, rel=1e-3)
    # a factor of 2 in R_B is a factor of 2 in I, which the tolerance catches
    assert not bc.check_tap_current(bc.weak_inversion_current(r / 2, k), bc.weak_inversion_current(r, k))[0]


def test_drift_metric_and_hand_drift():
    # I = T / R with R flat: (398.15 - 233.15) / (300.15 x 165) = +3332 ppm/K
    assert bc.hand_drift_ppm_per_K({-40: 1e4, 27: 1e4, 125: 1e4}) == pytest.approx(1e6 / 300.15, rel=1e-9)
    # rppd's +170 ppm/K takes some off, still positive (PTAT over R)
    r = {t: 1e4 * (1 + 170e-6 * (t - 27)) for t in (-40, 27, 125)}
    d = bc.hand_drift_ppm_per_K(r)
    assert 2900 < d < 3332
    assert bc.drift_ppm_per_K({-40.0: 0.9, 27.0: 1.0, 125.0: 1.1}) == pytest.approx(0.2 / 165 * 1e6)


# --- the settling-time reading --------------------------------------------------
def test_settle_time_on_exponential():
    tau, i_dc = 1e-6, 8.5e-6
    t = np.linspace(0, 20e-6, 20001)
    i = i_dc * (1 - np.exp(-t / tau))
    # enters the 2 % band at t = tau ln(50)
    assert bb.settle_time(t, i, i_dc) == pytest.approx(tau * math.log(50), rel=1e-4)


def test_settle_time_edges():
    t = np.linspace(0, 1, 11)
    assert bb.settle_time(t, np.full(11, 1.0), 1.0) == 0.0                 # never outside the band
    assert bb.settle_time(t, np.full(11, 0.5), 1.0) == 1.0                 # never inside: t_stop
    assert bb.settle_time(t, np.full(11, 1.0), 0.0) == 1.0                 # no DC value: never
    over = np.array([0, 0.5, 1.1, 1.05, 1.03, 1.01, 1.0, 1.0, 1.0, 1.0, 1.0])
    # last outside sample 1.03 at t = 0.4, crossing 1.02 between 0.4 and 0.5
    assert bb.settle_time(t, over, 1.0) == pytest.approx(0.4 + 0.1 * (1.02 - 1.03) / (1.01 - 1.03))


# --- deck text ------------------------------------------------------------------
SEC = {"cornerMOSlv": "mos_tt", "cornerRES": "res_typ", "cornerCAP": "cap_typ"}


def test_dc_deck_text(tmp_path):
    from necsa.netlist.bias import bias
    dut = tmp_path / "dut.spice"
    dut.write_text(bias().spice())
    deck = bb.dc_deck(dut, "necsa_bias", SEC, 27.0, 1.2)
    assert "X1 vdd vss t0 t1 t2 t3 necsa_bias" in deck
    assert "Vt tap 0 0.55" in deck and all(f"Vm{k} t{k} tap 0" in deck for k in range(4))
    assert "dc Vt 0.3 0.8 0.25" in deck and "dc Vdd 1.08 1.32 0.12" in deck
    assert deck.index("op\n") < deck.index("dc Vt") and deck.rstrip().endswith(".end")
    assert "mc_source" not in deck
    assert "Vdd vdd 0 DC 1.2 AC 1" in deck and "ac lin 1 10 10" in deck      # the AC supply sensitivity
    mm = bb.dc_deck(dut, "necsa_bias", SEC, 27.0, 1.2, mismatch=True, seed=1729, sweeps=False)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in mm and "res_typ_mismatch" in mm
    assert mm.index("setseed 1729") < mm.index("mc_source") < mm.index("op\n")
    assert "dc Vt" not in mm


def test_startup_deck_text(tmp_path):
    from necsa.netlist.bias import bias
    dut = tmp_path / "dut.spice"
    dut.write_text(bias().spice())
    i_dc = {t: 8.5e-6 for t in bb.TAPS}
    ramp = bb.startup_deck(dut, "necsa_bias", SEC, -40.0, "ramp", i_dc, ramp=1e-4, vdd=1.2)
    assert "Vdd vdd 0 PWL(0 0 0.0001 1.2)" in ramp and "uic" not in ramp and ".ic" not in ramp
    assert "tran 5e-07 0.0007 0 1e-06" in ramp                      # ramp/200, 7 ramp, ramp/100
    assert "when i(Vm3)=8.330000e-06 cross=LAST" in ramp and "when i(Vm0)=8.670000e-06 cross=LAST" in ramp
    zs = bb.startup_deck(dut, "necsa_bias", SEC, -40.0, "zero_state", i_dc)
    ic = next(l for l in zs.splitlines() if l.startswith(".ic"))
    assert "v(x1.vp)=1.2" in ic and "v(x1.vn)=0" in ic and "v(x1.sx)=0" in ic and "v(t0)=0" in ic
    # the op holds the .ic and the transient releases it (no uic: a consistent start)
    assert "tran 5e-08 2e-05 0 2e-08\n" in zs and "uic" not in zs
    az = bb.startup_deck(dut, "necsa_bias", SEC, -40.0, "all_zero", i_dc)
    ic = next(l for l in az.splitlines() if l.startswith(".ic"))
    assert "v(x1.vp)=0" in ic and "=1.2" not in ic
    with pytest.raises(ValueError):
        bb.startup_deck(dut, "necsa_bias", SEC, 27.0, "ramp", i_dc)
    with pytest.raises(ValueError):
        bb.startup_deck(dut, "necsa_bias", SEC, 27.0, "sideways", i_dc)
    # the schematic runs with ngspice's default solver, an extracted netlist with KLU
    assert "option klu" not in ramp and not bb.extracted(dut)
    ext = tmp_path / "ext.spice"
    ext.write_text(bias().spice().replace("XRB rs vss vss rppd w=1u l=36u b=0 m=1",
                                          "XRRB rs vss vss rppd w=1u l=36u b=0 m=1 postsim=1"))
    assert bb.extracted(ext)
    deck = bb.startup_deck(ext, "necsa_bias", SEC, -40.0, "ramp", i_dc, ramp=1e-4, vdd=1.2)
    assert "option method=gear\noption klu\n" in deck


@pytest.mark.parametrize("tol", [bc.POWER_TOL, bc.SENS_TOL])
def test_report_tolerances_just_past(tol):
    eps = 1e-3
    for k, ok in ((1 + tol - eps, True), (1 + tol + eps, False), (1 - tol + eps, True), (1 - tol - eps, False)):
        assert bc.agree(k, 1.0, tol)[0] is ok, (tol, k)


def test_bias_share_tolerance_just_past():
    from necsa.benches import checks
    tol = checks.BIAS_SHARE_TOL
    for k, ok in ((1 + tol - 1e-4, True), (1 + tol + 1e-4, False), (1 - tol + 1e-4, True), (1 - tol - 1e-4, False)):
        assert checks.agree(50e-6 * k, 50e-6, tol)[0] is ok, k


def test_hand_power_counts_six_branches_and_the_residual():
    r = {"vdd": 1.2, "i_op": {"t0": 8e-6, "t1": 8e-6, "t2": 8e-6, "t3": 8e-6}, "i_ms1": 70e-9}
    assert bc.hand_power(r) == pytest.approx(1.2 * (6 * 8e-6 + 70e-9), rel=1e-12)
    # a block that draws its taps twice (or forgets the core) is caught
    assert not bc.agree(2 * bc.hand_power(r), bc.hand_power(r), bc.POWER_TOL)[0]
    assert not bc.agree(1.2 * 4 * 8e-6, bc.hand_power(r), bc.POWER_TOL)[0]


def test_subckt_nodes_and_instance_names(tmp_path):
    from necsa.netlist.bias import bias
    f = tmp_path / "b.spice"
    f.write_text(bias().spice())
    assert bb.subckt_nodes(f, "necsa_bias") == {"vn", "vp", "sx", "rs"}
    assert bb.inst(f, "MS1") == "XMS1"
    ext = tmp_path / "b_pex.spice"
    ext.write_text(".SUBCKT necsa_bias vdd vss t0 t1 t2 t3\n"
                   "XRRB rs vss.P1 vss.P1 rppd w=1u l=36u b=0 m=1 postsim=1\n"
                   "XMMS1 sx.P0 vss vdd.P0 vdd sg13_lv_pmos w=0.15u l=80u ng=1 m=1\n"
                   "XMMT0__f0 t0.P0 vp.P16 vdd.P17 vdd sg13_lv_pmos w=32u l=4u ng=4 m=0.25\n"
                   "Cpar_1 vp vp.P16 1e-15\nRpar_2 vp vp.P16 3.5\n.ENDS necsa_bias\n")
    assert bb.inst(ext, "MS1") == "XMMS1" and bb.inst(ext, "MT0") == "XMMT0__f0"
    assert bb.subckt_nodes(ext, "necsa_bias") == {"rs", "vss.P1", "sx.P0", "vdd.P0", "t0.P0", "vp.P16",
                                                   "vdd.P17", "vp"}
