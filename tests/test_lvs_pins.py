"""The LVS pin gate's pure parts (necsa/signoff/lvs.py), without the kit deck:
pin pairs by name (case-insensitive, both sides present), and pin labels on
their own drawn metal (a point just past the metal edge fails on every side,
just inside passes; a pin box must lie inside the metal too), read from a GDS
with the metal merged over the hierarchy; the port order of the schematic's
.SUBCKT line against the spec's pin list (swapped, restored, missing, renamed), the
spec's pin lists against the generators' and the extracted netlists' port order.
Also the rppd probe with a relative work folder (it runs the deck with cwd=work).
The gate on real layouts (the channel, clean and with planted pin faults) is in
tests/test_faults.py (the fault harness on copies of the main job's layouts).
Scratch output: build/test_lvs_pins/<unique run>/ (never shared).
"""
import os
import time

import klayout.db as kdb
import pytest

from necsa import BUILD, ROOT
from necsa.signoff import lvs

RUN = BUILD / "test_lvs_pins" / f"run-{os.getpid()}-{int(time.time() * 1000)}"
M3 = 30


# ------------------------------------------------------------------ port order
CDL = """* x
.SUBCKT blk vdd vss ibias in csa
+ out
M1 a b c d sg13_lv_nmos w=1u l=1u ng=1 m=1
.ENDS blk
"""
SPEC = ["vdd", "vss", "ibias", "in", "csa", "out"]


def test_port_order_in_the_spec_order_passes():
    assert lvs.subckt_ports(CDL, "BLK") == SPEC            # continuation joined, case-insensitive cell
    assert lvs.port_order_errors(CDL, "blk", SPEC) == []
    assert lvs.port_order_errors(CDL.upper(), "blk", SPEC) == []
    assert lvs.port_order_errors(CDL, "blk", None) == []    # no pin list: not checked


@pytest.mark.parametrize("a,b", [("in", "csa"), ("vdd", "vss"), ("vdd", "out")])
def test_two_ports_swapped_fail_naming_both(a, b):
    i, j = SPEC.index(a), SPEC.index(b)
    order = list(SPEC)
    order[i], order[j] = order[j], order[i]
    cdl = CDL.replace("vdd vss ibias in csa\n+ out", " ".join(order))
    err = lvs.port_order_errors(cdl, "blk", SPEC)
    assert len(err) == 1 and err[0].startswith("port order: .SUBCKT blk lists " + " ".join(order)), err
    assert f"{b} at {i + 1} where the spec has {a}" in err[0] and f"{a} at {j + 1} where the spec has {b}" in err[0]
    # swapped back: the same order, no error
    order[i], order[j] = order[j], order[i]
    assert lvs.port_order_errors(CDL.replace("vdd vss ibias in csa\n+ out", " ".join(order)), "blk", SPEC) == []


def test_a_missing_subckt_or_other_ports_fail():
    assert lvs.port_order_errors(CDL, "other", SPEC) == ["port order: no .SUBCKT other in the schematic"]
    err = lvs.port_order_errors(CDL.replace("ibias", "iref"), "blk", SPEC)
    assert len(err) == 1 and "has ports vdd vss iref in csa out" in err[0]
    assert lvs.port_order_errors(CDL.replace("\n+ out", ""), "blk", SPEC) != []


def test_the_spec_pin_lists_are_the_generators():
    from necsa.blocks import BLOCKS
    from necsa.spec import table as spectable
    for b, blk in BLOCKS.items():
        assert list(blk.netlist().pins) == spectable.load(block=b).pins, b


def test_the_extracted_netlists_keep_the_spec_order(flow_run, bias_run):
    """Every netlist the post-layout benches instantiate by position: the extraction
    and each of its RC corners, the schematic's .SUBCKT line too."""
    from necsa.blocks.base import pex_netlist
    from necsa.spec import table as spectable
    for p in (flow_run, bias_run):
        t = spectable.load(block=p["block"])
        files = [p["spice"], p["cdl"], pex_netlist(p)] + [pex_netlist(p, rc) for rc in t.extraction["rc_corners"]]
        for f in files:
            ports = lvs.subckt_ports(f.read_text(), p["cell"])
            assert [x.lower() for x in ports] == t.pins, (f, ports)


# ------------------------------------------------------------------ name pairing
@pytest.mark.parametrize("lay,sch,want", [
    ("out", "OUT", "ok"),
    ("OUT", "out", "ok"),
    ("ibias", "IBIAS", "ok"),
    ("OUT", "csa", "another name"),
    ("csa", "OUT", "another name"),
    ("out", "OUT2", "another name"),
    (None, "IBIAS", "no layout pin"),
    ("ibias", None, "no schematic pin"),
    (None, None, "no pin on either side"),
])
def test_pin_pair_status(lay, sch, want):
    assert lvs.pin_pair_status(lay, sch) == want


def _top(pairs, lay_pins=None, sch_pins=None):
    return {"layout": "c", "schematic": "C",
            "pins": [[a, b, a, b, "Match"] for a, b in pairs],
            "layout_pins": lay_pins if lay_pins is not None else [a for a, _ in pairs if a],
            "schematic_pins": sch_pins if sch_pins is not None else [b for _, b in pairs if b]}


def test_pin_rows_clean_in_schematic_order():
    rows, err = lvs.pin_gate_rows(_top([("out", "OUT"), ("vdd", "VDD")], sch_pins=["VDD", "OUT"]))
    assert err == []
    assert rows == [("vdd", "VDD", "VDD", "ok"), ("out", "OUT", "OUT", "ok")]


def test_pin_rows_swap_unpaired_and_extra():
    rows, err = lvs.pin_gate_rows(_top([("csa", "OUT"), ("out", "CSA"), (None, "IBIAS"), ("x", None)]))
    assert err == ["pin OUT: layout pin csa has another name", "pin CSA: layout pin out has another name",
                   "pin IBIAS: no layout pin", "layout pin x: no schematic pin"]
    assert rows[-1] == ("x", None, "x", "no schematic pin")


def test_pin_rows_pins_missing_from_xref_count_as_unpaired():
    # a schematic pin (and a layout pin) the cross-reference never lists
    rows, err = lvs.pin_gate_rows(_top([("vdd", "VDD")], lay_pins=["vdd", "y"], sch_pins=["VDD", "OUT"]))
    assert err == ["pin OUT: no layout pin", "layout pin y: no schematic pin"]
    assert lvs.pin_gate_rows(None) == ([], ["top circuit: not in the LVS cross-reference"])


def test_kit_status_shown_in_row():
    top = _top([("vdd", "VDD")])
    top["pins"][0][4] = "Mismatch"
    rows, err = lvs.pin_gate_rows(top)
    assert err == [] and rows[0][3] == "ok (kit: Mismatch)"


# ------------------------------------------------------------------ labels on metal
BOX = kdb.Box(0, 0, 10000, 2000)          # nm, dbu 0.001


def _metal(*boxes, layer=M3):
    return {layer: kdb.Region([*boxes]).merged()}


@pytest.mark.parametrize("x,y", [(5, 1000), (9995, 1000), (5000, 5), (5000, 1995),
                                 (0, 1000), (10000, 2000)])     # just inside, and on the edge (touching)
def test_label_inside_metal_passes(x, y):
    rows, err = lvs.label_check([("out", M3, x, y)], _metal(BOX), {})
    assert err == [] and rows[0][4] == "ok"


@pytest.mark.parametrize("x,y", [(-5, 1000), (10005, 1000), (5000, -5), (5000, 2005)])   # just outside
def test_label_outside_metal_fails(x, y):
    rows, err = lvs.label_check([("out", M3, x, y)], _metal(BOX), {})
    assert err == [f"label out at ({x / 1000:.3f}, {y / 1000:.3f}) um on 30/25 is not on Metal3"]
    assert rows[0][4] == "not on Metal3"


def test_label_on_other_metal_fails():
    # a Metal3 text over Metal2 only is not on Metal3
    rows, err = lvs.label_check([("in", M3, 500, 500)], {**_metal(BOX, layer=10), M3: kdb.Region()}, {})
    assert err == ["label in at (0.500, 0.500) um on 30/25 is not on Metal3"]
    rows, err = lvs.label_check([("in", 10, 500, 500)], _metal(BOX, layer=10), {})
    assert err == []


def test_pin_box_inside_metal():
    inside = kdb.Box(5, 5, 9995, 1995)
    full = kdb.Box(BOX)
    over = kdb.Box(0, 0, 10005, 2000)          # 5 nm past the metal's right edge
    for pb in (inside, full):
        assert lvs.label_check([("out", M3, 5000, 1000)], _metal(BOX), {M3: [pb]})[1] == []
    rows, err = lvs.label_check([("out", M3, 5000, 1000)], _metal(BOX), {M3: [over]})
    assert err == ["pin box of label out (0.000, 0.000)-(10.005, 2.000) um on 30/2 is not inside Metal3"]
    assert rows[0][4] == "pin box not inside Metal3"
    # a pin box with no label on it is held to the same rule
    rows, err = lvs.label_check([], _metal(BOX), {M3: [over]})
    assert err == ["pin box (0.000, 0.000)-(10.005, 2.000) um on 30/2 (no label) is not inside Metal3"]


def test_labels_read_from_gds_on_merged_hierarchy():
    # Metal3 drawn as two abutting halves, one in a subcell: a label on the joint
    # and its pin box spanning both are on the merged metal; a second label 5 nm
    # past the end is not; texts of subcells are not top-level pin labels
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("blk")
    sub = ly.create_cell("half")
    m3, p3, t3 = ly.layer(M3, 0), ly.layer(M3, 2), ly.layer(M3, 25)
    sub.shapes(m3).insert(kdb.Box(0, 0, 5000, 1000))
    sub.shapes(t3).insert(kdb.Text("inner", kdb.Trans(100, 100)))
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans()))
    top.shapes(m3).insert(kdb.Box(5000, 0, 10000, 1000))
    top.shapes(p3).insert(kdb.Box(1000, 0, 9000, 1000))
    top.shapes(t3).insert(kdb.Text("a", kdb.Trans(5000, 500)))
    top.shapes(t3).insert(kdb.Text("b", kdb.Trans(10005, 500)))
    RUN.mkdir(parents=True, exist_ok=True)
    gds = RUN / "blk.gds"
    ly.write(str(gds))
    name, texts, metal, pins, dbu = lvs.read_pin_labels(gds)
    assert name == "blk" and dbu == pytest.approx(0.001)
    assert sorted(t[0] for t in texts) == ["a", "b"]
    rows, err = lvs.label_check(texts, metal, pins, dbu)
    assert err == ["label b at (10.005, 0.500) um on 30/25 is not on Metal3"]
    assert {r[0]: r[4] for r in rows} == {"a": "ok", "b": "not on Metal3"}


# ------------------------------------------------------------------ rppd probe, relative folder
def test_rppd_probe_with_relative_work_folder(monkeypatch):
    # the flow passes a relative build folder (make BUILD=build); the probe runs
    # the deck with cwd=work, so work must be resolved first
    monkeypatch.chdir(ROOT)
    rel = (RUN / "rppd_probe").relative_to(ROOT)
    got = lvs.bent_rppd_lengths({"k": ["0.5u", "31u", 9, "0.18u"]}, rel)
    assert got["k"] > 31.0
    assert (RUN / "rppd_probe" / "rppd_probe.gds").exists()
    assert not (RUN / "rppd_probe" / rel).exists()
