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


@pytest.mark.parametrize("tag,fault,expect", [
    ("open_feedback", "open:csa", "csa"),
    ("short_in_csa", "short:in,csa", None),
])
def test_net_fault_fails_lvs(tag, fault, expect):
    rep, d = _build(tag, fault)
    assert rep["notes"], "the generator did not plant the fault"
    res = run_lvs(rep["gds"], rep["cdl"], d / "lvs", rppd_cache=RUN / "rppd_cache.json")
    assert not res.match, res.summary()


def test_input_device_missized_fails_lvs_on_w():
    s = channel()
    w_bad = s.device("M1").w * 0.8
    rep, d = _build("m1_w", f"size:M1:w={w_bad:g}")
    res = run_lvs(rep["gds"], rep["cdl"], d / "lvs", rppd_cache=RUN / "rppd_cache.json")
    assert not res.match
    # the mismatch names the input device and its W (not just "something differs")
    assert any("M1" in m.upper() and "W" in m for m in res.mismatches), res.summary()


def test_spacing_cut_fails_drc():
    rep, d = _build("spacing", "spacing")
    res = run_drc(rep["gds"], d / "drc")
    assert res.count > 0, res.summary()
