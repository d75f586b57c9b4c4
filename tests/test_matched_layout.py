"""The matched placement (necsa.layout.matched, ADR 0015): the blocks' placements as
data, the generator on a toy netlist (tests/cases/matched_gen_toy.py) through the
layout check, DRC and LVS, faults planted on copies of the toy's layout (each
failing its term on its own group alone), the generator's refusals, and the main
job's matched layouts and floorplan (their planted faults: tests/test_faults.py)."""
import json
import math
import sys
from pathlib import Path

import pytest

from necsa.layout.generate import LayoutError, layout
from necsa.netlist import bias, channel
from necsa.signoff import matching

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from matched_gen_toy import toy  # noqa: E402

BLOCK_NETLISTS = {"bias": bias.bias, "channel": channel.channel}
# the area a block must stay under: the bias block's layout before the matched
# placement (ADR 0015), which it beats; the channel v3's (ADR 0017: M1 8 x v2's W,
# C_m and C_z larger, wide input routing), 367 x 298 um at its first clean layout,
# with 5 % for the routing to move
AREA_BEFORE_UM2 = {"bias": 104.0 * 115.0, "channel": 367.4 * 298.3 * 1.05}


def _slot_centroids(g):
    """Each member's centroid in slot coordinates (column about its centred row, row
    index): the placement's own arithmetic, without drawing anything."""
    acc = {}
    for r, row in enumerate(g.rows):
        for c, n in enumerate(row):
            acc.setdefault(n, []).append((c - (len(row) - 1) / 2, r))
    return {n: (sum(x for x, _ in v) / len(v), sum(y for _, y in v) / len(v)) for n, v in acc.items()}


@pytest.mark.parametrize("block", sorted(BLOCK_NETLISTS))
def test_placements_are_common_centroid_of_one_unit_size(block):
    s = BLOCK_NETLISTS[block]()
    assert s.groups, block
    for g in s.groups:
        slots = g.slots()
        # every device of the group is drawn as exactly its m units, all of one size
        assert set(slots) == set(g.members) | set(g.dummies), g.name
        assert all(slots[n] == s.device(n).m for n in slots), g.name
        assert len({(s.device(n).w, s.device(n).l, s.device(n).ng) for n in slots}) == 1, g.name
        # a dummy at both ends of every row, no dummy taken for a member
        assert all(r[0] in g.dummies and r[-1] in g.dummies for r in g.rows), g.name
        # every member's centroid on the common one (slots in units of the pitch)
        c = _slot_centroids(g)
        cx = sum(c[m][0] * slots[m] for m in g.members) / sum(slots[m] for m in g.members)
        cy = sum(c[m][1] * slots[m] for m in g.members) / sum(slots[m] for m in g.members)
        for m in g.members:
            assert c[m] == pytest.approx((cx, cy), abs=1e-9), (g.name, m, c[m])
        # dummies are off: every terminal on one rail, the ring's net or the well beside
        for d in g.dummies:
            assert len(set(s.device(d).nodes)) == 1, (g.name, d)
        assert g.ring == ("vss" if g.kind == "nmos" else "vdd"), g.name
    # the floorplan places every group once
    placed = [it[1:] for row in s.floorplan for it in row if it.startswith("@")]
    assert sorted(placed) == sorted(g.name for g in s.groups)


def test_reset_array_keeps_mf_at_the_centre_for_other_counts():
    """The reset placement is computed from n_pz and n_rep (a schematic variant with
    40 pole-zero fingers still gets MF at the centre of MI's array)."""
    for n_pz, n_rep in ((50, 20), (40, 20), (30, 10)):
        rows = channel._reset_rows(n_pz, n_rep)
        g = channel.match_groups(channel.ChannelParams(n_pz=n_pz, n_rep=n_rep))[3]
        assert g.name == "reset" and g.rows == rows
        assert g.slots()["MI"] == n_pz and g.slots()["MR2"] == n_rep and g.slots()["MF"] == 1
        c = _slot_centroids(g)
        assert c["MI"] == pytest.approx(c["MF"]) and c["MR2"] == pytest.approx(c["MF"]), c
    with pytest.raises(ValueError):
        channel._reset_rows(49, 20)


def _check(s, gds, cdl, run_dir):
    """The layout check as the sign-off runs it: LVS of the layout first, its units
    found from their wiring through that LVS database."""
    from necsa.signoff.lvs import run_lvs
    lv = run_lvs(gds, cdl, run_dir, pins=list(s.pins))
    return matching.check(gds, s.groups, lv.lvsdb, s.devices), lv


def _toy_layout(tmp_path, **kw):
    s = toy(**kw)
    rep = layout(s, tmp_path / f"{s.name}.gds")
    return s, rep, _check(s, rep["gds"], rep["cdl"], tmp_path / "lvs")[0]


def test_generator_toy_passes_the_check_drc_and_lvs(tmp_path):
    from necsa.signoff.drc import run_drc
    from necsa.signoff.lvs import run_lvs
    s, rep, res = _toy_layout(tmp_path)
    assert res["ok"], matching.table(res)
    g = {x["group"]: x for x in res["groups"]}
    assert g["gn"]["units"] == {"A": 4, "B": 4} and g["gp"]["units"] == {"C": 2, "E": 2}
    assert [r["order"] for r in g["gn"]["rows"]] == [list(r) for r in s.groups[0].rows]
    # the pmos ring sits on vdd, its units' wells on w: the ring's NWell is its own
    assert g["gp"]["ring"]["tap"] == "n+ in NWell" and g["gp"]["ring"]["contacts"] > 0
    assert res["stray_labels"] == []
    d = run_drc(rep["gds"], tmp_path / "drc", antenna=False)   # the blocks' sign-off runs the antenna rules
    assert d.count == 0 and d.rules, d.summary()
    v = run_lvs(rep["gds"], rep["cdl"], tmp_path / "lvs")
    assert v.match, v.summary()
    # the dummies are devices of the schematic and of the layout, paired by LVS
    paired = {x["schematic"] for x in v.devices if x.get("schematic") and x.get("layout")}
    assert {"DN", "DP"} <= paired, v.devices


@pytest.mark.parametrize("kind,group,term", [("wiring_swap", "gn", "centroid_ok"), ("wiring_swap", "gp", "centroid_ok"),
                                             ("guard_ring", "gn", "guard_ring_ok"),
                                             ("guard_ring", "gp", "guard_ring_ok"),
                                             ("dummies_removed", "gn", "dummies_ok")])
def test_each_fault_on_a_copy_fails_its_term_on_its_group_only(tmp_path, kind, group, term):
    """A fault of tests/faults on a copy of the toy's layout, the units found from their
    wiring: two units swapped with their labels (a permuted centroid), the ring
    removed, a row's dummies removed (which LVS sees too: they are devices)."""
    import importlib
    s, rep, clean = _toy_layout(tmp_path)
    assert clean["ok"], matching.table(clean)
    g = next(x for x in s.groups if x.name == group)
    mod = importlib.import_module(f"tests.faults.{kind}")
    extra = {"wiring_swap": {"move_labels": True}, "guard_ring": {"how": "remove"}, "dummies_removed": {}}[kind]
    copy = tmp_path / "fault" / "toy.gds"
    mod.plant(rep["gds"], str(copy), list(g.members), list(g.dummies), **extra)
    res, lv = _check(s, copy, rep["cdl"], tmp_path / "fault" / "lvs")
    assert lv.match or kind == "dummies_removed", lv.summary()       # LVS sees the same devices and nets
    assert not res["ok"] and not res[term]
    for x in res["groups"]:
        for t in ("centroid_ok", "dummies_ok", "guard_ring_ok"):
            assert x[t] == (not (x["group"] == group and t == term)), (x["group"], t, matching.table(res))
    if term == "centroid_ok":
        # the swapped units are a pitch or more apart: far past the 0.1 um tolerance
        x = next(x for x in res["groups"] if x["group"] == group)
        assert x["centroid"]["offset_um"] > 10 * matching.CENTROID_TOL_UM


def test_generator_refuses_what_it_cannot_match(tmp_path):
    # units of two sizes in one group
    with pytest.raises(LayoutError, match="more than one size"):
        layout(toy(size_A=(4.0, 0.5, 2, 4)), tmp_path / "a" / "t.gds")
    # a device with more units than the placement has slots
    with pytest.raises(LayoutError, match="has m=5 but 4 slots"):
        layout(toy(size_B=(2.0, 0.5, 2, 5)), tmp_path / "b" / "t.gds")
    # a device left out of the floorplan
    s = toy()
    s.floorplan = [["@gn"], ["@gp"]]
    with pytest.raises(LayoutError, match=r"not placed \['MT'\]"):
        layout(s, tmp_path / "d" / "t.gds")


# ---------------------------------------------------------------- the main job's layouts
def test_main_job_matched_layouts_pass_and_beat_the_old_area(flow_run, bias_run):
    import klayout.db as kdb
    for p in (flow_run, bias_run):
        got = json.loads((p["dir"] / "matching.json").read_text())
        assert got["ok"] and got["centroid_ok"] and got["dummies_ok"] and got["guard_ring_ok"], \
            matching.table(got)
        # every group's units are those its netlist places
        s = BLOCK_NETLISTS[p["block"]]()
        for g, r in zip(s.groups, got["groups"]):
            assert r["units"] == {m: s.device(m).m for m in g.members}, g.name
        # the area, read twice: the GDS's top cell and the generator's report
        ly = kdb.Layout()
        ly.read(str(p["gds"]))
        bb = ly.top_cell().bbox()
        w, h = bb.width() * ly.dbu, bb.height() * ly.dbu
        lay = json.loads((p["dir"] / f"{p['cell']}.layout.json").read_text())
        assert (w, h) == pytest.approx(tuple(lay["size_um"]), abs=1e-3)
        assert got["coverage"]["area_um2"] == pytest.approx(w * h, rel=1e-9)
        assert w * h < AREA_BEFORE_UM2[p["block"]], (p["block"], w, h)


def _labels(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    out = {}
    it = top.begin_shapes_rec(ly.layer(30, 25))
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            out[t.string] = (t.x * ly.dbu, t.y * ly.dbu)
        it.next()
    bb = top.bbox()
    return out, (bb.left * ly.dbu, bb.bottom * ly.dbu, bb.right * ly.dbu, bb.top * ly.dbu)


def test_main_job_channel_floorplan_in_to_out(flow_run):
    """`in` on the bottom edge's row, `out` on the top edge's, M1 (its units' centroid)
    next to `in` and away from the output stage M7."""
    labels, bb = _labels(flow_run["gds"])
    h = bb[3] - bb[1]
    assert labels["in"][1] - bb[1] < 0.15 * h, (labels["in"], bb)
    assert bb[3] - labels["out"][1] < 0.15 * h, (labels["out"], bb)
    got = json.loads((flow_run["dir"] / "matching.json").read_text())
    m1 = next(g for g in got["groups"] if g["group"] == "input")["centroid"]["members"]["M1"]
    lay = json.loads((flow_run["dir"] / f"{flow_run['cell']}.layout.json").read_text())
    m7 = lay["units"]["M7"]
    # M1 in the bottom row, under the channel that carries `in`'s label; M7 half the block away
    assert abs(m1[1] - labels["in"][1]) < 0.1 * h, (m1, labels["in"], bb)
    assert math.hypot(m1[0] - m7[0], m1[1] - m7[1]) > 0.5 * h, (m1, m7, bb)
