"""Load and validate spec/channel.toml (the specification table as data).

Validation refuses a table that the brief's rules forbid: a limit revised by
more than a factor of 2, or revised without a reason, or a revision that does
not carry the brief's figure beside it. `compare_with_brief` lists every way
the table differs from the parsed brief (used by the tests and the checker).
"""
from __future__ import annotations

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


@dataclass
class Corner:
    name: str
    role: str
    sections: dict     # corner library name -> section


@dataclass
class Table:
    path: Path
    released: bool
    rows: dict                 # key -> Row, in file order
    corners: dict              # name -> Corner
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

    def required(self) -> list[tuple[str, str]]:
        """(corner, stage) pairs at which every binding row must be measured."""
        pairs = [(c, "pre") for c in self.corners]
        pairs += [(c, self.extraction["stage"]) for c in self.extraction["corners"]]
        return pairs

    def columns(self) -> list[tuple[str, str]]:
        """(corner, stage) columns of the printed table, pre and post side by side."""
        cols = []
        post = set(self.extraction["corners"])
        for c in self.corners:
            cols.append((c, "pre"))
            if c in post:
                cols.append((c, self.extraction["stage"]))
        cols.append((self.montecarlo["corner"], self.montecarlo["stage"]))
        return cols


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
    corners = {}
    for name, c in d.get("corners", {}).items():
        c = dict(c)
        role = c.pop("role", None)
        if role not in ("typical", "extreme"):
            raise SpecError(f"corner {name}: role must be typical or extreme")
        corners[name] = Corner(name, role, c)
    if [c.role for c in corners.values()].count("typical") != 1:
        raise SpecError("exactly one typical corner is needed")
    mc = d.get("montecarlo", {})
    if not isinstance(mc.get("runs"), int) or mc["runs"] < 1 or \
            not isinstance(mc.get("seed"), int):
        raise SpecError("montecarlo needs integer runs and a fixed integer seed")
    if mc.get("corner") in corners:
        raise SpecError("montecarlo corner name clashes with a corner set")
    for k in mc.get("rows", []):
        if k not in rows:
            raise SpecError(f"montecarlo row {k!r} is no row")
    ext = d.get("extraction", {})
    if ext.get("stage") != "post" or not set(ext.get("corners", [])) <= set(corners):
        raise SpecError("extraction needs stage 'post' and corners from the corner sets")
    return Table(path=Path(path), released=d["released"], rows=rows, corners=corners,
                 conditions=d.get("conditions", {}), montecarlo=mc, extraction=ext,
                 brief_rel=d.get("brief", {}).get("path", "shared/reference/brief.txt"),
                 raw=d)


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
    for c in table.corners.values():
        if set(c.sections) != set(b.corner_libs):
            diffs.append(f"corner {c.name}: libraries {sorted(c.sections)} "
                         f"but the brief names {b.corner_libs}")
    return diffs
