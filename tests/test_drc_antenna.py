"""The block sign-off's DRC runs the kit's antenna rules (`--antenna`): a gate whose
net carries Metal1 just past the kit's Ant.b ratio (cumulative metal over gate area,
read from the kit's rule file) fails with Ant.b items, just inside it passes (the
kit's antenna rules alone), and the same fault through the whole deck without
`--antenna` shows no Ant rule at all.
Scratch: build/test_drc_antenna/<unique run>/."""
import json
import math
import os
import subprocess
import sys
import time

import pytest

from necsa import ROOT, kit
from necsa.signoff.drc import run_drc

RUN = ROOT / "build" / "test_drc_antenna" / f"run-{os.getpid()}-{int(time.time() * 1000)}"
CASE = ROOT / "tests" / "cases" / "antenna_gate.py"
GATE_UM2 = 0.13 * 1.0           # the case's gate: 0.13 um of poly across 1 um of Activ


def ant_b_ratio() -> float:
    rules = kit.need(kit.klayout_dir() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json")
    return float(json.loads(rules.read_text())["drc_rules"]["Ant_b"])


def _drc(tag, plate_um, antenna=True, antenna_only=False):
    d = RUN / tag
    d.mkdir(parents=True, exist_ok=True)
    gds = d / "antenna_gate.gds"
    subprocess.run([sys.executable, str(CASE), str(gds), f"{plate_um:.4f}"], check=True)
    return run_drc(gds, d / "drc", antenna=antenna, extra_args=("--antenna_only",) if antenna_only else ())


def ant(res):
    return {k: v for k, v in res.by_rule.items() if k.startswith("Ant.")}


@pytest.mark.parametrize("where,k", [("past", 1.01), ("inside", 0.99)])
def test_antenna_ratio_edge(where, k):
    side = math.sqrt(ant_b_ratio() * GATE_UM2 * k)      # the plate is the net's whole Metal1
    # the kit deck's antenna rules alone (`--antenna_only`, 5 s instead of 20 s): the
    # edge is theirs; the sign-off runs them with every other rule
    res = _drc(where, side, antenna_only=True)
    if where == "past":
        assert any(r.startswith("Ant.b") for r in ant(res)), res.summary()
    else:
        assert ant(res) == {}, res.summary()
    assert any(r.startswith("Ant.") for r in res.rules)


def test_without_the_flag_no_antenna_rule_runs():
    res = _drc("off", math.sqrt(ant_b_ratio() * GATE_UM2 * 2), antenna=False)
    assert ant(res) == {} and not any(r.startswith("Ant.") for r in res.rules), res.summary()
