"""Every item of the request as data (spec/deliverables.toml), and which of them one
run of the main job built.

An item is built when every piece of its evidence holds in the run's build folder
(or, for the items about the project itself, in the repository): a file the run
wrote, a gate's verdict in a JSON file of the run, figures of a spec row at the
points of a point set, independent checks that all agree, a planted fault that
fails its gate while the clean case passes. Nothing is taken from a flag typed into
a file. Evidence files older than the run (run.json's `started`) are stale and do
not count: an item leaves the unmet list only when its gate passed in that run.

    from necsa.spec import deliverables
    items = deliverables.load()
    status = deliverables.evaluate(items, build_root)     # [Status]
    [s for s in status if not s.built]                   # the items on the unmet list
"""
from __future__ import annotations

import fnmatch
import importlib.util
import json
import math
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from necsa import ROOT
from necsa.spec import request as requestmod
from necsa.spec import table as tablemod

PATH = ROOT / "spec" / "deliverables.toml"
FAULTS = ROOT / "spec" / "faults.toml"         # the fixed list of planted faults: one item each
KINDS = ("file", "json", "records", "extremes", "mc", "check", "fault", "adr", "packages", "tool", "tests",
         "tracked", "agrees", "make")
# kinds read from the run's build folder (the others from the repository)
RUN_KINDS = ("file", "json", "records", "extremes", "mc", "check", "fault")
SLACK_S = 1.0       # file-time resolution when an evidence file is compared with the run's start


class DeliverablesError(ValueError):
    """The deliverables file is malformed or cites a part the request lacks."""


@dataclass
class Item:
    key: str
    section: str
    what: str
    evidence: list
    applies: bool = True
    why: str | None = None


@dataclass
class Status:
    item: Item
    built: bool | None            # None: the request asks it of no block necsa has
    missing: list = field(default_factory=list)      # why each failed piece of evidence failed

    def __str__(self):
        return f"[{self.item.section}] {self.item.key}: {self.item.what}" + \
            (f" (not built: {'; '.join(self.missing)})" if self.missing else "")


def fault_items(path: Path = FAULTS) -> list[dict]:
    """One item per planted fault of the fixed list (spec/faults.toml): built when this
    run's faults.json shows it as expected."""
    with open(path, "rb") as f:
        d = tomllib.load(f)
    return [{"key": f"fault_{x['block']}_{x['name']}", "section": x["section"],
             "what": f"{x['block']}: planted fault{' (the request own)' if x.get('request') else ''}: {x['what']}",
             "evidence": [{"kind": "fault", "block": x["block"], "name": x["name"]}]} for x in d.get("fault", [])]


def load(path: Path | None = None, request_text: str | None = None, faults: Path | None = FAULTS) -> list[Item]:
    """The items, validated: known evidence kinds, unique keys, every citation a part
    of the request (when its text is given, or read from the spec's path). The
    planted faults of `faults` (spec/faults.toml; None: none) are items too."""
    path = Path(path or PATH)
    with open(path, "rb") as f:
        d = tomllib.load(f)
    items, seen = [], set()
    for raw in d.get("item", []) + (fault_items(faults) if faults else []):
        extra = set(raw) - set(Item.__dataclass_fields__)
        if extra:
            raise DeliverablesError(f"{raw.get('key')}: unknown fields {sorted(extra)}")
        try:
            it = Item(**raw)
        except TypeError as e:
            raise DeliverablesError(f"{raw.get('key')}: {e}") from None
        if it.key in seen:
            raise DeliverablesError(f"two items named {it.key!r}")
        seen.add(it.key)
        if it.applies and not it.evidence:
            raise DeliverablesError(f"{it.key}: an item that applies needs evidence")
        if not it.applies and not (it.why and it.why.strip()):
            raise DeliverablesError(f"{it.key}: applies = false needs its why")
        for ev in it.evidence:
            if ev.get("kind") not in KINDS:
                raise DeliverablesError(f"{it.key}: evidence kind {ev.get('kind')!r} not in {KINDS}")
        items.append(it)
    if not items:
        raise DeliverablesError(f"{path} lists no item")
    if request_text is None:
        request_text = tablemod.load(block="channel").request_path().read_text(encoding="utf-8")
    secs = requestmod.sections(request_text)
    for it in items:
        try:
            requestmod.resolve(it.section, secs)
        except ValueError as e:
            raise DeliverablesError(f"{it.key}: {e}") from None
    return items


# ------------------------------------------------------------------ evidence
class _Run:
    """The run's build folder: its files, its start, the blocks' tables and records."""

    def __init__(self, root: Path, repo: Path = ROOT):
        self.root, self.repo = Path(root), Path(repo)
        run = _read_json(self.root / "run.json") or {}
        self.started = run.get("started")
        self._tables, self._records = {}, {}

    def path(self, rel: str) -> Path:
        return self.root / rel

    def fresh(self, p: Path) -> str | None:
        """None when p exists and is of this run, else why not."""
        if not p.exists():
            return f"{self._rel(p)} missing"
        if p.is_file() and p.stat().st_size == 0:
            return f"{self._rel(p)} empty"
        if self.started is None:
            return f"{self._rel(p)}: no run.json, so no run start to hold it against (a stale file never counts)"
        if p.stat().st_mtime < self.started - SLACK_S:
            return f"{self._rel(p)} older than this run"
        return None

    def _rel(self, p: Path) -> str:
        try:
            return str(p.relative_to(self.root.parent))
        except ValueError:
            return str(p)

    def table(self, block: str):
        if block not in self._tables:
            self._tables[block] = tablemod.load(block=block)
        return self._tables[block]

    def records(self, block: str) -> list:
        if block not in self._records:
            p = self.path(f"{block}/figures.json")
            self._records[block] = (_read_json(p) or {}).get("records", []) if self.fresh(p) is None else None
        return self._records[block]


def _read_json(p: Path):
    try:
        return json.loads(Path(p).read_text())
    except (OSError, ValueError):
        return None


def _measured(v) -> bool:
    if isinstance(v, (list, tuple)):
        return len(v) > 0 and all(_measured(x) for x in v)
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _key(d, dotted: str):
    for k in dotted.split("."):
        if not isinstance(d, dict) or k not in d:
            raise KeyError(dotted)
        d = d[k]
    return d


def ev_file(run, ev) -> str | None:
    p = run.path(ev["path"])
    why = run.fresh(p)
    if why:
        return why
    return f"{ev['path']} empty" if p.stat().st_size == 0 else None


def ev_json(run, ev) -> str | None:
    p = run.path(ev["path"])
    why = run.fresh(p)
    if why:
        return why
    data = _read_json(p)
    if data is None:
        return f"{ev['path']} unreadable"
    try:
        v = _key(data, ev["key"])
    except KeyError:
        return f"{ev['path']}: no {ev['key']}"
    if "equals" in ev and v != ev["equals"]:
        return f"{ev['path']}: {ev['key']} = {_short(v)}, not {ev['equals']!r}"
    n = len(v) if isinstance(v, (list, dict)) else v
    if "at_least" in ev and not (_measured(n) and n >= ev["at_least"]):
        return f"{ev['path']}: {ev['key']} = {_short(v)}, under {ev['at_least']}"
    if "at_most" in ev and not (_measured(n) and n <= ev["at_most"]):
        return f"{ev['path']}: {ev['key']} = {_short(v)}, over {ev['at_most']}"
    return None


def _short(v) -> str:
    s = repr(v)
    return s if len(s) < 60 else s[:57] + "..."


def _points(run, block: str, name: str) -> list:
    t = run.table(block)
    return [t.montecarlo["corner"]] if name == "mc" else [p.name for p in t.point_set(name)]


def ev_records(run, ev) -> str | None:
    recs = run.records(ev["block"])
    if recs is None:
        return run.fresh(run.path(f"{ev['block']}/figures.json"))
    have = {}
    for r in recs:
        if r.get("row") == ev["row"] and r.get("stage") == ev["stage"] and _measured(r.get("value")):
            have.setdefault(r["corner"], set()).add(r.get("case"))
    pts = _points(run, ev["block"], ev["points"])
    miss = [p for p in pts if p not in have]
    if miss:
        return f"{ev['block']}.{ev['row']} not measured {ev['stage']} at {len(miss)} of {len(pts)} " \
               f"{ev['points']} points (first {miss[0]})"
    for case in ev.get("cases", []):
        bad = [p for p in pts if not any(c and c.split("@")[0] == case for c in have[p])]
        if bad:
            return f"{ev['block']}.{ev['row']}: {case} not measured {ev['stage']} at {bad[0]}"
    return None


def ev_extremes(run, ev) -> str | None:
    """Figures of the row at points that, together, take every corner section of the
    table's grid other than the typical one (each MOS corner, each RES and CAP
    extreme) at least once."""
    recs = run.records(ev["block"])
    if recs is None:
        return run.fresh(run.path(f"{ev['block']}/figures.json"))
    t = run.table(ev["block"])
    at = {r["corner"] for r in recs if r.get("row") == ev["row"] and r.get("stage") == ev["stage"]
          and _measured(r.get("value"))}
    typ = t.typical()
    want = {s for p in t.pvt_grid() for s in p.sections.values()} - set(typ.sections.values())
    got = {s for name in at if name in t.points for s in t.points[name].sections.values()}
    lack = sorted(want - got)
    return f"{ev['block']}.{ev['row']} {ev['stage']}: no point at {', '.join(lack)}" if lack else None


def ev_mc(run, ev) -> str | None:
    recs = run.records(ev["block"])
    if recs is None:
        return run.fresh(run.path(f"{ev['block']}/figures.json"))
    mc = run.table(ev["block"]).montecarlo
    runs = {r.get("run") for r in recs if r.get("row") == ev["row"] and r.get("corner") == mc["corner"]
            and r.get("stage") == mc["stage"] and _measured(r.get("value"))}
    runs.discard(None)
    n = len(runs)
    return None if n >= mc["runs"] else f"{ev['block']}.{ev['row']}: {n} of {mc['runs']} Monte Carlo runs"


def ev_check(run, ev) -> str | None:
    p = run.path(f"{ev['block']}/checks.json")
    why = run.fresh(p)
    if why:
        return why
    rows = [r for r in (_read_json(p) or {}).get("rows", [])
            if r["figure"].startswith(ev["figure"]) and r["stage"] == ev["stage"]]
    if not rows:
        return f"{ev['block']}: no independent check {ev['figure'] or 'at all'} ({ev['stage']})"
    bad = [r for r in rows if not r["ok"]]
    return f"{ev['block']}: {len(bad)} of {len(rows)} checks disagree (first: {bad[0]['figure']} at " \
           f"{bad[0]['point']})" if bad else None


def ev_fault(run, ev) -> str | None:
    """The fault's record in the run's faults.json (tests/faults/harness.py): planted,
    its clean case passing its gate, every other gate passing the copy, and its gate
    rejecting the copy (expect "fail") or passing it (expect "pass")."""
    p = run.path(f"{ev['block']}/faults.json")
    why = run.fresh(p)
    if why:
        return why
    f = (_read_json(p) or {}).get(ev["name"])
    name = f"{ev['block']}: planted fault {ev['name']}"
    if not f:
        return f"{name} not run"
    if f.get("error"):
        return f"{name}: {f['error']}"
    if f.get("clean_passes") is not True:
        return f"{name}: the clean case fails its gate ({f.get('gate')})"
    bad = [o for o, v in (f.get("others_pass") or {}).items() if v is not True]
    if bad:
        return f"{name}: other gates reject the copy ({', '.join(bad)})"
    said = "; ".join(((f.get("verdicts") or {}).get(f.get("gate"), {}) or {}).get("said", [])[:2])
    if f.get("expect") == "pass":
        return None if f.get("gate_passes") is True else f"{name}: its gate ({f.get('gate')}) rejects an edge " \
                                                           f"case inside its tolerance: {said}"
    if f.get("caught") is not True or f.get("gate_passes") is not False:
        return f"{name} passes its gate ({f.get('gate')}): {said or 'the gate said nothing against it'}"
    return None


def ev_adr(run, ev) -> str | None:
    p = run.repo / ev["file"]
    if not p.exists():
        return f"{ev['file']} missing"
    text = p.read_text()
    lack = [m for m in ev["mentions"] if m not in text]
    return f"{ev['file']} does not name {', '.join(lack)}" if lack else None


def ev_packages(run, ev) -> str | None:
    lack = []
    for n in ev["names"]:
        try:
            if importlib.util.find_spec(n) is None:
                lack.append(n)
        except ModuleNotFoundError:
            lack.append(n)
    return f"not importable: {', '.join(lack)}" if lack else None


def ev_tool(run, ev) -> str | None:
    try:
        p = subprocess.run(ev["command"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as e:
        return f"{' '.join(ev['command'])}: {e}"
    return None if ev["contains"] in p.stdout + p.stderr else f"{' '.join(ev['command'])} does not say {ev['contains']}"


def ev_tests(run, ev) -> str | None:
    p = run.repo / ev["file"]
    if not p.exists():
        return f"{ev['file']} missing"
    text = p.read_text()
    lack = [f for f in ev["functions"] if f"def {f}(" not in text]
    return f"{ev['file']} defines no {', '.join(lack)}" if lack else None


def ev_tracked(run, ev) -> str | None:
    try:
        files = subprocess.run(["git", "ls-files"], cwd=run.repo, capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout.split()
    except OSError as e:
        return f"git ls-files: {e}"
    hits = [f for f in files if any(fnmatch.fnmatch(f, pat) for pat in ev["patterns"])
            and not any(fnmatch.fnmatch(f, pat) for pat in ev.get("allow", []))]
    return f"tracked: {', '.join(hits[:3])}" if hits else None


def ev_agrees(run, ev) -> str | None:
    tables = tablemod.load_all()
    req = requestmod.load(tables["channel"].request_path())
    diffs = tablemod.compare_with_request(tables, req)
    return f"{len(diffs)} differences from the request (first: {diffs[0]})" if diffs else None


def ev_make(run, ev) -> str | None:
    p = subprocess.run(["make", "-n", ev["target"]] + ev.get("args", []), cwd=run.repo, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    return None if p.returncode == 0 and ev["contains"] in p.stdout else \
        f"make -n {ev['target']} prints no {ev['contains']!r}"


CHECKS = {k: globals()[f"ev_{k}"] for k in KINDS}


def evaluate(items: list, root: Path, repo: Path = ROOT) -> list[Status]:
    """The status of every item against the build folder `root` of one run."""
    run = _Run(root, repo)
    out = []
    for it in items:
        if not it.applies:
            out.append(Status(it, None))
            continue
        missing = [w for w in (CHECKS[ev["kind"]](run, ev) for ev in it.evidence) if w]
        out.append(Status(it, not missing, missing))
    return out


def unbuilt(status: list) -> list[Status]:
    return [s for s in status if s.built is False]


def format_status(status: list) -> str:
    """The items table: section, key, built / NOT BUILT / not applicable (why)."""
    n = sum(s.built is not None for s in status)
    b = sum(s.built is True for s in status)
    lines = [f"items of the request (spec/deliverables.toml): {len(status)}, {b} of {n} that apply built"]
    w = max(len(s.item.section) for s in status)
    for s in status:
        mark = {True: "built", False: "NOT BUILT", None: f"not applicable: {s.item.why}"}[s.built]
        lines.append(f"  {s.item.section:{w}s}  {s.item.key:34s} {mark}")
    return "\n".join(lines)
