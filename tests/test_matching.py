"""The terms of the layout check of matched groups (necsa.signoff.matching.verdict)
on toy layouts (tests/cases/matched_toy.py: an nmos and a pmos group, ABBA with a
dummy at each end and a closed ring on its labelled supply). The toy has no gate
poly, so its units are handed to the verdict from their labels here; the check of
the blocks finds them from their wiring (tests/test_matched_layout.py, and the
planted faults of tests/test_faults.py). Each fault drawn into the toy on one group
fails that group's own term, just past its limit, while the other group and the
other terms pass; the clean toy passes every term."""
import sys
from pathlib import Path

import pytest

from necsa.signoff import matching

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from matched_toy import GROUPS, PITCH, ROW, toy  # noqa: E402

TERMS = ("centroid_ok", "dummies_ok", "guard_ring_ok", "labels_ok")


def labelled_units(ly, cell) -> dict:
    """{device: [(label, Activ box um)]}: the toy's units from their labels (each label
    on the Activ box it sits on)."""
    import klayout.db as kdb
    activ = kdb.Region(cell.begin_shapes_rec(ly.layer(1, 0))).merged()
    out = {}
    for t, p in matching.read_labels(ly, cell):
        hit = [q for q in activ.each() if q.inside(p)]
        if hit:
            b = hit[0].bbox()
            out.setdefault(t.split("#")[0], []).append((t, [b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu,
                                                             b.top * ly.dbu]))
    return out


def _verdict(gds, groups):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.top_cell()
    return matching.verdict(ly, cell, groups, labelled_units(ly, cell))


def _check(tmp_path, faults=()):
    res = _verdict(toy(tmp_path / "toy.gds", faults), GROUPS)
    res["ok"] = all(res[t] for t in TERMS)
    return res, {g["group"]: g for g in res["groups"]}


def test_clean_toy_passes_every_term(tmp_path):
    res, g = _check(tmp_path)
    assert res["ok"] and all(res[t] for t in TERMS), matching.table(res)
    for name in ("gn", "gp"):
        assert g[name]["centroid"]["offset_um"] == pytest.approx(0.0, abs=1e-6)
        assert [r["order"] for r in g[name]["rows"]] == [ROW[name]] and g[name]["rows"][0]["ends_ok"]
        assert g[name]["ring"]["diffusion_closed"] and g[name]["ring"]["metal1_closed"]
        assert g[name]["ring"]["contacts"] == 4
        assert g[name]["ring"]["net"] == {"gn": "vss", "gp": "vdd"}[name] and g[name]["ring"]["reaches_supply"]


def _only(res, g, group, term):
    """The verdict fails on exactly this term of this group."""
    assert not res["ok"] and not res[term], matching.table(res)
    for t in TERMS:
        for name, gg in g.items():
            assert gg[t] == (not (name == group and t == term)), (name, t, matching.table(res))


@pytest.mark.parametrize("group", ["gn", "gp"])
def test_permuted_centroid_fails_that_group_only(tmp_path, group):
    res, g = _check(tmp_path, [("permute", group)])
    _only(res, g, group, "centroid_ok")
    # D B A B A D: each member's centroid half a pitch from the common one
    assert g[group]["centroid"]["offset_um"] == pytest.approx(PITCH / 2, rel=1e-6)


@pytest.mark.parametrize("group", ["gn", "gp"])
@pytest.mark.parametrize("k,passes", [(0.95, True), (1.05, False)])
def test_centroid_offset_edge_each_side(tmp_path, group, k, passes):
    # the last member unit moved by s: its member's centroid by s/2, the common one by
    # s/4, so the offset is s/4
    s = 4 * matching.CENTROID_TOL_UM * k
    res, g = _check(tmp_path, [("shift", group, s)])
    assert g[group]["centroid"]["offset_um"] == pytest.approx(s / 4, abs=2e-3)
    if passes:
        assert res["ok"], matching.table(res)
    else:
        _only(res, g, group, "centroid_ok")


@pytest.mark.parametrize("group", ["gn", "gp"])
@pytest.mark.parametrize("fault,what", [("ring_gap", "diffusion_closed"), ("m1_gap", "metal1_closed")])
def test_removed_guard_ring_fails_that_group_only(tmp_path, group, fault, what):
    res, g = _check(tmp_path, [(fault, group)])
    _only(res, g, group, "guard_ring_ok")
    assert g[group]["ring"][what] is False
    other = {"diffusion_closed", "metal1_closed"} - {what}
    assert all(g[group]["ring"][o] for o in other)


@pytest.mark.parametrize("group", ["gn", "gp"])
@pytest.mark.parametrize("fault,what,value", [("float", "reaches_supply", False), ("no_contacts", "contacts", 0)])
def test_a_ring_off_its_supply_or_without_contacts_fails_that_group_only(tmp_path, group, fault, what, value):
    res, g = _check(tmp_path, [(fault, group)])
    _only(res, g, group, "guard_ring_ok")
    ring = g[group]["ring"]
    assert ring[what] == value and ring["diffusion_closed"] and ring["metal1_closed"], ring
    other = "gp" if group == "gn" else "gn"
    assert g[other]["ring"]["contacts"] == 4 and g[other]["ring"]["reaches_supply"]


def test_a_ring_on_another_net_fails(tmp_path):
    """The gn ring is labelled vss: read as a group whose supply is vdd it fails."""
    from dataclasses import replace
    res = _verdict(toy(tmp_path / "toy.gds"), [replace(GROUPS[0], ring="vdd"), GROUPS[1]])
    g = {x["group"]: x for x in res["groups"]}
    assert not g["gn"]["guard_ring_ok"] and g["gn"]["ring"]["net"] == "vss" and g["gp"]["guard_ring_ok"]


@pytest.mark.parametrize("group", ["gn", "gp"])
def test_missing_dummy_fails_that_group_only(tmp_path, group):
    res, g = _check(tmp_path, [("no_dummy", group)])
    _only(res, g, group, "dummies_ok")
    assert [r["ends_ok"] for r in g[group]["rows"]] == [False]


def test_ring_of_the_wrong_tap_does_not_count(tmp_path):
    """An nmos group needs a p+ ring: the same toy read with the groups' kinds
    swapped finds no ring of the right tap around either."""
    from dataclasses import replace
    gds = toy(tmp_path / "toy.gds")
    swapped = [replace(g, kind="pmos" if g.kind == "nmos" else "nmos") for g in GROUPS]
    res = _verdict(gds, swapped)
    assert res["centroid_ok"] and res["dummies_ok"] and not res["guard_ring_ok"]
    assert not any(gg["guard_ring_ok"] for gg in res["groups"])


def test_a_group_with_no_units_drawn_fails(tmp_path):
    from necsa.netlist.model import MatchGroup
    gds = toy(tmp_path / "toy.gds")
    res = _verdict(gds, GROUPS + [MatchGroup("ghost", "nmos", ("Z",), "-", "-", dummies=("DZ",), ring="vss")])
    ghost = next(g for g in res["groups"] if g["group"] == "ghost")
    assert not ghost["centroid_ok"] and not ghost["dummies_ok"] and not ghost["guard_ring_ok"]
    assert not (res["centroid_ok"] and res["dummies_ok"] and res["guard_ring_ok"])


def test_main_job_checks_both_blocks(flow_run, bias_run):
    """The main job's sign-off step wrote each block's matching.json from its own GDS,
    groups and LVS database (re-read here): every MOS unit resolved from its wiring,
    every group's units those its netlist places, every ring on its supply with
    contacts of its own, every label agreeing with the wiring; the report prints it."""
    from necsa.blocks import BLOCKS
    import json
    for p in (flow_run, bias_run):
        got = json.loads((p["dir"] / "matching.json").read_text())
        blk = BLOCKS[p["block"]]
        groups = blk.match_groups()
        assert [g["group"] for g in got["groups"]] == [g.name for g in groups]
        again = matching.check(p["gds"], groups, got["lvsdb"], blk.netlist().devices)
        for k in TERMS + ("ok",):
            assert got[k] is again[k] is True, k
        assert [g["units"] for g in got["groups"]] == [g["units"] for g in again["groups"]]
        assert got["units_found"] == got["units_resolved"] > 0 and got["unresolved"] == []
        assert got["stray_labels"] == [] and got["other_label_errors"] == []
        s = blk.netlist()
        mos = sum(d.m for d in s.devices if d.kind in ("nmos", "pmos"))
        assert got["units_found"] == mos, (got["units_found"], mos)
        for g, r in zip(groups, got["groups"]):
            assert r["units"] == {m: s.device(m).m for m in g.members}, g.name
            assert r["dummy_units"] == sum(s.device(d).m for d in g.dummies), g.name
            assert r["ring"]["net"] == g.ring and r["ring"]["contacts"] > 0 and r["labels_ok"], (g.name, r["ring"])
        assert 0 < got["coverage"]["device_fraction"] < 1
    text = flow_run["report"].read_text()
    assert text.count("Layout check of the matched groups") == 2
