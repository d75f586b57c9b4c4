"""Hand analysis of the bias block (necsa.netlist.bias, doc/adr/0012), as code.

    python -m necsa.sizing.bias [--out build/sizing_bias] [--target 8.5e-6]

1. n = I_d / (g_m U_T) of MN1's unit at the target current, from the sizing
   code's characterization (necsa.sizing.characterize, V_DS = the diode's V_GS).
2. R_B = n U_T ln(K) / I_target (the weak-inversion beta multiplier in the form
   the block was sized with; see necsa.benches.bias_checks on MN2's body at vss),
   and the rppd length that gives it at width rb_w and the kit's sheet resistance
   (rsh_rppd of res_typ, read from cornerRES.lib), against BiasParams.rb_l; the
   netlist's R_B simulated alone and the current it gives by the same formula.
3. The tap's headroom at VDD = 1.08 V: the tap must hold its current into 0.8 V,
   so |V_SD| = 0.28 V; V_dsat ~ 2 I_d / g_m of the PMOS tap geometry
   characterized at the target current and |V_DS| = 0.28 V (also |V_GS|, which
   sets vp = VDD - |V_GS|).
4. The Pelgrom sigma of one tap's current (kit mismatch parameters, g_m/I_d from 3).
5. The start-up residual: MS1 (gate at vss, drain at sx ~ 0 V) simulated alone at
   VDD = 1.2 V and -40/27/125 C: the current the started block keeps drawing
   through MS1 and MS2.
Writes design.json into out_dir and prints a short report.
"""
import argparse
import json
import math
import re
from pathlib import Path

from .. import BUILD, kit, spice
from ..benches import bias_checks as bc
from ..netlist.bias import BiasParams, bias
from .characterize import characterize

TYPICAL = {"cornerMOSlv": "mos_tt", "cornerRES": "res_typ", "cornerCAP": "cap_typ"}
VDD_MIN = 1.08         # V: the spec's low supply
V_TAP_MAX = 0.80       # V: the highest tap voltage the taps must hold
TEMPS = (-40.0, 27.0, 125.0)


def rsh_rppd(section="res_typ") -> float:
    """rppd sheet resistance (ohm/sq) of a cornerRES.lib section, read from the kit."""
    text = kit.need(kit.ngspice_dir() / "models" / "cornerRES.lib").read_text()
    m = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not m:
        raise kit.NoKit(f"section {section} not in cornerRES.lib")
    v = re.search(r"rsh_rppd\s*=\s*([\d.eE+-]+)", m.group(1))
    if not v:
        raise kit.NoKit(f"rsh_rppd not in section {section} of cornerRES.lib")
    return float(v.group(1))


def ms1_residual(p: BiasParams, run_dir, vdd=1.2, temps=TEMPS, v_sx=0.0) -> dict:
    """MS1 alone (source and well at VDD, gate at 0, drain at v_sx): its current at
    each temperature, {temp: A}."""
    body = []
    for t in temps:
        deck = f"""* MS1 alone
{spice.lib_lines(TYPICAL)}
.temp {t}
Vdd vdd 0 {vdd}
Vd d 0 {v_sx}
XMS1 d 0 vdd vdd sg13_lv_pmos w={p.ws1}u l={p.ls1}u ng=1
.control
op
{spice.echo('i', 'abs(i(Vd))')}
.endc
.end
"""
        body.append((t, spice.run(deck, Path(run_dir) / f"T{t:g}", "ms1")["i"]))
    return dict(body)


def size(out_dir: Path = None, target: float = 8.5e-6, params: BiasParams = None) -> dict:
    from ..benches.analytic import passive_values
    p = params or BiasParams()
    out_dir = Path(out_dir or BUILD / "sizing_bias")
    out_dir.mkdir(parents=True, exist_ok=True)
    ut = bc.u_t(27.0)
    # 1. the body-effect slope n (MN1's unit in weak inversion, at I/100)
    lo = characterize("nmos", p.wn, p.ln, p.ngn, target / 100, out_dir / "n", v_ds=0.2, corner=TYPICAL)
    n = lo.i_d / (lo.gm * ut)
    # 2. the resistor: at the target current, I R_B n = V_GS1 - V_GS2 (MN1 a diode,
    #    MN2's K units at the V_DS the PMOS mirror leaves it); two passes for V_DS2
    a = characterize("nmos", p.wn, p.ln, p.ngn, target, out_dir / "mn1", v_ds=0.2, corner=TYPICAL)
    a = characterize("nmos", p.wn, p.ln, p.ngn, target, out_dir / "mn1d", v_ds=round(a.v_gs, 4), corner=TYPICAL)
    pm = characterize("pmos", p.wp, p.lp, p.ngp, target, out_dir / "mp", v_ds=0.5, corner=TYPICAL)
    r_b = ut * math.log(p.k) / target
    for k in range(2):
        v_ds2 = 1.2 - pm.v_gs - target * r_b
        b = characterize("nmos", p.wn * p.k, p.ln, p.ngn * p.k, target, out_dir / f"mn2_{k}",
                         v_ds=round(v_ds2, 4), corner=TYPICAL)
        r_b = (a.v_gs - b.v_gs) / (n * target)
    nd = {"n": n, "gm_id": a.gm / a.i_d, "v_gs": a.v_gs, "v_ds": a.v_gs, "i_d": a.i_d, "v_gs2": b.v_gs,
          "v_ds2": v_ds2}
    rsh = rsh_rppd("res_typ")
    rb_l_hand = r_b * p.rb_w / rsh
    pas = passive_values(bias(p), out_dir / "rb", TYPICAL, 27.0)
    r_net = pas["RB"]
    i_net = bc.hand_tap_current(p, r_net, out_dir / "hand")["i"]
    i_body = bc.weak_inversion_current(r_net, p.k)     # deep weak inversion, MN2's body at vss
    # 3. the tap's headroom at VDD = 1.08 V
    v_sd = VDD_MIN - V_TAP_MAX
    tap = characterize("pmos", p.wp, p.lp, p.ngp, target, out_dir / "tap", v_ds=v_sd, corner=TYPICAL)
    gm_id_tap = tap.gm / tap.i_d
    v_dsat = 2 / gm_id_tap
    # 4. mismatch of one tap
    sigma_tap = bc.pelgrom_sigma_pct("pmos", p.wp, p.lp, 1, gm_id_tap)
    # 5. start-up residual
    res = ms1_residual(p, out_dir / "ms1")
    d = {
        "params": p.as_dict(), "target_A": target, "u_t_V": ut,
        "mn1": nd,
        "r_b_hand_ohm": r_b, "rsh_rppd": rsh, "rb_l_hand_um": rb_l_hand, "rb_l_um": p.rb_l,
        "rb_l_ratio": p.rb_l / rb_l_hand, "r_b_netlist_ohm": r_net,
        "i_tap_hand_netlist_A": i_net, "i_tap_weak_body_A": i_body,
        "tap": {"v_sd": v_sd, "v_gs": tap.v_gs, "gm_id": gm_id_tap, "v_dsat": v_dsat,
                "margin_V": v_sd - v_dsat, "gds_over_id": tap.gds / tap.i_d},
        "sigma_tap_pct": sigma_tap,
        "ms1_residual_A": {f"{t:g}": v for t, v in res.items()},
        "idd_hand_A": (2 + 4) * i_net + res[27.0],
    }
    (out_dir / "design.json").write_text(json.dumps(d, indent=1))
    return d


def report(d: dict) -> str:
    m, t = d["mn1"], d["tap"]
    res = ", ".join(f"{k} C {v * 1e9:.0f} nA" for k, v in d["ms1_residual_A"].items())
    return "\n".join([
        f"bias block hand analysis (target {d['target_A'] * 1e6:.2f} uA per tap, K = {d['params']['k']})",
        f"  n = Id/(gm U_T) of MN1's unit in weak inversion (I/100): {m['n']:.3f}; at the target MN1 "
        f"(a diode) V_GS {m['v_gs']:.3f} V, gm/Id {m['gm_id']:.1f} /V (moderate inversion), MN2 ({d['params']['k']} "
        f"units, V_DS {m['v_ds2']:.3f} V) V_GS {m['v_gs2']:.3f} V",
        f"  R_B = (V_GS1 - V_GS2) / (n I) = {d['r_b_hand_ohm'] / 1e3:.2f} kohm: rppd {d['params']['rb_w']:g} um wide, "
        f"{d['rb_l_hand_um']:.1f} um long at {d['rsh_rppd']:g} ohm/sq (netlist {d['rb_l_um']:g} um, "
        f"x{d['rb_l_ratio']:.3f})",
        f"  netlist R_B alone {d['r_b_netlist_ohm'] / 1e3:.2f} kohm -> the hand current (characterized V_GS, "
        f"fixed iterations) {d['i_tap_hand_netlist_A'] * 1e6:.2f} uA (deep weak inversion, U_T ln K / R_B: "
        f"{d['i_tap_weak_body_A'] * 1e6:.2f} uA)",
        f"  tap {d['params']['wp']:g}/{d['params']['lp']:g} um at |V_SD| {t['v_sd']:.2f} V (VDD 1.08 V, tap 0.8 V): "
        f"|V_GS| {t['v_gs']:.3f} V, gm/Id {t['gm_id']:.1f} /V, V_dsat ~ 2 Id/gm = {t['v_dsat'] * 1e3:.0f} mV, "
        f"margin {t['margin_V'] * 1e3:.0f} mV",
        f"  Pelgrom sigma of one tap: {d['sigma_tap_pct']:.3f} %",
        f"  start-up residual (MS1 alone, VDD 1.2 V): {res}",
        f"  supply current ~ 6 x I + residual = {d['idd_hand_A'] * 1e6:.1f} uA",
    ])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(BUILD / "sizing_bias"))
    ap.add_argument("--target", type=float, default=8.5e-6)
    a = ap.parse_args(argv)
    print(report(size(Path(a.out), a.target)))


if __name__ == "__main__":
    main()
