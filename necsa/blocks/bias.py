"""The bias block: beta-multiplier reference on rppd with its start-up and four tap
mirrors (necsa.netlist.bias), spec/bias.toml, doc/adr/0012.

Its benches (necsa.benches.bias):
- DC, at every point of the PVT grid pre-layout (a small circuit: the whole grid
  costs less than one channel transient per point) and at its short set post-layout:
  every tap's current into 0.3, 0.55 and 0.8 V, its supply sensitivity over
  1.08..1.32 V, the block's supply power, the start-up residual;
- start-up: VDD ramps of each [startup].ramps_s, and the two starts with VDD already
  up (from the zero-current state, from all nodes at 0 V), at every MOS corner and
  [startup].temperatures_C, pre and post;
- the drift temperatures at typical (the reference-drift stretch row);
- a fixed-seed Monte Carlo at typical: the four taps of each run (the tap-spread row).
"""
import time
from concurrent.futures import as_completed
from pathlib import Path

from .. import pool
from .base import Block, load, merge_records, pex_netlist, save
from ..netlist.bias import TAPS, bias


def dut_file(p: dict, stage: str, point=None) -> Path:
    """The bias block's netlist at a stage: schematic, with mismatch ("mc"), or
    extracted at the point's RC corner."""
    if stage == "pre":
        return p["spice"]
    if stage == "mc":
        return p["spice_mm"]
    from ..spec import table as spectable
    return pex_netlist(p, spectable.load(block="bias").rc_corner(point))


def dc_records(r: dict, point: str, stage: str) -> list:
    """Spec records of one DC run: the tap current of every tap at every output
    voltage (uA), every tap's supply sensitivity (%/V) and the block's power (mW)."""
    recs = [{"row": "tap_current", "corner": point, "stage": stage, "case": k, "value": v * 1e6}
            for k, v in r["i_tap"].items()]
    recs += [{"row": "supply_sensitivity", "corner": point, "stage": stage, "case": k, "value": abs(v)}
             for k, v in r["supply_sens_pct_per_V"].items()]
    recs.append({"row": "power", "corner": point, "stage": stage, "value": r["power"] * 1e3})
    return recs


def startup_record(r: dict, pt, stage: str) -> dict:
    if pt.mode == "ramp":
        return {"row": "startup_ramp", "corner": pt.name, "stage": stage, "value": r["settle_ratio"]}
    return {"row": "startup_zero", "corner": pt.name, "stage": stage, "value": r["t_settle"] * 1e6}


def dc_groups(p, stage, points) -> dict:
    """DC points by corner sections and netlist: {group name: [points]}, in order.
    The group is named by its corner (the point names up to the temperature)."""
    out = {}
    for pt in points:
        key = ".".join(pt.name.split(".")[:2])          # "<mos>.<res>-<cap>" of the point name
        out.setdefault((key, str(dut_file(p, stage, pt))), []).append(pt)
    return {k[0]: v for k, v in out.items()}


def _jobs():
    from ..benches.suite import jobs
    return jobs()


def _progress(futs, label, total=None):
    """Progress lines over futs (total: the runs still to be submitted counted in)."""
    from ..benches.suite import Progress
    prog = Progress(total or len(futs), label)
    for f in futs:
        f.add_done_callback(prog.tick)
    return prog


class Bias(Block):
    name = "bias"
    shield = ()
    checks_module = "necsa.benches.bias_checks"
    sizing_module = "necsa.sizing.bias"

    def netlist(self):
        return bias(name="necsa_bias")

    # ------------------------------------------------------------------ benches
    def _run(self, p, table, stage, dc_points, su_points, drift_points):
        """DC, start-up and drift runs of one stage, in parallel; returns (records, raw)."""
        from ..benches import bias as bb
        v = table.conditions["vdd_V"]
        runs = p["runs"] / stage
        with pool.processes(_jobs()) as ex:
            futs = {}
            # the DC points of one corner (and netlist) in one ngspice run: the models
            # are read once for its temperatures and supplies
            for kind, pts_ in (("dc", dc_points), ("drift", drift_points)):
                for g, pts in dc_groups(p, stage, pts_).items():
                    futs[(kind, g)] = ex.submit(bb.run_dc_group, dut_file(p, stage, pts[0]), p["cell"],
                                                runs / kind / g, pts[0].sections,
                                                [(pt.temp_C, pt.vdd_V) for pt in pts])
            # the start-up runs at one corner and temperature share their DC op (the
            # centre of the settling band): solved once, then the runs start
            groups = {}
            for pt in su_points:
                groups.setdefault((str(dut_file(p, stage, pt)), str(pt.sections), pt.temp_C), []).append(pt)
            ops = {}
            for pts in groups.values():
                pt = pts[0]
                ops[ex.submit(bb.startup_op, dut_file(p, stage, pt), p["cell"],
                              runs / "startup_op" / pt.name.rsplit(".", 1)[0], pt.sections, pt.temp_C, v)] = pts
            prog = _progress(list(futs.values()), f"bias {stage} benches",
                             total=len(futs) + len(ops) + len(su_points))
            for f in as_completed(ops):
                prog.tick()
                for pt in ops[f]:
                    futs[("su", pt.name)] = ex.submit(bb.run_startup, dut_file(p, stage, pt), p["cell"],
                                                      runs / "startup" / pt.name, pt.sections, pt.temp_C, pt.mode,
                                                      pt.ramp_s, v, op=f.result())
                    futs[("su", pt.name)].add_done_callback(prog.tick)
            raw = {}
            for (kind, g), f in futs.items():
                if kind in ("dc", "drift"):
                    pts_ = dc_points if kind == "dc" else drift_points
                    raw.update({f"{pt.name}/{kind}": r for pt, r in zip(dc_groups(p, stage, pts_)[g], f.result())})
                else:
                    raw[f"{g}/{kind}"] = f.result()
        recs = []
        for pt in dc_points:
            recs += dc_records(raw[f"{pt.name}/dc"], pt.name, stage)
        for pt in su_points:
            recs.append(startup_record(raw[f"{pt.name}/su"], pt, stage))
        if drift_points:
            from ..benches.bias_checks import drift_ppm_per_K
            i_of_t = {pt.temp_C: raw[f"{pt.name}/drift"]["i_tap"]["t0@0.55V"] for pt in drift_points}
            recs.append({"row": "ref_drift", "corner": table.typical().name, "stage": stage,
                         "value": drift_ppm_per_K(i_of_t)})
        return recs, raw

    def _ran(self, p, table, stage, dc_points, su_points):
        # a DC point ran in its corner's deck (run_dir), as its index'th set of analyses
        where = {pt.name: (g, k) for g, pts in dc_groups(p, stage, dc_points).items() for k, pt in enumerate(pts)}
        save(p["ran"], stage, {
            "dc": {pt.name: {"sections": pt.sections, "temp_C": pt.temp_C, "vdd_V": pt.vdd_V,
                             "dut": str(dut_file(p, stage, pt)),
                             "rc": table.rc_corner(pt) if stage == "post" else None,
                             "run_dir": str(p["runs"] / stage / "dc" / where[pt.name][0]),
                             "index": where[pt.name][1]} for pt in dc_points},
            "startup": {pt.name: {"sections": pt.sections, "temp_C": pt.temp_C, "mode": pt.mode,
                                  "ramp_s": pt.ramp_s, "dut": str(dut_file(p, stage, pt)),
                                  "run_dir": str(p["runs"] / stage / "startup" / pt.name)} for pt in su_points}})

    def pre(self, p, table, mc_runs=None):
        t = time.time()
        grid, su = table.pvt_grid(), table.startup_points()
        recs, raw = self._run(p, table, "pre", grid, su, table.drift_points())
        mrecs, mraw = self.mc(p, table, mc_runs)
        merge_records(p["figures"], "pre", recs + mrecs, self.name)
        raw["mc"] = mraw
        raw["short_check"] = short_set_check(recs, table)
        save(p["raw"], "pre", raw)
        self._ran(p, table, "pre", grid, su)
        print(f"bias pre-layout benches: {len(grid)} grid points, {len(su)} start-up runs, "
              f"{len(mraw)} Monte Carlo runs, {time.time() - t:.0f} s")
        print(short_set_text(raw["short_check"]))

    def mc(self, p, table, runs=None):
        """Fixed-seed Monte Carlo at typical (run i: seed + i): each run's four taps at
        the nominal tap voltage; the tap-spread row from their pooled spread."""
        from ..benches import bias as bb
        from ..benches.bias_checks import mc_spread_pct
        mc = table.montecarlo
        runs = runs or mc["runs"]
        typ = table.typical()
        with pool.processes(_jobs()) as ex:
            futs = [ex.submit(bb.run_mc, p["spice_mm"], p["cell"], p["runs"] / "mc" / f"run{i:03d}", mc["sections"],
                              typ.temp_C, typ.vdd_V, mc["seed"] + i) for i in range(runs)]
            _progress(futs, "bias Monte Carlo")
            raw = [f.result() for f in futs]
        recs = [{"row": "tap_current", "corner": mc["corner"], "stage": mc["stage"], "run": i, "case": t,
                 "value": r["i_tap"][t] * 1e6} for i, r in enumerate(raw) for t in TAPS]
        spread = mc_spread_pct([[r["i_tap"][t] for t in TAPS] for r in raw])
        recs.append({"row": "tap_spread", "corner": mc["corner"], "stage": mc["stage"], "value": spread})
        save(p["ran"], "mc", {"runs": len(raw), "seed": mc["seed"], "sections": mc["sections"]})
        return recs, raw

    def post(self, p, table):
        t = time.time()
        short, su = table.short_set(), table.startup_points()
        recs, raw = self._run(p, table, "post", short, su, table.drift_points())
        merge_records(p["figures"], "post", recs, self.name)
        save(p["raw"], "post", raw)
        self._ran(p, table, "post", short, su)
        print(f"bias post-layout benches: {len(short)} points, {len(su)} start-up runs, {time.time() - t:.0f} s")

    # ------------------------------------------------------------------ checks and report
    def sections(self, p, table):
        raw = load(p["raw"])
        md, ok = [], True
        if not raw.get("pre") or "short_check" not in raw["pre"]:
            md += [f"MISSING: the pre-layout benches' record or its short-set check ({p['raw']})", ""]
            ok = False
        else:
            ok &= raw["pre"]["short_check"]["ok"] is True
            md += ["### Tap currents, start-up and drift", "", "```",
                   "\n".join(tap_table(raw, table) + [""] + startup_table(raw, table) + [""]
                             + drift_table(raw, table) + [""] + [short_set_text(raw["pre"]["short_check"])]),
                   "```", ""]
        sec, fok = self.faults_section(p)
        md += sec
        ok &= fok
        return md, ok


def short_set_check(recs: list, table) -> dict:
    """The worst grid point of each binding grid row on each side in this run, and
    whether [pvt.short] holds every one (the post stage runs only the short set). A
    point's value on the low side is its lowest case (tap, voltage), on the high side
    its highest."""
    from ..benches import pvt
    rows = [r for r in table.binding() if r.at and r.at.get("pre") == "grid"]
    grid = {pt.name for pt in table.pvt_grid()}
    cases = {}
    for rec in recs:
        if rec["corner"] in grid and rec["stage"] == "pre" and rec["row"] in {r.key for r in rows}:
            cases.setdefault((rec["row"], rec["corner"]), []).append(rec["value"])
    worst = {}
    for row in rows:
        worst[row.key] = {}
        for side in row.sides():
            pick = min if side == "below" else max
            vals = {n: {row.key: pick(v)} for (k, n), v in cases.items() if k == row.key}
            name = pvt.worst_point(vals, row.key, side)
            worst[row.key][side] = {"point": name, "value": vals[name][row.key]}
    short = {q.name for q in table.short_set()}
    missing = sorted({w["point"] for sides in worst.values() for w in sides.values()} - short)
    # a grid point a binding grid row was not measured at: the worst cannot be known
    unmeasured = sorted(f"{row.key}@{n}" for row in rows for n in grid if (row.key, n) not in cases)
    return {"worst": worst, "missing": missing, "unmeasured": unmeasured, "ok": not missing and not unmeasured}


def short_set_text(sc: dict) -> str:
    lines = ["worst grid points this run (each binding grid row, each side) and [pvt.short] of spec/bias.toml:"]
    for row, sides in sc["worst"].items():
        lines += [f"  {row} {side}: {w['point']} ({w['value']:.4g})" for side, w in sides.items()]
    if sc.get("unmeasured"):
        lines.append(f"NOT MEASURED at {len(sc['unmeasured'])} grid entries (first {sc['unmeasured'][0]}): "
                     f"the worst points cannot be known")
    lines.append("short set holds them all" if sc["ok"] else f"short set MISSES {', '.join(sc['missing']) or '-'}")
    return "\n".join(lines)


def tap_table(raw: dict, table) -> list:
    """Per short-set point and stage: the lowest and highest tap current over the four
    taps and 0.3..0.8 V, the worst supply sensitivity, power, residual, vn, vp."""
    head = f"{'point/stage':30s} {'I_tap min..max uA':>18s} {'sens %/V':>9s} {'P mW':>7s} {'residual nA':>11s} " \
           f"{'V(vn)':>6s} {'V(vp)':>6s}"
    lines = ["tap currents (four taps, 0.3..0.8 V) at the short set", head]
    for pt in table.short_set():
        for st in ("pre", "post"):
            r = raw.get(st, {}).get(f"{pt.name}/dc")
            if not r:
                continue
            i = [v * 1e6 for v in r["i_tap"].values()]
            s = max(abs(v) for v in r["supply_sens_pct_per_V"].values())
            lines.append(f"{pt.name + '/' + st:30s} {min(i):8.3f}..{max(i):<8.3f} {s:9.2f} {r['power'] * 1e3:7.4f} "
                         f"{r['i_ms1'] * 1e9:11.1f} {r['v_vn']:6.3f} {r['v_vp']:6.3f}")
    return lines


def startup_table(raw: dict, table) -> list:
    lim_r, lim_z = table.rows["startup_ramp"].limit, table.rows["startup_zero"].limit
    lines = [f"start-up (every tap within {table.startup['settle_pct']:g} % of its DC value): ramps in ramp times "
             f"after the ramp (limit {lim_r:g}), starts with VDD up in us (limit {lim_z:g})",
             f"{'run':28s} {'pre':>9s} {'post':>9s}"]
    for pt in table.startup_points():
        vals = []
        for st in ("pre", "post"):
            r = raw.get(st, {}).get(f"{pt.name}/su")
            vals.append("-" if not r else (f"{r['settle_ratio']:.3f}" if pt.mode == "ramp"
                                           else f"{r['t_settle'] * 1e6:.3f}"))
        lines.append(f"{pt.name:28s} {vals[0]:>9s} {vals[1]:>9s}")
    return lines


def drift_table(raw: dict, table) -> list:
    lines = ["reference drift: tap t0 at 0.55 V, typical corners and supply",
             f"{'T C':>6s} {'pre uA':>9s} {'post uA':>9s}"]
    for pt in table.drift_points():
        v = [raw.get(st, {}).get(f"{pt.name}/drift") for st in ("pre", "post")]
        lines.append(f"{pt.temp_C:6g} " + " ".join(f"{x['i_tap']['t0@0.55V'] * 1e6:9.3f}" if x else f"{'-':>9s}"
                                                      for x in v))
    return lines


BLOCK = Bias()
