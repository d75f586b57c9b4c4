"""The items of the request (spec/deliverables.toml) and the ONE unmet list.

- The file is the whole request: every section of the request has an item, every
  citation is a part of the request.
- "Built" comes from the run: each evidence kind passes on what a run wrote and
  fails when that output is missing, stale or its gate failed; an item of the CI
  run whose evidence is removed comes back on the list.
- The list CI prints names every item not built, with its section; a release is
  refused while the list holds a row.
"""
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from necsa.spec import deliverables as dl
from necsa.spec import request as requestmod
from necsa.spec import table as tablemod
from test_spec import full_records

REPO = Path(__file__).resolve().parent.parent
TABLE = tablemod.load(block="channel")
REQUEST_TEXT = TABLE.request_path().read_text(encoding="utf-8")
ITEMS = dl.load()
SECTIONS = requestmod.sections(REQUEST_TEXT)


# ------------------------------------------------------------------ the file
def test_every_section_of_the_request_has_an_item():
    cited = {requestmod.resolve(it.section, SECTIONS)[0].title for it in ITEMS}
    assert cited == {s.title for s in SECTIONS}


@pytest.mark.parametrize("title", ["Requirements", "Binding rows for the channel", "Stretch rows", "Acceptance"])
def test_every_listed_item_of_the_request_is_cited(title):
    sec = next(s for s in SECTIONS if s.title == title)
    cited = {requestmod.resolve(it.section, SECTIONS)[1] for it in ITEMS if it.section.startswith(title + ",")}
    assert cited == set(sec.items)


def test_the_sentences_of_the_ci_paragraph_are_cited():
    sec = next(s for s in SECTIONS if s.title.startswith("CI must run"))
    cited = {requestmod.resolve(it.section, SECTIONS)[1] for it in ITEMS if it.section.startswith(sec.title + ",")}
    # the one about revising a limit is cited too: limits never change
    assert cited == set(sec.sentences)


def test_a_citation_the_request_lacks_is_refused(tmp_path):
    for bad in ("Requirements, item 6", "Acceptance, item 5", "Phase 3", "Stretch rows, sentence 2"):
        f = tmp_path / "d.toml"
        f.write_text(f'[[item]]\nkey = "x"\nsection = "{bad}"\nwhat = "x"\nevidence = [{{kind = "agrees"}}]\n')
        with pytest.raises(dl.DeliverablesError):
            dl.load(f, REQUEST_TEXT)


def test_malformed_items_are_refused(tmp_path):
    cases = ['evidence = [{kind = "flag", value = true}]', "evidence = []",
             'evidence = [{kind = "agrees"}]\nbuilt = true',
             'evidence = []\napplies = false']
    for tail in cases:
        f = tmp_path / "d.toml"
        f.write_text(f'[[item]]\nkey = "x"\nsection = "Phase 2"\nwhat = "x"\n{tail}\n')
        with pytest.raises(dl.DeliverablesError):
            dl.load(f, REQUEST_TEXT)


def test_no_item_carries_a_built_flag():
    """Built is computed, never typed: the file has no field that says so."""
    text = (REPO / "spec" / "deliverables.toml").read_text()
    assert not re.search(r"^\s*(built|done|status)\s*=", text, re.M)
    assert all(set(vars(it)) <= {"key", "section", "what", "evidence", "applies", "why"} for it in ITEMS)


def test_the_items_not_built_yet_are_in_the_file():
    """What the request asks and necsa has not built: per block the matched layout
    and its check with both planted faults, the views; the channel's Verilog-A model
    and peaking trim; the phase-2 tile with each of its parts and its full DRC."""
    secs = {it.key: it.section for it in ITEMS}
    for block in ("channel", "bias"):
        for k in ("common_centroid", "dummies", "guard_ring", "layout_check", "symbol", "lef", "datasheet"):
            assert f"{k}_{block}" in secs
        for k in ("permuted_centroid", "removed_guard_ring"):
            assert secs[f"fault_{block}_{k}"] == "Acceptance, item 4"
    for k in ("verilog_a_channel", "stretch_peaking_trim", "tile_eight_channel", "tile_baseline_holder",
              "tile_leakage_compensation", "tile_discriminator", "tile_drc_density_fill"):
        assert k in secs
    assert all(secs[k].startswith("Phase 2") for k in secs if k.startswith("tile_"))


# ------------------------------------------------------------------ evidence kinds, on a made-up run
def made_run(tmp_path) -> Path:
    root = tmp_path / "build"
    (root / "channel" / "sizing").mkdir(parents=True)
    (root / "run.json").write_text(json.dumps({"started": time.time() - 10, "seconds": 100}))
    (root / "channel" / "signoff.json").write_text(json.dumps({"drc_items": 0, "lvs_match": True, "pins": [1, 2]}))
    (root / "channel" / "necsa_channel.spice").write_text("* netlist\n")
    typ = TABLE.typical().name
    recs = [{"row": "gain", "corner": p.name, "stage": "pre", "value": 20.0} for p in TABLE.short_set()]
    recs += [{"row": "power", "corner": "mc", "stage": "pre", "run": i, "value": 0.3}
             for i in range(TABLE.montecarlo["runs"])]
    recs += [{"row": "peaking", "corner": typ, "stage": "pre", "value": 1.5}]
    (root / "channel" / "figures.json").write_text(json.dumps({"records": recs}))
    (root / "channel" / "checks.json").write_text(json.dumps({"rows": [
        {"stage": "pre", "point": typ, "figure": "ENC e- (sizing)", "ok": True},
        {"stage": "pre", "point": typ, "figure": "gain mV/fC vs hand", "ok": True}]}))
    (root / "channel" / "faults.json").write_text(json.dumps({
        "cf_doubled": {"gate": "row:gain", "expect": "fail", "clean_passes": True, "caught": True,
                       "gate_passes": False, "others_pass": {},
                       "verdicts": {"row:gain": {"passes": False, "said": ["10.6 mV/fC misses"]}}},
        "single_via": {"gate": "layout:guard_ring", "expect": "pass", "clean_passes": True, "caught": False,
                       "gate_passes": True, "others_pass": {"lvs": True},
                       "verdicts": {"layout:guard_ring": {"passes": True, "said": []}}}}))
    return root


def one(root, ev):
    it = dl.Item("x", "Phase 2", "x", [ev])
    return dl.evaluate([it], root)[0]


GOOD = [{"kind": "file", "path": "channel/necsa_channel.spice"},
        {"kind": "json", "path": "channel/signoff.json", "key": "drc_items", "equals": 0},
        {"kind": "json", "path": "channel/signoff.json", "key": "lvs_match", "equals": True},
        {"kind": "json", "path": "channel/signoff.json", "key": "pins", "at_least": 2},
        {"kind": "json", "path": "run.json", "key": "seconds", "at_most": 100},
        {"kind": "records", "block": "channel", "row": "gain", "stage": "pre", "points": "short"},
        {"kind": "mc", "block": "channel", "row": "power"},
        {"kind": "check", "block": "channel", "figure": "ENC e- (sizing)", "stage": "pre"},
        {"kind": "check", "block": "channel", "figure": "", "stage": "pre"},
        {"kind": "fault", "block": "channel", "name": "cf_doubled"},
        {"kind": "fault", "block": "channel", "name": "single_via"},
        {"kind": "agrees"},
        {"kind": "packages", "names": ["numpy", "klayout.db"]},
        {"kind": "tests", "file": "tests/test_deliverables.py", "functions": ["test_no_item_carries_a_built_flag"]},
        {"kind": "adr", "file": "doc/adr/0001-input-device-polarity.md", "mentions": ["K_f"]},
        {"kind": "make", "target": "mc", "args": ["MC_RUNS=7"], "contains": "--mc 7"}]


@pytest.mark.parametrize("ev", GOOD, ids=[f"{e['kind']}-{i}" for i, e in enumerate(GOOD)])
def test_evidence_that_holds(tmp_path, ev):
    s = one(made_run(tmp_path), ev)
    assert s.built is True, s.missing


def _set_json(root, rel, fn):
    p = root / rel
    d = json.loads(p.read_text())
    fn(d)
    p.write_text(json.dumps(d))


BROKEN = [  # (evidence, how the run is broken, what the reason names)
    ({"kind": "file", "path": "channel/necsa_channel.spice"},
     lambda r: (r / "channel" / "necsa_channel.spice").unlink(), "missing"),
    ({"kind": "file", "path": "channel/necsa_channel.spice"},
     lambda r: (r / "channel" / "necsa_channel.spice").write_text(""), "empty"),
    ({"kind": "json", "path": "channel/signoff.json", "key": "drc_items", "equals": 0},
     lambda r: _set_json(r, "channel/signoff.json", lambda d: d.update(drc_items=1)), "drc_items = 1"),
    ({"kind": "json", "path": "channel/signoff.json", "key": "lvs_match", "equals": True},
     lambda r: _set_json(r, "channel/signoff.json", lambda d: d.update(lvs_match=False)), "lvs_match"),
    ({"kind": "json", "path": "channel/signoff.json", "key": "pins", "at_least": 2},
     lambda r: _set_json(r, "channel/signoff.json", lambda d: d.update(pins=[1])), "under 2"),
    ({"kind": "json", "path": "run.json", "key": "seconds", "at_most": 100},
     lambda r: _set_json(r, "run.json", lambda d: d.update(seconds=101)), "over 100"),
    ({"kind": "json", "path": "channel/signoff.json", "key": "nokey", "equals": 0}, lambda r: None, "no nokey"),
    # one short-set point alone not measured: named
    ({"kind": "records", "block": "channel", "row": "gain", "stage": "pre", "points": "short"},
     lambda r: _set_json(r, "channel/figures.json", lambda d: d.update(records=[
         x for x in d["records"] if x["corner"] != TABLE.short_set()[-1].name or x["row"] != "gain"])),
     TABLE.short_set()[-1].name),
    # one point measured as null (the bench ran and could not measure)
    ({"kind": "records", "block": "channel", "row": "gain", "stage": "pre", "points": "short"},
     lambda r: _set_json(r, "channel/figures.json", lambda d: d["records"][0].update(value=None)),
     TABLE.short_set()[0].name),
    # 39 of 40 Monte Carlo runs
    ({"kind": "mc", "block": "channel", "row": "power"},
     lambda r: _set_json(r, "channel/figures.json", lambda d: d.update(records=[
         x for x in d["records"] if x.get("run") != 7])), f"{TABLE.montecarlo['runs'] - 1} of"),
    ({"kind": "extremes", "block": "channel", "row": "gain", "stage": "pre"},
     lambda r: _set_json(r, "channel/figures.json", lambda d: d.update(records=[
         x for x in d["records"] if "ss." not in x["corner"]])), "mos_ss"),
    ({"kind": "check", "block": "channel", "figure": "", "stage": "pre"},
     lambda r: _set_json(r, "channel/checks.json", lambda d: d["rows"][1].update(ok=False)), "1 of 2"),
    ({"kind": "check", "block": "channel", "figure": "ENC e- (sizing)", "stage": "post"}, lambda r: None,
     "no independent check"),
    ({"kind": "fault", "block": "channel", "name": "cf_doubled"},
     lambda r: _set_json(r, "channel/faults.json", lambda d: d["cf_doubled"].update(caught=False)), "passes its gate"),
    ({"kind": "fault", "block": "channel", "name": "cf_doubled"},
     lambda r: _set_json(r, "channel/faults.json", lambda d: d["cf_doubled"].update(clean_passes=False)),
     "clean case"),
    ({"kind": "fault", "block": "channel", "name": "spacing"}, lambda r: None, "not run"),
    ({"kind": "fault", "block": "channel", "name": "cf_doubled"},
     lambda r: _set_json(r, "channel/faults.json", lambda d: d["cf_doubled"].update(gate_passes=None)), "passes its gate"),
    ({"kind": "fault", "block": "channel", "name": "cf_doubled"},
     lambda r: _set_json(r, "channel/faults.json", lambda d: d["cf_doubled"].update(error="no net csa")), "no net csa"),
    ({"kind": "fault", "block": "channel", "name": "single_via"},
     lambda r: _set_json(r, "channel/faults.json", lambda d: d["single_via"].update(gate_passes=False)),
     "rejects an edge case"),
    ({"kind": "fault", "block": "channel", "name": "single_via"},
     lambda r: _set_json(r, "channel/faults.json", lambda d: d["single_via"]["others_pass"].update(lvs=False)),
     "other gates reject"),
    # an output older than the run's start is not this run's
    ({"kind": "json", "path": "channel/signoff.json", "key": "drc_items", "equals": 0},
     lambda r: _set_json(r, "run.json", lambda d: d.update(started=time.time() + 60)), "older than this run"),
    ({"kind": "packages", "names": ["numpy", "nokit_package"]}, lambda r: None, "nokit_package"),
    ({"kind": "tests", "file": "tests/test_deliverables.py", "functions": ["test_nokit"]}, lambda r: None,
     "test_nokit"),
    ({"kind": "adr", "file": "doc/adr/0001-input-device-polarity.md", "mentions": ["nokit"]}, lambda r: None,
     "nokit"),
    ({"kind": "tool", "command": ["ngspice", "-v"], "contains": "ngspice-44"}, lambda r: None, "ngspice-44"),
    ({"kind": "tracked", "patterns": ["spec/*.toml"]}, lambda r: None, "spec/"),
]


@pytest.mark.parametrize("ev,brk,named", BROKEN, ids=[f"{b[0]['kind']}-{i}" for i, b in enumerate(BROKEN)])
def test_evidence_that_fails(tmp_path, ev, brk, named):
    root = made_run(tmp_path)
    brk(root)
    s = one(root, ev)
    assert s.built is False and any(named in m for m in s.missing), s.missing


# ------------------------------------------------------------------ the CI run
SMALL = ("figures.json", "signoff.json", "faults.json", "checks.json", "enc_fit.json", "design.json",
         "as_drawn.json", "noise_budget.json",
         "ran.json", "window.json", "headroom.json")


def copy_run(src: Path, dst: Path) -> Path:
    """The run's outputs that evidence reads (no waveforms, extraction or run folders)."""
    for p in src.rglob("*"):
        rel = p.relative_to(src)
        if p.is_file() and not {"runs", "pex", "lvs", "drc"} & set(rel.parts[:-1]) and (
                p.name in SMALL or p.suffix in (".spice", ".cdl", ".gds", ".lef", ".md")
                or p.name.endswith((".layout.json", "views.json", "matching.json")) or rel.parts == ("run.json",)
                or p.name == "figures.clean.json"):
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(p, dst / rel)
    return dst


@pytest.fixture(scope="module")
def ci_status(flow_run):
    return dl.evaluate(ITEMS, flow_run["root"])


# the reasons an item of the CI run may stand unbuilt: its evidence is not there yet (a
# view, the tile, a stretch row's trim not measured). Any other reason is a built
# item that failed: a gate, a stale file, a disagreeing check, a fault that slipped.
NOT_YET = (re.compile(r" missing$"), re.compile(r" not measured pre at "))


def test_the_ci_run_built_what_exists(ci_status):
    """No hand-kept list: every item the CI run did not build lacks evidence the project
    does not make yet; none fails on evidence that is there; and the items that are
    the run's own (the sign-off, the planted faults, the checks) are built."""
    bad = {s.item.key: s.missing for s in ci_status if s.built is False
           and not all(any(p.search(m) for p in NOT_YET) for m in s.missing)}
    assert not bad, bad
    st = {s.item.key: s for s in ci_status}
    for k, s in st.items():
        if k.startswith(("fault_", "drc_", "lvs_", "layout_", "post_layout_", "ci_independent")):
            assert s.built, (k, s.missing)


def test_the_ci_report_lists_every_item_not_built(ci_status, flow_run):
    """The unmet list of the report (and so of CI) holds exactly the items this run
    did not build, each with its section of the request."""
    text = flow_run["report"].read_text()
    unmet = text.split("UNMET (one list):", 1)[1].split("```", 1)[0]
    todo = dl.unbuilt(ci_status)
    assert todo, "the request is not all built yet"
    for s in todo:
        assert f"not built: [{s.item.section}] {s.item.key}:" in unmet, s.item.key
    listed = re.findall(r"not built: \[[^\]]+\] (\S+):", unmet)
    assert sorted(listed) == sorted(s.item.key for s in todo)
    n = sum(s.built is not None for s in ci_status)
    assert f"{len(todo)} of {n} items of the request not built" in unmet


@pytest.mark.parametrize("key,brk", [
    ("lvs_channel", lambda r: _set_json(r, "channel/signoff.json", lambda d: d.update(lvs_match=False))),
    ("enc_fit", lambda r: (r / "channel" / "enc_fit.json").unlink()),
    ("drc_bias", lambda r: _set_json(r, "bias/signoff.json", lambda d: d.update(drc_items=1))),
    ("fault_channel_open_feedback", lambda r: _set_json(r, "channel/faults.json",
                                                        lambda d: d["open_feedback"].update(caught=False))),
    # the ENC-vs-sizing comparison left out of the run (the other checks still agree)
    ("enc_vs_sizing", lambda r: _set_json(r, "channel/checks.json", lambda d: d.update(rows=[
        x for x in d["rows"] if not x["figure"].startswith("ENC e- (sizing)")]))),
    # one disagreeing check of the bias block: the item over every independent check
    ("ci_independent_checks", lambda r: _set_json(r, "bias/checks.json", lambda d: next(
        x for x in reversed(d["rows"]) if x["stage"] == "pre").update(ok=False))),
    ("bias_taps", lambda r: _set_json(r, "bias/figures.json", lambda d: d.update(records=[
        x for x in d["records"] if not (x["row"] == "tap_current" and (x.get("case") or "").startswith("t3"))]))),
    ("enc_fit", lambda r: _set_json(r, "channel/enc_fit.json", lambda d: d.update(ok=False))),
])
def test_removed_evidence_puts_a_built_item_back_on_the_list(tmp_path, flow_run, key, brk):
    root = copy_run(flow_run["root"], tmp_path / "ci")
    before = {s.item.key: s.built for s in dl.evaluate(ITEMS, root)}
    assert before[key] is True
    brk(root)
    after = {s.item.key: s for s in dl.evaluate(ITEMS, root)}
    assert after[key].built is False, after[key]
    # that item alone came back
    assert [k for k, s in after.items() if s.built is False and before[k]] == [key]


# ------------------------------------------------------------------ release
def _cli(tmp_path, deliverables, build, released, extra=()):
    tables = tablemod.load_all()
    recs = [dict(r, block=b) for b, t in tables.items() for r in full_records(t)]
    fig = tmp_path / "figures.json"
    fig.write_text(json.dumps({"records": recs}))
    cmd = [sys.executable, "-m", "necsa.spec.check", str(fig), "--deliverables", str(deliverables),
           "--build", str(build), *extra]
    for b, t in tables.items():
        text = t.path.read_text()
        if released:
            text = re.sub(r"^released = false$", "released = true", text, flags=re.M)
        (tmp_path / f"{b}.toml").write_text(text)
        cmd += ["--table", str(tmp_path / f"{b}.toml")]
    return subprocess.run(cmd, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_release_refused_while_the_list_holds_a_row(tmp_path):
    """Every figure met, but items of the request not built: listed before the
    release; with released = true the check refuses (exit 1)."""
    empty = tmp_path / "empty_build"
    empty.mkdir()
    p = _cli(tmp_path, dl.PATH, empty, released=False)
    assert p.returncode == 0, p.stderr
    assert "0 binding-figure entries" in p.stdout and "listed, not failing" in p.stdout
    assert "not built: [Phase 2] tile_eight_channel:" in p.stdout
    p = _cli(tmp_path, dl.PATH, empty, released=True)
    assert p.returncode == 1, p.stdout[-1500:] + p.stderr
    assert "release refused" in p.stdout
    # the same release with every item built (one item that holds anywhere) is allowed
    # (the planted faults' items left out: an empty build ran none of them)
    p = _cli(tmp_path, REPO / "tests" / "cases" / "deliverables_one_built.toml", empty, released=True,
             extra=("--faults", "none"))
    assert p.returncode == 0 and "UNMET (one list): none" in p.stdout, p.stdout[-1500:] + p.stderr
