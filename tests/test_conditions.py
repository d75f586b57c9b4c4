"""What the main job actually ran, read back from its ngspice decks, against the spec:
the corner sections, temperatures, supplies, leakage currents, the netlists of each
point (the channel's system bench: the channel and the bias block, both at the
post-layout point's wire-RC corner) and the RC factors in them, the INL charges and
the Monte Carlo's count and seed. The limits the report applied are the spec's, and
the spec's rows are the request's (tests/test_spec.py)."""
import json
import re
from pathlib import Path

import pytest

from necsa.benches.suite import INL_CHARGES_FC
from necsa.signoff import rc_corners
from necsa.spec import check
from necsa.spec.table import point_name

from conftest import block_figures


def deck_facts(sp: Path, text: str = None) -> dict:
    """The conditions one ngspice deck sets, read from its text."""
    text = text if text is not None else sp.read_text()
    libs = dict(re.findall(r"^\.lib\s+(\S+)\.lib\s+(\S+)\s*$", text, re.M))
    leak = re.search(r"^Ileak\s+in\s+0\s+DC\s+(\S+)\s*$", text, re.M)
    return {"libs": libs,
            "temp": float(re.search(r"^\.temp\s+(\S+)\s*$", text, re.M).group(1)),
            "vdd": float(re.search(r"^Vdd\s+vdd\s+0\s+(?:DC\s+)?(\S+)", text, re.M).group(1)),
            "leak_nA": float(leak.group(1)) * 1e9 if leak else 0.0,
            "dut": re.search(r"^\.include\s+(\S+)\s*$", text, re.M).group(1),
            # the netlists; a point's solved op comes in as an op.nodeset file
            "includes": [x for x in re.findall(r"^\.include\s+(\S+)\s*$", text, re.M)
                         if not x.endswith(".nodeset")],
            "nodeset": next(iter(re.findall(r"^\.include\s+(\S+\.nodeset)\s*$", text, re.M)), None),
            "vddb": (lambda m: float(m.group(1)) if m else None)(
                re.search(r"^Vddb\s+vddb\s+0\s+(?:DC\s+)?(\S+)", text, re.M)),
            "seed": (lambda m: int(m.group(1)) if m else None)(re.search(r"^setseed\s+(\d+)", text, re.M))}


def decks(run_dir: Path) -> list:
    return sorted(Path(run_dir).rglob("*.sp"))


@pytest.fixture(scope="module")
def ran(flow_run):
    return json.loads(flow_run["ran"].read_text())


def test_points_run_are_the_spec_points(ran, table):
    assert list(ran["pre"]) == [p.name for p in table.short_set() + table.leakage_points()]
    assert list(ran["post"]) == [p.name for p in table.post_points()]


@pytest.mark.parametrize("stage", ["pre", "post"])
def test_every_deck_runs_its_point(ran, table, stage):
    """Each deck of each point sets that point's sections, temperature, supply and
    leakage, and includes the netlist of its stage (post: the point's RC corner)."""
    n = 0
    for name, info in ran[stage].items():
        pt = table.points[name]
        ds = decks(Path(info["run_dir"]))
        assert ds, name
        for sp in ds:
            f = deck_facts(sp)
            assert f["libs"] == pt.sections, sp
            assert f["temp"] == pt.temp_C and f["vdd"] == pytest.approx(pt.vdd_V, abs=1e-12), sp
            assert f["leak_nA"] == pytest.approx(pt.leak_nA or 0.0, abs=1e-9), sp
            # the point's name says the same, built from the deck alone
            leak = pt.leak_nA if pt.role == "leakage" else None
            assert point_name(f["libs"]["cornerMOSlv"], f["libs"]["cornerRES"], f["libs"]["cornerCAP"],
                              f["temp"], f["vdd"], leak) == name
            # the system bench: the channel, then the bias block feeding it, at one RC corner,
            # the bias block on its own source at the point's supply
            names = [Path(x).name for x in f["includes"]]
            if stage == "post":
                rc = table.rc_corner(pt)
                assert names == [f"necsa_channel_pex_{rc}.spice", f"necsa_bias_pex_{rc}.spice"], sp
            else:
                assert names == ["necsa_channel.spice", "necsa_bias.spice"], sp
            assert f["vddb"] == pytest.approx(pt.vdd_V, abs=1e-12), sp
            n += 1
    assert n > 0


@pytest.mark.parametrize("stage", ["pre", "post"])
def test_solver_of_every_deck(ran, stage):
    """KLU on the extracted DUT (post-layout), for every deck but .noise, which ngspice
    runs only with its default solver; the schematic (pre-layout) decks keep the
    default (doc/adr/0014)."""
    seen = set()
    for name, info in ran[stage].items():
        for sp in decks(Path(info["run_dir"])):
            text = sp.read_text()
            klu = bool(re.search(r"^\.options klu\s*$", text, re.M))
            noise = bool(re.search(r"^noise ", text, re.M))
            assert klu == (stage == "post" and not noise), sp
            seen.add((klu, noise))
    assert seen == ({(True, False), (False, True)} if stage == "post" else {(False, False), (False, True)})


@pytest.mark.parametrize("stage", ["pre", "post"])
def test_benches_start_from_the_points_op(ran, stage):
    """A point with several benches solves its op once (op/op.sp: the frame of its
    benches) and every other deck of the point includes it as .nodeset: their ops
    then converge without the gmin or source stepping the op run needed. A point
    with one bench solves its own (doc/adr/0014)."""
    shared = 0
    for name, info in ran[stage].items():
        d = Path(info["run_dir"])
        benches = [sp for sp in decks(d) if sp.parent.name != "op"]
        op, ns = d / "op" / "op.sp", d / "op" / "op.nodeset"
        if len(benches) == 1:
            assert not op.exists() and deck_facts(benches[0])["nodeset"] is None, name
            continue
        shared += 1
        assert ns.exists() and ns.read_text().count("\n.nodeset v(") > 20, name
        f_op = deck_facts(op)
        assert f_op["nodeset"] is None
        assert "stepping" in op.with_suffix(".out").read_text(), name      # the op from scratch
        for sp in benches:
            f = deck_facts(sp)
            assert Path(f["nodeset"]) == ns.resolve(), sp
            for k in ("libs", "temp", "vdd", "leak_nA", "includes", "vddb"):
                assert f[k] == f_op[k], (sp, k)
            out = sp.with_suffix(".out").read_text()
            assert "gmin stepping" not in out and "source stepping" not in out, sp
    assert shared >= 9


def test_inl_transients_stop_after_the_peak(ran, table, flow_run):
    """An INL transient, and a point's step-charge transient, stops INL_AFTER_PULSE_S
    after its pulse, past the latest peak of the run at every point and stage (a
    shorter run, the same amplitude)."""
    from necsa.benches.suite import INL_AFTER_PULSE_S
    raw = json.loads(flow_run["raw"].read_text())
    for stage in ("pre", "post"):
        for name, info in ran[stage].items():
            tr = raw[stage][f"{name}/tran"]
            # the step-charge transient (leakage points too) stops as long after its pulse
            step = (Path(info["run_dir"]) / "tran" / "tran.sp").read_text()
            stop = float(re.search(r"^tran \S+ (\S+)", step, re.M).group(1))
            t0 = float(re.search(r"PULSE\(0 \S+ (\S+)", step).group(1))
            assert stop == pytest.approx(t0 + INL_AFTER_PULSE_S)
            assert not tr["pulse"] or stop > tr["t_centroid"] + tr["t_peak"] + 1e-6, (name, stage)
            if table.points[name].role == "leakage":
                continue
            (sp,) = decks(Path(info["run_dir"]) / "inl")        # every charge in one run
            text = sp.read_text()
            stops = [float(x) for x in re.findall(r"^tran \S+ (\S+)", text, re.M)]
            starts = [float(x) for x in re.findall(r"(?:PULSE\(|@iq\[pulse\] = \[ )0 \S+ (\S+)", text)]
            assert len(stops) == len(starts) == len(INL_CHARGES_FC), sp
            for stop, t0 in zip(stops, starts):
                assert stop == pytest.approx(t0 + INL_AFTER_PULSE_S)
                assert stop > tr["t_centroid"] + tr["t_peak"] + 1e-6, (name, stage)


def test_inl_charges_span_the_request_range(ran, table):
    lo, hi = table.conditions["inl_range_fC"]
    assert min(INL_CHARGES_FC) == lo and max(INL_CHARGES_FC) == hi
    lo2, hi2 = min(table.pvt["sweep_inl_fC"]), max(table.pvt["sweep_inl_fC"])
    assert (lo2, hi2) == (lo, hi)
    for name, info in ran["pre"].items():
        if table.points[name].role == "leakage":
            continue
        (sp,) = decks(Path(info["run_dir"]) / "inl")
        got = [float(v) * 1e15 for v in re.findall(r"^RESULT q\.\d+ (\S+)", sp.with_suffix(".out").read_text(), re.M)]
        assert got == pytest.approx(list(INL_CHARGES_FC), rel=1e-6), name


def test_monte_carlo_decks(ran, table, flow_run):
    mc = table.montecarlo
    assert ran["mc"]["runs"] == mc["runs"] and ran["mc"]["seed"] == mc["seed"]
    seeds = []
    for sp in decks(flow_run["runs"] / "mc"):
        f = deck_facts(sp)
        assert f["libs"] == mc["sections"]
        assert [Path(x).name for x in f["includes"]] == ["necsa_channel_mm.spice", "necsa_bias_mm.spice"], sp
        assert f["temp"] == table.conditions["temperature_C"] and f["vdd"] == table.conditions["vdd_V"]
        seeds.append(f["seed"])
    assert sorted(seeds) == list(range(mc["seed"], mc["seed"] + mc["runs"]))


def test_rc_corner_netlists_carry_the_spec_factors(flow_run, table):
    """Each RC-corner netlist the post stage ran is the extracted one with wire R,
    C to ground and coupling C scaled by the spec's factors (totals, from the files)."""
    base = flow_run["pex"] / "necsa_channel_pex.spice"
    tot0 = rc_corners.scale_netlist(base, flow_run["root"] / "rc_check_nom.spice", 1.0, 1.0, 1.0)["before"]
    used = {table.rc_corner(p) for p in table.post_points()}
    for rc in used:
        f = table.extraction["rc_corners"][rc]
        got = rc_corners.scale_netlist(flow_run["pex"] / f"necsa_channel_pex_{rc}.spice",
                                       flow_run["root"] / f"rc_check_{rc}.spice", 1.0, 1.0, 1.0)["before"]
        assert got["r_ohm"] == pytest.approx(tot0["r_ohm"] * f["r"], rel=1e-6), rc
        assert got["c_ground_F"] == pytest.approx(tot0["c_ground_F"] * f["c_ground"], rel=1e-6), rc
        assert got["c_coupling_F"] == pytest.approx(tot0["c_coupling_F"] * f["c_coupling"], rel=1e-6), rc


def test_spec_rc_factors_are_the_kit_derivation(table):
    derived = rc_corners.rc_corners(decimals=3)
    assert table.extraction["rc_corners"] == derived


@pytest.mark.parametrize("block", ["channel", "bias"])
def test_report_applies_the_spec_limits(flow_run, block):
    """The limit column the report printed is the spec's, for every row of each block."""
    from necsa.spec import table as spectable
    table = spectable.load(block=block)
    text = block_figures(flow_run["report"].read_text(), block)
    for row in table.rows.values():
        line = next(ln for ln in text.splitlines() if ln.startswith(row.key + " "))
        assert row.limit_text() in line, row.key
        assert (row.figure_text() if row.from_request else " - ") in line, row.key
        if row.gated:
            assert check.judge(row, row.edges()[row.sides()[0]])[0]


# ------------------------------------------------------------------ the bias block
def test_bias_table_shares_the_channels_grid_and_rc_corners(table, bias_table):
    for k in ("cornerMOSlv", "rc_pairings", "temperatures_C", "supplies_V", "typical"):
        assert bias_table.pvt[k] == table.pvt[k], k
    assert bias_table.extraction["rc_corners"] == table.extraction["rc_corners"]
    assert bias_table.extraction["rc_pairs"] == table.extraction["rc_pairs"]
    # the drift row reaches 125 C beyond the grid; the start-up runs at its ends
    assert min(bias_table.drift["temperatures_C"]) == min(table.pvt["temperatures_C"])
    assert max(bias_table.drift["temperatures_C"]) == 125.0
    assert bias_table.startup["temperatures_C"] == [-40.0, 27.0, 125.0]
    assert bias_table.startup["ramps_s"] == [1e-6, 1e-4, 1e-2]


def _bias_deck(sp: Path) -> dict:
    text = sp.read_text()
    pwl = re.search(r"^Vdd\s+vdd\s+0\s+PWL\(0 0 (\S+) (\S+)\)", text, re.M)
    # a ramp's deck: read its supply from the PWL, the rest as any deck
    f = deck_facts(sp, text.replace(pwl.group(0), f"Vdd vdd 0 {pwl.group(2)}") if pwl else None)
    f["ramp"] = float(pwl.group(1)) if pwl else None
    f["ic_vp"] = (lambda m: float(m.group(1)) if m else None)(re.search(r"v\(x1\.vp\)=(\S+)", text))
    return f


@pytest.mark.parametrize("stage", ["pre", "post"])
def test_bias_decks_run_their_points(bias_run, bias_table, stage):
    ran = json.loads(bias_run["ran"].read_text())[stage]
    want_dc = bias_table.pvt_grid() if stage == "pre" else bias_table.short_set()
    assert list(ran["dc"]) == [p.name for p in want_dc]
    for name, info in ran["dc"].items():
        pt = bias_table.points[name]
        (sp,) = decks(Path(info["run_dir"]))            # the corner's deck
        f = _bias_deck(sp)
        assert f["libs"] == pt.sections, sp
        # its index'th set of analyses sets the point's temperature and supply first,
        # and its results are the ones with that index
        k = info["index"]
        sets = re.findall(r"^option temp=(\S+)\nalter vdd dc = (\S+)$", sp.read_text(), re.M)
        assert (float(sets[k][0]), float(sets[k][1])) == (pt.temp_C, pytest.approx(pt.vdd_V, abs=1e-12)), sp
        blocks = re.split(r"^option temp=", sp.read_text(), flags=re.M)[1:]
        assert all(f'echo "RESULT {k}.' in ln for ln in blocks[k].splitlines() if 'echo "RESULT' in ln), sp
        name_dut = Path(f["dut"]).name
        assert name_dut == ("necsa_bias.spice" if stage == "pre"
                            else f"necsa_bias_pex_{bias_table.rc_corner(pt)}.spice"), sp
    assert [n for n in ran["startup"]] == [p.name for p in bias_table.startup_points()]
    for pt in bias_table.startup_points():
        info = ran["startup"][pt.name]
        tran = _bias_deck(Path(info["run_dir"]) / "tran" / "tran.sp")
        assert tran["libs"] == pt.sections and tran["temp"] == pt.temp_C
        # the band's centre: the DC op the runs at this corner and temperature share
        op = _bias_deck(Path(info["run_dir"]).parent.parent / "startup_op" / pt.name.rsplit(".", 1)[0] / "op.sp")
        assert (op["libs"], op["temp"], op["dut"]) == (pt.sections, pt.temp_C, tran["dut"]), pt.name
        assert op["vdd"] == pytest.approx(bias_table.conditions["vdd_V"], abs=1e-12)
        assert tran["vdd"] == pytest.approx(bias_table.conditions["vdd_V"], abs=1e-12)
        if pt.mode == "ramp":
            assert tran["ramp"] == pytest.approx(pt.ramp_s, rel=1e-6), pt.name
        else:
            assert tran["ramp"] is None
            assert tran["ic_vp"] == (pytest.approx(pt.vdd_V) if pt.mode == "zero_state" else 0.0), pt.name


def test_bias_monte_carlo_decks(bias_run, bias_table):
    mc = bias_table.montecarlo
    ran = json.loads(bias_run["ran"].read_text())["mc"]
    assert ran["runs"] == mc["runs"] and ran["seed"] == mc["seed"]
    seeds = []
    for sp in decks(bias_run["runs"] / "mc"):
        f = deck_facts(sp)
        assert f["libs"] == mc["sections"] and Path(f["dut"]).name == "necsa_bias_mm.spice"
        seeds.append(f["seed"])
    assert sorted(seeds) == list(range(mc["seed"], mc["seed"] + mc["runs"]))
