"""Planted layout faults on the channel itself must fail at their gate:
the CSA feedback net opened -> LVS, the input device mis-sized -> LVS on its W,
two nets shorted -> LVS, a metal spacing cut below its rule -> DRC.
Each fault is drawn by the same generator as the clean layout (flow.SHIELD too),
in its own run folder."""
import os
import time

import pytest

from necsa import BUILD
from necsa.flow import SHIELD
from necsa.layout.generate import layout
from necsa.netlist.channel import channel
from necsa.signoff.drc import run_drc
from necsa.signoff.lvs import run_lvs

RUN = BUILD / "test_channel_faults" / f"run-{os.getpid()}-{int(time.time() * 1000)}"


def _build(tag, fault):
    s = channel()
    d = RUN / tag
    rep = layout(s, d / f"{s.name}.gds", fault=fault, shield=SHIELD)
    return rep, d


@pytest.mark.parametrize("tag,fault,note,net", [
    ("open_feedback", "open:csa", "fault open", "CSA"),
    ("short_in_csa", "short:in,csa", "fault short", None),
])
def test_net_fault_fails_lvs(tag, fault, note, net):
    rep, d = _build(tag, fault)
    assert any(note in n for n in rep["notes"]), rep["notes"]
    res = run_lvs(rep["gds"], rep["cdl"], d / "lvs", rppd_cache=RUN / "rppd_cache.json")
    assert not res.match, res.summary()
    assert res.mismatches, res.summary()
    if net:
        # the opened net itself is named, not just "the circuits differ"
        assert any(f"net {net} " in m for m in res.mismatches), res.summary()


def test_input_device_missized_fails_lvs_on_w():
    s = channel()
    w_bad = s.device("M1").w * 0.8
    rep, d = _build("m1_w", f"size:M1:w={w_bad:g}")
    res = run_lvs(rep["gds"], rep["cdl"], d / "lvs", rppd_cache=RUN / "rppd_cache.json")
    assert not res.match
    # only the input device differs, only in W, and by the planted amount
    bad = [x for x in res.devices if x.get("differs")]
    assert [(x["schematic"], x["differs"]) for x in bad] == [("M1", ["W"])], res.summary()
    assert any(f"W layout {w_bad:.1f} vs schematic {s.device('M1').w:.1f}" in m for m in res.mismatches), res.summary()


def test_spacing_cut_fails_drc():
    rep, d = _build("spacing", "spacing")
    assert any("fault spacing" in n for n in rep["notes"]), rep["notes"]
    res = run_drc(rep["gds"], d / "drc")
    assert res.count > 0, res.summary()
    # the cut is between two Metal3 tracks: the Metal3 spacing rule catches it
    assert any(k.startswith("M3.") for k in res.by_rule), res.by_rule
