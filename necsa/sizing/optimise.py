"""The sizing code as the request's optimisation ("Request from the analog platform
group", Requirements, item 1): the input device's W, L and current, and the sizes
of the other named noise sources, that minimise the ENC at 5 pF and 1.5 us, the
power row held with margin at every PVT point. It writes the chosen point to
<out>/design.json beside the channel as drawn (v3 is drawn from its v2 run, with the
corrections of doc/adr/0017).

    python -m necsa.sizing.optimise [--out build/channel/sizing]

1. The model is necsa.sizing.budget's, the one the per-device table holds against
   ngspice: v_e^2 = 8kT/(3gm) (x the model's excess) + K_f/(Cox^2 W L f) for M1,
   with gm, C_gg and K_f characterized by the kit's PSP models at the candidate's
   operating point, in weak and moderate inversion as well as strong (GRID_W x
   GRID_L x GRID_I, 5 um fingers); the other sources as in budget.py.
2. The other sources' sizes (CHOICES), each kept at its density so that only its
   current (or ratio) moves: the CSA output leg I_out (M4's width with it),
   n_pz (C_z = n_pz C_f, R_c = t_p / C_z; C_f2 and R_f2 scale
   with it to hold the gain), the booster MBST's current (its width with it), R2
   (set by I_1 and I_out: R2 = (VDD - V(a1)) / (I_1 - I_out)), the shaper's input
   pair current (the pair's and mirror's widths and the Miller C_m with it, so its
   unity-gain frequency and phase margin stay).
3. Every combination is evaluated; the chosen point is the lowest ENC among the
   feasible ones:
   - power at every PVT point: the as-drawn channel's measured typical power plus
     VDD x the added current, times the as-drawn channel's measured ratio of its
     worst PVT power to its typical (doc/reports/pvt.json), within POWER_MARGIN of
     the power row's limit (the spec's 0.6 mW, with the bias share);
   - the CSA's charge-gain factor 1/(1 + C_t/(A C_f)) >= ETA_MIN;
   - the input device's g_m/g_ds >= MIN_INTRINSIC_GAIN and gate current
     <= MAX_GATE_LEAK; v3 has no floor sink, M1's gate current is the reset's
     floor, so at the hot fast corner (HOT_FLOOR: ff, 85 C, V_DS = V(a1)) it must
     still flow out of `in` by at least MIN_FLOOR: a wide or short device's
     gate-drain tunnelling at a low V_GS pushes current into `in` there, and the
     reset then has no operating point (doc/adr/0017); the reset's time constant
     C_f n U_T / I_G is printed, not held (the adaptive reset follows the leakage).
4. Printed: the budget per source at the chosen point, ENC against W and I_D
   (the best L at each), and the chosen point's predicted ENC and power at typical
   and at the worst PVT point of the ENC row (its currents the as-drawn channel's
   there, scaled by the target's typical over the as-drawn's).
"""
import argparse
import itertools
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

from .. import BUILD, ROOT
from . import budget as B
from .hand import I_BST, I_PAIR, UT_N, ETA_MIN, MAX_GATE_LEAK, cmim_cap, cmim_side, corner_rc_spread

GRID_W = (100.0, 200.0, 400.0, 800.0, 1600.0, 3200.0)    # um, 5 um fingers
GRID_L = (0.25, 0.5, 1.0)
GRID_I = (100e-6, 150e-6, 200e-6, 250e-6)
CHOICES = {
    "i_out": (5e-6, 10e-6),
    "n_pz": (50, 70, 100),
    "i_bst": (10e-6, 20e-6, 40e-6),
    "i_pair": (5e-6, 10e-6, 20e-6),
}
POWER_MARGIN = 0.90          # the worst PVT power within 90 % of the limit
MIN_FLOOR = 1e-12            # A: M1's gate current out of `in` at HOT_FLOOR, at least
HOT_FLOOR = ({"cornerMOSlv": "mos_ff", "cornerRES": "res_typ", "cornerCAP": "cap_typ"}, 85.0)
MIN_INTRINSIC_GAIN = 10.0    # with the regulated cascode the CSA's gain is set by R_c; ETA_MIN holds it
FINGER_W = 5.0
PVT_REPORT = ROOT / "doc" / "reports" / "pvt.json"


def pvt_power(report=PVT_REPORT, typical="tt.typ-typ.27C.1.20V") -> dict:
    """The as-drawn channel's power (mW) at typical and at its worst PVT point, from
    the committed PVT report (`make pvt`), and the report's run."""
    d = json.loads(Path(report).read_text())
    pts = d["points"]
    worst = max(pts, key=lambda n: pts[n]["power"])
    return {"typ_mW": pts[typical]["power"], "worst_mW": pts[worst]["power"], "worst_point": worst,
            "ratio": pts[worst]["power"] / pts[typical]["power"], "run": d.get("run", {})}


def candidate_geo(geo0, w1, l1, i1, ch: dict):
    """The netlist parameters of a candidate: M1's W, L (5 um fingers) and current,
    the booster and the shaper pair scaled with their currents, n_pz."""
    k_bst, k_pair = ch["i_bst"] / I_BST, ch["i_pair"] / I_PAIR
    ng = lambda n, k: max(1, int(round(n * k)))
    return replace(geo0, w1=w1, l1=l1, ng1=max(1, int(round(w1 / FINGER_W))), i1=i1,
                   wbst=geo0.wbst * k_bst, ngbst=ng(geo0.ngbst, k_bst),
                   w5=geo0.w5 * k_pair, ng5=ng(geo0.ng5, k_pair), w6=geo0.w6 * k_pair, n_pz=ch["n_pz"])


def candidate_op(geo, ch: dict, op0: B.Op) -> B.Op:
    return replace(op0, i1=geo.i1, i_out=ch["i_out"], i_bst=ch["i_bst"], i_pair=ch["i_pair"])


def candidate_specs(geo, op: B.Op) -> dict:
    """The devices to characterize (necsa.sizing.budget.device_specs), M4 at the
    leg's current with its width scaled to the rail's density."""
    specs = B.device_specs(geo, op)
    k_out = op.i_out / op.i_ref
    specs["M4"] = ("pmos", geo.wpb * k_out, geo.lpb, max(1, int(round(geo.ngpb * k_out))), op.i_out, specs["M4"][5])
    return specs


def candidate_passives(geo0, pas0: B.Passives, op: B.Op, ch: dict, t_p: float) -> B.Passives:
    k_pz = ch["n_pz"] / geo0.n_pz
    c_z = ch["n_pz"] * pas0.c_f
    c_f2 = pas0.c_f2 * k_pz
    return replace(pas0, r2=(op.vdd - op.v_a1) / (op.i1 - op.i_out), rbl=(op.vdd - op.v_cn) / op.i_bst,
                   r_c=t_p / c_z, c_z=c_z, c_f2=c_f2, r_f2=t_p / c_f2, c_m=pas0.c_m * ch["i_pair"] / I_PAIR)


def scaled_weak(d, i_new):
    """A weak-inversion device characterized at one current, at another: shot noise
    scales with I, flicker (gm^2 K_f / (W L f), gm = I / (n U_T)) with I^2."""
    k = i_new / d.i_d
    return replace(d, i_d=i_new, gm=d.gm * k, i_white=d.i_white * k, i_flicker=d.i_flicker * k * k)


def violations(m: dict, p_limit: float, min_floor: float = MIN_FLOOR) -> list:
    """What a candidate's figures break (empty: feasible): the power at the worst PVT
    point over POWER_MARGIN x the limit, the charge-gain factor under ETA_MIN, the
    input device's g_m/g_ds under MIN_INTRINSIC_GAIN, its gate current over
    MAX_GATE_LEAK, or its gate current at HOT_FLOOR under min_floor (no floor for
    the reset there). A figure that is missing or not finite breaks its constraint."""
    def bad(x):
        return not (isinstance(x, (int, float)) and math.isfinite(x))
    why = []
    if bad(m.get("power_worst_mW")) or m["power_worst_mW"] > POWER_MARGIN * p_limit:
        why.append(f"power {m.get('power_worst_mW')} mW at the worst PVT point")
    if bad(m.get("eta1")) or m["eta1"] < ETA_MIN:
        why.append(f"eta1 {m.get('eta1')}")
    if bad(m.get("gm_gds1")) or m["gm_gds1"] < MIN_INTRINSIC_GAIN:
        why.append(f"gm/gds {m.get('gm_gds1')}")
    if bad(m.get("i_gate1")) or m["i_gate1"] > MAX_GATE_LEAK:
        why.append(f"gate current {m.get('i_gate1')} A")
    if bad(m.get("i_gate_hot")) or m["i_gate_hot"] < min_floor:
        why.append(f"gate current {m.get('i_gate_hot')} A out of `in` at ff, 85 C: no floor for the reset")
    return why


_HOT = {}


def hot_gate_current(out_dir: Path, w1, l1, ng1, i1, v_a1) -> float:
    """M1's signed gate current (A, + out of `in`) at HOT_FLOOR, each device once."""
    from .characterize import gate_current
    key = (w1, l1, ng1, i1, round(v_a1, 4))
    if key not in _HOT:
        corner, temp = HOT_FLOOR
        _HOT[key] = gate_current("nmos", w1, l1, ng1, i1, Path(out_dir) / f"w{w1:g}_l{l1:g}_i{i1:.4g}",
                                 v_ds=v_a1, corner=corner, temp=temp)
    return _HOT[key]


def choose(cands: list) -> dict:
    """The feasible candidate of least ENC; none feasible is an error."""
    ok = [x for x in cands if x["feasible"]]
    if not ok:
        raise RuntimeError("no candidate meets the constraints")
    return min(ok, key=lambda x: x["enc"])


def evaluate(geo0, op0, pas0, tap, chz, w1, l1, i1, ch, c_det, t_p, power, p_limit, ref_dev) -> dict:
    geo = candidate_geo(geo0, w1, l1, i1, ch)
    op = candidate_op(geo, ch, op0)
    pas = candidate_passives(geo0, pas0, op, ch, t_p)
    specs = candidate_specs(geo, op)
    dev = {n: chz(*s) for n, s in specs.items() if n not in B.WEAK}
    i_g = dev["M1"].i_gate
    dev["MF"] = scaled_weak(ref_dev["MF"], i_g)
    b = B.budget(ch["n_pz"], op, pas, dev, tap, c_det, t_p)
    m1, m3, bst, m4 = dev["M1"], dev["M3"], dev["MBST"], dev["M4"]
    a_bst = bst.gm / (bst.gds + 1 / pas.rbl)
    g_a1 = 1 / pas.r2 + m1.gds
    r_casc = m3.gm / m3.gds * (1 + a_bst) / g_a1
    a_ol = m1.gm / (1 / r_casc + m4.gds + 1 / pas.r_c)
    eta = 1 / (1 + (c_det + m1.c_gg + pas.c_f) / (a_ol * pas.c_f))
    added = (i1 - op0.i1) + (ch["i_bst"] - op0.i_bst) + 2 * (ch["i_pair"] - op0.i_pair)
    p_typ = power["typ_mW"] + op0.vdd * added * 1e3
    p_worst = p_typ * power["ratio"]
    tau_f = pas.c_f * UT_N / i_g
    i_hot = hot_gate_current(chz.out_dir.parent / "gate_hot", w1, l1, geo.ng1, i1, op.v_a1)
    why = violations({"power_worst_mW": p_worst, "eta1": eta, "gm_gds1": m1.gm / m1.gds, "i_gate1": i_g,
                      "i_gate_hot": i_hot}, p_limit)
    return {"w1": w1, "l1": l1, "ng1": geo.ng1, "i1": i1, **ch, "enc": b.enc, "by_source": b.by_source,
            "parts": b.parts, "gm1": m1.gm, "gm_id": m1.gm / i1, "c_gg1": m1.c_gg, "v_gs1": m1.v_gs,
            "i_gate1": i_g, "i_gate_hot": i_hot, "eta1": eta, "split": b.split, "power_typ_mW": p_typ, "power_worst_mW": p_worst,
            "tau_f": tau_f, "feasible": not why, "why": "; ".join(why),
            "c_z_side_um": cmim_side(ch["n_pz"] * pas.c_f), "r_c": pas.r_c, "r2": pas.r2, "c_f2": pas.c_f2}


@dataclass
class AsDrawn:
    """The model's inputs for the channel as drawn at typical: its netlist
    parameters, Op, passives, the bias tap's noise, its characterized devices and
    the characterizer (its runs kept, so a candidate's unchanged devices run once)."""
    geo: object
    op: B.Op
    pas: B.Passives
    tap: tuple
    dev: dict
    chz: B.Characterizer


def as_drawn_inputs(out_dir: Path, table) -> AsDrawn:
    """The as-drawn channel at typical, from design values (no bench has run yet):
    its Op, passives (the kit's cmim density; R from R = t_p / C and the legs'
    currents), the bias tap's noise (the bias block's netlist) and the devices."""
    from ..blocks.base import paths
    from ..netlist.channel import ChannelParams
    geo = ChannelParams()
    c = table.conditions
    t_p = c["peaking_us"] * 1e-6
    op = B.op_from_design(geo)
    c_f = cmim_cap(geo.cf_side)
    c_z, c_f2 = cmim_cap(geo.cz_side) * geo.cz_m, cmim_cap(geo.cf2_side)
    pas = B.Passives(r2=(op.vdd - op.v_a1) / (op.i1 - op.i_out), rbl=(op.vdd - op.v_cn) / op.i_bst,
                     r3=(op.vdd - 0.5) / op.i_vrs, r_c=t_p / c_z, r_f2=t_p / c_f2, c_f=c_f, c_z=c_z,
                     c_f2=c_f2, c_m=cmim_cap(geo.ccm_side),
                     r_z=corner_rc_spread()["r_typ"] * geo.rz_l / geo.rz_w)
    bias_spice = paths(Path(out_dir).parents[1], "bias")["spice"]
    tap = B.tap_noise(bias_spice, Path(out_dir) / "tap")
    chz = B.Characterizer(Path(out_dir) / "devices")
    dev = B.characterize_devices(B.device_specs(geo, op), op, chz)
    return AsDrawn(geo, op, pas, tap, dev, chz)


def optimise(out_dir: Path = None, table=None, grid=(GRID_W, GRID_L, GRID_I), choices=None, power=None,
             inputs: AsDrawn = None) -> dict:
    from ..spec import table as spectable
    out_dir = Path(out_dir or BUILD / "channel" / "sizing")
    table = table or spectable.load()
    choices = choices or CHOICES
    c = table.conditions
    c_det, t_p = c["c_det_pF"] * 1e-12, c["peaking_us"] * 1e-6
    p_limit = table.rows["power"].limit
    power = power or pvt_power()
    a = inputs or as_drawn_inputs(out_dir, table)
    geo0, op0, pas0, tap, ref, chz = a.geo, a.op, a.pas, a.tap, a.dev, a.chz
    as_drawn = evaluate(geo0, op0, pas0, tap, chz, geo0.w1, geo0.l1, geo0.i1,
                        {"i_out": op0.i_out, "n_pz": geo0.n_pz, "i_bst": op0.i_bst,
                         "i_pair": op0.i_pair}, c_det, t_p, power, p_limit, ref)
    keys = list(choices)
    combos = [dict(zip(keys, v)) for v in itertools.product(*(choices[k] for k in keys))]
    cands = []
    ws, ls, is_ = grid
    total = len(ws) * len(ls) * len(is_)
    for n, (w, l, i) in enumerate(itertools.product(ws, ls, is_)):
        for ch in combos:
            cands.append(evaluate(geo0, op0, pas0, tap, chz, w, l, i, ch, c_det, t_p, power, p_limit, ref))
        if (n + 1) % max(1, total // 6) == 0 or n + 1 == total:
            print(f"  optimisation: {n + 1}/{total} input devices x {len(combos)} combinations", flush=True)
    ok = [x for x in cands if x["feasible"]]
    best = choose(cands)
    # ENC against W and I_D: per (W, I) the best feasible L and other sizes
    table_wi = {}
    for x in ok:
        k = (x["w1"], x["i1"])
        if k not in table_wi or x["enc"] < table_wi[k]["enc"]:
            table_wi[k] = x
    res = {"chosen": best, "enc_pred": best["enc"], "as_drawn": as_drawn, "power": power, "power_margin": POWER_MARGIN,
           "power_limit_mW": p_limit, "min_floor": MIN_FLOOR, "grid": {"w": ws, "l": ls, "i": is_},
           "choices": {k: list(v) for k, v in choices.items()}, "n_candidates": len(cands),
           "n_feasible": len(ok),
           "enc_vs_w_i": [{"w1": k[0], "i1": k[1], "l1": v["l1"], "enc": v["enc"]} for k, v in sorted(table_wi.items())],
           "drawn": "channel v3"}
    return res


def at_point(res: dict, p: dict, table, point, out_dir: Path) -> dict:
    """The chosen point's predicted ENC at one PVT point: the as-drawn channel's op
    there (currents and levels, the schematic system) gives each current's ratio to
    its typical; the target's currents are its typical ones times those ratios; its
    devices, passives and the tap at the point's corner and temperature
    (necsa.benches.noise_budget.point_inputs)."""
    from ..benches.noise_budget import point_inputs, point_op
    from ..netlist.channel import ChannelParams
    out_dir = Path(out_dir)
    geo0 = ChannelParams()
    best = res["chosen"]
    c = table.conditions
    c_det, t_p = c["c_det_pF"] * 1e-12, c["peaking_us"] * 1e-6
    x = point_inputs(p, table, point, out_dir / "point")
    o_typ, o_pt = point_op(p, table, table.typical(), out_dir / "typical"), x["op"]
    r = lambda a: getattr(o_pt, a) / getattr(o_typ, a)
    geo = candidate_geo(geo0, best["w1"], best["l1"], best["i1"], best)
    op = replace(o_pt, i1=best["i1"] * r("i1"), i_out=best["i_out"] * r("i_out"), i_bst=best["i_bst"] * r("i_bst"),
                 i_pair=best["i_pair"] * r("i_pair"))
    pas = candidate_passives(geo0, x["pas"], op, best, t_p)
    dev = B.characterize_devices(candidate_specs(geo, op), op, x["chz"], x["chz_weak"])
    b = B.budget(best["n_pz"], op, pas, dev, x["tap"], c_det, t_p, point.temp_C)
    return {"point": point.name, "enc": b.enc, "by_source": b.by_source}


def report(res: dict) -> str:
    b, a = res["chosen"], res["as_drawn"]
    pw = res["power"]
    lines = [f"optimisation (the sizing code, necsa.sizing.optimise): {res['n_candidates']} candidates, "
             f"{res['n_feasible']} feasible; beside it the channel as drawn (v3)",
             f"  input device   sg13_lv_nmos W/L = {b['w1']:g}/{b['l1']:g} um (ng={b['ng1']}), I_D = {b['i1'] * 1e6:.0f} uA:"
             f" gm = {b['gm1'] * 1e3:.2f} mS (gm/I_D {b['gm_id']:.1f} /V), C_gg = {b['c_gg1'] * 1e12:.2f} pF,"
             f" I_G = {b['i_gate1'] * 1e12:.1f} pA",
             f"  other sources  I_out = {b['i_out'] * 1e6:g} uA, n_pz = {b['n_pz']}"
             f" (C_z {b['c_z_side_um']:.0f} um square, R_c = {b['r_c'] / 1e3:.0f} kohm), booster {b['i_bst'] * 1e6:g} uA,"
             f" R2 = {b['r2'] / 1e3:.2f} kohm, shaper pair {b['i_pair'] * 1e6:g} uA a side",
             f"  constraints    eta1 = {b['eta1']:.3f}, I_G out of `in` at ff, 85 C {b['i_gate_hot'] * 1e12:.1f} pA"
             f" (at least {res['min_floor'] * 1e12:g}); reset tau C_f n U_T / I_G = {b['tau_f'] * 1e6:.0f} us (printed),"
             f" power {b['power_typ_mW']:.3f} mW typical, {b['power_worst_mW']:.3f} mW at the worst PVT point"
             f" (x{pw['ratio']:.3f}, the as-drawn channel's {pw['worst_mW']:.3f}/{pw['typ_mW']:.3f} mW at"
             f" {pw['worst_point']}, doc/reports/pvt.json); limit {res['power_limit_mW']:g} mW x {res['power_margin']:g}",
             f"  predicted ENC  {b['enc']:.1f} e- at typical (as drawn, the same model: {a['enc']:.1f} e-)"]
    if "worst" in res:
        lines.append(f"                {res['worst']['enc']:.1f} e- at {res['worst']['point']} (the ENC row's worst PVT point;"
                     f" as drawn {res['worst_as_drawn']['enc']:.1f} e-)")
    lines.append(f"  {'source':18s} {'chosen e-':>9s} {'as drawn e-':>11s}")
    for k in b["by_source"]:
        lines.append(f"  {k:18s} {b['by_source'][k]:9.1f} {a['by_source'][k]:11.1f}")
    ws = sorted({x["w1"] for x in res["enc_vs_w_i"]})
    is_ = sorted({x["i1"] for x in res["enc_vs_w_i"]})
    cell = {(x["w1"], x["i1"]): x for x in res["enc_vs_w_i"]}
    lines.append("  ENC (e-) against W (um) and I_D (uA), each at its best feasible L and other sizes:")
    head = "W \\ I_D"
    lines.append(f"  {head:>8s}" + "".join(f"{i * 1e6:>12.0f}" for i in is_))
    for w in ws:
        row = "".join(f"{cell[(w, i)]['enc']:8.1f} L{cell[(w, i)]['l1']:<3g}" if (w, i) in cell else f"{'-':>12s}"
                      for i in is_)
        lines.append(f"  {w:8g}" + row)
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(BUILD / "channel" / "sizing"))
    a = ap.parse_args(argv)
    res = optimise(Path(a.out))
    print(report(res))


if __name__ == "__main__":
    main()
