"""Load and validate a block's spec table, spec/<block>.toml (the specification as
data): spec/channel.toml, spec/bias.toml (one file per block; BLOCKS in build order).

Limits never change. A row's limit is its figure: the request's figure for a row
of the request (its text is a row of "Request from the analog platform group",
Binding rows or Stretch rows), or, for a block's own row (`source = "block"`: a
row the request does not write, such as the bias block's tap-current window),
the figure it was first given, with its `reason`. A table that carries a limit
of its own (`limit`, `limit_tolerance`) or a revision (`revised_reason`, a
figure beside the limit) is refused. `compare_with_request` lists every way the
tables together differ from the parsed request: each request row in exactly one
table, with the request's figure and tolerance (used by the tests and the checker).
"""
from __future__ import annotations

import functools
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from necsa import ROOT
from necsa.spec import request as requestmod

SPEC_DIR = ROOT / "spec"
BLOCKS = ("bias", "channel")        # build order: the channel's benches run on the bias block's netlists
TABLE_PATH = SPEC_DIR / "channel.toml"
SENSES = ("min", "max", "window", "range", "between", "measure")
SOURCES = ("request", "block")
# point sets a row can be required at ([rows.x].at = {pre = "grid", post = "short"})
POINT_SETS = ("short", "grid", "leakage", "startup_ramp", "startup_zero", "drift", "typical")
KINDS = ("binding", "stretch")
STAGES = ("pre", "post")
FORMULAS = ("copy", "full_scale_over")
# fields a row may not carry: a limit of its own, or a revision of it
NO_LIMIT_FIELDS = ("limit", "limit_tolerance", "revised_reason", "request_figure")


class SpecError(ValueError):
    """The table breaks a rule of the request, or is malformed."""


@dataclass
class Row:
    key: str
    text: str
    kind: str
    bench: str
    unit: str
    sense: str
    figure: object = None       # the request's figure (float, or [lo, hi] for range): the limit
    tolerance: float | None = None
    derived_from: str | None = None
    formula: str | None = None
    full_scale_fC: float | None = None
    # misses that the hand analysis of an ADR shows no design of this kind can
    # avoid: [{rc_pairings = ["wcs/wcs", ..], adr = "doc/adr/..."}]; they stay on
    # the unmet list, annotated with the ADR (nothing is waived)
    explained: list | None = None
    # "request" (the text is a row of the request) or "block" (the block's own row; reason says why)
    source: str = "request"
    reason: str | None = None
    typical: float | None = None    # a block row's design value, printed beside its limit
    # where the row is required: {stage: point set} (default: the short set pre and post)
    at: dict | None = None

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
    def from_request(self) -> bool:
        return self.source == "request"

    @property
    def limit(self):
        """The limit in force: the row's figure, always (limits never change)."""
        return self.figure

    @property
    def limit_tolerance(self) -> float | None:
        """A window's relative tolerance in force: the row's tolerance."""
        return self.tolerance

    def sides(self) -> list[str]:
        """The sides on which a value can miss the limit."""
        return {"max": ["above"], "min": ["below"], "window": ["below", "above"],
                "range": ["below", "above"], "between": ["below", "above"], "measure": []}[self.sense]

    def edges(self) -> dict:
        """Limit value at each side (window: centre x (1 -/+ tolerance))."""
        if self.sense == "max":
            return {"above": self.limit}
        if self.sense == "min":
            return {"below": self.limit}
        if self.sense == "window":
            return {"below": self.limit * (1 - self.limit_tolerance),
                    "above": self.limit * (1 + self.limit_tolerance)}
        if self.sense in ("range", "between"):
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
        if self.sense == "between":
            return f"within {_g(self.limit[0])}..{_g(self.limit[1])}{u}"
        return f"covers {_g(self.limit[0])}..{_g(self.limit[1])}{u}"

    def figure_text(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        if self.figure is None:
            return "-"
        if self.sense == "window":
            return f"{_g(self.figure)}{u} +/-{_g(100 * self.tolerance)}%"
        if self.sense in ("range", "between"):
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
    polarity). role: "typical", "pvt", "leakage", "drift" (a temperature of the bias
    block's drift row off the grid) or "startup" (a start-up run of the bias block:
    mode "ramp" with its ramp time, "zero_state" or "all_zero")."""
    name: str
    mos: str
    res: str
    cap: str
    temp_C: float
    vdd_V: float
    leak_nA: float | None = None
    role: str = "pvt"
    mode: str | None = None
    ramp_s: float | None = None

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


def _time_text(t_s: float) -> str:
    """1e-06 -> "1us", 0.0001 -> "100us", 0.01 -> "10ms"."""
    for unit, k in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if t_s >= k:
            return f"{t_s / k:g}{unit}"
    return f"{t_s:g}s"


def startup_name(mos: str, temp_C: float, mode: str, ramp_s: float | None = None) -> str:
    """"su.<mos>.<T>C.ramp<t>" or "su.<mos>.<T>C.<mode>", e.g. "su.ss.-40C.ramp10ms"."""
    tail = f"ramp{_time_text(ramp_s)}" if mode == "ramp" else mode
    return f"su.{mos.split('_', 1)[1]}.{temp_C:g}C.{tail}"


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
    request_rel: str
    raw: dict = field(repr=False, default_factory=dict)
    block: str = "channel"

    @property
    def pins(self) -> list:
        """The block's pins in their order (the schematic's .SUBCKT line, the extracted
        netlists and every bench that instantiates the block by position)."""
        return list(self.raw["pins"])

    @property
    def cell(self) -> str:
        return f"necsa_{self.block}"

    def binding(self):
        return [r for r in self.rows.values() if r.binding]

    def stretch(self):
        return [r for r in self.rows.values() if not r.binding]

    def request_path(self) -> Path:
        # request_rel is relative to the repo root's parent (../shared in CI)
        return ROOT.parent / self.request_rel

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
        every point of the short set (none when the block has no [leakage])."""
        if not self.leakage:
            return []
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

    # -------------------------------------------------- the bias block's point sets
    @property
    def drift(self) -> dict:
        """[drift]: the temperatures of the reference-drift row (typical corners, VDD)."""
        return self.raw.get("drift", {})

    def drift_points(self) -> list:
        """The typical point's sections and supply at each [drift].temperatures_C (a
        grid point where the temperature is on the grid)."""
        typ = self.typical()
        out = []
        for t in self.drift.get("temperatures_C", []):
            p = make_point(typ.mos, typ.res, typ.cap, t, typ.vdd_V, role="drift")
            out.append(self._grid.get(p.name, p))
        return out

    @property
    def startup(self) -> dict:
        """[startup]: MOS corners x temperatures x (each VDD ramp, and the two starts
        with VDD already up), at the typical RES/CAP sections and the nominal VDD."""
        return self.raw.get("startup", {})

    def startup_points(self, modes=("ramp", "zero_state", "all_zero")) -> list:
        su = self.startup
        if not su:
            return []
        typ = self.typical()
        out = []
        for m in self.pvt["cornerMOSlv"]:
            for t in su["temperatures_C"]:
                runs = [("ramp", r) for r in su["ramps_s"]] + [(z, None) for z in su["zero_modes"]]
                for mode, ramp in runs:
                    if mode in modes:
                        out.append(Point(startup_name(m, t, mode, ramp), m, typ.res, typ.cap, float(t),
                                         typ.vdd_V, role="startup", mode=mode, ramp_s=ramp))
        return out

    def point_set(self, name: str) -> list:
        """The points of a named set ([rows.x].at): short, grid, leakage, startup_ramp,
        startup_zero, drift, typical."""
        if name not in POINT_SETS:
            raise SpecError(f"no point set {name!r} (one of {POINT_SETS})")
        return {"short": self.short_set, "grid": self.pvt_grid, "leakage": self.leakage_points,
                "startup_ramp": lambda: self.startup_points(("ramp",)),
                "startup_zero": lambda: self.startup_points(tuple(self.startup.get("zero_modes", ()))),
                "drift": self.drift_points, "typical": lambda: [self.typical()]}[name]()

    @functools.cached_property
    def points(self) -> dict:
        """name -> Point of every point a record may name: the short set, the leakage
        points, the grid, the drift temperatures and the start-up runs."""
        pts = self.short_set() + self.leakage_points() + self.pvt_grid() + self.drift_points() \
            + self.startup_points()
        out = {}
        for p in pts:
            out.setdefault(p.name, p)
        return out

    def post_points(self) -> list:
        """Points of the post-layout stage ([extraction].points = "short"): the short
        set, then its leakage points (there for the leakage rows)."""
        return self.short_set() + self.leakage_points()

    def rc_corner(self, point: Point) -> str:
        """The wire-RC corner that the post-layout benches pair with this point."""
        return self.extraction["rc_pairs"][point.rc_pairing]

    def required_cells(self, row) -> list:
        """(point, stage) cells at which a binding row must be measured: its `at` sets,
        else every point of the short set pre and post, and every leakage point pre
        and post for the leakage rows."""
        if row.at:
            return [(p.name, st) for st, name in row.at.items() for p in self.point_set(name)]
        cells = self.required()
        if row.key in self.leakage.get("rows", []):
            cells += [(p.name, s) for s in ("pre", self.extraction["stage"]) for p in self.leakage_points()]
        return cells

    def required(self) -> list:
        """(point, stage) cells at which every binding row without `at` must be measured."""
        return [(p.name, "pre") for p in self.short_set()] + \
               [(p.name, self.extraction["stage"]) for p in self.short_set()]

    def columns(self) -> list:
        """Lines of the printed figures table, each (label, [(point, stage), ..]): one
        line per short-set point pre and post, per leakage point pre and post; for a
        block whose rows run on the whole grid, one line for the grid per stage (its
        worst value); the start-up runs and drift temperatures; then the Monte Carlo."""
        lines = []
        post = self.extraction["stage"]
        stages_of = lambda name: sorted({st for r in self.rows.values() if r.at for st, n in r.at.items()
                                         if n == name})
        for st in stages_of("grid"):
            lines.append((f"grid ({len(self.pvt_grid())} points)/{st}", [(p.name, st) for p in self.pvt_grid()]))
        for p in self.short_set() + self.leakage_points():
            lines += [(f"{p.name}/pre", [(p.name, "pre")]), (f"{p.name}/{post}", [(p.name, post)])]
        su = self.startup
        groups = [(f"ramp{_time_text(r)}", ("ramp", r)) for r in su.get("ramps_s", [])] + \
                 [(z, (z, None)) for z in su.get("zero_modes", [])]
        for label, (mode, ramp) in groups:
            runs = [p for p in self.startup_points((mode,)) if p.ramp_s == ramp]
            for st in ("pre", post):
                lines.append((f"su.{label} ({len(runs)} runs)/{st}", [(p.name, st) for p in runs]))
        mc = (self.montecarlo["corner"], self.montecarlo["stage"])
        return lines + [(f"{mc[0]}/{mc[1]}", [mc])]


def _g(x) -> str:
    return f"{x:g}" if isinstance(x, (int, float)) else str(x)


def _as_list(x):
    return list(x) if isinstance(x, (list, tuple)) else x


def validate_row(row: Row) -> None:
    k = row.key
    if row.kind not in KINDS:
        raise SpecError(f"{k}: kind {row.kind!r} not in {KINDS}")
    if row.sense not in SENSES:
        raise SpecError(f"{k}: sense {row.sense!r} not in {SENSES}")
    if row.source not in SOURCES:
        raise SpecError(f"{k}: source {row.source!r} not in {SOURCES}")
    if row.source == "block" and not (row.reason and row.reason.strip()):
        raise SpecError(f"{k}: a block's own row needs its reason")
    for st, name in (row.at or {}).items():
        if st not in STAGES or name not in POINT_SETS:
            raise SpecError(f"{k}: at {{{st} = {name!r}}}: stage in {STAGES}, point set in {POINT_SETS}")
    if row.sense == "measure":
        if row.binding:
            raise SpecError(f"{k}: a binding row needs a figure")
        if row.figure is not None:
            raise SpecError(f"{k}: a measured-only row has no figure")
        return
    if row.figure is None:
        raise SpecError(f"{k}: sense {row.sense} needs a figure")
    if row.sense in ("range", "between"):
        if not (isinstance(row.figure, list) and len(row.figure) == 2
                and row.figure[0] < row.figure[1]):
            raise SpecError(f"{k}: a {row.sense} figure is [low, high]")
    elif not isinstance(row.figure, (int, float)) or not math.isfinite(row.figure):
        raise SpecError(f"{k}: figure must be a finite number")
    if row.sense == "window" and (row.tolerance is None or not 0 < row.tolerance < 1):
        raise SpecError(f"{k}: window tolerance must be relative, in (0, 1)")
    if row.derived_from and row.formula not in FORMULAS:
        raise SpecError(f"{k}: formula {row.formula!r} not in {FORMULAS}")
    if row.formula == "full_scale_over" and not row.full_scale_fC:
        raise SpecError(f"{k}: full_scale_over needs full_scale_fC")


def from_dict(d: dict, path: Path = TABLE_PATH) -> Table:
    if not isinstance(d.get("released"), bool):
        raise SpecError("`released` must be true or false")
    rows = {}
    known = set(Row.__dataclass_fields__) - {"key"}
    for key, r in d.get("rows", {}).items():
        moved = sorted(set(r) & set(NO_LIMIT_FIELDS))
        if moved:
            raise SpecError(f"{key}: {moved}: limits never change; a row's limit is its figure")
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
    block = d.get("block", "channel")
    if block not in BLOCKS:
        raise SpecError(f"block {block!r} not in {BLOCKS}")
    pins = d.get("pins")
    if not (isinstance(pins, list) and pins and all(isinstance(x, str) and x for x in pins)
            and len({x.lower() for x in pins}) == len(pins)):
        raise SpecError("pins: the block's pin list in order, unique names (the .SUBCKT line and LVS hold it)")
    t = Table(path=Path(path), released=d["released"], rows=rows, pvt=d.get("pvt", {}),
              leakage=d.get("leakage", {}), conditions=d.get("conditions", {}), montecarlo=mc,
              extraction=d.get("extraction", {}),
              request_rel=_request_rel(d), raw=d, block=block)
    _validate_points(t)
    return t


def _request_rel(d: dict) -> str:
    rel = d.get("request", {}).get("path")
    if not rel:
        raise SpecError("[request] needs path (the request, relative to the repo root's parent)")
    return rel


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
    # the channel's sections (leakage, pole-zero, headroom); a block without them has none
    for sec in BLOCK_SECTIONS.get(t.block, ()):
        if sec not in t.raw:
            raise SpecError(f"the {t.block} table needs [{sec}]")
    lk = t.leakage
    if lk and (not set(lk.get("rows", [])) <= set(t.rows) or not lk.get("typical_nA")):
        raise SpecError("[leakage] needs rows of the table and typical_nA")
    pz = t.raw.get("pole_zero")
    if pz is not None and (not pz.get("leak_nA") or not set(pz["leak_nA"]) <= set(lk.get("typical_nA", [])) or
                           not pz.get("undershoot_max_pct", 0) > 0 or not pz.get("t_stop_us", 0) > 0):
        raise SpecError("[pole_zero] needs undershoot_max_pct, t_stop_us and leak_nA among [leakage].typical_nA")
    if "headroom" in t.raw and not t.raw["headroom"].get("min_margin_mV", 0) > 0:
        raise SpecError("[headroom] needs min_margin_mV > 0")
    su = t.startup
    if su and (not su.get("temperatures_C") or not su.get("ramps_s") or not all(r > 0 for r in su["ramps_s"])
               or not set(su.get("zero_modes", [])) <= {"zero_state", "all_zero"}
               or not 0 < su.get("settle_pct", 0) < 100 or not su.get("t_stop_us", 0) > 0):
        raise SpecError("[startup] needs temperatures_C, ramps_s > 0, zero_modes, settle_pct, t_stop_us")
    for row in t.rows.values():
        for name in (row.at or {}).values():
            if not t.point_set(name):
                raise SpecError(f"{row.key}: at {name!r}: the table has no such points")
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


# sections a block's table must have
BLOCK_SECTIONS = {"channel": ("leakage", "pole_zero", "headroom"), "bias": ("startup", "drift")}


def block_path(block: str) -> Path:
    if block not in BLOCKS:
        raise SpecError(f"no block {block!r} (blocks: {BLOCKS})")
    return SPEC_DIR / f"{block}.toml"


def load(path: Path | None = None, block: str | None = None) -> Table:
    """A block's table: by path, or by block name (default: the channel)."""
    path = Path(path or block_path(block or "channel"))
    with open(path, "rb") as f:
        t = from_dict(tomllib.load(f), path)
    if block and t.block != block:
        raise SpecError(f"{path} is the table of block {t.block!r}, not {block!r}")
    return t


def load_all() -> dict:
    """block -> Table of every block, in build order."""
    return {b: load(block=b) for b in BLOCKS}


def compare_with_request(tables, b: requestmod.Request) -> list[str]:
    """Every difference between the tables (one Table, or several: a list or a dict
    block -> Table) and the request; empty when they agree. Each request row is in
    exactly one table; a block's own rows (source = "block") are not the request's."""
    if isinstance(tables, Table):
        tables = [tables]
    elif isinstance(tables, dict):
        tables = list(tables.values())
    diffs = []
    rows = [(t, r) for t in tables for r in t.rows.values() if r.from_request]
    by_text, by_name = {}, {}     # by name so a reworded figure or sense is named precisely
    for t, r in rows:
        by_text.setdefault(r.text, []).append((t, r))
        try:
            by_name.setdefault((r.kind, requestmod.parse_row(r.text, r.kind).name), (t, r))
        except ValueError:
            pass
    for br in b.rows:
        hits = by_text.get(br.text) or ([by_name[(br.kind, br.name)]] if (br.kind, br.name) in by_name else [])
        if not hits:
            diffs.append(f"request row missing from the tables: {br.text!r}")
            continue
        if len(hits) > 1:
            diffs.append(f"request row in {len(hits)} tables ({', '.join(t.block for t, _ in hits)}): {br.text!r}")
        t, row = hits[0]
        k = f"{t.block}.{row.key}" if len(tables) > 1 else row.key
        if row.text != br.text:
            diffs.append(f"{k}: text {row.text!r} but the request says {br.text!r}")
        if row.kind != br.kind:
            diffs.append(f"{k}: kind {row.kind} but the request says {br.kind}")
        if row.sense != br.sense:
            diffs.append(f"{k}: sense {row.sense} but the request says {br.sense}")
        if _as_list(row.figure) != _as_list(br.figure):
            diffs.append(f"{k}: figure {row.figure} but the request says {br.figure}")
        if br.unit is not None and row.unit != br.unit:
            diffs.append(f"{k}: unit {row.unit!r} but the request says {br.unit!r}")
        if br.unit is None and br.figure is not None and row.unit != "":
            diffs.append(f"{k}: the request's figure has no unit, table says {row.unit!r}")
        if br.tolerance is not None and row.tolerance != br.tolerance:
            diffs.append(f"{k}: tolerance {row.tolerance} but the request says {br.tolerance}")
        if br.full_scale and (row.full_scale_fC, "fC") != br.full_scale:
            diffs.append(f"{k}: full scale {row.full_scale_fC} fC, request {br.full_scale}")
    request_texts = {r.text for r in b.rows}
    for t, row in rows:
        if row.text not in request_texts:
            diffs.append(f"{row.key}: text not a row of the request: {row.text!r}")
    for table in tables:
        cond = table.conditions
        # the detector and pulse conditions are the channel's; every block runs at the request's supply
        names = (("vdd_V", b.supply_V), ("c_det_pF", b.c_det_pF), ("pulse_nA", b.pulse_nA),
                 ("pulse_ns", b.pulse_ns), ("peaking_us", b.peaking_us)) if table.block == "channel" \
            else (("vdd_V", b.supply_V),)
        for name, want in names:
            if want is None or cond.get(name) != want:
                diffs.append(f"{table.block}: conditions.{name} = {cond.get(name)} but the request says {want}")
        if table.block == "channel":
            inl = [r for r in b.rows if r.condition_range and r.condition_range[2] == "fC"]
            for r in inl:
                if list(cond.get("inl_range_fC", [])) != list(r.condition_range[:2]):
                    diffs.append(f"conditions.inl_range_fC {cond.get('inl_range_fC')} "
                                 f"but the request says {r.condition_range[:2]}")
        if table.montecarlo.get("runs") != b.mc_runs_ci:
            diffs.append(f"{table.block}: montecarlo.runs {table.montecarlo.get('runs')} "
                         f"but the request says {b.mc_runs_ci}")
        mc_libs = set(table.montecarlo.get("sections", {}))
        if mc_libs != set(b.corner_libs):
            diffs.append(f"{table.block}: montecarlo: libraries {sorted(mc_libs)} "
                         f"but the request names {b.corner_libs}")
        libs = {"cornerMOSlv"} | {k for q in table.pvt.get("rc_pairings", []) for k in q}
        if libs != set(b.corner_libs):
            diffs.append(f"{table.block}: pvt: libraries {sorted(libs)} but the request names {b.corner_libs}")
        if b.supply_V not in table.pvt.get("supplies_V", []):
            diffs.append(f"{table.block}: pvt: supplies {table.pvt.get('supplies_V')} miss the request's {b.supply_V} V")
    return diffs
