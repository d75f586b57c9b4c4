"""Gates that cannot run fail: for each gate of the main job and the report, its input
removed and its input garbled (truncated, an unparsable line, an expected item
missing), each failing with the name of what is missing. The block-level inputs are
planted on copies of this run's outputs (the main job's build folder) where the gate
reads a file of the run; the rest on made-up inputs of the same form."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from necsa import ROOT
from necsa.spec import table as tablemod

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_single_item import _BiasChecks, _ChannelChecks, _lyrdb, fake_drc  # noqa: E402

CHANNEL = tablemod.load(block="channel")


def _truncate(path: Path, keep=0.5):
    data = path.read_bytes()
    path.write_bytes(data[: int(len(data) * keep)])
    return path


# ------------------------------------------------------------------ DRC
def _fake_drc(monkeypatch, tmp_path, write, rc):
    return fake_drc(monkeypatch, tmp_path, write, lambda: rc)


@pytest.mark.parametrize("case,rc,why", [
    ("no lyrdb", 0, "left no .lyrdb"),
    ("truncated", 0, "does not load"),
    ("crash", 2, "a crash, not a verdict"),
    ("violations said, no item", 1, "exited 1 but the databases hold 0 items"),
    ("items, exit 0", 0, "exited 0 but the databases hold 1 items"),
    ("no rule", 0, "lists no rule"),
])
def test_drc_that_cannot_run_fails(monkeypatch, tmp_path, case, rc, why):
    def write(d):
        f = d / "necsa_channel_necsa_channel_full.lyrdb"
        if case == "no lyrdb":
            return
        if case == "no rule":
            import klayout.rdb as rdb
            rdb.ReportDatabase("DRC").save(str(f))
            return
        _lyrdb(f, {"M3.b": 1} if case == "items, exit 0" else {})
        if case == "truncated":
            _truncate(f)
    drc, gds = _fake_drc(monkeypatch, tmp_path, write, rc)
    with pytest.raises(drc.DrcError, match=why):
        drc.run_drc(gds, tmp_path / "drc")


def test_drc_result_of_this_run_truncated_fails(flow_run, tmp_path):
    from necsa.signoff import drc
    src = sorted((flow_run["dir"] / "drc").glob("*.lyrdb"))[0]
    assert drc.count_lyrdb(src) == {} and len(drc.categories(src)) > 800
    copy = _truncate(Path(shutil.copy(src, tmp_path / src.name)), 0.3)
    with pytest.raises(drc.DrcError, match="does not load"):
        drc.count_lyrdb(copy)
    (tmp_path / "empty.lyrdb").write_text("")
    with pytest.raises(drc.DrcError, match="missing or empty"):
        drc.categories(tmp_path / "empty.lyrdb")


# ------------------------------------------------------------------ LVS and the layout check
def test_lvs_database_of_this_run_garbled_or_missing_fails(flow_run, tmp_path):
    from necsa.signoff import lvs, matching
    from necsa.blocks import BLOCKS
    src = sorted((flow_run["dir"] / "lvs").glob("*.lvsdb"))[0]
    copy = _truncate(Path(shutil.copy(src, tmp_path / src.name)), 0.4)
    with pytest.raises(lvs.LvsError, match="cannot read"):
        lvs.read_lvsdb(copy, top="necsa_channel")
    blk = BLOCKS["channel"]
    with pytest.raises(matching.CheckError, match="is missing"):
        matching.check(flow_run["gds"], blk.match_groups(), tmp_path / "none.lvsdb", blk.netlist().devices)
    with pytest.raises(Exception):
        matching.check(flow_run["gds"], blk.match_groups(), copy, blk.netlist().devices)


def test_layout_check_of_a_truncated_gds_fails(flow_run, tmp_path):
    from necsa.signoff import matching
    from necsa.blocks import BLOCKS
    blk = BLOCKS["channel"]
    lvsdb = sorted((flow_run["dir"] / "lvs").glob("*.lvsdb"))[0]
    gds = _truncate(Path(shutil.copy(flow_run["gds"], tmp_path / "necsa_channel.gds")), 0.5)
    with pytest.raises(Exception):
        matching.check(gds, blk.match_groups(), lvsdb, blk.netlist().devices)


def test_lvs_compare_of_a_parameter_on_one_side_differs():
    from necsa.signoff.lvs import _differs
    d = {"keys": ["W", "L"], "lay": {"W": 1.0, "L": 2.0}, "sch": {"W": 1.0, "L": 2.0}}
    assert _differs(d) == []
    assert _differs(dict(d, sch={"W": 1.0})) == ["L"]
    assert _differs(dict(d, lay={"L": 2.0})) == ["W"]


# ------------------------------------------------------------------ the report's gates
def _copy_build(flow_run, bias_run, tmp_path):
    """A copy of this run's build folder's small files (no runs/, no pex/)."""
    root = tmp_path / "build"
    for p in (flow_run, bias_run):
        d = root / p["block"]
        d.mkdir(parents=True)
        for f in p["dir"].iterdir():
            if f.is_file():
                shutil.copy(f, d / f.name)
    shutil.copy(flow_run["root"] / "run.json", root / "run.json")
    return root


def test_signoff_failures_name_what_is_missing(flow_run, bias_run, tmp_path):
    from necsa.blocks.base import paths
    from necsa.flow import signoff_failures
    root = _copy_build(flow_run, bias_run, tmp_path)
    p = paths(root, "channel")
    assert signoff_failures(p) == []
    (p["dir"] / "matching.json").unlink()
    assert signoff_failures(p) == [f"no layout check of the matched groups ({p['dir'] / 'matching.json'})"]
    m = json.loads((flow_run["dir"] / "matching.json").read_text())
    m.update(ok=False, guard_ring_ok=False)
    (p["dir"] / "matching.json").write_text(json.dumps(m))
    assert signoff_failures(p) == ["layout check of the matched groups: guard_ring_ok"]
    so = json.loads(p["signoff"].read_text())
    del so["drc_items"]
    p["signoff"].write_text(json.dumps(so))
    assert signoff_failures(p)[0] == f"no complete sign-off record ({p['signoff']})"
    p["signoff"].unlink()
    assert signoff_failures(p)[0] == f"no complete sign-off record ({p['signoff']})"


@pytest.mark.parametrize("gone,says", [
    ("headroom.json", "MISSING: headroom pre"),
    ("enc_fit.json", "MISSING: the ENC fit"),
    ("window.json", "MISSING: the window bench"),
    ("faults.json", "MISSING: no planted-fault record"),
    ("raw.json", "MISSING: the pre-layout benches' record"),
])
def test_channel_report_gate_without_its_record_fails(flow_run, bias_run, tmp_path, gone, says):
    from necsa.blocks.base import paths
    from necsa.blocks.channel import BLOCK
    root = _copy_build(flow_run, bias_run, tmp_path)
    p = paths(root, "channel")
    (p["dir"] / gone).unlink()
    md, ok = BLOCK.sections(p, CHANNEL)
    assert not ok and any(says in ln for ln in md), [ln for ln in md if "MISSING" in ln]


def test_headroom_gate_with_a_point_missing_fails(flow_run, bias_run, tmp_path):
    from necsa.blocks.base import paths
    from necsa.blocks.channel import BLOCK
    root = _copy_build(flow_run, bias_run, tmp_path)
    p = paths(root, "channel")
    assert BLOCK.headroom_gate(p, CHANNEL)[1]
    hr = json.loads(p["headroom"].read_text())
    gone = CHANNEL.short_set()[2].name
    del hr["post"][gone]
    p["headroom"].write_text(json.dumps(hr))
    lines, ok = BLOCK.headroom_gate(p, CHANNEL)
    assert not ok and any(f"MISSING: headroom post {gone}" in ln for ln in lines), lines


def test_bias_report_gate_without_its_records_fails(flow_run, bias_run, tmp_path):
    from necsa.blocks.base import paths
    from necsa.blocks.bias import BLOCK
    root = _copy_build(flow_run, bias_run, tmp_path)
    p = paths(root, "bias")
    t = tablemod.load(block="bias")
    assert BLOCK.sections(p, t)[1]
    (p["dir"] / "faults.json").unlink()
    md, ok = BLOCK.sections(p, t)
    assert not ok and any("MISSING: no planted-fault record" in ln for ln in md)
    p["raw"].unlink()
    md, ok = BLOCK.sections(p, t)
    assert not ok and any("MISSING: the pre-layout benches' record" in ln for ln in md)


def test_window_never_explains_a_figure_not_measured():
    from necsa.benches import window
    pt = next(q for q in CHANNEL.short_set() if CHANNEL.rows["peaking"].explanation(q))
    vals = {r.key: None for r in CHANNEL.binding()}
    out = {k: v for k, _, v in window._judge(CHANNEL, pt, vals)}
    assert out["peaking"] == "FAIL" and all(v == "FAIL" for v in out.values())


# ------------------------------------------------------------------ independent checks
def test_bias_checks_name_a_missing_startup_run_and_mc(monkeypatch, tmp_path):
    from necsa.benches import bias_checks as bc
    c = _BiasChecks(tmp_path, monkeypatch)
    c.install()
    text, ok = c.report()
    assert ok, text
    raw = json.loads(c.p["raw"].read_text())
    gone = next(k for k in raw["post"] if k.endswith("/su"))
    del raw["post"][gone]
    raw["pre"]["mc"] = raw["pre"]["mc"][:3]
    c.p["raw"].write_text(json.dumps(raw))
    monkeypatch.setattr(c, "write", lambda: None)
    text, ok = bc.report(c.p, tablemod.load(block="bias"))
    assert not ok
    assert "MISSING start-up record" in text and gone.split("/")[0] in text
    assert "MISSING Monte Carlo runs: 3 of" in text
    del raw["post"]
    c.p["raw"].write_text(json.dumps(raw))
    text, ok = bc.report(c.p, tablemod.load(block="bias"))
    assert not ok and "MISSING the post stage's record" in text


def test_channel_checks_name_a_missing_point(monkeypatch, tmp_path):
    from necsa.benches import checks
    c = _ChannelChecks(tmp_path, monkeypatch)
    c.install()
    text, ok = c.report()
    assert ok, text
    raw = json.loads(c.p["raw"].read_text())
    gone = CHANNEL.short_set()[4].name
    del raw["pre"][f"{gone}/tran"]
    c.p["raw"].write_text(json.dumps(raw))
    monkeypatch.setattr(c, "write", lambda: None)
    text, ok = checks.report(c.p, CHANNEL)
    assert not ok and "MISSING transient record (pre)" in text and gone in text


def test_channel_checks_fail_without_the_budget_or_the_sweep(tmp_path, monkeypatch):
    """The noise budget's record absent, garbled or without tables, and the C_det
    sweep's records absent: each is a failing row (or an error naming the file),
    never a shorter list of checks that agree."""
    from necsa.benches import checks
    from necsa.blocks.base import RecordError
    w = _ChannelChecks(tmp_path, monkeypatch)
    w.install()
    w.write()
    f = w.p["dir"] / "noise_budget.json"
    f.unlink()
    rows = checks.budget_rows(w.p)
    assert [r[2] for r in rows] == ["MISSING noise budget record"] and not rows[0][5]
    f.write_text('{"missing": [], "tables": []}')
    rows = checks.budget_rows(w.p)
    assert [r[2] for r in rows] == ["MISSING noise budget tables"] and not rows[0][5]
    f.write_text('{"missing": ["post tt": ')
    with pytest.raises(RecordError):
        checks.budget_rows(w.p)
    # the sweep's records gone from raw.json: a failing MISSING row at typical
    w.write()
    raw = json.loads(w.p["raw"].read_text())
    del raw["pre"][f"{w.typ}/noise_c1"]
    w.p["raw"].write_text(json.dumps(raw))
    monkeypatch.setattr(w, "write", lambda: None)
    text, ok = w.report()
    assert not ok and "MISSING C_det sweep record (pre, typical)" in text


# ------------------------------------------------------------------ extraction
def test_extracted_netlist_garbled_fails(flow_run, tmp_path):
    from necsa.signoff import pex
    src = sorted((flow_run["dir"] / "pex" / "kpex").glob("*/necsa_channel_k25d_pex_netlist_reduced.spice"))[0]
    assert pex.library_check(src, "necsa_channel")["ok"]
    text = src.read_text().splitlines()
    i = next(k for k, ln in enumerate(text) if ln.startswith("Rred_"))
    bad = tmp_path / "bad_value.spice"
    bad.write_text("\n".join(text[:i] + [text[i].rsplit(" ", 1)[0] + " x12"] + text[i + 1:]) + "\n")
    r = pex.library_check(bad, "necsa_channel")
    assert not r["ok"] and "unparsable value" in r["why"], r
    cut = tmp_path / "no_subckt.spice"
    cut.write_text("\n".join(ln for ln in text if not ln.upper().startswith(".SUBCKT")) + "\n")
    assert not pex.library_check(cut, "necsa_channel")["ok"]
    assert pex.extraction_failures({"library_read": {"ok": True}}) == []
    assert pex.extraction_failures({"library_read": {"ok": True}, "geometry_mismatch": ["MD1: W"]}) == \
        ["geometry differs from the schematic: MD1: W"]
    assert pex.extraction_failures({"library_read": {"ok": True}, "missing_schematic": ["M1"]}) == \
        ["schematic devices not extracted: M1"]
    assert pex.extraction_failures({}) != []
    s = json.loads(sorted((flow_run["dir"] / "pex").glob("*_pex.summary.json"))[0].read_text())
    assert pex.extraction_failures(s) == [], s.get("geometry_mismatch")


def test_parasitic_of_zero_is_an_error(tmp_path):
    from necsa.signoff import pex
    assert "not positive" in pex.PexError("x: parasitic R1 a b 0 is not positive").args[0]
    text = ".SUBCKT t a b\nR1 a b 0\n.ENDS t\n"
    pins, devs, elems = pex.parse_subckt(text, "t")
    assert elems == [("R1", "a", "b", "0")]
    with pytest.raises(ValueError, match="unparsable value"):
        pex.parse_subckt(".SUBCKT t a b\nR1 a b 1k2x\n.ENDS t\n", "t")


# ------------------------------------------------------------------ simulator, request, deliverables
def test_a_non_numeric_result_of_ngspice_fails(monkeypatch, tmp_path):
    from necsa import kit, spice

    def fake(cmd, **kw):
        return subprocess.CompletedProcess(cmd, 0, "RESULT gain 1.5e-3\nRESULT amp oops\n", "")
    monkeypatch.setattr(kit, "have_tool", lambda n: n)
    monkeypatch.setattr(spice.subprocess, "run", fake)
    with pytest.raises(spice.SpiceError, match="RESULT amp 'oops'"):
        spice.run("* deck\n.end\n", tmp_path / "r")

    def nan(cmd, **kw):
        return subprocess.CompletedProcess(cmd, 0, "RESULT gain nan\n", "")
    monkeypatch.setattr(spice.subprocess, "run", nan)
    r = spice.run("* deck\n.end\n", tmp_path / "r2")
    assert r["gain"] != r["gain"]           # the bench's own NaN mark stays NaN: no figure passes on it


def test_a_binding_row_the_parser_cannot_read_is_refused():
    from necsa.spec import request as rq
    text = tablemod.load(block="channel").request_path().read_text()
    rq.parse(text)
    row = next(r for r in rq.parse(text).rows if r.kind == "binding")
    garbled = text.replace(row.text, row.text.replace(":", " is"), 1)
    with pytest.raises(ValueError, match="binding row without a figure"):
        rq.parse(garbled)


def test_evidence_without_run_json_is_never_fresh(tmp_path):
    from necsa.spec import deliverables as dl
    root = tmp_path / "build"
    (root / "channel").mkdir(parents=True)
    (root / "channel" / "necsa_channel.spice").write_text("* x\n")
    it = dl.Item("x", "Phase 2", "x", [{"kind": "file", "path": "channel/necsa_channel.spice"}])
    st = dl.evaluate([it], root)[0]
    assert st.built is False and "no run.json" in st.missing[0]
    (root / "run.json").write_text(json.dumps({"started": 0}))
    assert dl.evaluate([it], root)[0].built is True
    (root / "channel" / "necsa_channel.spice").write_text("")
    assert "empty" in dl.evaluate([it], root)[0].missing[0]


def test_spec_check_of_a_truncated_figures_file_fails(flow_run, tmp_path):
    fig = _truncate(Path(shutil.copy(flow_run["root"] / "figures.clean.json", tmp_path / "figures.json")), 0.5)
    p = subprocess.run([sys.executable, "-m", "necsa.spec.check", str(fig), "--build", str(flow_run["root"])],
                       cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 2 and "spec check error" in p.stderr, p.stderr[-500:]


def test_bias_short_set_check_with_a_grid_point_unmeasured_fails():
    """The worst grid points cannot be known when a binding grid row lacks a point."""
    from necsa.blocks.bias import short_set_check, short_set_text
    t = tablemod.load(block="bias")
    rows = [r for r in t.binding() if r.at and r.at.get("pre") == "grid"]
    good = []
    for pt in t.pvt_grid():
        for r in rows:
            lim = r.limit if not isinstance(r.limit, list) else sum(r.limit) / 2
            good.append({"row": r.key, "corner": pt.name, "stage": "pre", "value": float(lim) * 0.9})
    assert short_set_check(good, t)["unmeasured"] == []
    gone = t.pvt_grid()[7].name
    sc = short_set_check([x for x in good if not (x["corner"] == gone and x["row"] == rows[0].key)], t)
    assert not sc["ok"] and sc["unmeasured"] == [f"{rows[0].key}@{gone}"]
    assert "NOT MEASURED" in short_set_text(sc)


@pytest.mark.parametrize("name", ["faults.json", "enc_fit.json", "window.json", "headroom.json", "raw.json",
                                  "matching.json", "signoff.json"])
def test_a_garbled_record_of_this_run_fails_naming_it(flow_run, bias_run, tmp_path, name):
    """A record cut short (as a killed step leaves it): the report's gates refuse it,
    naming the file, instead of reading it as absent or empty."""
    from necsa.blocks.base import RecordError, paths
    from necsa.blocks.channel import BLOCK
    from necsa.flow import signoff_failures
    root = _copy_build(flow_run, bias_run, tmp_path)
    p = paths(root, "channel")
    _truncate(p["dir"] / name, 0.5)
    with pytest.raises(RecordError, match=name.replace(".", r"\.")):
        BLOCK.sections(p, CHANNEL)
        signoff_failures(p)


def test_extracted_netlist_values_held_element_by_element(monkeypatch, tmp_path):
    """library_check reads every R, C and kit device with klayout.db too and compares
    the values in file order: a reader that took one value wrong (planted here in
    necsa's number parser, on a copy of the module's function) is caught and named."""
    from necsa.signoff import pex
    net = tmp_path / "t.spice"
    net.write_text(".SUBCKT t a b vss\nX$1 a b vss vss sg13_lv_nmos w=1.6e-05 l=1e-06\n"
                   "X$2 a b vss rppd w=5e-07 l=1e-05 ps=0 b=3 m=1\nRred_1 a b 216.5\nCred_1 a vss 0.0068f\n.ENDS t\n")
    assert pex.library_check(net, "t")["ok"]
    real = pex.spice_num
    monkeypatch.setattr(pex, "spice_num", lambda s: 2 * real(s) if str(s) == "0.0068f" else real(s))
    r = pex.library_check(net, "t")
    assert not r["ok"] and "element 1" in r["why"], r
    monkeypatch.setattr(pex, "spice_num", lambda s: real(s) + (1e-9 if str(s) == "1e-06" else 0))
    r = pex.library_check(net, "t")
    assert not r["ok"] and "element 2" in r["why"], r


def test_lvs_that_crashes_fails(monkeypatch, tmp_path, flow_run):
    """The kit's LVS runner exits 0 on a match and a mismatch: another code is a crash,
    even with a database left over from before (here: a copy of this run's)."""
    from necsa import kit
    from necsa.signoff import lvs
    src = sorted((flow_run["dir"] / "lvs").glob("*.lvsdb"))[0]
    real = lvs.subprocess.run

    def fake(cmd, **kw):
        if any("run_lvs" in str(x) for x in cmd):
            shutil.copy(src, Path(kw["cwd"]) / src.name)
            return subprocess.CompletedProcess(cmd, 3, "", "Traceback: boom")
        return real(cmd, **kw)
    monkeypatch.setattr(lvs.subprocess, "run", fake)
    monkeypatch.setattr(kit, "tool_env", kit.tool_env)
    cache = flow_run["runs"] / "faults" / "rppd_cache.json"        # the run's rppd probes: no probe run here
    with pytest.raises(lvs.LvsError, match="exited 3"):
        lvs.run_lvs(flow_run["gds"], flow_run["cdl"], tmp_path / "lvs", rppd_cache=shutil.copy(cache, tmp_path))


def test_timing_log_with_a_garbled_line_fails(tmp_path):
    from necsa import timing
    log = tmp_path / "timing.jsonl"
    log.write_text('{"step": "a/b", "bench": "tran", "s": 1.0, "runs": 1}\n')
    assert timing.summary(tmp_path)["total_runs"] == 1
    log.write_text('{"step": "a/b", "bench": "tran", "s": 1.0, "runs": 1}\n{"step": "a/b", "bench": "tr\n')
    with pytest.raises(ValueError, match="line 2 is not a timing record"):
        timing.summary(tmp_path)
    log.write_text('{"step": "a/b", "bench": "tran", "s": 1.0}\n')
    with pytest.raises(ValueError, match="line 1"):
        timing.summary(tmp_path)


def test_spec_check_without_its_figures_fails(tmp_path):
    p = subprocess.run([sys.executable, "-m", "necsa.spec.check", str(tmp_path / "figures.json"),
                        "--build", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 2 and "figures.json" in p.stderr, p.stderr[-500:]


def test_pvt_analysis_of_a_sweep_without_a_point_names_it(tmp_path):
    """A sweep lacking one grid point: the analysis lists it and the report is refused
    (the worst points cannot be known); a value not there is a miss on both sides."""
    from necsa.benches import pvt
    pts = {p.name: {r.key: (sum(r.limit) / 2 if isinstance(r.limit, list) else r.limit)
                    for r in CHANNEL.binding() if r.gated} for p in CHANNEL.pvt_grid()}
    assert pvt.analyse({"points": pts}, CHANNEL)["missing_points"] == []
    gone = CHANNEL.pvt_grid()[11].name
    short = {k: v for k, v in pts.items() if k != gone}
    assert pvt.analyse({"points": short}, CHANNEL)["missing_points"] == [gone]
    res = {"points": short, "headroom": {}, "seconds": 1, "cores": 1, "jobs": 1, "inl_fC": [1.0]}
    with pytest.raises(ValueError, match=f"lacks 1 grid points of the spec \\(first {gone}\\)"):
        pvt.write(res, CHANNEL, tmp_path / "out")
    assert not list((tmp_path / "out").glob("*"))           # no report written


def test_independent_checks_without_or_with_a_garbled_record(monkeypatch, tmp_path):
    """The bias block's checks: no raw record lists both stages missing and fails; a
    record cut short is an error naming the file."""
    from necsa.benches import bias_checks as bc
    from necsa.blocks.base import RecordError
    c = _BiasChecks(tmp_path, monkeypatch)
    c.install()
    c.write()
    _truncate(c.p["raw"], 0.5)
    with pytest.raises(RecordError, match="raw.json"):
        bc.report(c.p, tablemod.load(block="bias"))
    c.p["raw"].unlink()
    text, ok = bc.report(c.p, tablemod.load(block="bias"))
    assert not ok and "MISSING the pre stage's record" in text and "MISSING the post stage's record" in text
