"""Planted layout faults on the channel itself must fail at their gate. The main
job runs the request's (necsa.benches.faults -> faults.json, held here): the CSA
feedback net opened -> LVS, the input device mis-sized -> LVS on its W, two nets
shorted -> LVS, a metal spacing cut below its rule -> DRC. These tests draw the rest:
the pole-zero copy MI drawn with the wrong N (9 fingers per copy instead of 10,
N = 45 instead of 50) -> LVS on its W (the deck's total over the m copies), and three
pin-label faults -> the LVS pin gate (necsa/signoff/lvs.py): the csa and out
labels swapped, the ibias label deleted, the out label moved off its Metal3.
The kit deck pairs top pins by topology and calls all three a match; the gate
fails them and names the pin.  The clean channel passes the gate with all six
pins paired by name.
Each fault is drawn by the same generator as the clean layout (the channel's SHIELD too),
in its own run folder."""
import json
import os
import re
import time

import pytest

from necsa import BUILD
from necsa.benches import faults
from necsa.blocks.channel import SHIELD
from necsa.layout.generate import layout
from necsa.netlist.channel import ChannelParams, channel
from necsa.signoff.lvs import run_lvs

RUN = BUILD / "test_channel_faults" / f"run-{os.getpid()}-{int(time.time() * 1000)}"


def _build(tag, fault):
    s = channel()
    d = RUN / tag
    rep = layout(s, d / f"{s.name}.gds", fault=fault, shield=SHIELD)
    return rep, d


@pytest.fixture(scope="module")
def planted(flow_run):
    """The main job's planted faults (necsa.benches.faults -> faults.json)."""
    return json.loads((flow_run["dir"] / "faults.json").read_text())


@pytest.mark.parametrize("tag,note,net", [
    ("open_feedback", "fault open", "CSA"),
    ("short_in_csa", "fault short", None),
])
def test_net_fault_fails_lvs(planted, tag, note, net):
    f = planted[tag]
    assert any(note in n for n in f["notes"]), f["notes"]
    assert f["gate"] == "LVS" and f["clean_passes"] and f["caught"], f
    assert f["mismatches"], f
    if net:
        # the opened net itself is named, not just "the circuits differ"
        assert any(f"net {net} " in m for m in f["mismatches"]), f["mismatches"]


def test_input_device_missized_fails_lvs_on_w(planted):
    s = channel()
    w_bad = s.device("M1").w * faults.M1_W_FACTOR
    f = planted["m1_missized"]
    assert f["fault"] == f"size:M1:w={w_bad:g}" and f["caught"]
    # only the input device differs, only in W, and by the planted amount
    assert f["differs"] == [["M1", ["W"]]], f
    # M1's units are combined by the deck: the totals are compared (80 um for 100)
    m = s.device("M1").m
    assert any(f"W layout {w_bad * m:.1f} vs schematic {s.device('M1').w * m:.1f}" in x for x in f["mismatches"]), f


def test_pole_zero_copy_wrong_n_fails_lvs():
    s = channel()
    mi = s.device("MI")
    # MI is n_pz fingers of MF, drawn as n_pz one-finger units of MF's size
    assert mi.ng == 1 and mi.m == ChannelParams().n_pz
    w_bad = mi.w * 0.9                      # every unit 10 % narrower: 45 of MF's fingers, not 50
    rep, d = _build("mi_n", f"size:MI:w={w_bad:g}")
    assert f"fault size: MI drawn with w={w_bad:g}u" in rep["notes"], rep["notes"]
    res = run_lvs(rep["gds"], rep["cdl"], d / "lvs", rppd_cache=RUN / "rppd_cache.json")
    assert not res.match
    # only the pole-zero copy differs, only in W
    bad = [x for x in res.devices if x.get("differs")]
    assert [(x["schematic"], x["differs"]) for x in bad] == [("MI", ["W"])], res.summary()
    # the deck combines the m parallel copies: the totals are compared, 22.5 vs 25 um
    assert any(f"W layout {w_bad * mi.m:.1f} vs schematic {mi.w * mi.m:.1f}" in m for m in res.mismatches), \
        res.summary()


def test_spacing_cut_fails_drc(planted):
    f = planted["spacing"]
    assert any("fault spacing" in n for n in f["notes"]), f["notes"]
    assert f["gate"] == "DRC" and f["clean_passes"] and f["caught"] and f["drc_items"] > 0, f
    # the cut is between two Metal3 tracks: the Metal3 spacing rule catches it
    assert any(k.startswith("M3.") for k in f["drc_by_rule"]), f["drc_by_rule"]


# ------------------------------------------------------------------ pin gate
PINS = ["vdd", "vss", "ibias", "in", "csa", "out"]


def _lvs(rep, d):
    return run_lvs(rep["gds"], rep["cdl"], d / "lvs", rppd_cache=RUN / "rppd_cache.json")


def test_clean_channel_passes_pin_gate_with_full_table(flow_run):
    """The main job's sign-off of the clean channel (its LVS is not run again here)."""
    so = json.loads(flow_run["signoff"].read_text())
    lay = json.loads((flow_run["dir"] / "necsa_channel.layout.json").read_text())
    assert lay["notes"] == [] and not lay["fault"], lay["notes"]
    assert so["lvs_match"] and so["lvs_kit_match"], so["lvs_summary"] + "\n" + so["lvs_pins"]
    assert so["lvs_pin_errors"] == [] and so["lvs_top"] == "necsa_channel"
    # six rows in the .SUBCKT order, each layout pin paired with its own name
    assert [(r[0], r[1].lower(), r[2].lower(), r[3]) for r in so["lvs_pin_rows"]] == [(n, n, n, "ok") for n in PINS], \
        so["lvs_pins"]
    # one label per pin, each on Metal3 (30/25) and on the metal
    assert sorted((t[0], t[1], t[4]) for t in so["lvs_labels"]) == sorted((n, "30/25", "ok") for n in PINS)
    table = so["lvs_pins"]
    assert "pin gate passed" in table and all(f"\n{n} " in table for n in PINS), table


def test_pin_swap_fails_at_pin_gate():
    rep, d = _build("pinswap", "pinswap:csa,out")
    assert any("fault pinswap" in n for n in rep["notes"]), rep["notes"]
    res = _lvs(rep, d)
    assert not res.match, res.summary()
    # the kit's own compare (devices, nets, its topology pin pairing) still matched:
    # the failure comes from the pin gate alone
    assert res.kit_match, res.summary()
    assert all(x["status"] == "Match" and not x["differs"] for x in res.devices), res.param_table()
    assert sorted(res.pin_errors) == ["pin CSA: layout pin out has another name",
                                      "pin OUT: layout pin csa has another name"], res.pin_table()
    assert res.mismatches == res.pin_errors, res.summary()
    rows = {r[1].lower(): r for r in res.pins}
    assert rows["out"][0] == "csa" and rows["csa"][0] == "out", res.pin_table()
    assert rows["out"][3] == rows["csa"][3] == "another name"
    # both texts are still on Metal3 (each on the other's track): only the names are wrong
    assert all(t[4] == "ok" for t in res.labels), res.labels


def test_pin_deleted_fails_at_pin_gate():
    rep, d = _build("pindel", "pindel:ibias")
    assert any("fault pindel" in n for n in rep["notes"]), rep["notes"]
    res = _lvs(rep, d)
    assert not res.match, res.summary()
    assert res.pin_errors == ["pin IBIAS: no layout pin"], res.pin_table()
    row = next(r for r in res.pins if r[1] and r[1].lower() == "ibias")
    assert row[0] is None and row[3].startswith("no layout pin"), res.pin_table()
    assert "ibias" not in [t[0] for t in res.labels]


def test_pin_label_off_metal_fails_at_pin_gate():
    rep, d = _build("pinoff", "pinoff:out")
    note = next((n for n in rep["notes"] if "fault pinoff" in n), None)
    assert note, rep["notes"]
    res = _lvs(rep, d)
    assert not res.match, res.summary()
    # the error names the label, its layer and the point the fault put it at
    at = re.search(r"\(([-0-9.]+), ([-0-9.]+)\) um", note).groups()
    want = f"label out at ({at[0]}, {at[1]}) um on 30/25 is not on Metal3"
    assert want in res.pin_errors, res.pin_table()
    assert want in res.pin_table()
    # the detached text leaves the out net without a pin; the other labels are fine
    assert "pin OUT: no layout pin" in res.pin_errors, res.pin_table()
    assert [t[4] for t in res.labels if t[0] != "out"] == ["ok"] * 5, res.labels
