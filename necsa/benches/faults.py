"""Planted faults of the channel, run by the main job (step `faults`), each against
the gate that must catch it, with its clean case through the same gate:

1. Build the clean case and the faulted one the same way: a design fault is the
   channel netlist with one parameter changed, simulated in the same bench (the
   step-charge transient at typical) as the clean netlist; a layout fault is drawn
   by the same generator as the clean layout (with the channel's shield), in its
   own run folder, and goes through the same sign-off (kit DRC, kit LVS with the
   pin gate and the body check).
2. Judge both through the gate: a design fault through the spec row it breaks
   (necsa.spec.check.judge), a layout fault through LVS or DRC.
3. Record per fault: its gate, whether the clean case passes (`clean_passes`),
   whether the fault fails (`caught`), and what the gate said (the row's value,
   the LVS mismatches and device differences, the DRC rules hit), in
   <build>/channel/faults.json; the items of the request and the tests read it.

The faults ("Request from the analog platform group", Acceptance, item 3, and the
CI paragraph's key device mis-sized and net shorted):
  cf_doubled        C_f doubled (area x2)               -> the gain row
  coupling_quarter  the shaper's coupling capacitor C_z
                    cut to a quarter (area / 4)          -> the peaking-time row
  open_feedback     the CSA feedback net opened          -> LVS, naming net CSA
  short_in_csa      nets in and csa shorted              -> LVS
  m1_missized       the input device M1 at 0.8 W         -> LVS on M1's W alone
  spacing           a Metal3 spacing cut below its rule  -> DRC (M3.*)
and, in every block with matched groups (Acceptance, item 4: extraction sees
neither), through the layout check (necsa.signoff.matching):
  permuted_centroid  a member's unit swapped with another member's -> centroid term
  removed_guard_ring a group drawn without its ring                -> guard-ring term
"""
import json
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

DESIGN = {"cf_doubled": ("gain", lambda p: replace(p, cf_side=p.cf_side * math.sqrt(2))),
          "coupling_quarter": ("peaking", lambda p: replace(p, cz_side=p.cz_side / 2))}
LAYOUT = {"open_feedback": ("LVS", "open:csa"), "short_in_csa": ("LVS", "short:in,csa"),
          "m1_missized": ("LVS", "size:M1:w={w}"), "spacing": ("DRC", "spacing")}
M1_W_FACTOR = 0.8
# the layout check's planted faults per block: (generator fault, the verdict's term it must fail)
MATCHING = {"bias": {"permuted_centroid": ("permute:nmos_pair", "centroid_ok"),
                     "removed_guard_ring": ("noring:pmos_mirror", "guard_ring_ok")},
            "channel": {"permuted_centroid": ("permute:reset", "centroid_ok"),
                        "removed_guard_ring": ("noring:input", "guard_ring_ok")}}


def _tran(params, run_dir: Path) -> dict:
    from ..netlist.channel import channel
    from . import channel as b
    s = channel(params)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "dut.spice").write_text(s.spice())
    r = b.run_tran(run_dir / "dut.spice", s.name, run_dir / "tran", "typical")
    return {"gain_mV_fC": r["gain"] * 1e-12, "peaking_us": r["t_peak"] * 1e6}


def _value(r: dict, row: str) -> float:
    return r["gain_mV_fC"] if row == "gain" else r["peaking_us"]


def _layout_fault(args) -> dict:
    """Draw one layout fault (or the clean layout, fault None) and run its gate."""
    name, fault, gate, run_dir, shield, rppd_cache = args
    from ..layout.generate import layout
    from ..netlist.channel import channel
    from ..signoff.drc import run_drc
    from ..signoff.lvs import run_lvs
    s = channel()
    if fault and "{w}" in fault:
        fault = fault.format(w=f"{s.device('M1').w * M1_W_FACTOR:g}")
    d = Path(run_dir) / name
    rep = layout(s, d / f"{s.name}.gds", fault=fault, shield=shield)
    out = {"fault": fault, "notes": rep["notes"], "gate": gate}
    if gate == "DRC":
        res = run_drc(rep["gds"], d / "drc")
        out.update(passes=res.count == 0, drc_items=res.count, drc_by_rule=res.by_rule)
    else:
        res = run_lvs(rep["gds"], rep["cdl"], d / "lvs", rppd_cache=rppd_cache)
        out.update(passes=bool(res.match), kit_match=bool(res.kit_match), mismatches=res.mismatches,
                   differs=[[x["schematic"], x["differs"]] for x in res.devices if x.get("differs")],
                   pin_errors=res.pin_errors)
    return out


def matching_fault(subckt, fault: str, term: str, run_dir, shield=()) -> dict:
    """Draw one layout-check fault with the block's generator and run the check on it:
    which groups fail the term, and what the check measured there."""
    from ..layout.generate import layout
    from ..signoff import matching
    rep = layout(subckt, Path(run_dir) / f"{subckt.name}.gds", fault=fault, shield=shield or None)
    res = matching.check(rep["gds"], subckt.groups)
    failed = [g["group"] for g in res["groups"] if not g[term]]
    said = []
    for g in res["groups"]:
        if g["group"] in failed:
            said.append(f"{g['group']}: centroid off {g['centroid']['offset_um']:.3f} um" if term == "centroid_ok"
                        else f"{g['group']}: ring {g['ring']}")
    return {"fault": fault, "notes": rep["notes"], "passes": bool(res[term]), "term": term,
            "failed_groups": failed, "detail": "; ".join(said), "check_ok": bool(res["ok"])}


def run_matching(p: dict, block: str, subckt, shield=()) -> dict:
    """The layout check's planted faults of one block. Its clean case is this run's
    check of the block's own layout (matching.json, written by the sign-off step)."""
    from ..blocks.base import load
    clean = load(Path(p["dir"]) / "matching.json")
    if not clean:
        raise RuntimeError(f"the layout check's faults need this run's check of the clean layout ({p['dir']})")
    out = {}
    for name, (fault, term) in MATCHING[block].items():
        f = matching_fault(subckt, fault, term, Path(p["runs"]) / "faults" / name, shield)
        out[name] = {"gate": f"layout check {term[:-3]}", "clean_passes": bool(clean[term] and clean["ok"]),
                     "caught": not f.pop("passes"), **f}
    return out


def _layout_faults(plan) -> dict:
    # one after the other: the LVS runs share the rppd probe cache
    return {a[0]: _layout_fault(a) for a in plan}


def run_channel(p: dict, table, jobs: int = 1) -> dict:
    """Every planted fault of the channel with its clean case -> faults.json. The
    clean layout's gates are the block's own sign-off of this run (signoff.json:
    the same generator, DRC and LVS), not run a second time."""
    from ..blocks.base import load
    from ..blocks.channel import SHIELD
    from ..netlist.channel import ChannelParams
    from ..spec import check
    run_dir = Path(p["runs"]) / "faults"
    so = load(p["signoff"])
    if not so:
        raise RuntimeError(f"planted faults need the clean sign-off of this run ({p['signoff']})")
    clean_gate = {"LVS": bool(so["lvs_match"]), "DRC": so["drc_items"] == 0}
    plan = [(n, f, g, run_dir, SHIELD, run_dir / "rppd_cache.json") for n, (g, f) in LAYOUT.items()]
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        lay = ex.submit(_layout_faults, plan)
        p0 = ChannelParams()
        futs = {n: ex.submit(_tran, mk(p0), run_dir / n) for n, (_, mk) in DESIGN.items()}
        clean = ex.submit(_tran, p0, run_dir / "clean_tran").result()
        design = {n: f.result() for n, f in futs.items()}
        lay = lay.result()
    out = {}
    for n, (row, _) in DESIGN.items():
        ok_clean, _ = check.judge(table.rows[row], _value(clean, row))
        ok_fault, why = check.judge(table.rows[row], _value(design[n], row))
        out[n] = {"gate": f"spec row {row}", "clean_passes": bool(ok_clean), "caught": not ok_fault,
                  "clean": _value(clean, row), "value": _value(design[n], row), "detail": why,
                  "unit": table.rows[row].unit}
    for n, (gate, _) in LAYOUT.items():
        f = dict(lay[n])
        out[n] = {"gate": gate, "clean_passes": clean_gate[gate], "caught": not f.pop("passes"), **f}
    from ..netlist.channel import channel
    out.update(run_matching(p, "channel", channel(), SHIELD))
    (Path(p["dir"]) / "faults.json").write_text(json.dumps(out, indent=1, default=float))
    return out


def report_lines(faults: dict) -> list:
    lines = [f"{'fault':18s} {'gate':18s} {'clean':>7s} {'fault':>7s}  what the gate said"]
    for n, f in faults.items():
        said = f.get("detail") or "; ".join((f.get("mismatches") or [])[:2]) or \
            ", ".join(f"{k}:{v}" for k, v in (f.get("drc_by_rule") or {}).items())
        lines.append(f"{n:18s} {f['gate']:18s} {'passes' if f['clean_passes'] else 'FAILS':>7s} "
                     f"{'caught' if f['caught'] else 'MISSED':>7s}  {said}")
    return lines
