"""The committed full PVT sweep (doc/reports/pvt.{json,md}, written by `make pvt`)
against the spec: its grid is the spec's, its worst points follow from its own
per-point figures, and CI's short set ([pvt.short]) holds every one of them. The
sweep's analysis is held to planted values just past each limit."""
import copy
import json

import pytest

from necsa import ROOT
from necsa.benches import pvt
from necsa.spec import check, table as spectable

REPORT = ROOT / spectable.load().pvt["report"]


@pytest.fixture(scope="module")
def report():
    assert REPORT.exists(), "no committed PVT report: run `make pvt` and commit doc/reports/"
    return json.loads(REPORT.read_text())


def test_report_grid_is_the_spec_grid(report, table):
    g = report["grid"]
    for k in ("cornerMOSlv", "rc_pairings", "temperatures_C", "supplies_V"):
        assert g[k] == table.pvt[k], k
    assert set(report["points"]) == {p.name for p in table.pvt_grid()}
    assert report["n_points"] == len(table.pvt_grid())
    assert report["run"]["inl_fC"] == table.pvt["sweep_inl_fC"]


def test_short_set_holds_the_worst_points(report, table):
    short = {p.name for p in table.short_set()}
    for row, sides in report["worst"].items():
        for side, w in sides.items():
            assert w["point"] in short, f"{row} {side}: worst point {w['point']} is not in [pvt.short]"
    assert table.typical().name in short


def test_worst_points_follow_from_the_figures(report, table):
    """Re-derive the worst points, misses and counts from the report's own figures."""
    again = pvt.analyse({"points": report["points"]}, table)
    assert again["worst"] == report["worst"]
    assert again["miss_counts"] == report["miss_counts"]
    assert again["n_meet_all"] == report["n_meet_all"]
    for row in table.binding():
        if row.gated:
            assert set(report["worst"][row.key]) == set(row.sides()), row.key


def test_markdown_matches_the_json(report, table):
    md = (REPORT.with_suffix(".md")).read_text()
    assert f"points meeting every binding row: {report['n_meet_all']} of {report['n_points']}" in md
    for row, sides in report["worst"].items():
        for side, w in sides.items():
            assert f"| {row} | {table.rows[row].limit_text()} | {side} | {w['point']} |" in md
    assert md.count("\n| ") - md.count("|---") >= len(report["misses"])


# ------------------------------------------------------------ the analysis at its limits
def _flat(table, value_of):
    """A made-up sweep: every grid point at value_of(row) for every binding row."""
    pts = {}
    for p in table.pvt_grid():
        pts[p.name] = {r.key: value_of(r) for r in table.binding() if r.gated and not r.derived_from}
    for row in table.binding():
        if row.derived_from:
            for v in pts.values():
                v[row.key] = check.FORMULAS[row.formula](v[row.derived_from], row)
    return {"points": pts}


def _inside(row):
    return {"max": 0.5 * row.limit, "min": 2 * row.limit, "window": row.limit}[row.sense]


@pytest.mark.parametrize("where", ["past", "inside"])
def test_a_point_just_past_a_limit_is_a_miss_and_the_worst(table, where):
    base = _flat(table, _inside)
    assert pvt.analyse(base, table)["n_meet_all"] == len(table.pvt_grid())
    victim = table.pvt_grid()[17].name
    for row in table.binding():
        if not row.gated or row.derived_from:
            continue
        for side, edge in row.edges().items():
            res = copy.deepcopy(base)
            k = (1.005 if side == "above" else 0.995) if where == "past" else (0.995 if side == "above" else 1.005)
            res["points"][victim][row.key] = edge * k
            a = pvt.analyse(res, table)
            assert a["worst"][row.key][side]["point"] == victim, (row.key, side)
            missed = any(m["point"] == victim and m["row"] == row.key for m in a["misses"])
            assert missed is (where == "past"), (row.key, side, where)
            assert a["worst"][row.key][side]["ok"] is (where != "past")


def test_a_point_without_a_value_is_the_worst_on_both_sides(table):
    res = _flat(table, _inside)
    victim = table.pvt_grid()[3].name
    res["points"][victim]["peaking"] = None          # no pulse
    a = pvt.analyse(res, table)
    assert {s: w["point"] for s, w in a["worst"]["peaking"].items()} == {"below": victim, "above": victim}
    assert a["miss_counts"]["peaking"] == 1


def test_report_names_the_run_that_made_it(report):
    """The committed report names its commit and command in its first lines, and the
    commit is one of this repository's, made from a clean tree."""
    import subprocess
    md = REPORT.with_suffix(".md").read_text().splitlines()
    assert md[2] == f"Made at commit {report['run']['commit']} by `{report['run']['command']}`."
    assert report["run"]["command"] == "make pvt" and "uncommitted" not in report["run"]["commit"]
    from necsa import ROOT
    p = subprocess.run(["git", "cat-file", "-e", report["run"]["commit"] + "^{commit}"], cwd=ROOT,
                       capture_output=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, report["run"]["commit"]
