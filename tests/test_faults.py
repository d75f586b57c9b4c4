"""Planted design faults must fail the spec row they break ("Request from the
analog platform group", Acceptance, item 3): C_f doubled fails the gain row, the
shaper's coupling capacitor cut to a quarter fails the peaking-time row (in v2 the
coupling capacitor is the pole-zero capacitor C_z). The main job runs them
(necsa.benches.faults -> faults.json) beside the clean netlist in the same bench,
so the fault, not the bench, makes the difference; these tests hold its record."""
import json

import pytest

from necsa.benches import faults
from necsa.spec import check


@pytest.fixture(scope="module")
def planted(flow_run):
    return json.loads((flow_run["dir"] / "faults.json").read_text())


def test_clean_design_passes_gain_and_peaking(planted, table):
    assert check.judge(table.rows["gain"], planted["cf_doubled"]["clean"])[0]
    assert check.judge(table.rows["peaking"], planted["coupling_quarter"]["clean"])[0]
    assert planted["cf_doubled"]["clean_passes"] and planted["coupling_quarter"]["clean_passes"]


def test_cf_doubled_fails_gain(planted, table):
    f = planted["cf_doubled"]
    assert f["gate"] == "spec row gain" and f["caught"]
    assert not check.judge(table.rows["gain"], f["value"])[0]
    # twice C_f halves the charge gain (the CSA's open-loop gain is far above 1)
    assert f["value"] / f["clean"] == pytest.approx(0.5, rel=0.1)


def test_cz_quarter_fails_peaking(planted, table):
    f = planted["coupling_quarter"]
    assert f["gate"] == "spec row peaking" and f["caught"]
    assert not check.judge(table.rows["peaking"], f["value"])[0]
    # the coupling capacitor sets the CR time constant: a quarter of it halves the
    # peaking time or more, never lengthens it
    assert f["value"] < 0.75 * f["clean"]


def test_every_planted_fault_of_the_channel_ran(planted):
    assert set(planted) == set(faults.DESIGN) | set(faults.LAYOUT) | set(faults.MATCHING["channel"])
    assert all(f["clean_passes"] and f["caught"] for f in planted.values()), planted
