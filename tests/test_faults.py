"""The planted faults: the fixed list (spec/faults.toml) damages copies of the main
job's design (tests/faults, one file per kind) and each copy goes through its gate
beside the clean case (tests/faults/harness.py -> build/<block>/faults.json).

Beside the main job: the list and the files themselves (every file says it is a
deliberate test bug; every kind of the list has its file), the harness's verdict
logic on both sides of each term, and faults that cannot find their target fail.
On the main job's record: every listed fault ran on its block with its target, its
gate and the other gates; every fault of the request was caught with the clean case
passing; each fault's gate said what the fault broke; the misses stand on the unmet
list with their reason."""
import json
import subprocess
import sys

import pytest

from necsa import ROOT
from necsa.spec import check, deliverables
from tests.faults import harness, netlist_remove, netlist_size, port_swap

FAULTS = ROOT / "tests" / "faults"
HELPERS = {"__init__.py", "__main__.py", "harness.py", "gds.py", "group.py", "in_klayout.py"}


# ------------------------------------------------------------------ the list and the files
def test_every_fault_file_opens_saying_it_is_a_deliberate_test_bug():
    kinds = sorted(p for p in FAULTS.glob("*.py") if p.name not in HELPERS)
    assert len(kinds) >= 10, kinds
    for p in kinds:
        first = p.read_text().splitlines()[0]
        assert first.startswith("# DELIBERATE TEST BUG (planted fault):"), (p.name, first)


def test_the_list_names_a_file_gate_and_section_for_every_fault():
    faults = harness.load_list()
    kinds = {f["kind"] for f in faults}
    assert kinds == {p.stem for p in FAULTS.glob("*.py") if p.name not in HELPERS}
    assert {f["block"] for f in faults} == {"bias", "channel"}
    # the request's four, its CI paragraph's and its layout-check faults are marked
    req = {(f["block"], f["name"]) for f in faults if f["request"]}
    assert {("channel", "cf_doubled"), ("channel", "coupling_quarter"), ("channel", "open_feedback"),
            ("channel", "spacing"), ("channel", "m1_missized"), ("channel", "short_in_csa"),
            ("channel", "permuted_centroid"), ("channel", "removed_guard_ring"), ("channel", "units_swapped"),
            ("bias", "units_swapped")} <= req
    # per block: the matched-group faults, the size and port faults
    for b in ("bias", "channel"):
        names = {f["name"] for f in faults if f["block"] == b}
        assert {"units_swapped", "unit_labels_swapped", "permuted_centroid", "removed_guard_ring", "ring_gap",
                "ring_floating", "ring_no_contacts", "dummies_removed", "unit_w_step", "unit_l_step", "ports_swapped",
                "ports_restored", "pin_swapped", "pin_deleted", "pin_off_metal", "spacing"} <= names, b
    assert {"rppd_body_past", "rppd_body_inside", "pz_copy_resized", "ring_single_via"} <= \
        {f["name"] for f in faults if f["block"] == "channel"}
    assert "startup_removed" in {f["name"] for f in faults if f["block"] == "bias"}
    # the request's fault items come from the same list, one item each
    items = {i.key for i in deliverables.load()}
    assert {f"fault_{f['block']}_{f['name']}" for f in faults} <= items


def test_a_malformed_list_is_refused(tmp_path):
    good = (ROOT / "spec" / "faults.toml").read_text()
    for bad, why in ((good.replace('gate = "row:gain"', 'gate = "row"', 1), "unknown gate"),
                     (good.replace('expect = "fail"', 'expect = "maybe"', 1), "expect"),
                     (good.replace('kind = "netlist_size"', 'kind = "no_such_kind"', 1), "no tests/faults"),
                     (good.replace('copy = "spice"', 'copy = "oasis"', 1), "copy is"),
                     (good.replace('what = "C_f doubled (area x2) fails the gain row"\n', '', 1), "lacks what")):
        p = tmp_path / "faults.toml"
        p.write_text(bad)
        with pytest.raises(ValueError, match=why):
            harness.load_list(p)


# ------------------------------------------------------------------ the verdict, both sides of each term
def _rec(expect="fail", others=("lvs",)):
    return {"gate": "layout:centroid", "expect": expect, "others": list(others), "request": False}


CLEAN = {"layout:centroid": {"passes": True, "said": []}}


@pytest.mark.parametrize("expect,gate,other,clean,ok", [
    ("fail", False, True, True, True),      # caught, the other gate passes, the clean case passes
    ("fail", True, True, True, False),      # slipped through
    ("fail", False, False, True, False),    # another gate rejects the copy too
    ("fail", False, None, True, False),     # another gate could not run
    ("fail", False, True, False, False),    # the clean case fails its own gate
    ("fail", None, True, True, False),      # the gate could not run: never a catch
    ("pass", True, True, True, True),       # an edge case inside the tolerance, passed
    ("pass", False, True, True, False),     # ... rejected
    ("pass", None, True, True, False),      # ... not judged
])
def test_judge_on_each_side_of_each_term(expect, gate, other, clean, ok):
    r = _rec(expect)
    r["verdicts"] = {"layout:centroid": {"passes": gate, "said": ["x"]}, "lvs": {"passes": other, "said": []}}
    cv = {"layout:centroid": {"passes": clean, "said": []}}
    harness.judge(r, cv, {})
    assert r["ok"] is ok, r
    assert (r["why_not"] is None) is ok
    assert r["caught"] is (gate is False)


def test_a_fault_that_could_not_be_planted_is_a_miss():
    r = dict(_rec(), error="the fault could not be planted: FaultError: no net", verdicts={})
    harness.judge(r, CLEAN, {})
    assert not r["ok"] and "could not be planted" in r["why_not"]


# ------------------------------------------------------------------ netlist faults on small inputs
CDL = """* toy
.SUBCKT toy a b c
MM1 a b c c sg13_lv_nmos w=10u l=1u ng=2 m=1
CC1 a c cap_cmim w=10u l=10u m=1
MM2 b sx c c sg13_lv_nmos w=1u l=1u ng=1 m=1
.ENDS toy
"""


def test_netlist_faults_change_only_their_target(tmp_path):
    src = tmp_path / "toy.cdl"
    src.write_text(CDL)
    r = netlist_size.plant(src, tmp_path / "a.cdl", "C1", area=2.0)
    assert "w=14.14u l=14.14u" in (tmp_path / "a.cdl").read_text() and "C1" in r["target"]
    netlist_size.plant(src, tmp_path / "b.cdl", "M1", w=0.8)
    changed = set((tmp_path / "b.cdl").read_text().splitlines()) ^ set(CDL.splitlines())
    assert changed == {"MM1 a b c c sg13_lv_nmos w=10u l=1u ng=2 m=1", "MM1 a b c c sg13_lv_nmos w=8u l=1u ng=2 m=1"}
    netlist_remove.plant(src, tmp_path / "c.cdl", "sx")
    assert "MM2" not in (tmp_path / "c.cdl").read_text() and "MM1" in (tmp_path / "c.cdl").read_text()
    port_swap.plant(src, tmp_path / "d.cdl", "a", "c")
    assert ".SUBCKT toy c b a" in (tmp_path / "d.cdl").read_text()


def test_a_netlist_fault_without_its_target_fails(tmp_path):
    src = tmp_path / "toy.cdl"
    src.write_text(CDL)
    with pytest.raises(RuntimeError, match="0 lines for device"):
        netlist_size.plant(src, tmp_path / "x.cdl", "M9", w=0.8)
    with pytest.raises(RuntimeError, match="no device on net"):
        netlist_remove.plant(src, tmp_path / "x.cdl", "nonet")
    with pytest.raises(RuntimeError, match="not both in"):
        port_swap.plant(src, tmp_path / "x.cdl", "a", "z")
    with pytest.raises(FileNotFoundError):
        netlist_size.plant(tmp_path / "missing.cdl", tmp_path / "x.cdl", "M1", w=0.8)


def test_the_harness_fails_without_the_clean_run(tmp_path):
    p = subprocess.run([sys.executable, "-m", "tests.faults", "--build", str(tmp_path), "--block", "bias"],
                       cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode != 0 and "planted faults need" in p.stderr, p.stderr[-500:]


# ------------------------------------------------------------------ the main job's record
@pytest.fixture(scope="module")
def planted(flow_run, bias_run):
    return {b: json.loads((r["dir"] / "faults.json").read_text()) for b, r in (("channel", flow_run),
                                                                                ("bias", bias_run))}


def test_every_listed_fault_ran_on_its_block_with_every_gate(planted):
    for b, recs in planted.items():
        want = {f["name"]: f for f in harness.load_list(block=b)}
        assert set(recs) == set(want), b
        for n, r in recs.items():
            assert r["target"] and not r.get("error"), (b, n, r.get("error"))
            assert r["gate"] == want[n]["gate"] and r["expect"] == want[n]["expect"]
            assert set(r["verdicts"]) == {r["gate"], *want[n]["others"]}, (b, n)
            assert r["clean_passes"], (b, n, r["clean"])
            # the copy is a file of the fault's own run folder, the others the clean ones
            assert "/runs/faults/" + n + "/" in r["files"][want[n]["copy"]]


def test_every_fault_of_the_request_is_caught(planted):
    for b, recs in planted.items():
        for n, r in recs.items():
            if r["request"]:
                assert r["ok"] and r["caught"], (b, n, r["why_not"])


def test_design_faults_move_their_row_the_right_way(planted, table):
    c = planted["channel"]
    f = c["cf_doubled"]
    v, v0 = f["verdicts"]["row:gain"]["value"], f["clean"]["value"]
    assert not check.judge(table.rows["gain"], v)[0] and check.judge(table.rows["gain"], v0)[0]
    assert v / v0 == pytest.approx(0.5, rel=0.1)            # twice C_f halves the charge gain
    f = c["coupling_quarter"]
    v, v0 = f["verdicts"]["row:peaking"]["value"], f["clean"]["value"]
    assert not check.judge(table.rows["peaking"], v)[0] and v < 0.75 * v0
    f = planted["bias"]["startup_removed"]
    assert f["caught"] and f["verdicts"]["row:startup_zero"]["value"] > 5.0
    assert f["clean"]["value"] < 5.0 and "MS1" in f["target"] and "MS3" in f["target"]


def test_port_order_swapped_fails_and_restored_passes(planted):
    for b, (x, y) in (("channel", ("in", "csa")), ("bias", ("vdd", "vss"))):
        f, g = planted[b]["ports_swapped"], planted[b]["ports_restored"]
        err = f["verdicts"]["lvs"]["pin_errors"]
        assert f["ok"] and f["verdicts"]["lvs"]["kit_match"], f["why_not"]
        assert len(err) == 1 and err[0].startswith("port order:") and f"where the spec has {x}" in err[0] \
            and f"where the spec has {y}" in err[0], err
        assert g["ok"] and g["gate_passes"] and g["verdicts"]["lvs"]["pin_errors"] == []


def test_size_faults_fail_lvs_alone_on_their_device(planted):
    c = planted["channel"]
    assert c["m1_missized"]["verdicts"]["lvs"]["differs"] == [["M1", ["W"]]]
    assert planted["bias"]["mt2_missized"]["verdicts"]["lvs"]["differs"] == [["MT2", ["W"]]]
    assert c["pz_copy_resized"]["verdicts"]["lvs"]["differs"] == [["MI", ["W"]]]
    for b, dev, what in (("channel", "M1", "W"), ("bias", "MN1", "W"), ("bias", "MS2", "L")):
        f = planted[b][f"unit_{what.lower()}_step"]
        assert f["ok"] and f["others_pass"] == {"drc": True, "layout": True}, (b, f["why_not"])
        assert any(d == dev and what in k for d, k in f["verdicts"]["lvs"]["differs"]), f["verdicts"]["lvs"]
    f = c["unit_w_step"]
    from necsa.netlist.channel import channel
    m1 = channel().device("M1")
    assert f["fault_info"]["new_um"] - f["fault_info"]["old_um"] == pytest.approx(m1.ng * 0.005)   # 5 nm a finger


def test_pin_faults_fail_the_pin_gate_naming_the_pin(planted):
    c = planted["channel"]
    assert sorted(c["pin_swapped"]["verdicts"]["lvs"]["pin_errors"]) == [
        "pin CSA: layout pin out has another name", "pin OUT: layout pin csa has another name"]
    assert c["pin_deleted"]["verdicts"]["lvs"]["pin_errors"] == ["pin IBIAS: no layout pin"]
    at = c["pin_off_metal"]["fault_info"]["at_um"]
    assert f"label out at ({at[0]:.3f}, {at[1]:.3f}) um on 30/25 is not on Metal3" in \
        c["pin_off_metal"]["verdicts"]["lvs"]["pin_errors"]
    assert planted["bias"]["pin_deleted"]["verdicts"]["lvs"]["pin_errors"] == ["pin T3: no layout pin"]


def test_rppd_body_edges_on_both_sides(planted):
    c = planted["channel"]
    past, inside = c["rppd_body_past"], c["rppd_body_inside"]
    assert past["caught"] and past["verdicts"]["lvs"]["kit_match"], past["verdicts"]["lvs"]["said"]
    assert [e.split(" (")[0] for e in past["verdicts"]["lvs"]["body_errors"]] == ["rppd RC"]
    assert inside["ok"] and inside["gate_passes"]
    tol = past["fault_info"]["tolerance_squares"]
    assert inside["fault_info"]["added_squares"] < tol < past["fault_info"]["added_squares"]
    assert past["fault_info"]["stretch_nm"] - inside["fault_info"]["stretch_nm"] == 5


def test_layout_faults_fail_their_group_alone(planted):
    for b, grp in (("channel", "input"), ("bias", "nmos_pair")):
        for n in ("removed_guard_ring", "ring_gap", "ring_floating", "ring_no_contacts"):
            v = planted[b][n]["verdicts"]["layout:guard_ring"]
            assert v["failed_groups"] == [grp], (b, n, v)
            assert all(g["centroid_ok"] and g["dummies_ok"] and g["labels_ok"] for g in v["groups"].values()), (b, n)
        # the floating ring is on no pin's net, the stripped one has no contact of its own
        assert planted[b]["ring_floating"]["verdicts"]["layout:guard_ring"]["groups"][grp]["ring_net"] == "floating"
        assert planted[b]["ring_no_contacts"]["verdicts"]["layout:guard_ring"]["groups"][grp]["ring_contacts"] == 0
    v = planted["channel"]["ring_single_via"]["verdicts"]["layout:guard_ring"]
    assert v["passes"] and v["groups"]["input"]["ring_net"] == "vss"
    for b, grp in (("channel", "shaper_pair"), ("bias", "pmos_mirror")):
        for n, term in (("units_swapped", "layout:centroid"), ("unit_labels_swapped", "layout:labels")):
            v = planted[b][n]["verdicts"][term]
            assert v["failed_groups"] == [grp], (b, n, v)
            # the two units, named: each labelled as the other device than its wiring
            assert "; ".join(v["said"]).count("but wired as") == 2, v["said"]
        v = planted[b]["unit_labels_swapped"]["verdicts"]["layout:labels"]
        assert v["groups"][grp]["centroid_ok"] and not v["groups"][grp]["labels_ok"]
    for b, grp in (("channel", "reset"), ("bias", "nmos_pair")):
        v = planted[b]["permuted_centroid"]["verdicts"]["layout:centroid"]
        assert v["failed_groups"] == [grp] and planted[b]["permuted_centroid"]["others_pass"] == \
            {"lvs": True, "drc": True}
    for b, grp in (("channel", "shaper_mirror"), ("bias", "pmos_mirror")):
        v = planted[b]["dummies_removed"]["verdicts"]["layout:dummies"]
        assert v["failed_groups"] == [grp], (b, v)


def test_the_misses_stand_on_the_unmet_list_with_their_reason(planted, flow_run):
    status = deliverables.evaluate(deliverables.load(), flow_run["root"])
    unbuilt = {s.item.key: s for s in deliverables.unbuilt(status)}
    for b, recs in planted.items():
        for n, r in recs.items():
            key = f"fault_{b}_{n}"
            assert (key in unbuilt) is (not r["ok"]), (key, r["why_not"])
            if not r["ok"]:
                assert r["why_not"] and f"planted fault {n}" in "; ".join(unbuilt[key].missing)
    text = flow_run["report"].read_text()
    for b, recs in planted.items():
        assert all(f" {n} " in text for n in recs), b


def test_a_layout_fault_without_its_target_fails(tmp_path):
    """On the generator's toy (tests/cases/matched_gen_toy.py): a net, a pin label or a
    group that the layout does not hold fails the fault, never a silent copy."""
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    from matched_gen_toy import toy
    from necsa.layout.generate import layout
    from tests.faults import gds, guard_ring, net_open, net_short, pin_label, spacing_cut
    s = toy()
    rep = layout(s, tmp_path / f"{s.name}.gds")
    out = str(tmp_path / "copy.gds")
    with pytest.raises(gds.FaultError, match="no net 'nonet'"):
        net_open.plant(rep["gds"], out, "nonet")
    with pytest.raises(gds.FaultError, match="no net 'nonet'"):
        net_short.plant(rep["gds"], out, s.pins[0], "nonet")
    with pytest.raises(gds.FaultError, match="0 labels 'nolabel'"):
        pin_label.plant(rep["gds"], out, "delete", "nolabel")
    with pytest.raises(gds.FaultError, match="no cell holds units"):
        guard_ring.plant(rep["gds"], out, ["NOUNIT"], [], "remove")
    empty = tmp_path / "empty.gds"
    ly = gds.kdb.Layout()
    ly.create_cell("EMPTY")
    ly.write(str(empty))
    with pytest.raises(gds.FaultError, match="no two Metal3 polygons"):
        spacing_cut.plant(str(empty), out)
    assert not (tmp_path / "copy.gds").exists()
