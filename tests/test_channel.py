"""The main job on the default design (`make flow BUILD=build/ci`, run by the test
session exactly as the README says), held to the issue's gates: the job ran to
its end, DRC 0 items with the antenna rules (block level, no density), LVS match
with device parameters and the pin gate, the extracted netlist re-simulated at
the short set with its RC corners, every binding row measured at every point and
stage it is required, the Monte Carlo at its fixed count, the independent checks
in agreement, and the ONE unmet list printed."""
import json

from necsa.spec import check

from conftest import block_figures


def test_main_job_ran_to_its_end(flow_run):
    tail = "".join(flow_run["log"].read_text().splitlines(keepends=True)[-40:])
    assert flow_run["status"] == 0, tail
    assert flow_run["report"].exists(), tail


def _signoff(flow_run):
    return json.loads(flow_run["signoff"].read_text())


def test_drc_clean_with_antenna(flow_run):
    so = _signoff(flow_run)
    assert so["drc_items"] == 0, so["drc_by_rule"]
    assert so["drc_antenna_rules"] > 0          # the antenna deck ran (its Ant.* rules are in the database)


def test_lvs_match_with_pins(flow_run, table):
    so = _signoff(flow_run)
    assert so["lvs_match"], so["lvs_summary"]
    assert so["lvs_pin_errors"] == []
    # every pin of the channel, each paired with its own name
    from necsa.netlist.channel import PINS
    rows = {r[0]: r for r in so["lvs_pin_rows"]}
    assert set(rows) == set(PINS)
    assert all(r[1].lower() == r[0] and r[3] == "ok" for r in rows.values()), rows
    assert "LVS pins" in flow_run["report"].read_text()


def _records(flow_run):
    data = json.loads(flow_run["figures"].read_text())
    return [{k: v for k, v in r.items() if not k.startswith("_")} for r in data["records"]]


def test_every_binding_row_measured_where_required(flow_run, table):
    have = {(r["row"], r["corner"], r["stage"]) for r in _records(flow_run)}
    for row in table.binding():
        if row.derived_from:
            continue
        for point, stage in table.required_cells(row):
            assert (row.key, point, stage) in have, (row.key, point, stage)


def test_post_layout_netlist_has_parasitics(flow_run):
    from necsa.signoff import pex
    s = pex.load_summary(flow_run["pex"] / "necsa_channel_pex.spice")
    assert s["n_parasitic_c"] > 0 and s["n_parasitic_r"] > 0
    assert not s["missing_schematic"] and not s["unmatched_layout"]


def test_monte_carlo_count(flow_run, table):
    mc = table.montecarlo
    runs = {r["run"] for r in _records(flow_run) if r["corner"] == mc["corner"]}
    assert runs == set(range(mc["runs"]))


def test_independent_checks_agree(flow_run):
    text = flow_run["report"].read_text()
    assert "DISAGREES" not in text
    assert "independent checks:" in text


def test_report_shows_leakage_table_and_rc_pairs(flow_run, table):
    text = flow_run["report"].read_text()
    for p in table.leakage_points():
        assert p.name in text
    assert "gain row first missed at the typical point, among the listed leakages, at:" in text
    figs = block_figures(text, "channel")
    for p in table.post_points():
        line = next(ln for ln in figs.splitlines() if ln.startswith(f"{p.name}/post "))
        assert f" {table.rc_corner(p)} " in line


def test_unmet_list_printed_and_release_rule(flow_run, table):
    text = flow_run["report"].read_text()
    assert text.count("UNMET (one list):") == 1          # ONE list, over every block
    rep = check.evaluate(_records(flow_run), table)
    # every miss at a point CI runs is on the list, whatever its temperature or leakage
    missed = {(r.row, r.corner, r.stage) for r in rep.results if r.ok is False and r.row in table.rows
              and table.rows[r.row].binding}
    listed = {(u.row, u.corner, u.stage) for u in rep.unmet}
    assert missed <= listed
    for u in rep.unmet:
        assert f"channel: {u.row} @ {u.corner}/{u.stage}" in text
    if table.released:
        assert not rep.unmet, [f"{u.row}@{u.corner}/{u.stage}" for u in rep.unmet]


def test_unmet_list_holds_only_explained_misses(flow_run, table):
    """Issue 6's bar: the unmet list holds at most the peaking row at the stacked
    RC corners, each entry annotated with the ADR that explains it."""
    rep = check.evaluate(_records(flow_run), table)
    text = flow_run["report"].read_text()
    for u in rep.unmet:
        pt = table.points.get(u.corner)
        assert u.row == "peaking" and pt is not None and pt.rc_pairing in ("wcs/wcs", "bcs/bcs"), str(u)
        assert u.explained_by == table.rows["peaking"].explanation(pt) and u.explained_by
        assert f"[explained by {u.explained_by}]" in text
