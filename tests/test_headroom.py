"""Headroom ([headroom] of the spec, doc/adr/0010): every MOS that must be
saturated keeps |V_DS| - |V_DSsat| >= min_margin_mV at every PVT point CI runs,
pre- and post-layout; the bench prints the three tightest devices per point. The
gate is held to margins planted just past the limit, and the bench to both
netlists' device lists."""
import json

import pytest

from necsa import ROOT
from necsa.benches import headroom
from necsa.netlist.channel import channel


@pytest.fixture(scope="module")
def hr(flow_run):
    return json.loads(flow_run["headroom"].read_text())


def test_limit_is_the_spec_limit(hr, table):
    assert hr["_limit_V"] == pytest.approx(table.raw["headroom"]["min_margin_mV"] * 1e-3)
    assert table.headroom_min_V == pytest.approx(0.050)


@pytest.mark.parametrize("stage", ["pre", "post"])
def test_every_ci_point_has_headroom(hr, table, stage):
    res = hr[stage]
    assert set(res) == {p.name for p in table.short_set()}
    dio = headroom.diodes(channel())
    for name, r in res.items():
        assert len(r["tightest"]) == 3, name
        gated = {d: v for d, v in r["margins"].items() if d not in dio}
        low = {d: round(v * 1e3) for d, v in gated.items() if v < table.headroom_min_V}
        assert not low, f"{stage} {name}: below {table.headroom_min_V * 1e3:.0f} mV: {low}"
        assert r["ok"] and not r["failures"]
        # the three printed are the three least margins of the gated devices
        assert [d for d, _ in r["tightest"]] == [d for d, _ in sorted(gated.items(), key=lambda x: x[1])[:3]]


def test_report_prints_three_per_point(flow_run, hr, table):
    """The report's headroom section: per stage one line per short-set point with the
    three tightest devices and their margins as in headroom.json, and the verdict."""
    lines = flow_run["report"].read_text().splitlines()
    for stage in ("pre", "post"):
        head = next(i for i, ln in enumerate(lines) if ln.startswith(f"headroom ({stage}):"))
        body = lines[head + 1: head + 1 + len(table.short_set())]
        for p, ln in zip(table.short_set(), body):
            assert ln.split()[0] == p.name, ln
            want = ", ".join(f"{d} {v * 1e3:.0f} mV" for d, v in hr[stage][p.name]["tightest"])
            assert want in ln and ln.rstrip().endswith("ok"), ln


@pytest.mark.parametrize("delta,ok", [(-1e-4, False), (1e-4, True)])
def test_gate_just_past_the_limit(table, delta, ok):
    lim = table.headroom_min_V
    m = {"M1": 0.2, "M4": lim + delta, "MB13": -0.03}        # MB13: a diode, not gated
    assert headroom.judge(m, {"MB13"}, lim)[0] is ok
    assert headroom.judge({"M1": 0.2, "MB13": -0.03}, {"MB13"}, lim)[0]
    assert not headroom.judge({"M1": float("nan")}, set(), lim)[0]


def test_bench_reads_every_mos_of_both_netlists(flow_run, table):
    s = channel()
    want = {d.name.upper() for d in s.devices if d.kind in ("nmos", "pmos")}
    assert {n for n, _ in headroom.devices_of(flow_run["spice"]).values()} == want
    from necsa.blocks.base import pex_netlist
    from necsa.signoff import pex
    # the extracted netlist leaves out exactly the matched groups' dummies (every
    # terminal on one net: no current, so no headroom to read)
    dummies = {d for g in s.groups for d in g.dummies}
    assert {n[1:] for n in pex.load_summary(pex_netlist(flow_run))["inert_left_out"]} == dummies
    assert {n for n, _ in headroom.devices_of(pex_netlist(flow_run)).values()} == want - dummies


def test_pvt_report_headroom(table):
    rep = json.loads((ROOT / table.pvt["report"]).read_text())
    assert set(rep["headroom"]) == {p.name for p in table.pvt_grid()}
    hs = rep["headroom_summary"]
    assert hs["below_limit"] == [], hs
    assert hs["worst_margin_V"] >= table.headroom_min_V
    assert hs["worst_point"] in {p.name for p in table.short_set()}


@pytest.mark.parametrize("k,ok", [(1.0 + 0.0099, True), (1.0 + 0.0101, False), (1.0 - 0.0099, True), (1.0 - 0.0101, False)])
def test_vds_cross_check_tolerance_just_past(k, ok):
    from necsa.benches import checks
    assert checks.VDS_TOL == 0.01
    assert checks.agree(0.25 * k, 0.25, checks.VDS_TOL)[0] is ok
