"""The bias block (spec/bias.toml, doc/adr/0012) as the main job built it.

From the main job (`make flow BUILD=build/ci`): DRC 0 with the antenna rules, LVS
match with every pin paired by name, the extracted netlist re-simulated at the short
set, every binding row measured where the spec requires it, the start-up results at
every run pre and post, the tap spread and the drift printed, the independent checks
in agreement, the short set holding this run's worst grid points, and no entry of the
bias block on the unmet list.

A design variant: the reference rppd at twice its length fails the tap-current row.
The bias block's planted faults (start-up removed, tap mirror mis-sized, pin labels,
matched groups, ...) run on copies of its design in the main job and are held by
tests/test_faults.py.
"""
import json
import os
import time
from dataclasses import replace

import pytest

from necsa import BUILD
from necsa.benches import bias as bb
from necsa.netlist.bias import PINS, TAPS, BiasParams, bias
from necsa.spec import check

from conftest import block_figures

RUN = BUILD / "test_bias" / f"run-{os.getpid()}-{int(time.time() * 1000)}"


def _records(p):
    data = json.loads(p["figures"].read_text())
    return [{k: v for k, v in r.items() if not k.startswith("_")} for r in data["records"]]


# ------------------------------------------------------------------ the main job
def test_files_of_the_block(bias_run):
    for k in ("spice", "cdl", "gds"):
        assert bias_run[k].exists() and bias_run[k].name == f"necsa_bias.{k}", k
    assert bias_run["dir"].name == "bias"


def test_drc_clean_with_antenna(bias_run):
    so = json.loads(bias_run["signoff"].read_text())
    assert so["drc_items"] == 0, so["drc_by_rule"]
    assert so["drc_antenna_rules"] > 0


def test_lvs_match_with_every_pin(bias_run):
    so = json.loads(bias_run["signoff"].read_text())
    assert so["lvs_match"] and so["lvs_pin_errors"] == [], so["lvs_summary"]
    rows = {r[0]: r for r in so["lvs_pin_rows"]}
    assert set(rows) == set(PINS)
    assert all(r[1].lower() == r[0] and r[3] == "ok" for r in rows.values()), rows
    # every device paired with its parameters compared (MOS W/L, rppd w/l/b)
    n = len(bias().devices)
    assert so["lvs_devices"].startswith(f"{n} of {n} devices paired"), so["lvs_devices"]


def test_every_binding_row_measured_where_required(bias_run, bias_table):
    have = {(r["row"], r["corner"], r["stage"]) for r in _records(bias_run)}
    for row in bias_table.binding():
        for point, stage in bias_table.required_cells(row):
            assert (row.key, point, stage) in have, (row.key, point, stage)
    # every tap at every output voltage, at every grid point
    taps = {(r["corner"], r["case"]) for r in _records(bias_run) if r["row"] == "tap_current" and r["stage"] == "pre"
            and r["corner"] != "mc"}
    assert len(taps) == len(bias_table.pvt_grid()) * len(TAPS) * len(bias_table.conditions["v_tap_V"])


def test_post_layout_netlist_ran_at_the_short_set(bias_run, bias_table):
    from necsa.blocks.base import pex_netlist
    from necsa.signoff import pex
    s = pex.load_summary(pex_netlist(bias_run))
    assert s["n_parasitic_c"] > 0 and s["n_parasitic_r"] > 0
    assert not s["missing_schematic"] and not s["unmatched_layout"]
    ran = json.loads(bias_run["ran"].read_text())
    assert list(ran["post"]["dc"]) == [p.name for p in bias_table.short_set()]
    for name, info in ran["post"]["dc"].items():
        assert info["dut"].endswith(f"necsa_bias_pex_{bias_table.rc_corner(bias_table.points[name])}.spice")


@pytest.mark.parametrize("stage", ["pre", "post"])
def test_startup_at_every_run(bias_run, bias_table, stage):
    recs = {(r["row"], r["corner"]): r["value"] for r in _records(bias_run) if r["stage"] == stage}
    for pt in bias_table.startup_points():
        row = "startup_ramp" if pt.mode == "ramp" else "startup_zero"
        v = recs[(row, pt.name)]
        assert check.judge(bias_table.rows[row], v)[0], (stage, pt.name, v)
    raw = json.loads(bias_run["raw"].read_text())[stage]
    # the start-up is off once started: its injector leaks under 0.1 % of a tap (about
    # 2 nA at ff 125 C, pA when cold), the residual is MS1's tens of nA
    for pt in bias_table.startup_points():
        r = raw[f"{pt.name}/su"]
        tap = min(r["i_dc"].values())
        assert r["i_ms3_end"] < 1e-3 * tap and 10e-9 < r["i_ms1_end"] < 200e-9, \
            (pt.name, r["i_ms3_end"], r["i_ms1_end"])


def test_report_shows_the_bias_block(bias_run, bias_table):
    text = bias_run["report"].read_text()
    figs = block_figures(text, "bias")
    for key in ("tap_spread", "ref_drift"):
        line = next(ln for ln in figs.splitlines() if ln.startswith(key + " "))
        assert "stretch, not gated" in line
    recs = _records(bias_run)
    spread = [r["value"] for r in recs if r["row"] == "tap_spread"]
    drift = [r["value"] for r in recs if r["row"] == "ref_drift"]
    assert len(spread) == 1 and 0 < spread[0] < 2.0
    assert len(drift) == 2 and all(2000 < d < 5000 for d in drift)      # PTAT over rppd, pre and post
    assert "start-up (every tap within 2 % of its DC value)" in text
    assert "reference drift: tap t0 at 0.55 V" in text
    assert "short set holds them all" in text


def test_no_bias_entry_on_the_unmet_list(bias_run, bias_table):
    rep = check.evaluate(_records(bias_run), bias_table)
    assert rep.unmet == [], [str(u) for u in rep.unmet]
    # no figure entry of the bias block (its items of the request not built are "not built: ..." lines)
    assert "\n  bias: " not in bias_run["report"].read_text().split("UNMET (one list):", 1)[1].split("```")[0]


def test_independent_checks_agree(bias_run):
    text = bias_run["report"].read_text()
    sec = text.split("## Block bias", 1)[1].split("## Block channel", 1)[0]
    assert "DISAGREES" not in sec and "independent checks:" in sec
    for what in ("tap current uA vs hand", "drift ppm/K vs T/R_B(T)", "tap spread % vs Pelgrom",
                 "power mW vs 6 branches", "supply sens %/V of t3 vs AC", "settle us vs meas"):
        assert what in sec, what


def test_window_bench_proves_the_tap_window(flow_run, bias_table):
    w = json.loads((flow_run["dir"] / "window.json").read_text())
    assert w["edges_uA"] == bias_table.rows["tap_current"].limit
    assert w["ok"], "the channel does not tolerate an edge of the tap window"
    from necsa.spec import table as spectable
    short = [p.name for p in spectable.load(block="channel").short_set()]
    for tag, per in w["points"].items():
        assert list(per) == short, tag


def test_channel_power_carries_the_bias_share(flow_run, table):
    """The channel's power row, from the system bench: its own supply current plus a
    quarter of the bias block's (about 50 uA: four taps and the core)."""
    raw = json.loads(flow_run["raw"].read_text())
    for st in ("pre", "post"):
        for pt in table.short_set():
            tr = raw[st][f"{pt.name}/tran"]
            want = (tr["idd_channel"] + tr["idd_bias"] / 4) * pt.vdd_V
            assert tr["power"] == pytest.approx(want, rel=1e-5), (st, pt.name)     # 6 digits echoed
            assert 30e-6 < tr["idd_bias"] < 90e-6, (st, pt.name, tr["idd_bias"])
    text = flow_run["report"].read_text()
    assert "Power with the bias share" in text and "bias block supply uA (system vs own)" in text


# ------------------------------------------------------------------ planted faults
def _netlist(params, tag):
    s = bias(params)
    f = RUN / tag / "dut.spice"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(s.spice())
    return f, s.name


def test_rppd_twice_as_long_fails_the_tap_row(bias_table):
    row = bias_table.rows["tap_current"]
    f, cell = _netlist(replace(BiasParams(), rb_l=2 * BiasParams().rb_l), "rb_x2")
    fc, _ = _netlist(BiasParams(), "rb_x1")
    for name in (bias_table.typical().name, "ss.wcs-wcs.-40C.1.08V"):
        pt = bias_table.point(name)
        bad = bb.run_dc(f, cell, RUN / "rb_x2" / name, pt.sections, pt.temp_C, pt.vdd_V)
        good = bb.run_dc(fc, cell, RUN / "rb_x1" / name, pt.sections, pt.temp_C, pt.vdd_V)
        assert all(check.judge(row, v * 1e6)[0] for v in good["i_tap"].values()), good["i_tap"]
        assert not all(check.judge(row, v * 1e6)[0] for v in bad["i_tap"].values()), bad["i_tap"]
        # the doubled R_B takes about a half (weak inversion: I ~ 1/R_B)
        ratio = bad["i_op"]["t0"] / good["i_op"]["t0"]
        assert 0.4 < ratio < 0.65, ratio


def test_clean_bias_layout_passes_the_pin_gate(bias_run):
    """The main job's sign-off of the clean bias block (its LVS is not run again here)."""
    so = json.loads(bias_run["signoff"].read_text())
    lay = json.loads((bias_run["dir"] / "necsa_bias.layout.json").read_text())
    assert lay["notes"] == [] and so["lvs_match"] and so["lvs_kit_match"], so["lvs_summary"]
    assert [(r[0], r[1].lower(), r[3]) for r in so["lvs_pin_rows"]] == [(n, n, "ok") for n in PINS], so["lvs_pins"]


def test_window_bench_fails_past_what_the_channel_tolerates(table):
    """The window gate at the point where the upper edge binds (ss wcs/wcs 85 C 1.08 V:
    the shaper's tail M5T in v3, whose lower V(sin) gives MI its room, doc/adr/0017):
    13 uA passes, 18 uA leaves M5T under the headroom limit and fails; the edge of
    the window is the channel's own."""
    from necsa.benches import window
    from necsa.netlist.channel import channel
    s = channel()
    dut = RUN / "window" / "channel.spice"
    dut.parent.mkdir(parents=True, exist_ok=True)
    dut.write_text(s.spice())
    pt = table.point("ss.wcs-wcs.85C.1.08V")
    res = window.run(dut, s.name, table, [13e-6, 18e-6], RUN / "window", s, points=[pt])
    ok13, ok18 = res["points"]["13uA"][pt.name], res["points"]["18uA"][pt.name]
    assert ok13["ok"] and ok13["headroom_ok"], ok13
    assert not ok18["ok"] and not ok18["headroom_ok"], ok18
    assert ok18["tightest"][0][0] == "M5T" and ok18["tightest"][0][1] < table.headroom_min_V
    assert not res["ok"]


def test_short_set_check_fails_when_a_worst_point_is_left_out(bias_table):
    """The report's gate on the bias block's short set: made-up grid records whose
    extremes all sit on short-set points pass it; the highest tap current moved to a
    point outside [pvt.short] fails it and names that point."""
    from necsa.blocks.bias import short_set_check
    short = [p.name for p in bias_table.short_set()]
    outside = next(p.name for p in bias_table.pvt_grid() if p.name not in short)
    rows = [r for r in bias_table.binding() if r.at and r.at.get("pre") == "grid"]

    def recs(high_tap_at):
        out = []
        for p in bias_table.pvt_grid():
            for row in rows:
                lo, hi = row.limit if row.sense == "between" else (0.0, row.limit)
                v = (lo + hi) / 2
                if p.name == short[1]:                                   # every row's high side
                    v = hi * 0.99
                if row.sense == "between" and p.name == short[2]:      # the tap's low side
                    v = lo * 1.01
                if row.key == "tap_current" and p.name == short[1] and high_tap_at != short[1]:
                    v = (lo + hi) / 2
                if row.key == "tap_current" and p.name == high_tap_at:
                    v = hi * 0.999
                out.append({"row": row.key, "corner": p.name, "stage": "pre", "value": v})
        return out

    ok = short_set_check(recs(short[1]), bias_table)
    assert ok["ok"] and ok["missing"] == [], ok
    bad = short_set_check(recs(outside), bias_table)
    assert not bad["ok"] and bad["missing"] == [outside], bad
    assert bad["worst"]["tap_current"]["above"]["point"] == outside
