"""The LVS rppd body check (necsa/signoff/lvs.py).

The kit's extractor reads a bent rppd's l only from the body edges next to its two
ports, so inner stripes drawn longer pass the kit's compare; the body check measures
every rppd's drawn body (area / w^2, in squares) against the kit PCell's at the
schematic's w, l, b, ps, drawn on a separate probe layout.

Kit runs on the toy cell of tests/cases/rppd_toy_layout.py (R1 straight, R2 b=3,
R3 b=2, schematic tests/cases/rppd_toy.cdl), built here with and without a planted
stretch of R2's inner stripes: clean passes, inner stripes 10 % longer fails naming
R2 alone while the kit compare still says match, and the tolerance's edge on each
side.  The pure parts (measure, tolerance, pairing) run without the kit; the check
on the main job's channel and bias layouts reads its signoff.json.
Scratch output: build/test_lvs_rppd/<unique run>/ (never shared).
"""
import json
import os
import subprocess
import time

import klayout.db as kdb
import pytest

from necsa import BUILD, ROOT, kit
from necsa.signoff import lvs

CASES = ROOT / "tests" / "cases"
CDL = CASES / "rppd_toy.cdl"
CELL = "rppd_toy"
RUN = BUILD / "test_lvs_rppd" / f"run-{os.getpid()}-{int(time.time() * 1000)}"
CACHE = RUN / "rppd_cache.json"
_RESULTS = {}


def toy(stretch_nm=0, cdl=CDL):
    """run_lvs on the toy layout with R2's inner stripes stretched by stretch_nm
    (one build and one LVS run per variant in this session)."""
    key = (stretch_nm, str(cdl))
    if key not in _RESULTS:
        kit.kit_dir()
        d = RUN / f"toy_{stretch_nm:+d}_{cdl.stem}"
        d.mkdir(parents=True, exist_ok=True)
        gds = d / f"{CELL}.gds"
        p = subprocess.run([kit.have_tool("klayout"), "-zz", "-r", str(CASES / "rppd_toy_layout.py"),
                            "-rd", f"out={gds}", "-rd", f"stretch_nm={stretch_nm}"],
                           env=kit.tool_env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert p.returncode == 0 and gds.is_file(), p.stdout + p.stderr
        _RESULTS[key] = lvs.run_lvs(gds, cdl, d / "lvs", rppd_cache=CACHE)
    return _RESULTS[key]


def rows(res):
    return {r["schematic"]: r for r in res.bodies}


# ------------------------------------------------------------------ kit runs on the toy
def test_clean_straight_and_bent_pass():
    res = toy(0)
    assert res.kit_match and res.match, res.summary()
    assert res.body_errors == []
    got = rows(res)
    assert sorted(got) == ["R1", "R2", "R3"]
    for name, r in got.items():
        assert r["status"] == "ok" and r["squares"] == pytest.approx(r["expected"], abs=1e-9), name
    assert got["R1"]["squares"] == pytest.approx(10.0)          # straight: l / w exactly
    assert got["R2"]["b"] == "3" and got["R3"]["b"] == "2"
    assert "body check passed" in res.body_table() and "rppd body check passed" in res.summary()


def test_inner_stripes_ten_percent_longer_fail_while_kit_matches():
    # R2 (w=0.5u l=5u b=3): its two inner stripes 0.5 um (10 % of l) longer, ports kept
    res = toy(500)
    assert res.kit_match is True, res.summary()        # the gap: the kit compare alone passes
    assert res.match is False
    assert len(res.body_errors) == 1
    err = res.body_errors[0]
    assert err.startswith("rppd R2 (layout device ") and "calls for" in err and "(kit PCell)" in err
    r = rows(res)["R2"]
    assert r["status"] == "OFF"
    # two stripes of w=0.5u, each 0.5 um longer: +2 squares
    assert r["squares"] - r["expected"] == pytest.approx(2.0, abs=1e-6)
    assert err in res.mismatches


def test_one_faulty_resistor_alone_is_named():
    res = toy(500)
    got = rows(res)
    assert got["R1"]["status"] == "ok" and got["R3"]["status"] == "ok"
    assert not any("R1" in e or "R3" in e for e in res.body_errors)
    assert not any(e.startswith(("rppd R1 ", "rppd R3 ")) for e in res.mismatches)


@pytest.mark.parametrize("stretch_nm,passes", [(-25, False), (-20, True), (20, True), (25, False)])
def test_tolerance_edge_each_side(stretch_nm, passes):
    """R2 (w=0.5u, b=3): tolerance 2 (b + 1) 5 nm / w = 0.08 squares (0.17 % of its
    47.08).  Moving the inner bend by k grid steps changes both inner stripes by
    k * 5 nm, i.e. 2 k 5 nm / w = 0.02 k squares: k = +-4 (20 nm) is exactly on the
    tolerance and passes, k = +-5 (25 nm) is the first grid step past it and fails,
    longer and shorter alike.  The kit compare sees none of them."""
    res = toy(stretch_nm)
    r = rows(res)["R2"]
    assert r["squares"] - r["expected"] == pytest.approx(0.02 * stretch_nm / 5, abs=1e-6)
    assert res.kit_match is True, res.summary()
    if passes:
        assert res.match and res.body_errors == [], res.summary()
    else:
        assert not res.match
        assert len(res.body_errors) == 1 and res.body_errors[0].startswith("rppd R2 ")


def test_schematic_resistor_without_layout_body_is_named():
    cdl = RUN / "extra" / "rppd_toy.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(CDL.read_text().replace(".ENDS", "RR4 X4 Y4 VSS rppd w=0.5u l=7u b=0 m=1\n.ENDS"))
    res = toy(0, cdl)
    assert not res.match
    assert [e for e in res.body_errors if e.startswith("rppd R4 ")], res.body_table()
    assert not any(e.startswith(("rppd R1 ", "rppd R2 ", "rppd R3 ")) for e in res.body_errors)


def test_probe_cache_is_used(monkeypatch):
    toy(0)                                   # fills CACHE
    want = dict(lvs.rppd_key(kv) for _, kv in lvs.top_rppd_params(CDL.read_text(), CELL).values())

    def no_probe(*a, **k):
        raise AssertionError("probe drawn again although cached")
    monkeypatch.setattr(lvs, "rppd_probe", no_probe)
    got = lvs.rppd_probes(want, RUN / "cache_check", CACHE)
    assert {k: v["body"]["squares"] for k, v in got.items()} == {
        "w=1u l=10u b=0 ps=0.18u": 10.0, "w=0.5u l=5u b=3 ps=0.18u": 47.08, "w=0.5u l=6u b=2 ps=0.18u": 40.72}
    assert got["w=0.5u l=5u b=3 ps=0.18u"]["l"] > 5.0


# ------------------------------------------------------------------ pure parts
def _body_layout(extra=()):
    """A hand-drawn straight rppd body (w=1 um, l=10 um) with its two GatPoly ports,
    plus extra (layer, Box) shapes."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("t")
    for (ln, dt), b in [((128, 0), kdb.Box(0, 0, 1000, 10000)), ((111, 0), kdb.Box(-200, -600, 1200, 10600)),
                        ((14, 0), kdb.Box(-200, -600, 1200, 10600)), ((28, 0), kdb.Box(-200, 0, 1200, 10000)),
                        ((5, 0), kdb.Box(0, -400, 1000, 0)), ((5, 0), kdb.Box(0, 10000, 1000, 10400))] + list(extra):
        c.shapes(ly.layer(ln, dt)).insert(b)
    return ly, c


def test_measure_straight_body():
    ly, c = _body_layout()
    (b,) = lvs.measure_rppd_bodies(ly, c)
    assert b["area_um2"] == pytest.approx(10.0) and b["w_um"] == pytest.approx(1.0)
    assert b["ports_um"] == [1.0, 1.0] and b["squares"] == pytest.approx(10.0) and b["pieces"] == 1


def test_measure_follows_the_deck_derivation():
    # nSD over 1 um of the body removes it from rppd_res (rppd_res - nSD); an Activ strip
    # across it cuts the body in two pieces of the same resistor (one PolyRes region)
    ly, c = _body_layout([((7, 0), kdb.Box(-300, 9000, 1300, 10000))])
    (b,) = lvs.measure_rppd_bodies(ly, c)
    assert b["area_um2"] == pytest.approx(9.0) and b["ports_um"] == [1.0]
    ly, c = _body_layout([((1, 0), kdb.Box(-300, 4000, 1300, 4500))])
    (b,) = lvs.measure_rppd_bodies(ly, c)
    assert b["pieces"] == 2 and b["area_um2"] == pytest.approx(9.5) and b["squares"] == pytest.approx(9.5)


def test_tolerance_from_the_grid():
    # one 5 nm step at each of the 2 (b + 1) stripe ends, GRID / w squares each
    assert lvs.body_tolerance(705.6, 0.5, 10) == pytest.approx(22 * 0.005 / 0.5)       # R_c: 0.031 %
    assert lvs.body_tolerance(44.0, 1.0, 0) == pytest.approx(0.01)
    assert lvs.body_tolerance(1.0, 1.0, 0) == pytest.approx(0.005)    # w = l = 1 um: 0.01 capped at 0.5 %
    for sq, w, b in [(705.6, 0.5, 10), (6632.0, 0.5, 60), (20.0, 0.5, 0), (47.08, 0.5, 3)]:
        assert lvs.body_tolerance(sq, w, b) <= 0.005 * sq


def _pair(name, lay_id, ports):
    return {"schematic": name, "layout": f"${lay_id}", "layout_id": lay_id, "status": "Match", "combined": 0,
            "ports": [{"terminal": f"rppd_{i + 1}", "polygons": [pts]} for i, pts in enumerate(ports)]}


def test_pairing_by_port_terminals():
    ly, c = _body_layout()
    bodies = lvs.measure_rppd_bodies(ly, c)
    # the deck's port strips: 5 nm outside the body's port edges (um)
    below = [[0, -0.005], [0, 0], [1, 0], [1, -0.005]]
    above = [[0, 10], [0, 10.005], [1, 10.005], [1, 10]]
    elsewhere = [[5, 0], [5, 0.005], [6, 0.005], [6, 0]]
    params = {"R1": ("RR1", {"w": "1u", "l": "10u", "b": "0", "m": "1"})}
    probes = {"w=1u l=10u b=0 ps=0.18u": {"l": None, "body": {k: v for k, v in bodies[0].items() if k != "core"}}}
    rows_, err = lvs.body_check([_pair("R1", 7, [below, above])], bodies, ly.dbu, params, probes)
    assert err == [] and rows_[0]["status"] == "ok" and rows_[0]["layout"] == 7
    rows_, err = lvs.body_check([_pair("R1", 7, [below, elsewhere])], bodies, ly.dbu, params, probes)
    assert err == ["rppd R1 (layout device 7): body not paired (0 bodies touch both ports of the device)"]
    rows_, err = lvs.body_check([], bodies, ly.dbu, params, probes)
    assert err == ["rppd R1 (layout device -): not in the LVS cross-reference of the top circuit"]


def test_schematic_params_of_the_top_circuit_only():
    text = (".SUBCKT sub a b\nRRX a b b rppd w=1u l=2u b=0 m=1\n.ENDS\n"
            ".SUBCKT top a b c\nRRC a b c rppd w=0.5u l=31u b=10 m=1\nR2 a c c rppd W=1u L=44u\n.ENDS\n")
    got = lvs.top_rppd_params(text, "TOP")
    assert sorted(got) == ["2", "RC"]
    assert got["RC"] == ("RRC", {"w": "0.5u", "l": "31u", "b": "10", "m": "1"})
    assert lvs.rppd_key(got["2"][1]) == ("w=1u l=44u b=0 ps=0.18u", ["1u", "44u", 0, "0.18u"])


# ------------------------------------------------------------------ the main job's blocks
def _rppd_names(cdl_text):
    return [t[0][1:].upper() for t in (ln.split() for ln in cdl_text.splitlines())
            if len(t) >= 5 and t[0][:1].upper() == "R" and t[4].lower() == "rppd"]


def test_every_rppd_of_both_blocks_has_an_ok_body(flow_run, bias_run):
    for p in (flow_run, bias_run):
        so = json.loads(p["signoff"].read_text())
        assert so["lvs_body_errors"] == [], so["lvs_bodies"]
        status = {t[0]: t[-1] for t in (ln.split() for ln in so["lvs_bodies"].splitlines()[3:]) if t}
        names = _rppd_names(p["cdl"].read_text())
        assert names, p["cdl"]
        for n in names:
            assert status.get(n) == "ok", f"{p['block']}: {n}\n{so['lvs_bodies']}"
