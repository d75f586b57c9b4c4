"""Load and validate spec/channel.toml (the specification table as data).

Validation refuses a table that the brief's rules forbid: a limit revised by
more than a factor of 2, or revised without a reason, or a revision that does
not carry the brief's figure beside it. `compare_with_brief` lists every way
the table differs from the parsed brief (used by the tests and the checker).
"""
from __future__ import annotations

import functools
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from necsa import ROOT
from necsa.spec import brief as briefmod

TABLE_PATH = ROOT / "spec" / "channel.toml"
SENSES = ("min", "max", "window", "range", "measure")
KINDS = ("binding", "stretch")
STAGES = ("pre", "post")
FORMULAS = ("copy", "full_scale_over")
MAX_REVISION = 2.0      # the brief: a factor of 2 at most


class SpecError(ValueError):
    """The table breaks a rule of the brief, or is malformed."""


@dataclass
class Row:
    key: str
    text: str
    kind: str
    bench: str
    unit: str
    sense: str
    figure: object = None       # the brief's figure (float, or [lo, hi] for range)
    tolerance: float | None = None
    limit: object = None        # in force
    limit_tolerance: float | None = None
    revised_reason: str | None = None
    brief_figure: object = None
    derived_from: str | None = None
    formula: str | None = None
    full_scale_fC: float | None = None
    # misses that the hand analysis of an ADR shows no design of this kind can
    # avoid: [{rc_pairings = ["wcs/wcs", ..], adr = "doc/adr/..."}]; they stay on
    # the unmet list, annotated with the ADR (nothing is waived)
    explained: list | None = None

    def explanation(self, point) -> str | None:
        """The ADR explaining a miss of this row at `point` (a Point or None), if any."""
        if point is None:
            return None
        for e in self.explained or []:
            if point.rc_pairing in e.get("rc_pairings", []):
                return e["adr"]
        return None

    @property
    def binding(self) -> bool:
        return self.kind == "binding"

    @property
    def gated(self) -> bool:
        return self.binding and self.sense != "measure"

    @property
    def revised(self) -> bool:
        return _as_list(self.limit) != _as_list(self.figure) or (
            self.sense == "window" and self.limit_tolerance != self.tolerance)

    def sides(self) -> list[str]:
        """The sides on which a value can miss the limit."""
        return {"max": ["above"], "min": ["below"], "window": ["below", "above"],
                "range": ["below", "above"], "measure": []}[self.sense]

    def edges(self) -> dict:
        """Limit value at each side (window: centre x (1 -/+ tolerance))."""
        if self.sense == "max":
            return {"above": self.limit}
        if self.sense == "min":
            return {"below": self.limit}
        if self.sense == "window":
            return {"below": self.limit * (1 - self.limit_tolerance),
                    "above": self.limit * (1 + self.limit_tolerance)}
        if self.sense == "range":
            return {"below": self.limit[0], "above": self.limit[1]}
        return {}

    def limit_text(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        if self.sense == "measure":
            return "measured only"
        if self.sense == "max":
            return f"<= {_g(self.limit)}{u}"
        if self.sense == "min":
            return f">= {_g(self.limit)}{u}"
        if self.sense == "window":
            return f"{_g(self.limit)}{u} +/-{_g(100 * self.limit_tolerance)}%"
        return f"covers {_g(self.limit[0])}..{_g(self.limit[1])}{u}"

    def figure_text(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        if self.figure is None:
            return "-"
        if self.sense == "window":
            return f"{_g(self.figure)}{u} +/-{_g(100 * self.tolerance)}%"
        if self.sense == "range":
            return f"{_g(self.figure[0])}..{_g(self.figure[1])}{u}"
        return f"{_g(self.figure)}{u}"


def point_name(mos: str, res: str, cap: str, temp_C: float, vdd_V: float, leak_nA=None) -> str:
    """"<mos>.<res>-<cap>.<T>C.<VDD>V" (+ ".leak<+I>nA"), e.g. "ff.bcs-bcs.85C.1.08V",
    "tt.typ-typ.27C.1.20V.leak+1nA": the sections without their "mos_"/"res_"/"cap_"."""
    head = lambda sec: sec.split("_", 1)[1]
    name = f"{head(mos)}.{head(res)}-{head(cap)}.{temp_C:g}C.{vdd_V:.2f}V"
    if leak_nA is not None:
        name += f".leak{leak_nA:+g}nA"
    return name


@dataclass(frozen=True)
class Point:
    """One condition the benches run at: corner sections, temperature, supply and,
    for a leakage point, the detector leakage drawn from `in` (nA; + is the signal's
    polarity). role: "typical", "pvt" or "leakage"."""
    name: str
    mos: str
    res: str
    cap: str
    temp_C: float
    vdd_V: float
    leak_nA: float | None = None
    role: str = "pvt"

    @property
    def sections(self) -> dict:
        return {"cornerMOSlv": self.mos, "cornerRES": self.res, "cornerCAP": self.cap}

    @property
    def rc_pairing(self) -> str:
        """The RES/CAP pairing as "wcs/bcs" (the key of [extraction.rc_pairs])."""
        return f"{self.res.split('_', 1)[1]}/{self.cap.split('_', 1)[1]}"

    @property
    def leak_A(self) -> float:
        return (self.leak_nA or 0.0) * 1e-9


def make_point(mos, res, cap, temp_C, vdd_V, leak_nA=None, role=None) -> Point:
    return Point(point_name(mos, res, cap, temp_C, vdd_V, leak_nA), mos, res, cap,
                 float(temp_C), float(vdd_V), None if leak_nA is None else float(leak_nA),
                 role or ("pvt" if leak_nA is None else "leakage"))


@dataclass
class Table:
    path: Path
    released: bool
    rows: dict                 # key -> Row, in file order
    pvt: dict                  # [pvt] (with [pvt.short])
    leakage: dict              # [leakage]
    conditions: dict
    montecarlo: dict
    extraction: dict
    brief_rel: str
    raw: dict = field(repr=False, default_factory=dict)

    def binding(self):
        return [r for r in self.rows.values() if r.binding]

    def stretch(self):
        return [r for r in self.rows.values() if not r.binding]

    def brief_path(self) -> Path:
        # brief_rel is relative to the repo root's parent (../shared in CI)
        return ROOT.parent / self.brief_rel

    # ------------------------------------------------------------------ points
    def pvt_grid(self) -> list:
        """Every PVT point of the full sweep: MOS corner x RES/CAP pairing x T x VDD."""
        return list(self._grid.values())

    @functools.cached_property
    def _grid(self) -> dict:
        pv, typ = self.pvt, self.pvt["typical"]
        pts = [make_point(m, r, c, t, v, role="typical" if point_name(m, r, c, t, v) == typ else "pvt")
               for m in pv["cornerMOSlv"] for r, c in ((q["cornerRES"], q["cornerCAP"]) for q in pv["rc_pairings"])
               for t in pv["temperatures_C"] for v in pv["supplies_V"]]
        if len({p.name for p in pts}) != len(pts):
            raise SpecError("[pvt]: two grid points share a name")
        return {p.name: p for p in pts}

    def point(self, name: str) -> Point:
        try:
            return self._grid[name]
        except KeyError:
            raise SpecError(f"{name!r} is no point of the PVT grid") from None

    def typical(self) -> Point:
        return self.point(self.pvt["typical"])

    def short_set(self) -> list:
        """CI's PVT points: typical first, then [pvt.short].points in file order."""
        typ = self.pvt["typical"]
        return [self.point(n) for n in [typ] + [n for n in self.pvt["short"]["points"] if n != typ]]

    @property
    def pole_zero(self) -> dict:
        """[pole_zero]: the undershoot limit (%) and the leakages it is held at."""
        return self.raw["pole_zero"]

    def pole_zero_points(self) -> list:
        """The leakage points of the typical point at [pole_zero].leak_nA."""
        typ = self.typical()
        return [p for p in self.leakage_points() if p.leak_nA in self.pole_zero["leak_nA"]
                and (p.mos, p.res, p.cap, p.temp_C, p.vdd_V) == (typ.mos, typ.res, typ.cap, typ.temp_C, typ.vdd_V)]

    @property
    def headroom_min_V(self) -> float:
        """[headroom].min_margin_mV in volts."""
        return self.raw["headroom"]["min_margin_mV"] * 1e-3

    def leakage_points(self) -> list:
        """Each [leakage].typical_nA at the typical point, then each short_set_nA at
        every point of the short set."""
        out, seen = [], set()
        plan = [(self.typical(), self.leakage["typical_nA"])]
        plan += [(p, self.leakage["short_set_nA"]) for p in self.short_set()]
        for base, currents in plan:
            for i in currents:
                p = make_point(base.mos, base.res, base.cap, base.temp_C, base.vdd_V, i)
                if p.name not in seen:
                    seen.add(p.name)
                    out.append(p)
        return out

    @functools.cached_property
    def points(self) -> dict:
        """name -> Point of every point CI runs (the short set, then the leakage points)."""
        return {p.name: p for p in self.short_set() + self.leakage_points()}

    def post_points(self) -> list:
        """Points of the post-layout stage ([extraction].points = "short"): the short
        set, then its leakage points (there for the leakage rows)."""
        return self.short_set() + self.leakage_points()

    def rc_corner(self, point: Point) -> str:
        """The wire-RC corner that the post-layout benches pair with this point."""
        return self.extraction["rc_pairs"][point.rc_pairing]

    def required_cells(self, row) -> list:
        """(point, stage) cells at which a binding row must be measured: every point of
        the short set pre and post, and every leakage point pre and post for the
        leakage rows."""
        cells = self.required()
        if row.key in self.leakage["rows"]:
            cells += [(p.name, s) for s in ("pre", self.extraction["stage"]) for p in self.leakage_points()]
        return cells

    def required(self) -> list:
        """(point, stage) cells at which every binding row must be measured."""
        return [(p.name, "pre") for p in self.short_set()] + \
               [(p.name, self.extraction["stage"]) for p in self.short_set()]

    def columns(self) -> list:
        """(point, stage) lines of the printed figures table: each short-set point pre
        and post, then each leakage point pre and post, then the Monte Carlo."""
        cols = []
        for p in self.short_set() + self.leakage_points():
            cols += [(p.name, "pre"), (p.name, self.extraction["stage"])]
        return cols + [(self.montecarlo["corner"], self.montecarlo["stage"])]


def _g(x) -> str:
    return f"{x:g}" if isinstance(x, (int, float)) else str(x)


def _as_list(x):
    return list(x) if isinstance(x, (list, tuple)) else x


def _ratio(a, b) -> float:
    if b == 0 or a == 0:
        return math.inf if a != b else 1.0
    r = abs(a / b)
    return max(r, 1 / r) if a / b > 0 else math.inf


def validate_row(row: Row) -> None:
    k = row.key
    if row.kind not in KINDS:
        raise SpecError(f"{k}: kind {row.kind!r} not in {KINDS}")
    if row.sense not in SENSES:
        raise SpecError(f"{k}: sense {row.sense!r} not in {SENSES}")
    if row.sense == "measure":
        if row.binding:
            raise SpecError(f"{k}: a binding row needs a figure")
        if row.figure is not None or row.limit is not None:
            raise SpecError(f"{k}: a measured-only row has no figure or limit")
        return
    if row.figure is None or row.limit is None:
        raise SpecError(f"{k}: sense {row.sense} needs figure and limit")
    if row.sense == "range":
        if not (isinstance(row.limit, list) and len(row.limit) == 2
                and row.limit[0] < row.limit[1]):
            raise SpecError(f"{k}: a range limit is [low, high]")
    elif not isinstance(row.limit, (int, float)) or not math.isfinite(row.limit):
        raise SpecError(f"{k}: limit must be a finite number")
    if row.sense == "window":
        for name in ("tolerance", "limit_tolerance"):
            t = getattr(row, name)
            if t is None or not 0 < t < 1:
                raise SpecError(f"{k}: window {name} must be relative, in (0, 1)")
    if row.derived_from and row.formula not in FORMULAS:
        raise SpecError(f"{k}: formula {row.formula!r} not in {FORMULAS}")
    if row.formula == "full_scale_over" and not row.full_scale_fC:
        raise SpecError(f"{k}: full_scale_over needs full_scale_fC")
    if not row.revised:
        if row.revised_reason or row.brief_figure is not None:
            raise SpecError(f"{k}: revision fields set but limit equals the figure")
        return
    # a revision: once, with a reason, by 2x at most, brief figure beside it
    if not (row.revised_reason and row.revised_reason.strip()):
        raise SpecError(f"{k}: limit revised without revised_reason")
    if _as_list(row.brief_figure) != _as_list(row.figure):
        raise SpecError(f"{k}: a revised row carries brief_figure == figure "
                        f"({row.figure!r}), got {row.brief_figure!r}")
    pairs = list(zip(_as_list(row.limit), _as_list(row.figure))) \
        if row.sense == "range" else [(row.limit, row.figure)]
    if row.sense == "window":
        pairs.append((row.limit_tolerance, row.tolerance))
    for new, old in pairs:
        if _ratio(new, old) > MAX_REVISION * (1 + 1e-12):
            raise SpecError(f"{k}: revision {old} -> {new} is beyond a factor "
                            f"of {MAX_REVISION:g}")


def from_dict(d: dict, path: Path = TABLE_PATH) -> Table:
    if not isinstance(d.get("released"), bool):
        raise SpecError("`released` must be true or false")
    rows = {}
    known = set(Row.__dataclass_fields__) - {"key"}
    for key, r in d.get("rows", {}).items():
        extra = set(r) - known
        if extra:
            raise SpecError(f"{key}: unknown fields {sorted(extra)}")
        try:
            row = Row(key=key, **r)
        except TypeError as e:
            raise SpecError(f"{key}: {e}") from None
        validate_row(row)
        rows[key] = row
    if not rows:
        raise SpecError("table has no rows")
    for row in rows.values():
        if row.derived_from and row.derived_from not in rows:
            raise SpecError(f"{row.key}: derived_from {row.derived_from!r} is no row")
    mc = d.get("montecarlo", {})
    if not isinstance(mc.get("runs"), int) or mc["runs"] < 1 or \
            not isinstance(mc.get("seed"), int):
        raise SpecError("montecarlo needs integer runs and a fixed integer seed")
    for k in mc.get("rows", []):
        if k not in rows:
            raise SpecError(f"montecarlo row {k!r} is no row")
    t = Table(path=Path(path), released=d["released"], rows=rows, pvt=d.get("pvt", {}),
              leakage=d.get("leakage", {}), conditions=d.get("conditions", {}), montecarlo=mc,
              extraction=d.get("extraction", {}),
              brief_rel=d.get("brief", {}).get("path", "shared/reference/brief.txt"), raw=d)
    _validate_points(t)
    return t


def _validate_points(t: Table) -> None:
    pv = t.pvt
    for k in ("cornerMOSlv", "rc_pairings", "temperatures_C", "supplies_V", "typical", "sweep_inl_fC"):
        if not pv.get(k):
            raise SpecError(f"[pvt] needs {k}")
    if any(set(q) != {"cornerRES", "cornerCAP"} for q in pv["rc_pairings"]):
        raise SpecError("[pvt] rc_pairings: each is {cornerRES, cornerCAP}")
    grid = set(t._grid)
    typ = t.typical()           # raises SpecError when not on the grid
    c = t.conditions
    if (typ.mos, typ.temp_C, typ.vdd_V) != ("mos_tt", c.get("temperature_C"), c.get("vdd_V")):
        raise SpecError("the typical point is mos_tt at the nominal temperature and supply")
    bad = [n for n in pv.get("short", {}).get("points", []) if n not in grid]
    if bad:
        raise SpecError(f"[pvt.short] points not on the grid: {bad}")
    lk = t.leakage
    if not set(lk.get("rows", [])) <= set(t.rows) or not lk.get("typical_nA"):
        raise SpecError("[leakage] needs rows of the table and typical_nA")
    pz = t.raw.get("pole_zero", {})
    if not pz.get("leak_nA") or not set(pz["leak_nA"]) <= set(lk["typical_nA"]) or \
            not pz.get("undershoot_max_pct", 0) > 0 or not pz.get("t_stop_us", 0) > 0:
        raise SpecError("[pole_zero] needs undershoot_max_pct, t_stop_us and leak_nA among [leakage].typical_nA")
    if not t.raw.get("headroom", {}).get("min_margin_mV", 0) > 0:
        raise SpecError("[headroom] needs min_margin_mV > 0")
    if t.montecarlo.get("corner") in grid | {p.name for p in t.leakage_points()}:
        raise SpecError("montecarlo corner name clashes with a point")
    ext = t.extraction
    if ext.get("stage") != "post" or ext.get("points") != "short":
        raise SpecError("[extraction] needs stage 'post' and points 'short'")
    pairs, rcs = ext.get("rc_pairs", {}), ext.get("rc_corners", {})
    for p in t.short_set():
        if p.rc_pairing not in pairs:
            raise SpecError(f"[extraction.rc_pairs] has no RC corner for {p.rc_pairing}")
    for k, v in pairs.items():
        if v not in rcs:
            raise SpecError(f"[extraction.rc_pairs] {k} -> {v}: no such [extraction.rc_corners]")
    for k, v in rcs.items():
        if set(v) != {"r", "c_ground", "c_coupling"} or not all(
                isinstance(x, (int, float)) and x > 0 for x in v.values()):
            raise SpecError(f"[extraction.rc_corners] {k}: positive r, c_ground, c_coupling")


def load(path: Path | None = None) -> Table:
    path = Path(path or TABLE_PATH)
    with open(path, "rb") as f:
        return from_dict(tomllib.load(f), path)


def compare_with_brief(table: Table, b: briefmod.Brief) -> list[str]:
    """Every difference between the table and the brief; empty when they agree."""
    diffs = []
    by_text = {r.text: r for r in table.rows.values()}
    by_name = {}     # so a reworded figure or sense is named precisely
    for r in table.rows.values():
        try:
            by_name.setdefault((r.kind, briefmod.parse_row(r.text, r.kind).name), r)
        except ValueError:
            pass
    for br in b.rows:
        row = by_text.get(br.text) or by_name.get((br.kind, br.name))
        if row is None:
            diffs.append(f"brief row missing from the table: {br.text!r}")
            continue
        k = row.key
        if row.text != br.text:
            diffs.append(f"{k}: text {row.text!r} but the brief says {br.text!r}")
        if row.kind != br.kind:
            diffs.append(f"{k}: kind {row.kind} but the brief says {br.kind}")
        if row.sense != br.sense:
            diffs.append(f"{k}: sense {row.sense} but the brief says {br.sense}")
        if _as_list(row.figure) != _as_list(br.figure):
            diffs.append(f"{k}: figure {row.figure} but the brief says {br.figure}")
        if br.unit is not None and row.unit != br.unit:
            diffs.append(f"{k}: unit {row.unit!r} but the brief says {br.unit!r}")
        if br.unit is None and br.figure is not None and row.unit != "":
            diffs.append(f"{k}: the brief's figure has no unit, table says {row.unit!r}")
        if br.tolerance is not None and row.tolerance != br.tolerance:
            diffs.append(f"{k}: tolerance {row.tolerance} but the brief says {br.tolerance}")
        if br.full_scale and (row.full_scale_fC, "fC") != br.full_scale:
            diffs.append(f"{k}: full scale {row.full_scale_fC} fC, brief {br.full_scale}")
    brief_texts = {r.text for r in b.rows}
    for row in table.rows.values():
        if row.text not in brief_texts:
            diffs.append(f"{row.key}: text not a row of the brief: {row.text!r}")
    cond = table.conditions
    for name, want in (("vdd_V", b.supply_V), ("c_det_pF", b.c_det_pF),
                       ("pulse_nA", b.pulse_nA), ("pulse_ns", b.pulse_ns),
                       ("peaking_us", b.peaking_us)):
        if want is None or cond.get(name) != want:
            diffs.append(f"conditions.{name} = {cond.get(name)} but the brief says {want}")
    inl = [r for r in b.rows if r.condition_range and r.condition_range[2] == "fC"]
    for r in inl:
        if list(cond.get("inl_range_fC", [])) != list(r.condition_range[:2]):
            diffs.append(f"conditions.inl_range_fC {cond.get('inl_range_fC')} "
                         f"but the brief says {r.condition_range[:2]}")
    if table.montecarlo.get("runs") != b.mc_runs_ci:
        diffs.append(f"montecarlo.runs {table.montecarlo.get('runs')} "
                     f"but the brief says {b.mc_runs_ci}")
    mc_libs = set(table.montecarlo.get("sections", {}))
    if mc_libs != set(b.corner_libs):
        diffs.append(f"montecarlo: libraries {sorted(mc_libs)} "
                     f"but the brief names {b.corner_libs}")
    libs = {"cornerMOSlv"} | {k for q in table.pvt.get("rc_pairings", []) for k in q}
    if libs != set(b.corner_libs):
        diffs.append(f"pvt: libraries {sorted(libs)} but the brief names {b.corner_libs}")
    if b.supply_V not in table.pvt.get("supplies_V", []):
        diffs.append(f"pvt: supplies {table.pvt.get('supplies_V')} miss the brief's {b.supply_V} V")
    return diffs
