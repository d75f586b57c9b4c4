"""Hand analysis of the channel: the first milestone's sizing, as code.

    python -m necsa.sizing.hand [--out build/sizing]

1. Read the conditions and limits from spec/channel.toml (C_det, t_p, VDD,
   gain, full scale, power).
2. Characterize candidate input devices (sg13_lv_nmos, W x L x I grid) and the
   PMOS alternative with necsa.sizing.characterize: gm, C_gg, K_f/Cox^2, gate
   leakage, g_m/g_ds, all from the kit's models.
3. ENC of each candidate from v_e^2 = 8kT/(3gm) (x the measured excess factor)
   + K_f/(Cox^2 W L f), integrated through the CR-RC shaper (necsa.sizing.enc)
   with C_t = C_det + C_gg + C_f; keep the candidates that meet the headroom,
   open-loop-gain and leakage constraints; take the lowest current whose
   predicted total ENC is under 3/4 of the limit, then the lowest-ENC geometry.
4. C_f from the CSA swing budget and the full-scale charge, the shaper's gain
   C_c/C_f2 from the gain row, R_c and R_f2 from the peaking time.
5. The peaking-time spread over the corner libraries' R and C extremes (read
   from cornerRES.lib / cornerCAP.lib), which decides the one revision the
   milestone may make (doc/adr/0005).
"""
import argparse
import json
import math
import re
from dataclasses import dataclass, asdict, field
from pathlib import Path

from .. import BUILD, kit
from ..spec import table as spectable
from . import enc as encmod
from .characterize import characterize, oxide_capacitance, K_B

# design choices that are not in the brief (each has its reason)
V_SWING_CSA = 0.30     # V: CSA output room, V_in + V_GS(level shift) up to VDD - V_dsat(M4)
C_F2 = 1.0e-12         # F: shaper feedback C; R_f2 = t_p / C_f2 ~ 1.5 Mohm balances rppd and cmim area
I_OTHER = 130e-6       # A: bias, cascode-bias, shaper and follower branches of the netlist
ENC_MARGIN = 0.75      # predicted ENC must sit under this fraction of the limit
ETA_MIN = 0.65         # C_t/(A C_f) may cost at most 35 %: A moves +/-10 % over corners, the gain then < +/-4 %
MIN_INTRINSIC_GAIN = 20.0   # g_m/g_ds of M1: with the cascode, A ~ 500 keeps the C_t/(A C_f) loss ~10 %
MAX_GATE_LEAK = 0.1e-9      # A: above this the reset R_f (and its noise) is set by leakage, not by design
RESET_MARGIN = 5.0          # I_sat(Mf) / I_G(M1): leakage moves the reset's V_DS by < 6 mV
V_A1 = 0.28            # V: drain of M1 (cascode source), set by vcn
I_OUT = 10e-6          # A: the CSA output leg (one PMOS unit on the 10 uA rail)
UT_N = 1.3 * 0.02585   # n U_T of the reset device in weak inversion

GRID_W = (50.0, 100.0, 200.0)     # um, 5 um fingers
GRID_L = (0.5, 1.0, 2.0)
GRID_I = (100e-6, 150e-6, 200e-6, 250e-6)


@dataclass
class Candidate:
    w: float
    l: float
    i_d: float
    v_gs: float
    gm: float
    gm_gds: float
    c_gg: float
    kf_cox2: float
    gamma_eff: float
    i_gate: float
    enc_m1: float = 0.0
    enc_total: float = 0.0
    feasible: bool = True
    why: str = ""


@dataclass
class Design:
    c_det: float
    t_p: float
    w1: float
    l1: float
    ng1: int
    i1: float
    gm1: float
    c_in: float
    c_f: float
    cf_side: float
    open_loop_gain: float
    eta_a: float
    shaper_gain: float
    cc_over_cf2: float
    c_c: float
    c_f2: float
    r_c: float
    r_f2: float
    r2: float
    r_f: float
    enc_parts: dict
    enc_pred: float
    gain_pred: float          # V/C
    kf_nmos: float            # K_f/Cox^2, V^2 m^2
    kf_pmos: float
    gamma_nmos: float
    gamma_pmos: float
    cox: float
    rc_spread: dict
    peaking_tol_needed: float
    candidates: list = field(default_factory=list)

    def as_dict(self):
        return asdict(self)


def cmim_density() -> tuple:
    """(F/um^2, F/um of edge) of cap_cmim at the typical corner, read from the kit:
    cap_carea of cornerCAP.lib's cap_typ and CJSW of capacitors_mod.lib's cmim_core."""
    models = kit.ngspice_dir() / "models"
    corner = kit.need(models / "cornerCAP.lib").read_text()
    mod = kit.need(models / "capacitors_mod.lib").read_text()
    sect = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL", corner, re.M | re.S | re.I)
    area = re.search(r"cap_carea\s*=\s*([\d.eE+-]+)", sect.group(1) if sect else "")
    edge = re.search(r"model cmim_core.*?CJSW=([\d.eE+-]+)", mod, re.I)
    if not (area and edge):
        raise kit.NoKit("cmim area/edge capacitance not found in the kit's model files")
    return float(area.group(1)), float(edge.group(1))


def corner_rc_spread() -> dict:
    """tau = R C over the corner libraries: rppd sheet from cornerRES.lib and the
    cmim area factor from cornerCAP.lib, relative to typical."""
    models = kit.ngspice_dir() / "models"
    res = kit.need(models / "cornerRES.lib").read_text()
    cap = kit.need(models / "cornerCAP.lib").read_text()

    def sect(text, name):
        m = re.search(rf"^\.LIB {name}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
        if not m:
            raise kit.NoKit(f"section {name} not in corner library")
        return m.group(1)

    def rsh(name):
        return float(re.search(r"rsh_rppd\s*=\s*([\d.eE+-]+)", sect(res, name)).group(1))

    def carea(name):
        expr = re.search(r"cap_carea\s*=\s*([\d.eE*+-]+)", sect(cap, name)).group(1)
        val = 1.0
        for f in expr.split("*"):
            val *= float(f)
        return val

    r0, c0 = rsh("res_typ"), carea("cap_typ")
    out = {"r_typ": r0, "c_typ": c0}
    for tag, rs, cs in (("slow", "res_wcs", "cap_wcs"), ("fast", "res_bcs", "cap_bcs")):
        out[tag] = (rsh(rs) / r0) * (carea(cs) / c0)
    return out


def predict(c: Candidate, c_det, c_f, tau, temp_k, r_f, r2, i_leg2=None, r_c=None, split=1.0) -> dict:
    """ENC parts (electrons) for one input device. i_leg2(f): current-noise density
    (A^2/Hz) of the CSA output leg and its mirror chain, which lands on the
    output node and is referred to the input by gm1; r_c: the shaper's input
    resistor, whose voltage noise adds at the CSA output (charge = v C_f);
    split: the share of M1's signal current that the cascode passes to the output
    (the rest flows into R2 and r_o1), which refers output-node noise by gm1 x split."""
    kt = K_B * temp_k
    c_t = c_det + c.c_gg + c_f
    white = c.gamma_eff * 8 * kt / (3 * c.gm)
    af = c.kf_cox2 / ((c.w * 1e-6) * (c.l * 1e-6))
    parts = {
        "M1 thermal": encmod.enc_series(lambda f: white + 0 * f, c_t, tau),
        "M1 1/f": encmod.enc_series(lambda f: af / f, c_t, tau),
        # R2 feeds a1: its current noise is cancelled by nothing, referred by gm1
        "R2 leg": encmod.enc_series(lambda f: 4 * kt / r2 / c.gm ** 2 + 0 * f, c_t, tau),
        "reset R_f": encmod.enc_parallel(lambda f: 4 * kt / r_f + 0 * f, tau),
        "gate leakage": encmod.enc_parallel(lambda f: 2 * encmod.Q_E * c.i_gate + 0 * f, tau),
    }
    if i_leg2:
        parts["output leg"] = encmod.enc_series(lambda f: i_leg2(f) / (c.gm * split) ** 2, c_t, tau)
    if r_c:
        parts["R_c"] = encmod.enc_series(lambda f: 4 * kt * r_c + 0 * f, c_f, tau)
    return parts


def _quad(parts):
    return math.sqrt(sum(v * v for v in parts.values()))


def size(out_dir: Path = None, table=None, grid=(GRID_W, GRID_L, GRID_I)) -> Design:
    out_dir = Path(out_dir or BUILD / "sizing")
    table = table or spectable.load()
    cond = table.conditions
    c_det = cond["c_det_pF"] * 1e-12
    t_p = cond["peaking_us"] * 1e-6
    vdd = cond["vdd_V"]
    temp_k = 273.15 + cond["temperature_C"]
    gain_row = table.rows["gain"]
    enc_limit = table.rows["enc"].limit
    p_limit = table.rows["power"].limit * 1e-3
    q_fs = table.rows["dynamic_range"].full_scale_fC * 1e-15

    # C_f: the full-scale charge must fit the CSA's output room with 1.5x margin
    c_f_min = q_fs / V_SWING_CSA
    c_f_raw = 1.5 * c_f_min
    cmim_area, cmim_edge = cmim_density()
    side = round(math.sqrt(c_f_raw / cmim_area) * 10) / 10
    c_f = cmim_area * side ** 2 + cmim_edge * 4 * side

    # the devices around M1, characterized once: the cascode M3 (10 uA, L = 2 um),
    # and the unit PMOS/NMOS of the output leg and its mirror chain
    m3 = characterize("nmos", 40.0, 2.0, 8, I_OUT, out_dir / "cascode", v_ds=0.25)
    ol_p = characterize("pmos", 4.0, 2.0, 1, I_OUT, out_dir / "unit_pmos", v_ds=0.6)
    ol_n = characterize("nmos", 2.0, 2.0, 1, I_OUT, out_dir / "unit_nmos", v_ds=0.5)

    def reset_r(c):
        # the MOS reset sinks M1's gate leakage at V_DS ~ 0: I_sat(Mf) = RESET_MARGIN x I_G
        return UT_N / (RESET_MARGIN * max(c.i_gate, 5e-12))

    g_target = gain_row.limit * 1e-3 / 1e-15          # V/C

    def open_loop(c, r2):
        # A ~ gm1 (r_casc || r_o4 || R_c), r_casc = (gm3/gds3)(r_o1 || R2); the step
        # sees R_c, the shaper's input resistor, on the CSA output, and
        # R_c = t_p / C_c depends on the gain split: iterate
        r_o1 = c.gm_gds / c.gm
        r_casc = m3.gm / m3.gds * (r_o1 * r2 / (r_o1 + r2))
        eta = 1.0
        for _ in range(20):
            r_c = t_p / (g_target * c_f / eta * math.e * C_F2)
            a = c.gm / (1 / r_casc + ol_p.gds + 1 / r_c)
            eta = 1 / (1 + (c_det + c.c_gg + c_f) / (a * c_f))
        return a, eta

    ws, ls, is_ = grid
    cands = []
    for l in ls:
        for w in ws:
            for i in is_:
                p = characterize("nmos", w, l, max(1, int(round(w / 5))), i,
                                 out_dir / f"nmos_w{w:g}_l{l:g}_i{i * 1e6:g}", v_ds=V_A1)
                c = Candidate(w, l, i, p.v_gs, p.gm, p.gm / p.gds, p.c_gg, p.kf_cox2,
                              p.gamma_eff, p.i_gate)
                r2 = (vdd - V_A1) / max(i - I_OUT, 1e-6)
                parts = predict(c, c_det, c_f, t_p, temp_k, reset_r(c), r2)
                c.enc_m1 = math.hypot(parts["M1 thermal"], parts["M1 1/f"])
                c.enc_total = _quad(parts)
                why = []
                if c.gm_gds < MIN_INTRINSIC_GAIN:
                    why.append(f"gm/gds {c.gm_gds:.1f} < {MIN_INTRINSIC_GAIN:g}")
                if c.i_gate > MAX_GATE_LEAK:
                    why.append(f"gate leakage {c.i_gate * 1e12:.0f} pA")
                if c.v_gs < V_A1:
                    why.append(f"V_GS {c.v_gs:.3f} below V(a1)")
                if open_loop(c, r2)[1] < ETA_MIN:
                    why.append(f"charge-gain factor {open_loop(c, r2)[1]:.3f} < {ETA_MIN}")
                if (i + I_OTHER) * vdd > p_limit:
                    why.append("power")
                c.feasible, c.why = not why, "; ".join(why)
                cands.append(c)

    ok = [c for c in cands if c.feasible and c.enc_total <= ENC_MARGIN * enc_limit]
    if not ok:
        raise RuntimeError("no input device meets the constraints: " +
                           "; ".join(f"{c.w}/{c.l}@{c.i_d * 1e6:.0f}u: {c.why or c.enc_total}" for c in cands))
    i_best = min(c.i_d for c in ok)
    best = min((c for c in ok if c.i_d == i_best), key=lambda c: c.enc_total)

    r2 = (vdd - V_A1) / (best.i_d - I_OUT)
    a_ol, eta = open_loop(best, r2)

    shaper_gain = g_target * c_f / eta                 # peak volts out per CSA step volt
    cc_over_cf2 = shaper_gain * math.e                 # CR-RC peak = (C_c/C_f2)/e per step
    c_c = cc_over_cf2 * C_F2
    r_f = reset_r(best)
    # output leg: PMOS unit M4 (10 uA) on the rail of the PMOS diode MB2, whose
    # current comes through the NMOS pair MB0/MB1: four unit devices' drain noise
    # (white and flicker, as characterized) reaches the CSA output one to one

    def i_leg2(f):
        # drain-current noise gm^2 (white + K_f/(Cox^2 W L f)) of M4, MB2 and MB0, MB1
        return sum(2 * d.gm ** 2 * (d.white + d.kf_cox2 / (d.w * d.l * 1e-12 * f)) for d in (ol_p, ol_n))
    split = m3.gm / (m3.gm + 1 / r2 + best.gm / best.gm_gds)
    parts = predict(best, c_det, c_f, t_p, temp_k, r_f, r2, i_leg2, t_p / c_c, split)

    # the K_f argument of the source, redone for this kit's devices
    pn = characterize("nmos", best.w, best.l, int(round(best.w / 5)), best.i_d, out_dir / "kf_nmos", v_ds=V_A1)
    pp = characterize("pmos", best.w, best.l, int(round(best.w / 5)), best.i_d, out_dir / "kf_pmos", v_ds=V_A1)
    cox = oxide_capacitance("nmos", out_dir / "cox")

    spread = corner_rc_spread()
    need = max(spread["slow"] - 1, 1 - spread["fast"])

    d = Design(c_det, t_p, best.w, best.l, int(round(best.w / 5)), best.i_d, best.gm, best.c_gg,
               c_f, side, a_ol, eta, shaper_gain, cc_over_cf2, c_c, C_F2, t_p / c_c, t_p / C_F2,
               r2, r_f, parts, _quad(parts), eta / c_f * cc_over_cf2 / math.e,
               pn.kf_cox2, pp.kf_cox2, pn.gamma_eff, pp.gamma_eff, cox, spread, need,
               [asdict(c) for c in cands])
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "design.json").write_text(json.dumps(d.as_dict(), indent=1))
    return d


def report(d: Design) -> str:
    e = "\n".join(f"    {k:13s} {v:7.1f} e-" for k, v in d.enc_parts.items())
    return f"""hand analysis (sizing code)
  input device   sg13_lv_nmos W/L = {d.w1:g}/{d.l1:g} um (ng={d.ng1}), I_D = {d.i1 * 1e6:.0f} uA, gm = {d.gm1 * 1e3:.2f} mS, C_gg = {d.c_in * 1e12:.2f} pF
  K_f/Cox^2      nmos {d.kf_nmos * 1e12:.3g} V^2um^2, pmos {d.kf_pmos * 1e12:.3g} V^2um^2 (pmos/nmos = {d.kf_pmos / d.kf_nmos:.1f}); white excess nmos {d.gamma_nmos:.2f}, pmos {d.gamma_pmos:.2f}; Cox = {d.cox * 1e3:.1f} fF/um^2
  C_f            {d.c_f * 1e15:.1f} fF (cmim {d.cf_side:g} um square); CSA open-loop gain ~{d.open_loop_gain:.0f}, charge-gain factor {d.eta_a:.3f}
  shaper         gain {d.shaper_gain:.2f}, C_c/C_f2 = {d.cc_over_cf2:.2f}: C_c = {d.c_c * 1e12:.2f} pF, C_f2 = {d.c_f2 * 1e12:.2f} pF, R_c = {d.r_c / 1e3:.0f} kohm, R_f2 = {d.r_f2 / 1e6:.2f} Mohm
  leg resistor   R2 = {d.r2 / 1e3:.2f} kohm; reset R_f ~ {d.r_f / 1e6:.0f} Mohm
  predicted ENC at {d.c_det * 1e12:g} pF, t_p = {d.t_p * 1e6:g} us: {d.enc_pred:.0f} e-
{e}
  predicted gain {d.gain_pred * 1e-12:.2f} mV/fC
  tau spread over corners: slow x{d.rc_spread['slow']:.3f}, fast x{d.rc_spread['fast']:.3f} -> an untrimmed peaking time needs +/-{d.peaking_tol_needed * 100:.1f} %"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(BUILD / "sizing"))
    a = ap.parse_args(argv)
    d = size(Path(a.out))
    print(report(d))


if __name__ == "__main__":
    main()
