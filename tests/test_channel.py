"""The main job on the default design, held to the issue's gates: DRC 0 items
(block level, no density), LVS match with device parameters compared, the
extracted netlist re-simulated at the extraction corners, every binding row
measured pre and post at every corner, the Monte Carlo at its fixed count, the
independent checks in agreement, and the ONE unmet list printed."""
import json

import pytest

from necsa.spec import check


def test_drc_clean(flow_run):
    so = json.loads(flow_run["signoff"].read_text())
    assert so["drc_items"] == 0, so["drc_by_rule"]


def test_lvs_match(flow_run):
    so = json.loads(flow_run["signoff"].read_text())
    assert so["lvs_match"], so["lvs_summary"]


def _records(flow_run):
    data = json.loads(flow_run["figures"].read_text())
    return [{k: v for k, v in r.items() if not k.startswith("_")} for r in data["records"]]


def test_every_binding_row_measured_pre_and_post(flow_run, table):
    recs = _records(flow_run)
    have = {(r["row"], r["corner"], r["stage"]) for r in recs}
    for row in table.binding():
        if row.derived_from:
            continue
        for corner, stage in table.required():
            assert (row.key, corner, stage) in have, (row.key, corner, stage)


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


def test_unmet_list_printed_and_release_rule(flow_run, table):
    text = flow_run["report"].read_text()
    assert "UNMET binding rows:" in text
    rep = check.evaluate(_records(flow_run), table)
    if table.released:
        assert not rep.unmet, [f"{u.row}@{u.corner}/{u.stage}" for u in rep.unmet]
