"""Hold measured figures against the blocks' specification tables; print them and
the ONE unmet list.

CLI:
    python -m necsa.spec.check figures.json [--table spec/<block>.toml ...] [--build DIR]
                               [--deliverables spec/deliverables.toml] [--request PATH]

It loads and validates the tables (default: every block's, spec/*.toml), compares
them together with the request (a difference is an error), evaluates every record
against its block's table, prints per block the rows (limit in force, the request's
figure beside it, stretch rows marked "stretch, not gated"), the figures (one line
per point and stage, or per group of points: the short set pre and post, the
leakage points, a grid, start-up runs, the Monte Carlo), the items of the request
(spec/deliverables.toml) with which of them the run in --build (default: the folder
of the figures file) built, and then ONE unmet list over all blocks: binding rows
that miss at some point/stage and those not measured at a required one, each entry
named by its block, and every item of the request not built, with its section.

Exit status: 0 = fine (or not released: the list is printed, not failing);
1 = a table is released while the list holds an entry (the release is refused);
2 = bad input (table, deliverables, request, JSON).

figures.json, written by the benches (either a bare list or {"records": [...]}):
    {"records": [
      {"row": "gain", "corner": "tt.typ-typ.27C.1.20V", "stage": "pre", "value": 19.6},
      {"row": "enc", "corner": "ss.wcs-wcs.85C.1.08V", "stage": "post", "value": 281.0},
      {"row": "gain", "corner": "tt.typ-typ.27C.1.20V.leak+1nA", "stage": "pre", "value": 3.1},
      {"row": "power", "corner": "mc", "stage": "pre", "run": 7, "value": 0.41},
      {"row": "peaking_trim", "corner": "tt.typ-typ.27C.1.20V", "stage": "pre", "value": [0.9, 3.2]}
    ]}
  block  - the block (spec/<block>.toml); may be left out when one table is checked
  row    - a key of the block's table [rows.*]
  corner - a point name (necsa.spec.table.point_name) of the points CI runs
           (Table.points), or the Monte Carlo corner ([montecarlo].corner)
  stage  - "pre" (schematic) or "post" (after RC extraction)
  value  - in the row's `unit`; [shortest, longest] for a range row; null when the
           bench ran but could not measure (counts as a miss)
  run    - Monte Carlo run index (MC records only; one record per run)
  case   - one of several values of a cell (e.g. "t2@0.8V": a tap at an output
           voltage); every case is judged, the worst printed
Rows with `derived_from` (dynamic_range, enc_150) are computed from their source
row's records; a record given for them as well must agree with the derivation.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from scipy.constants import elementary_charge

from necsa.spec import deliverables
from necsa.spec import request as requestmod
from necsa.spec import table as tablemod
from necsa.spec.table import Row, Table

EPS = 1e-9          # inclusive limits, robust to float rounding only
AGREE = 1e-3        # a reported derived figure must match its derivation this well


class FiguresError(ValueError):
    """The figures file is malformed or names rows/points the table lacks."""


def electrons(q_fC: float) -> float:
    return q_fC * 1e-15 / elementary_charge


def dynamic_range(enc_e: float, full_scale_fC: float) -> float:
    """Full-scale charge over ENC, both in electrons (20 fC is about 124,830 e-)."""
    return electrons(full_scale_fC) / enc_e


# formula name (from the toml) -> f(source value, row); tests plant faults here
FORMULAS = {
    "copy": lambda v, row: v,
    "full_scale_over": lambda v, row: dynamic_range(v, row.full_scale_fC),
}


@dataclass
class Result:
    row: str
    corner: str
    stage: str
    value: object
    ok: bool | None          # None: measured only, no verdict
    note: str = ""
    run: int | None = None
    derived: bool = False
    case: str | None = None


@dataclass
class Unmet:
    row: str
    corner: str
    stage: str
    reason: str
    explained_by: str | None = None
    block: str | None = None

    def __str__(self):
        adr = f" [explained by {self.explained_by}]" if self.explained_by else ""
        head = f"{self.block}: " if self.block else ""
        return f"{head}{self.row} @ {self.corner}/{self.stage}: {self.reason}{adr}"


@dataclass
class Report:
    table: Table
    results: list = field(default_factory=list)
    unmet: list = field(default_factory=list)

    def cell(self, key, corner, stage) -> list:
        return [r for r in self.results
                if r.row == key and r.corner == corner and r.stage == stage]

    def verdict(self, key, corner, stage) -> bool | None:
        """True/False for a judged cell, None when nothing was measured there."""
        rs = self.cell(key, corner, stage)
        if not rs or all(r.ok is None for r in rs):
            return None
        return all(r.ok for r in rs if r.ok is not None)

    def unmet_rows(self) -> set:
        return {u.row for u in self.unmet}

    @property
    def exit_status(self) -> int:
        """The figures' part of the verdict (exit_status() adds the items of the request)."""
        return exit_status([self])



def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def judge(row: Row, value) -> tuple[bool | None, str]:
    """Verdict and reason for one value against the row's limit in force (a
    "between" row: the value within [low, high])."""
    if row.sense == "range":
        if not (isinstance(value, (list, tuple)) and len(value) == 2
                and all(_finite(v) for v in value)):
            return False, "no value"
        lo, hi = row.limit
        ok = value[0] <= lo + EPS * abs(lo) and value[1] >= hi - EPS * abs(hi)
        return ok, "" if ok else f"span {value[0]:g}..{value[1]:g} misses {row.limit_text()}"
    if not _finite(value):
        return (None if row.sense == "measure" else False), "no value"
    if row.sense == "measure":
        return None, ""
    edges = row.edges()
    ok = True
    if "above" in edges:
        ok &= value <= edges["above"] + EPS * abs(edges["above"])
    if "below" in edges:
        ok &= value >= edges["below"] - EPS * abs(edges["below"])
    u = f" {row.unit}" if row.unit else ""
    return ok, "" if ok else f"{_past(value, edges)}{u} misses {row.limit_text()}"


def _past(value: float, edges: dict) -> str:
    """value with 4 significant digits, or as many more as it takes not to print as an edge."""
    for digits in range(4, 13):
        text = f"{value:.{digits}g}"
        if all(text != f"{e:g}" and float(text) != e for e in edges.values()):
            return text
    return repr(value)


def _check_record(table: Table, rec: dict) -> None:
    for k in ("row", "corner", "stage"):
        if k not in rec:
            raise FiguresError(f"record without {k!r}: {rec}")
    if rec["row"] not in table.rows:
        raise FiguresError(f"record for unknown row {rec['row']!r}")
    points = set(table.points) | {table.montecarlo["corner"]}
    if rec["corner"] not in points:
        raise FiguresError(f"record for unknown point {rec['corner']!r}")
    if rec["stage"] not in tablemod.STAGES:
        raise FiguresError(f"record stage {rec['stage']!r} not in {tablemod.STAGES}")
    if "value" not in rec:
        raise FiguresError(f"record without 'value': {rec}")
    if rec.get("block", table.block) != table.block:
        raise FiguresError(f"record of block {rec['block']!r} checked against the {table.block} table")


def evaluate(records: list, table: Table) -> Report:
    rep = Report(table)
    for rec in records:
        _check_record(table, rec)
    # measured records, then derived ones
    given = {}
    for rec in records:
        key = (rec["row"], rec["corner"], rec["stage"], rec.get("run"), rec.get("case"))
        if key in given:
            raise FiguresError(f"two records for {key}")
        given[key] = rec["value"]
    values = {k: (v, False) for k, v in given.items()
              if not table.rows[k[0]].derived_from}
    for row in table.rows.values():
        if not row.derived_from:
            continue
        src = {k: v for k, v in given.items() if k[0] == row.derived_from}
        for (_, c, s, run, case), v in src.items():
            d = FORMULAS[row.formula](v, row) if _finite(v) and v > 0 else None
            values[(row.key, c, s, run, case)] = (d, True)
        for k, v in given.items():
            if k[0] != row.key:
                continue
            if k in values:      # reported as well: it must agree with the derivation
                d = values[k][0]
                if _finite(d) and not (_finite(v) and abs(v - d) <= AGREE * abs(d)):
                    rep.results.append(Result(row.key, k[1], k[2], v, False,
                                              f"reported {v} disagrees with "
                                              f"{row.formula}({row.derived_from}) = {d:.4g}",
                                              k[3], case=k[4]))
            else:
                values[k] = (v, False)
    for (key, c, s, run, case), (v, derived) in values.items():
        ok, note = judge(table.rows[key], v)
        if not ok and case:
            note = f"{case}: {note}"
        if not ok and run is not None:
            note = f"run {run}: {note}"
        rep.results.append(Result(key, c, s, v, ok, note, run, derived, case))

    # one unmet list: misses anywhere, and required cells not measured
    mc = table.montecarlo
    for row in table.binding():
        if not row.gated:
            continue
        cells = table.required_cells(table.rows[row.derived_from] if row.derived_from else row)
        want = [(c, s, None) for c, s in cells] + ([(mc["corner"], mc["stage"], mc["runs"])]
                           if row.key in mc.get("rows", []) else [])
        # a row measured in cases (a tap at a voltage) is measured in every case at every
        # cell: the cases of the row's other cells (of its Monte Carlo runs) are the set
        cases = {True: set(), False: set()}          # by "is the Monte Carlo cell"
        for c, s, _ in want:
            cases[c == mc["corner"]] |= {r.case for r in rep.cell(row.key, c, s) if r.case}
        for c, s, runs in want:
            rs = rep.cell(row.key, c, s)
            if not rs:
                rep.unmet.append(Unmet(row.key, c, s, "not measured", block=table.block))
            elif runs is not None and len({r.run for r in rs}) < runs:
                rep.unmet.append(Unmet(row.key, c, s,
                                       f"not measured: {len({r.run for r in rs})} "
                                       f"of {runs} Monte Carlo runs", block=table.block))
            elif any(r.case for r in rs):       # a cell measured in cases: every case of the row
                want_cases = cases[c == mc["corner"]]
                for run in sorted({r.run for r in rs}, key=lambda x: -1 if x is None else x):
                    lack = sorted(want_cases - {r.case for r in rs if r.run == run})
                    if lack:
                        head = f"run {run}: " if run is not None else ""
                        rep.unmet.append(Unmet(row.key, c, s, f"not measured: {head}case {', '.join(lack)}",
                                               block=table.block))
        seen = set()
        for r in rep.results:
            if r.row == row.key and r.ok is False and (r.corner, r.stage) not in seen:
                seen.add((r.corner, r.stage))
                cell = rep.cell(row.key, r.corner, r.stage)
                # runs, not records: a run of the bias block holds a record per tap
                extra = f" ({len({x.run for x in cell if x.ok is False})} of {len({x.run for x in cell})} runs)" \
                    if r.run is not None else ""
                rep.unmet.append(Unmet(row.key, r.corner, r.stage, r.note + extra,
                                       row.explanation(table.points.get(r.corner)), block=table.block))
    return rep


def _fmt_value(v) -> str:
    if isinstance(v, (list, tuple)):
        return "..".join(f"{x:.4g}" if _finite(x) else "?" for x in v)
    return f"{v:.4g}" if _finite(v) else "none"


def _worst(row: Row, rs: list) -> Result:
    bad = [r for r in rs if r.ok is False]
    if bad:
        rs = bad
    if not all(_finite(r.value) for r in rs):
        return next((r for r in rs if not _finite(r.value)), rs[0])
    if row.sense == "window":
        return max(rs, key=lambda r: abs(math.log(abs(r.value / row.limit) or 1e-300)))
    if row.sense == "max":
        return max(rs, key=lambda r: r.value)
    if row.sense == "min":
        return min(rs, key=lambda r: r.value)
    if row.sense == "between":       # nearest an edge (or farthest past one)
        lo, hi = row.limit
        return max(rs, key=lambda r: max(lo / r.value if r.value > 0 else math.inf, r.value / hi))
    return rs[0]


def _cell_text(row: Row, rs: list) -> str:
    if not rs:
        return "-"
    w = _worst(row, rs)
    # a stretch row never fails CI: say "miss", keep FAIL for binding rows
    mark = {True: "ok", False: "FAIL" if row.binding else "miss", None: ""}[
        None if all(r.ok is None for r in rs) else all(r.ok for r in rs if r.ok is not None)]
    runs = f"n={len(rs)} " if len(rs) > 1 or rs[0].run is not None else ""
    return f"{runs}{_fmt_value(w.value)} {mark}".strip()


def format_block(rep: Report) -> str:
    """One block: the rows (limit in force, the request's figure or the block's reason,
    kind), then the figures: one line per point and stage or group of points (post
    lines of one point name their wire-RC corner), a column per row, the worst value
    of a line with its verdict."""
    t = rep.table
    sets = [f"short set of {len(t.short_set())} points pre and post"]
    if t.leakage_points():
        sets.append(f"{len(t.leakage_points())} leakage points")
    if any(r.at and "grid" in r.at.values() for r in t.rows.values()):
        sets.append(f"the whole grid ({len(t.pvt_grid())} points) pre-layout")
    if t.startup_points():
        sets.append(f"{len(t.startup_points())} start-up runs pre and post")
    out = [f"spec table {t.path}  block={t.block}  released={str(t.released).lower()}",
           "conditions: " + ", ".join(f"{k}={v}" for k, v in t.conditions.items()),
           f"PVT grid: {len(t.pvt['cornerMOSlv'])} MOS x {len(t.pvt['rc_pairings'])} RES/CAP x "
           f"{len(t.pvt['temperatures_C'])} T x {len(t.pvt['supplies_V'])} VDD = {len(t.pvt_grid())} "
           f"points; CI: {', '.join(sets)}, {t.montecarlo['corner']} = "
           f"{t.montecarlo['runs']} runs seed {t.montecarlo['seed']}",
           "point names: <mos>.<res>-<cap>.<T>C.<VDD>V[.leak<I>nA] (+: drawn from `in`, the signal's polarity)"
           + ("; su.<mos>.<T>C.<ramp|start>: start-up runs" if t.startup_points() else ""),
           ""]
    head = ["row", "limit", "request", "note"]
    lines = []
    for row in t.rows.values():
        note = "binding" if row.binding else "stretch, not gated"
        if not row.from_request:
            note += "; the block's own row" + (f" (typ {row.typical:g} {row.unit})" if row.typical else "")
        if row.derived_from:
            note += f"; from {row.derived_from}"
        if row.key in t.leakage.get("rows", []):
            note += "; also at every leakage point"
        lines.append([row.key, row.limit_text(), row.figure_text() if row.from_request else "-", note])
    out += _columns([head] + lines)
    own = [r for r in t.rows.values() if not r.from_request]
    if own:
        out += ["the block's own rows (the request writes none for this block):"]
        out += [f"  {r.key}: {r.text}; why: {r.reason}" for r in own]
    out += [""]
    keys = [k for k in t.rows if any(r.row == k for r in rep.results)] or list(t.rows)
    head = ["point/stage", "rc"] + keys
    lines = []
    for label, cells in t.columns():
        rc = ""
        if len(cells) == 1 and cells[0][1] == t.extraction["stage"] and cells[0][0] in t.points:
            rc = t.rc_corner(t.points[cells[0][0]])
        lines.append([label, rc] + [_cell_text(t.rows[k], [r for c, s in cells for r in rep.cell(k, c, s)])
                                    for k in keys])
    out += _columns([head] + lines)
    return "\n".join(out)


def format_unmet(reps, status=None) -> str:
    """The ONE unmet list over the blocks' reports: every binding figure missed or not
    measured at a point and stage, then every item of the request (status: from
    necsa.spec.deliverables.evaluate) not built in this run, with its section."""
    from necsa.spec import deliverables
    unmet = [u for rep in reps for u in rep.unmet]
    todo = deliverables.unbuilt(status or [])
    released = any(rep.table.released for rep in reps)
    if not unmet and not todo:
        return "UNMET (one list): none"
    verdict = "release refused, FAILS (released)" if released else "listed, not failing (not released)"
    rows = {(u.block, u.row) for u in unmet}
    n_items = sum(s.built is not None for s in status or [])
    out = [f"UNMET (one list): {len(unmet)} binding-figure entries ({len(rows)} rows), "
           f"{len(todo)} of {n_items} items of the request not built; {verdict}"]
    out += [f"  {u}" for u in unmet]
    out += [f"  not built: {s}" for s in todo]
    return "\n".join(out)


def format_report(rep, status=None) -> str:
    """One report (a block) or several (a list, in build order): each block's table
    and figures, the items of the request, then the ONE unmet list."""
    from necsa.spec import deliverables
    reps = rep if isinstance(rep, (list, tuple)) else [rep]
    parts = [format_block(r) for r in reps]
    if status:
        parts.append(deliverables.format_status(status))
    return "\n\n".join(parts + [format_unmet(reps, status)])


def exit_status(reps, status=None) -> int:
    """1 when a table is released while the one list holds an entry (a missed figure
    or an item not built): no release while it holds a row."""
    from necsa.spec import deliverables
    held = any(r.unmet for r in reps) or bool(deliverables.unbuilt(status or []))
    return 1 if any(r.table.released for r in reps) and held else 0


def evaluate_all(records: list, tables: dict) -> list:
    """Reports of every block (tables: block -> Table, in build order); each record
    goes to its block's table (a record without a block to the only table)."""
    by_block = {b: [] for b in tables}
    for rec in records:
        b = rec.get("block")
        if b is None:
            if len(tables) != 1:
                raise FiguresError(f"record without 'block' among {len(tables)} tables: {rec}")
            b = next(iter(tables))
        if b not in tables:
            raise FiguresError(f"record for unknown block {b!r}: {rec}")
        by_block[b].append(rec)
    return [evaluate(by_block[b], t) for b, t in tables.items()]


def _columns(lines) -> list:
    widths = [max(len(x[i]) for x in lines) for i in range(len(lines[0]))]
    return ["  ".join(x.ljust(w) for x, w in zip(ln, widths)).rstrip() for ln in lines]


def read_figures(path: Path) -> list:
    data = json.loads(Path(path).read_text())
    if isinstance(data, dict):
        data = data.get("records")
    if not isinstance(data, list) or not all(isinstance(r, dict) for r in data):
        raise FiguresError("figures JSON must be a list of records or {'records': [...]}")
    return data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m necsa.spec.check",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("figures", type=Path)
    ap.add_argument("--table", type=Path, action="append", default=None,
                    help="a block's spec table (repeat for several; default: every block's)")
    ap.add_argument("--build", type=Path, default=None,
                    help="the run's build folder, whose outputs decide which items of the request are built "
                         "(default: the folder of the figures file)")
    ap.add_argument("--deliverables", type=Path, default=None,
                    help="the items of the request (default: spec/deliverables.toml)")
    ap.add_argument("--faults", default=None,
                    help="the fixed list of planted faults, one item each (default: spec/faults.toml; "
                         "'none': no fault items)")
    ap.add_argument("--request", type=Path, default=None,
                    help="the request's text (default: [request].path of the tables)")
    a = ap.parse_args(argv)
    try:
        ts = [tablemod.load(t) for t in a.table] if a.table else list(tablemod.load_all().values())
        tables = {t.block: t for t in ts}
        if len(tables) != len(ts):
            raise tablemod.SpecError("two tables of one block")
        bpath = a.request or ts[0].request_path()
        if not bpath.exists():
            raise tablemod.SpecError(f"request not found at {bpath}")
        # the request's rows are spread over the blocks: compare the full set when it is given
        full = set(tables) == set(tablemod.BLOCKS)
        b = requestmod.load(bpath)
        diffs = tablemod.compare_with_request(tables, b) if full else \
            [d for d in tablemod.compare_with_request(tables, b) if not d.startswith("request row missing")]
        if diffs:
            raise tablemod.SpecError("table differs from the request:\n  " + "\n  ".join(diffs))
        reps = evaluate_all(read_figures(a.figures), tables)
        faults = None if a.faults == "none" else (Path(a.faults) if a.faults else deliverables.FAULTS)
        items = deliverables.load(a.deliverables, request_text=bpath.read_text(encoding="utf-8"), faults=faults)
        status = deliverables.evaluate(items, a.build or a.figures.resolve().parent)
    except (tablemod.SpecError, FiguresError, deliverables.DeliverablesError, OSError,
            json.JSONDecodeError) as e:
        print(f"spec check error: {e}", file=sys.stderr)
        return 2
    print(format_report(reps, status))
    return exit_status(reps, status)


if __name__ == "__main__":
    sys.exit(main())
