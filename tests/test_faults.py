"""Planted design faults must fail the spec row they break (the request's
acceptance): C_f doubled fails the gain row, the shaper's coupling capacitor cut
to a quarter fails the peaking-time row (in v2 the coupling capacitor is the
pole-zero capacitor C_z). The clean design passes both rows in
the same bench, so the fault, not the bench, makes the difference."""
import math
from dataclasses import replace
from pathlib import Path

import pytest

from necsa import BUILD
from necsa.benches import channel as b
from necsa.netlist.channel import ChannelParams, channel
from necsa.spec import check

RUN = BUILD / "test_faults"


def _tran(params, tag):
    s = channel(params)
    d = RUN / tag
    d.mkdir(parents=True, exist_ok=True)
    (d / "dut.spice").write_text(s.spice())
    return b.run_tran(d / "dut.spice", s.name, d / "tran", "typical")


def _row(table, key, value):
    ok, _ = check.judge(table.rows[key], value)
    return ok


@pytest.fixture(scope="module")
def clean():
    return _tran(ChannelParams(), "clean")


def test_clean_design_passes_gain_and_peaking(clean, table):
    assert _row(table, "gain", clean["gain"] * 1e-12)
    assert _row(table, "peaking", clean["t_peak"] * 1e6)


def test_cf_doubled_fails_gain(table):
    p = ChannelParams()
    r = _tran(replace(p, cf_side=p.cf_side * math.sqrt(2)), "cf_x2")   # area x2
    assert not _row(table, "gain", r["gain"] * 1e-12)


def test_cz_quarter_fails_peaking(table):
    p = ChannelParams()
    r = _tran(replace(p, cz_side=p.cz_side / 2), "cz_quarter")          # area / 4
    assert not _row(table, "peaking", r["t_peak"] * 1e6)
