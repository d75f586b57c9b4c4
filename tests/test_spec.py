"""The blocks' specification tables against the request, and the checker's gates.

Rows come from spec/<block>.toml at collection time, so a new row (or block) is
tested without editing this file. Figures come from the parsed request, never retyped;
a block's own rows (source = "block") are held to their own rules.
"""
import copy
import dataclasses
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from necsa import kit
from necsa.spec import request as requestmod
from necsa.spec import check, table as tablemod

REPO = Path(__file__).resolve().parent.parent
TABLES = tablemod.load_all()
REQUEST_PATH = TABLES["channel"].request_path()
TABLE = TABLES["channel"]
REQUEST = requestmod.load(REQUEST_PATH)

ROWS = list(TABLE.rows.values())
BINDING = [r for r in ROWS if r.binding]
GATED = [r for r in BINDING if r.gated]
STRETCH = [r for r in ROWS if not r.binding]
REQUIRED = TABLE.required()
MC = TABLE.montecarlo
# every block's rows, as (table, row)
ALL = [(t, r) for t in TABLES.values() for r in t.rows.values()]
ALL_GATED = [(t, r) for t, r in ALL if r.gated]
BLOCK_ROWS = [(t, r) for t, r in ALL if not r.from_request]
E_CHARGE = 1.602176634e-19          # C, exact by the SI definition (independent of scipy)


def ids(rows):
    return [r.key for r in rows]


def tids(pairs):
    return [f"{t.block}.{r.key}" for t, r in pairs]


def electrons(q_fC):
    return q_fC * 1e-15 / E_CHARGE


# inverse of each derivation, written here independently of check.FORMULAS
INVERSE = {"copy": lambda v, row: v,
           "full_scale_over": lambda v, row: electrons(row.full_scale_fC) / v}


def good_value(row):
    """A value comfortably inside the limit in force."""
    return {"max": lambda: 0.5 * row.limit, "min": lambda: 2.0 * row.limit,
            "window": lambda: row.limit,
            "range": lambda: [0.5 * row.limit[0], 2.0 * row.limit[1]],
            "between": lambda: (row.limit[0] + row.limit[1]) / 2,
            "measure": lambda: 1.0}[row.sense]()


def full_records(table=TABLE):
    """Every binding row measured, inside its limit, at every required cell and MC run."""
    recs = []
    for row in table.binding():
        if row.derived_from:
            continue
        for c, s in table.required_cells(row):
            recs.append({"row": row.key, "corner": c, "stage": s, "value": good_value(row)})
        if row.key in table.montecarlo.get("rows", []):
            mc = table.montecarlo
            recs += [{"row": row.key, "corner": mc["corner"], "stage": mc["stage"],
                      "run": i, "value": good_value(row)} for i in range(mc["runs"])]
    return recs


def set_value(recs, row, corner, stage, value, table=TABLE):
    """Put `value` for `row` at a cell; a derived row is set through its source."""
    key = row.key
    if row.derived_from:
        key, value = row.derived_from, INVERSE[row.formula](value, row)
    for r in recs:
        if r["row"] == key and r["corner"] == corner and r["stage"] == stage \
                and r.get("run") in (None, 0):
            r["value"] = value
            return recs
    raise AssertionError(f"no record {key} at {corner}/{stage}")


def drop(recs, key, corner, stage):
    return [r for r in recs
            if not (r["row"] == key and r["corner"] == corner and r["stage"] == stage)]


def cells_of(row, table=TABLE):
    cells = list(table.required_cells(table.rows[row.derived_from] if row.derived_from else row))
    if row.key in table.montecarlo.get("rows", []):
        cells.append((table.montecarlo["corner"], table.montecarlo["stage"]))
    return cells


def some_cells(row, table):
    """A few required cells of a row: the first and last of each stage (the bias
    block's grid rows have 230 cells; every one is held by the same code)."""
    cells = cells_of(row, table)
    pick = []
    for st in ("pre", "post"):
        cs = [c for c in cells if c[1] == st]
        pick += cs[:1] + cs[-1:] if cs else []
    mc = [c for c in cells if c[0] == table.montecarlo["corner"]]
    return list(dict.fromkeys(pick + mc))


# ------------------------------------------------------------ table vs request
def test_every_table_reads_the_request_the_index_names():
    """The reference index (shared/reference/INDEX.md) names each document's file
    beside the title it is cited by: the tables read the file it gives for the
    "Request from the analog platform group"."""
    index = REQUEST_PATH.parent / "INDEX.md"
    rows = [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in index.read_text().splitlines()
            if ln.startswith("|")]
    head = rows[0]
    files = {r[head.index("cite as")]: r[head.index("file")] for r in rows[2:]}
    want = files["Request from the analog platform group"]
    assert {t.request_path() for t in TABLES.values()} == {REQUEST_PATH} and REQUEST_PATH.name == want
    assert REQUEST.text.startswith("Request from the analog platform group.")



def test_request_lists_parsed_whole():
    # count the '- ' items under each header by a different route than the parser
    for header, kind in (("Binding rows", "binding"), ("Stretch rows", "stretch")):
        block = REQUEST.text.split(header, 1)[1].split("\n\n", 1)[0]
        n = sum(1 for ln in block.splitlines() if ln.startswith("- "))
        assert n > 0
        assert len([r for r in REQUEST.rows if r.kind == kind]) == n


def test_tables_agree_with_request():
    assert tablemod.compare_with_request(TABLES, REQUEST) == []
    # one block alone lacks the other's request rows: the comparison says which
    missing = tablemod.compare_with_request(TABLE, REQUEST)
    assert missing and all(d.startswith("request row missing from the tables") for d in missing)
    assert {d.split(": ", 1)[1].strip("'") for d in missing} == \
        {r.text for r in TABLES["bias"].rows.values() if r.from_request}


def test_a_request_row_in_two_tables_is_an_error():
    raw = copy.deepcopy(TABLES["bias"].raw)
    raw["rows"]["enc_again"] = copy.deepcopy(TABLE.raw["rows"]["enc"])
    twice = dict(TABLES, bias=tablemod.from_dict(raw, TABLES["bias"].path))
    assert any("in 2 tables" in d for d in tablemod.compare_with_request(twice, REQUEST))


def test_blocks_and_their_tables():
    assert tuple(TABLES) == tablemod.BLOCKS == ("bias", "channel")
    for b, t in TABLES.items():
        assert t.block == b and t.path.name == f"{b}.toml" and t.cell == f"necsa_{b}"
    with pytest.raises(tablemod.SpecError, match="not 'bias'"):
        tablemod.load(TABLE.path, block="bias")
    with pytest.raises(tablemod.SpecError, match="no block"):
        tablemod.load(block="nokit")


@pytest.mark.parametrize("br", REQUEST.rows, ids=[r.text for r in REQUEST.rows])
def test_every_request_row_is_in_the_table(br):
    rows = [r for t, r in ALL if r.text == br.text]
    assert len(rows) == 1, f"request row {br.text!r} not in the tables once"
    row = rows[0]
    assert row.kind == br.kind
    assert row.sense == br.sense
    assert row.figure == br.figure
    if br.unit is not None:
        assert row.unit == br.unit
    elif br.figure is not None:
        assert row.unit == ""          # a dimensionless figure
    if br.sense == "window":
        assert row.tolerance == br.tolerance
    if br.figure is None:
        assert row.limit is None and row.sense == "measure"


@pytest.mark.parametrize("row", [r for _, r in ALL if r.from_request], ids=tids([x for x in ALL if x[1].from_request]))
def test_row_limit_is_the_request_figure(row):
    """Limits never change: the limit in force is the request's figure (and, for a
    window, its tolerance), parsed from the request."""
    br = REQUEST.by_text(row.text)
    assert br is not None, f"{row.key}: text is not a row of the request"
    if row.sense == "measure":
        assert row.limit is None and br.figure is None
        return
    assert row.limit == br.figure
    if br.sense == "window":
        assert row.limit_tolerance == br.tolerance
        lo, hi = row.edges()["below"], row.edges()["above"]
        assert (lo, hi) == pytest.approx((br.figure * (1 - br.tolerance), br.figure * (1 + br.tolerance)))


@pytest.mark.parametrize("table,row", BLOCK_ROWS, ids=tids(BLOCK_ROWS))
def test_a_blocks_own_row_is_not_the_requests_and_keeps_its_figure(table, row):
    assert REQUEST.by_text(row.text) is None and row.reason and row.reason.strip()
    assert row.binding and row.gated and row.at and row.limit == row.figure
    raw = copy.deepcopy(table.raw)
    raw["rows"][row.key].pop("reason")
    with pytest.raises(tablemod.SpecError, match="reason"):
        tablemod.from_dict(raw, table.path)
    raw = copy.deepcopy(table.raw)
    fig = raw["rows"][row.key]["figure"]
    raw["rows"][row.key]["limit"] = [x * 1.1 for x in fig] if isinstance(fig, list) else fig * 1.1
    with pytest.raises(tablemod.SpecError, match="limits never change"):
        tablemod.from_dict(raw, table.path)


def test_pvt_grid_spans_the_request_libraries():
    libs = REQUEST.corner_libs
    assert len(libs) >= 3
    grid = TABLE.pvt_grid()
    assert len(grid) == len({p.name for p in grid}) == (
        len(TABLE.pvt["cornerMOSlv"]) * len(TABLE.pvt["rc_pairings"]) * len(TABLE.pvt["temperatures_C"])
        * len(TABLE.pvt["supplies_V"]))
    typ = TABLE.typical()
    assert typ.role == "typical" and typ.mos == "mos_tt" and typ.res.endswith("_typ") and typ.cap.endswith("_typ")
    for lib in libs:
        # every library has the typical section and at least two others in the grid
        sides = {p.sections[lib] for p in grid}
        assert typ.sections[lib] in sides and len(sides - {typ.sections[lib]}) >= 2, lib
    # the nominal conditions are on the grid, with a point on each side of them
    for key, nom in (("temperatures_C", TABLE.conditions["temperature_C"]), ("supplies_V", REQUEST.supply_V)):
        vals = TABLE.pvt[key]
        assert nom in vals and min(vals) < nom < max(vals), key


def test_short_set_runs_typical_and_extremes():
    short = TABLE.short_set()
    assert short[0].name == TABLE.pvt["typical"]
    ext = [p for p in short if p.role != "typical"]
    assert len(ext) >= 2         # the request: typical and at least two extreme points
    for p in ext:
        assert p.name != TABLE.pvt["typical"]


def test_corner_sections_exist_in_the_kit():
    try:
        models = kit.ngspice_dir() / "models"
        wanted = {(lib, sec) for p in TABLE.pvt_grid() for lib, sec in p.sections.items()}
        wanted |= set(MC["sections"].items())
        for lib, sec in sorted(wanted):
            text = kit.need(models / f"{lib}.lib").read_text(errors="replace")
            assert re.search(rf"^\.lib\s+{re.escape(sec)}\s*$", text, re.I | re.M), \
                f"{sec} is no section of {lib}.lib"
    except kit.NoKit as e:
        pytest.fail(str(e))       # an unknown kit is a failure called nokit


def test_monte_carlo_matches_request():
    assert MC["runs"] == REQUEST.mc_runs_ci
    assert isinstance(MC["seed"], int)
    assert set(MC["sections"]) == set(REQUEST.corner_libs)
    assert all(s.endswith("_mismatch") for s in MC["sections"].values())
    typ = TABLE.typical().sections
    assert all(MC["sections"][k] == typ[k] + "_mismatch" for k in typ)


def test_extraction_runs_the_short_set_with_rc_pairs():
    ext = TABLE.extraction
    assert ext["stage"] == "post"
    assert [p.name for p in TABLE.post_points()] == [p.name for p in TABLE.short_set() + TABLE.leakage_points()]
    # the leakage rows are required there pre and post, every row at the short set
    for row in TABLE.binding():
        cells = set(TABLE.required_cells(row))
        assert {(p.name, s) for p in TABLE.short_set() for s in ("pre", "post")} <= cells
        lk = {(p.name, s) for p in TABLE.leakage_points() for s in ("pre", "post")}
        assert (lk <= cells) is (row.key in TABLE.leakage["rows"])
    pairings = {f"{q['cornerRES'].split('_', 1)[1]}/{q['cornerCAP'].split('_', 1)[1]}"
                for q in TABLE.pvt["rc_pairings"]}
    assert set(ext["rc_pairs"]) == pairings
    assert ext["rc_pairs"]["typ/typ"] == "nom"
    assert ext["rc_corners"]["nom"] == {"r": 1.0, "c_ground": 1.0, "c_coupling": 1.0}


def test_leakage_points_follow_the_spec():
    lk = TABLE.leakage
    pts = TABLE.leakage_points()
    typ = TABLE.typical()
    at_typ = [p.leak_nA for p in pts if p.name.startswith(typ.name + ".")]
    assert at_typ == lk["typical_nA"]
    for q in TABLE.short_set():
        got = [p.leak_nA for p in pts if p.name.rsplit(".leak", 1)[0] == q.name]
        want = lk["typical_nA"] if q.name == typ.name else lk["short_set_nA"]
        assert set(lk["short_set_nA"]) <= set(got) and set(got) == set(want), q.name
    assert set(lk["rows"]) <= set(TABLE.rows)
    # the adaptive reset is unipolar (doc/adr/0009): leakage in the signal's polarity,
    # from none to the 5 nA a warm CdZnTe pixel may draw
    assert min(lk["typical_nA"]) == 0.0 and max(lk["typical_nA"]) >= 5.0
    assert all(i >= 0 for i in lk["typical_nA"] + lk["short_set_nA"])


def test_explained_misses_cite_an_existing_adr_and_only_their_pairings():
    from necsa import ROOT
    for row in TABLE.rows.values():
        for e in row.explained or []:
            assert (ROOT / e["adr"]).exists(), e["adr"]
            assert e["rc_pairings"] and set(e["rc_pairings"]) <= set(TABLE.extraction["rc_pairs"])
    pk = TABLE.rows["peaking"]
    assert [e["rc_pairings"] for e in pk.explained] == [["wcs/wcs", "bcs/bcs"]]
    # the stacked pairings only; a mixed pairing, the typical point and no point are not explained
    assert pk.explanation(TABLE.point("ff.wcs-wcs.85C.1.08V"))
    assert pk.explanation(TABLE.point("ss.bcs-bcs.-40C.1.32V"))
    for name in ("ff.wcs-bcs.85C.1.08V", "ss.bcs-wcs.-40C.1.32V", TABLE.typical().name):
        assert pk.explanation(TABLE.point(name)) is None
    assert pk.explanation(None) is None
    assert all(not r.explained for k, r in TABLE.rows.items() if k != "peaking")


def test_conditions_match_request():
    c = TABLE.conditions
    assert c["c_det_pF"] == REQUEST.c_det_pF
    assert c["pulse_nA"] == REQUEST.pulse_nA
    assert c["pulse_ns"] == REQUEST.pulse_ns
    assert c["vdd_V"] == REQUEST.supply_V
    assert c["peaking_us"] == REQUEST.peaking_us
    # the test pulse is "about" the request's electron count
    q = c["pulse_nA"] * 1e-9 * c["pulse_ns"] * 1e-9 / E_CHARGE
    assert abs(q / REQUEST.pulse_electrons - 1) < 0.02
    inl = [r for r in REQUEST.rows if r.condition_range and r.condition_range[2] == "fC"]
    assert inl and c["inl_range_fC"] == list(inl[0].condition_range[:2])
    # the binding peaking row is centred on the request's peaking time
    peak = [r for r in BINDING if r.unit == "us" and r.sense == "window"]
    assert peak and peak[0].figure == REQUEST.peaking_us
    # the C_det in the ENC row's name is the detector of the conditions
    enc = TABLE.rows["enc"]
    assert f"{c['c_det_pF']:g} pF" in enc.text


@pytest.mark.parametrize("row", [r for r in BINDING if r.sense in ("min", "max")],
                         ids=ids([r for r in BINDING if r.sense in ("min", "max")]))
def test_a_flipped_sense_in_the_request_is_detected(row):
    flip = {"or less": "or more", "or more": "or less"}
    old = next(k for k in flip if row.text.endswith(k))
    text = REQUEST.text.replace(row.text, row.text[: -len(old)] + flip[old])
    assert any(row.key in d and "sense" in d
               for d in tablemod.compare_with_request(TABLE, requestmod.parse(text)))


@pytest.mark.parametrize("row", GATED, ids=ids(GATED))
def test_a_changed_figure_in_the_request_is_detected(row):
    fig = f"{row.figure:g}"
    assert fig in row.text
    new = row.text.replace(fig, f"{2 * row.figure:g}", 1)
    text = REQUEST.text.replace(row.text, new)
    assert tablemod.compare_with_request(TABLE, requestmod.parse(text)) != []


# ------------------------------------------------------------ gate edges
def limit_edges(row):
    """Edges of the limit in force, computed here rather than by Row.edges."""
    if row.sense == "window":
        return {"below": row.limit * (1 - row.limit_tolerance),
                "above": row.limit * (1 + row.limit_tolerance)}
    if row.sense == "between":
        return {"below": row.limit[0], "above": row.limit[1]}
    return {"max": {"above": row.limit}, "min": {"below": row.limit}}[row.sense]


def test_row_sides_and_edges_agree_with_the_sense():
    for _, row in ALL_GATED:
        assert set(row.sides()) == set(limit_edges(row))
        assert row.edges() == pytest.approx(limit_edges(row), rel=1e-12)


EDGE_CASES = [(t, r, side, cell) for t, r in ALL_GATED for side in r.sides()
              for cell in (cells_of(r, t) if t.block == "channel" else some_cells(r, t))]


@pytest.mark.parametrize("table,row,side,cell", EDGE_CASES,
                         ids=[f"{t.block}.{r.key}-{s}-{c[0]}/{c[1]}" for t, r, s, c in EDGE_CASES])
@pytest.mark.parametrize("where", ["past", "inside"])
def test_gate_edge(table, row, side, cell, where):
    edge = limit_edges(row)[side]
    # 0.5% beyond the edge, or 0.5% back inside it
    outward = 1.005 if side == "above" else 0.995
    inward = 0.995 if side == "above" else 1.005
    value = edge * (outward if where == "past" else inward)
    recs = set_value(full_records(table), row, *cell, value, table=table)
    rep = check.evaluate(recs, table)
    if where == "past":
        assert rep.verdict(row.key, *cell) is False
        assert any(u.row == row.key and (u.corner, u.stage) == cell for u in rep.unmet)
    else:
        assert rep.verdict(row.key, *cell) is True
        assert row.key not in rep.unmet_rows()


@pytest.mark.parametrize("table", list(TABLES.values()), ids=list(TABLES))
def test_all_met_gives_empty_unmet_list(table):
    rep = check.evaluate(full_records(table), table)
    assert rep.unmet == []
    for row in table.binding():
        if row.gated:
            for cell in cells_of(row, table):
                assert rep.verdict(row.key, *cell) is True


@pytest.mark.parametrize("table,row", ALL_GATED, ids=tids(ALL_GATED))
def test_factor_two_on_the_wrong_side_fails(table, row):
    """min taken for max (or a window read one-sided) is caught by a 2x figure."""
    c, s = cells_of(row, table)[0]
    centre = good_value(row) if row.sense == "between" else row.limit
    cases = {"max": [(2.0, False), (0.5, True)], "min": [(0.5, False), (2.0, True)],
             "window": [(2.0, False), (0.5, False), (1.0, True)],
             "between": [(2.0, False), (0.5, False), (1.0, True)]}[row.sense]
    for factor, ok in cases:
        rep = check.evaluate(set_value(full_records(table), row, c, s, centre * factor, table=table), table)
        assert rep.verdict(row.key, c, s) is ok, (factor, ok)


def test_every_case_of_a_cell_is_judged():
    """A cell with several cases (a tap at an output voltage) fails when one case
    misses, and the unmet entry names that case."""
    t = TABLES["bias"]
    row = t.rows["tap_current"]
    c, s = cells_of(row, t)[0]
    recs = [r for r in full_records(t) if not (r["row"] == row.key and (r["corner"], r["stage"]) == (c, s))]
    mid = good_value(row)
    recs += [{"row": row.key, "corner": c, "stage": s, "case": f"t{k}@0.8V", "value": mid} for k in range(4)]
    assert check.evaluate(recs, t).verdict(row.key, c, s) is True
    recs[-1]["value"] = row.limit[1] * 1.01
    rep = check.evaluate(recs, t)
    assert rep.verdict(row.key, c, s) is False
    assert any(u.row == row.key and "t3@0.8V" in u.reason and u.block == "bias" for u in rep.unmet)
    recs.append(dict(recs[-1]))         # the same case twice is an error
    with pytest.raises(check.FiguresError):
        check.evaluate(recs, t)


def test_enc_twice_the_limit_fails():
    enc = TABLE.rows["enc"]
    c, s = REQUIRED[0]
    rep = check.evaluate(set_value(full_records(), enc, c, s, 2 * enc.limit), TABLE)
    assert rep.verdict("enc", c, s) is False and "enc" in rep.unmet_rows()


@pytest.mark.parametrize("bad", [float("nan"), None, float("inf")])
def test_a_value_that_is_not_a_number_fails(bad):
    row = GATED[0]
    c, s = REQUIRED[0]
    recs = full_records()
    for r in recs:
        if r["row"] == (row.derived_from or row.key) and (r["corner"], r["stage"]) == (c, s):
            r["value"] = bad
    rep = check.evaluate(recs, TABLE)
    assert rep.verdict(row.key, c, s) is False


# ------------------------------------------------------------ derived rows
def test_dynamic_range_is_full_scale_over_enc():
    dr = TABLE.rows["dynamic_range"]
    assert dr.derived_from == "enc"
    br = REQUEST.by_text(dr.text)
    assert (dr.full_scale_fC, "fC") == br.full_scale
    assert check.electrons(dr.full_scale_fC) == pytest.approx(electrons(br.full_scale[0]), rel=1e-12)
    c, s = REQUIRED[0]
    for enc in (150.0, 250.0, 300.0, 320.0):
        rep = check.evaluate(set_value(full_records(), TABLE.rows["enc"], c, s, enc), TABLE)
        (res,) = rep.cell("dynamic_range", c, s)
        assert res.value == pytest.approx(electrons(dr.full_scale_fC) / enc, rel=1e-12)
        assert res.ok is (electrons(dr.full_scale_fC) / enc >= dr.limit)


def test_planted_swapped_dynamic_range_formula_fails(monkeypatch):
    # ENC / full scale instead of full scale / ENC: the row must fail
    monkeypatch.setitem(check.FORMULAS, "full_scale_over",
                        lambda v, row: v / check.electrons(row.full_scale_fC))
    rep = check.evaluate(full_records(), TABLE)
    c, s = REQUIRED[0]
    assert rep.verdict("dynamic_range", c, s) is False
    assert "dynamic_range" in rep.unmet_rows()


def test_reported_dynamic_range_must_agree_with_enc():
    c, s = REQUIRED[0]
    recs = full_records()
    enc = next(r["value"] for r in recs if r["row"] == "enc" and (r["corner"], r["stage"]) == (c, s))
    fs = electrons(TABLE.rows["dynamic_range"].full_scale_fC)
    # a bench that swapped the ratio and scaled it up still passes ">= 400" on its own
    recs.append({"row": "dynamic_range", "corner": c, "stage": s, "value": 1e6 * enc / fs})
    rep = check.evaluate(recs, TABLE)
    assert rep.verdict("dynamic_range", c, s) is False
    recs[-1]["value"] = fs / enc
    assert check.evaluate(recs, TABLE).verdict("dynamic_range", c, s) is True


# ------------------------------------------------------------ unmet list and release
@pytest.mark.parametrize("row", GATED, ids=ids(GATED))
@pytest.mark.parametrize("cell", REQUIRED, ids=[f"{c}/{s}" for c, s in REQUIRED])
def test_missing_measurement_is_listed_not_measured(row, cell):
    recs = drop(full_records(), row.derived_from or row.key, *cell)
    rep = check.evaluate(recs, TABLE)
    assert any(u.row == row.key and (u.corner, u.stage) == cell and u.reason == "not measured"
               for u in rep.unmet)
    assert rep.exit_status == 0          # not released: listed, not failing
    released = dataclasses.replace(TABLE, released=True)
    assert check.evaluate(recs, released).exit_status == 1


@pytest.mark.parametrize("row", [r for r in GATED if r.key in MC.get("rows", [])],
                         ids=ids([r for r in GATED if r.key in MC.get("rows", [])]))
def test_missing_monte_carlo_runs_are_not_measured(row):
    recs = [r for r in full_records() if not (r["row"] == row.key and r.get("run") == MC["runs"] - 1)]
    rep = check.evaluate(recs, TABLE)
    assert any(u.row == row.key and u.corner == MC["corner"] and u.reason.startswith("not measured")
               for u in rep.unmet)


def test_released_table_fails_on_a_miss_and_unreleased_lists_it():
    assert TABLE.released is False
    enc = TABLE.rows["enc"]
    recs = set_value(full_records(), enc, *REQUIRED[-1], enc.limit * 1.1)
    rep = check.evaluate(recs, TABLE)
    assert "enc" in rep.unmet_rows() and rep.exit_status == 0
    assert "UNMET" in check.format_report(rep) and "enc @" in check.format_report(rep)
    rel = dataclasses.replace(TABLE, released=True)
    assert check.evaluate(recs, rel).exit_status == 1
    assert check.evaluate(full_records(), rel).exit_status == 0


@pytest.mark.parametrize("row", [r for r in STRETCH if r.sense != "measure"],
                         ids=ids([r for r in STRETCH if r.sense != "measure"]))
def test_stretch_rows_never_gate(row):
    rel = dataclasses.replace(TABLE, released=True)
    recs = full_records()
    bad = {"max": lambda: 1.5 * row.limit, "min": lambda: row.limit / 1.5,
           "window": lambda: 1.5 * row.limit,
           "range": lambda: [1.5 * row.limit[0], 0.9 * row.limit[1]]}[row.sense]()
    c, s = REQUIRED[0]
    if row.derived_from:
        # the source row stays met; only the stretch figure misses
        src = TABLE.rows[row.derived_from]
        v = INVERSE[row.formula](bad, row)
        assert check.judge(src, v)[0] is not False
        set_value(recs, src, c, s, v)
    else:
        recs.append({"row": row.key, "corner": c, "stage": s, "value": bad})
    rep = check.evaluate(recs, rel)
    assert rep.verdict(row.key, c, s) is False
    assert rep.unmet == [] and rep.exit_status == 0
    assert "stretch, not gated" in check.format_report(rep)


def test_measured_only_rows_are_printed():
    recs = full_records()
    c, s = REQUIRED[0]
    for row in STRETCH:
        if row.sense == "measure":
            recs.append({"row": row.key, "corner": c, "stage": s, "value": 12.345})
    out = check.format_report(check.evaluate(recs, TABLE))
    for row in ROWS:
        assert re.search(rf"^{row.key}\s", out, re.M), row.key
    assert out.count("12.35") >= len([r for r in STRETCH if r.sense == "measure"])


@pytest.mark.parametrize("bad", [{"row": "no_such_row"}, {"corner": "no_such_corner"},
                                 {"stage": "during"}])
def test_malformed_records_are_refused(bad):
    recs = full_records()
    recs[0] = {**recs[0], **bad}
    with pytest.raises(check.FiguresError):
        check.evaluate(recs, TABLE)


def test_figures_file_forms(tmp_path):
    recs = full_records()
    for data in (recs, {"records": recs}):
        f = tmp_path / "f.json"
        f.write_text(json.dumps(data))
        assert check.read_figures(f) == recs
    f.write_text(json.dumps({"rows": recs}))
    with pytest.raises(check.FiguresError):
        check.read_figures(f)


# ------------------------------------------------------------ limits never change
def with_fields(table, key, **fields):
    raw = copy.deepcopy(table.raw)
    raw["rows"][key].update(fields)
    return raw


@pytest.mark.parametrize("table,row", ALL_GATED, ids=tids(ALL_GATED))
def test_no_revision_path(table, row):
    """A table that carries a limit of its own, a revised tolerance, or the fields of
    a revision is refused, whatever the factor or the reason."""
    fig = row.figure
    scaled = lambda k: [x * k for x in fig] if isinstance(fig, list) else fig * k
    tries = [dict(limit=scaled(k)) for k in (2.0, 1.01, 0.5)] + [dict(limit=fig)]
    tries += [dict(revised_reason="hand analysis, milestone 1"), dict(request_figure=fig),
              dict(limit=scaled(1.5), revised_reason="hand analysis", request_figure=fig)]
    if row.sense == "window":
        tries.append(dict(limit_tolerance=row.tolerance * 2))
    for fields in tries:
        with pytest.raises(tablemod.SpecError, match="limits never change"):
            tablemod.from_dict(with_fields(table, row.key, **fields), table.path)
    # a request row whose figure was changed is a difference from the request
    if row.from_request:
        t = tablemod.from_dict(with_fields(table, row.key, figure=scaled(1.01)), table.path)
        diffs = tablemod.compare_with_request({**TABLES, table.block: t}, REQUEST)
        assert any(d.startswith(f"{table.block}.{row.key}: figure") for d in diffs), diffs


def test_spec_code_has_no_revision_path():
    """The spec code carries no factor-2 allowance and no revision fields."""
    src = (REPO / "necsa" / "spec" / "table.py").read_text() + (REPO / "necsa" / "spec" / "check.py").read_text()
    assert "MAX_REVISION" not in src and ".revised" not in src
    assert not {"limit", "limit_tolerance", "revised_reason", "request_figure"} & set(tablemod.Row.__dataclass_fields__)


# ------------------------------------------------------------ CLI
# one item, built in any checkout: the figures' part of the unmet list alone
ONE_BUILT = REPO / "tests" / "cases" / "deliverables_one_built.toml"


def run_cli(tmp_path, recs, toml_text=None):
    fig = tmp_path / "figures.json"
    fig.write_text(json.dumps({"records": recs}))
    cmd = [sys.executable, "-m", "necsa.spec.check", str(fig), "--request", str(REQUEST_PATH),
           "--deliverables", str(ONE_BUILT), "--faults", "none"]
    tp = TABLE.path
    if toml_text is not None:
        tp = tmp_path / "channel.toml"
        tp.write_text(toml_text)
    cmd += ["--table", str(tp)]
    return subprocess.run(cmd, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_cli_exit_status(tmp_path):
    text = TABLE.path.read_text()
    assert re.search(r"^released = false$", text, re.M)
    released = re.sub(r"^released = false$", "released = true", text, flags=re.M)
    enc = TABLE.rows["enc"]
    miss = set_value(full_records(), enc, *REQUIRED[0], 2 * enc.limit)

    p = run_cli(tmp_path, full_records())
    assert p.returncode == 0, p.stderr
    assert "UNMET (one list): none" in p.stdout
    for label, _ in TABLE.columns():
        assert label in p.stdout

    p = run_cli(tmp_path, miss)
    assert p.returncode == 0 and "enc @" in p.stdout           # listed, not failing

    p = run_cli(tmp_path, miss, released)
    assert p.returncode == 1 and "enc @" in p.stdout

    p = run_cli(tmp_path, full_records(), released)
    assert p.returncode == 0, p.stdout + p.stderr

    # a table drifted from the request is an error, not a verdict
    pair = f"figure = {enc.figure}\n"
    drift = text.replace(pair, f"figure = {enc.figure * 2}\n", 1)
    assert drift != text
    p = run_cli(tmp_path, full_records(), drift)
    assert p.returncode == 2 and "request" in p.stderr


@pytest.mark.parametrize("table,row", [x for x in ALL_GATED if x[0].block != "channel"],
                         ids=tids([x for x in ALL_GATED if x[0].block != "channel"]))
def test_missing_measurement_of_a_block_row_is_listed(table, row):
    for cell in some_cells(row, table):
        rep = check.evaluate(drop(full_records(table), row.key, *cell), table)
        assert any(u.row == row.key and (u.corner, u.stage) == cell and u.reason.startswith("not measured")
                   and u.block == table.block for u in rep.unmet), cell


def test_one_unmet_list_over_the_blocks():
    """Records of both blocks go to their own tables; the printed report has one
    unmet list naming each entry's block, and a record of no block is refused."""
    recs = [dict(r, block=b) for b, t in TABLES.items() for r in full_records(t)]
    reps = check.evaluate_all(recs, TABLES)
    assert [r.table.block for r in reps] == list(TABLES) and all(r.unmet == [] for r in reps)
    tap = TABLES["bias"].rows["tap_current"]
    c, s = cells_of(tap, TABLES["bias"])[0]
    for r in recs:
        if r["block"] == "bias" and r["row"] == "tap_current" and (r["corner"], r["stage"]) == (c, s):
            r["value"] = tap.limit[0] * 0.9
    enc = TABLE.rows["enc"]
    for r in recs:
        if r["block"] == "channel" and r["row"] == "enc" and (r["corner"], r["stage"]) == REQUIRED[0]:
            r["value"] = enc.limit * 1.1
    reps = check.evaluate_all(recs, TABLES)
    out = check.format_report(reps)
    assert out.count("UNMET (one list):") == 1
    assert f"bias: tap_current @ {c}/{s}" in out and f"channel: enc @ {REQUIRED[0][0]}/{REQUIRED[0][1]}" in out
    with pytest.raises(check.FiguresError):
        check.evaluate_all([{k: v for k, v in recs[0].items() if k != "block"}], TABLES)
    with pytest.raises(check.FiguresError):
        check.evaluate_all([dict(recs[0], block="nokit")], TABLES)


def test_cli_every_block(tmp_path):
    """Without --table the CLI checks every block's table (and the whole request): records
    carry their block; one released table with a miss fails, an unreleased one lists it."""
    recs = [dict(r, block=b) for b, t in TABLES.items() for r in full_records(t)]
    fig = tmp_path / "figures.json"
    fig.write_text(json.dumps({"records": recs}))
    cmd = [sys.executable, "-m", "necsa.spec.check", str(fig), "--request", str(REQUEST_PATH),
           "--deliverables", str(ONE_BUILT), "--faults", "none"]
    p = subprocess.run(cmd, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
    assert "block=bias" in p.stdout and "block=channel" in p.stdout and "UNMET (one list): none" in p.stdout
    # the bias block released with a tap current just under its window
    tap = TABLES["bias"].rows["tap_current"]
    c, s = cells_of(tap, TABLES["bias"])[0]
    for r in recs:
        if r["block"] == "bias" and r["row"] == "tap_current" and (r["corner"], r["stage"]) == (c, s):
            r["value"] = tap.limit[0] * 0.995
    fig.write_text(json.dumps({"records": recs}))
    p = subprocess.run(cmd, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0 and f"bias: tap_current @ {c}/{s}" in p.stdout
    rel = tmp_path / "bias.toml"
    rel.write_text(re.sub(r"^released = false$", "released = true", TABLES["bias"].path.read_text(), flags=re.M))
    p = subprocess.run(cmd + ["--table", str(rel), "--table", str(TABLE.path)], cwd=REPO, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 1 and "FAILS (released)" in p.stdout, p.stdout[-2000:] + p.stderr
