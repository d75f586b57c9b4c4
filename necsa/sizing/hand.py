"""Hand analysis of the channel as drawn (v2 netlist), as code.

    python -m necsa.sizing.hand [--out build/sizing]   -> <out>/as_drawn.json

The optimisation over the input device and the other noise sources is
necsa.sizing.optimise (it writes <out>/design.json, the next design's target);
this module derives the v2 channel's passives and gain and predicts its ENC:

1. Read the conditions and limits from spec/channel.toml (C_det, t_p, VDD,
   gain, full scale).
2. C_f from the CSA swing budget: the CSA output rises by Q/C_f from its rest
   level (VDD - V(csa) ~ 0.3 V, less V_dsat of the output leg M4); the full-scale
   charge must fit V_SWING_CSA with margin. The pole-zero network: C_z = n_pz
   C(cf_side) (MI = n_pz fingers of the reset MF), its square side solved from the
   kit's cmim area and edge densities.
3. The input device as drawn and the devices around it characterized with
   necsa.sizing.characterize (gm, C_gg, K_f/Cox^2, gate leakage, g_m/g_ds, all
   from the kit's models); the PMOS alternative at the same geometry (the K_f
   argument of the source, redone for this kit).
4. The shaper from the gain row: the charge into it is eta1 n_pz Q (eta1 the
   CSA's finite-gain factor, the CSA loaded by R_c), so gain = eta1 n_pz / C_f2
   h(tau1, tau2) eta2 (h the CR-RC peak, 1/e for equal taus; eta2 the shaper
   core's finite-gain factor); R_c = t_p / C_z, R_f2 = t_p / C_f2.
5. The ENC parts at the design's currents from the noise model of
   necsa.sizing.budget (the one the per-device table holds against ngspice), and
   the ENC against detector leakage (enc_at_leakage: MF and MI carrying the
   leakage, and its own shot noise).
6. The peaking-time spread over the corner libraries' R and C extremes (read
   from cornerRES.lib / cornerCAP.lib), against the peaking-time row's +/-20 %
   (a limit never changes; doc/adr/0006, 0011).
"""
import argparse
import json
import math
import re
from dataclasses import dataclass, asdict
from pathlib import Path

from .. import BUILD, kit
from ..benches.analytic import crrc_peak
from ..spec import table as spectable
from . import enc as encmod
from .characterize import characterize, oxide_capacitance

Q_E = encmod.Q_E

# design choices that are not in the request (each has its reason)
V_SWING_CSA = 0.20     # V: CSA output room: VDD - V(csa) at rest ~0.3 V (the MR1 replica) less V_dsat(M4) ~0.1 V
SWING_MARGIN = 1.5     # C_f >= 1.5 x Q_fs / V_SWING_CSA: full scale uses 2/3 of the room
ETA_MIN = 0.935        # C_t/(A C_f) may cost at most 6.5 %: A moves with gm1 over temperature (weak inversion:
                       # gm ~ I / T), so 1 - eta1 moves the gain with it; the cmim corner takes +/-9 %, the
                       # extraction -3 % and the tap window +/-1 % of the window's 23/17 (doc/adr/0017: the channel
                       # measured at n_pz 100 and 70, eta1 0.907 and 0.92 by this model, left it; at 50, 0.941, fits)
MAX_GATE_LEAK = 0.1e-9      # A: M1's gate current is the reset's floor (v3, doc/adr/0017): above this its shot noise
                            # (and MF's, which carries it) costs more than the floor needs
V_A1 = 0.28            # V: drain of M1 (cascode source), held by the booster MBST at M1's V_GS
V_CSA = 0.90           # V: CSA output at rest (VDD - 0.3 V)
V_SHAPER = 0.50        # V: |V_DS| of the shaper core's devices, roughly (sin ~ 0.5 V, out ~ 0.7 V)
I_OUT = 10e-6          # A: the 10 uA rail (MB2) and the shaper's output leg; the CSA's output leg M4 takes
                       # m4 / m_rail of it
I_BST = 40e-6          # A: the booster MBST (its load RBL)
I_PAIR = 5e-6          # A: each side of the shaper's input pair (10 uA tail)
UT_N = 1.3 * 0.02585   # n U_T of the reset device in weak inversion
LEAK_REPORT = (0.0, 1e-9, 5e-9)   # A: leakage points of the ENC-vs-leakage estimate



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
    v_swing_csa: float
    q_fs: float               # C, full-scale charge
    open_loop_gain: float     # CSA, loaded by R_c
    eta_a: float              # CSA charge-gain factor 1/(1 + C_t/(A C_f))
    booster_gain: float
    split: float              # share of M1's signal current the cascode passes to csa
    n_pz: int
    c_z: float
    cz_side: float
    c_f2: float
    cf2_side: float
    r_c: float
    r_f2: float
    h_crrc: float             # CR-RC peak per unit step (1/e for equal taus)
    shaper_a2: float          # shaper core open-loop gain
    eta2: float               # shaper finite-gain factor 1/(1 + 1/(A2 beta))
    r2: float
    i_gate1: float            # A, M1's gate current
    i_f: float                # A, MF's current at zero leakage: I_G (the floor, doc/adr/0017)
    r_f: float                # ohm, MF's small-signal resistance n U_T / I_f
    tau_f: float              # s, the CSA's reset pole C_f r_f (cancelled by the PZ network)
    enc_parts: dict
    enc_pred: float
    enc_sources: dict         # the parts grouped as necsa.sizing.budget.SOURCES
    enc_leakage: dict         # {"<I> nA": predicted ENC (e-)} from enc_at_leakage
    enc_cdet: dict            # {"<C_det pF>": predicted ENC (e-)}, the same model at the C_det sweep's points
    gain_pred: float          # V/C
    kf_nmos: float            # K_f/Cox^2, V^2 m^2
    kf_pmos: float
    gamma_nmos: float
    gamma_pmos: float
    cox: float
    temp_k: float
    rc_spread: dict
    peaking_tol_needed: float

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


def cmim_cap(side: float, density=None) -> float:
    """C (F) of a square cmim of side um: area s^2 plus edge 4 s."""
    area, edge = density or cmim_density()
    return area * side ** 2 + edge * 4 * side


def cmim_side(c: float, density=None) -> float:
    """Side (um) of the square cmim of capacitance c: area s^2 + edge 4 s = c."""
    area, edge = density or cmim_density()
    return (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * c)) / (2 * area)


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


def _white(x):
    """A flat density as a function of the frequency array."""
    return lambda f: x + 0 * f


def _quad(parts):
    return math.sqrt(sum(v * v for v in parts.values()))


def enc_leakage_parts(design, i_leak: float) -> dict:
    """The design's ENC parts (electrons) with a detector leakage i_leak (A, drawn
    from `in`, the signal's polarity; negative: pushed in): MF and MI carry
    I_leak + I_G instead of I_G, their shot noise in weak inversion
    growing as the square root of the current (their parts scaled so); the
    leakage's own shot noise 2 q I_leak; the other parts as at zero leakage.
    design: a Design or as_drawn.json's dict."""
    d = design.as_dict() if hasattr(design, "as_dict") else design
    i_f0 = d["i_gate1"]
    i_f = i_leak + i_f0
    if i_f <= 0:
        raise ValueError(f"leakage {i_leak:g} A pushed into `in` exceeds I_G: MF is off")
    parts = dict(d["enc_parts"])
    k = math.sqrt(i_f / i_f0)
    for key in ("MF shot", "MI shot"):
        parts[key] = parts[key] * k
    if i_leak:
        parts["leakage shot"] = encmod.enc_parallel(_white(2 * Q_E * abs(i_leak)), d["t_p"])
    return parts


def enc_at_leakage(design, i_leak: float) -> float:
    """Predicted ENC (electrons) at detector leakage i_leak (A): enc_leakage_parts
    in quadrature."""
    return _quad(enc_leakage_parts(design, i_leak))


def size(out_dir: Path = None, table=None, inputs=None) -> Design:
    """The channel as drawn (this module's steps). inputs: the as-drawn model inputs
    (necsa.sizing.optimise.AsDrawn), shared with the optimisation; made here when
    not given."""
    from ..netlist.channel import ChannelParams
    geo = ChannelParams()      # geometries of the devices this module does not size
    out_dir = Path(out_dir or BUILD / "sizing")
    table = table or spectable.load()
    cond = table.conditions
    c_det = cond["c_det_pF"] * 1e-12
    t_p = cond["peaking_us"] * 1e-6
    vdd = cond["vdd_V"]
    temp_k = 273.15 + cond["temperature_C"]
    gain_row = table.rows["gain"]
    q_fs = table.rows["dynamic_range"].full_scale_fC * 1e-15
    g_target = gain_row.limit * 1e-3 / 1e-15          # V/C

    # C_f: the full-scale charge must fit the CSA's output room with margin
    dens = cmim_density()
    c_f_raw = SWING_MARGIN * q_fs / V_SWING_CSA
    side = round(math.sqrt(c_f_raw / dens[0]) * 10) / 10
    c_f = cmim_cap(side, dens)
    # the pole-zero copy: C_z = n_pz C(cf_side), area and edge; R_c = t_p / C_z
    c_z = geo.n_pz * c_f
    cz_side = cmim_side(c_z / geo.cz_m, dens)       # cz_m plates in parallel (MIM.g)
    r_c = t_p / c_z

    # the devices around M1, characterized once at the netlist's geometries: the
    # cascode M3 (10 uA) and its booster MBST (its V_GS holds a1, load RBL from
    # VDD to vcn = a1 + V_GS(M3)), the output leg M4 and its PMOS rail diode MB2,
    # the NMOS reference pair MB0/MB1
    i_out = I_OUT * geo.out_leg_share
    m3 = characterize("nmos", geo.w3, geo.l3, geo.ng3, i_out, out_dir / "cascode", v_ds=V_CSA - V_A1)
    v_cn = V_A1 + m3.v_gs
    bst = characterize("nmos", geo.wbst, geo.lbst, geo.ngbst, I_BST, out_dir / "booster", v_ds=v_cn)
    r_bl = (vdd - v_cn) / I_BST
    a_bst = bst.gm / (bst.gds + 1 / r_bl)
    ol_p = characterize("pmos", geo.wpb * geo.out_leg_share, geo.lpb, round(geo.ngpb * geo.out_leg_share),
                        i_out, out_dir / "out_pmos", v_ds=vdd - V_CSA)
    # the NMOS mirror as drawn: m_mirror parallel units of wn_u / (m_mirror ln_u)
    mu = geo.m_mirror
    ol_n = characterize("nmos", geo.wn_u * mu, geo.ln_u * mu, mu, I_OUT, out_dir / "unit_nmos", v_ds=0.5)
    def r_cascode(c, r2):
        # regulated cascode: (gm3/gds3) (1 + A_bst) (r_o1 || R2)
        r_o1 = c.gm_gds / c.gm
        return m3.gm / m3.gds * (1 + a_bst) * (r_o1 * r2 / (r_o1 + r2))

    def open_loop(c, r2):
        # A ~ gm1 (r_casc || r_o4 || R_c): above 1/(2 pi R_c C_z) the CSA output
        # sees R_c to the shaper's virtual ground
        a = c.gm / (1 / r_cascode(c, r2) + ol_p.gds + 1 / r_c)
        return a, 1 / (1 + (c_det + c.c_gg + c_f) / (a * c_f))

    # the input device as drawn (the optimisation over W, L and I_D and the other
    # sources' sizes is necsa.sizing.optimise, which writes the next design's target)
    i = geo.i1
    p1 = characterize("nmos", geo.w1, geo.l1, geo.ng1, i, out_dir / "m1", v_ds=V_A1)
    best = Candidate(geo.w1, geo.l1, i, p1.v_gs, p1.gm, p1.gm / p1.gds, p1.c_gg, p1.kf_cox2, p1.gamma_eff, p1.i_gate)
    ng1 = geo.ng1

    r2 = (vdd - V_A1) / (best.i_d - i_out)
    a_ol, eta = open_loop(best, r2)

    # the K_f argument of the source, redone for this kit's devices
    pn = p1
    pp = characterize("pmos", best.w, best.l, ng1, best.i_d, out_dir / "kf_pmos", v_ds=V_A1)
    cox = oxide_capacitance("nmos", out_dir / "cox")

    # shaper: the core (NMOS pair M5 on a PMOS mirror M6, PMOS output stage M7 on
    # the NMOS leg M8) has A2 = gm5/(gds5 + gds6) x gm7/(gds7 + gds8); its feedback
    # factor beta = C_f2/(C_z + C_f2 + C_in2) gives eta2 = 1/(1 + 1/(A2 beta))
    m5 = characterize("nmos", geo.w5, geo.l5, geo.ng5, I_PAIR, out_dir / "shaper_pair", v_ds=V_SHAPER)
    m6 = characterize("pmos", geo.w6, geo.l6, 1, I_PAIR, out_dir / "shaper_load", v_ds=V_SHAPER)
    m7 = characterize("pmos", geo.w7, geo.l7, geo.ng7, I_OUT, out_dir / "shaper_out", v_ds=V_SHAPER)
    a2 = m5.gm / (m5.gds + m6.gds) * m7.gm / (m7.gds + ol_n.gds)
    h, _ = crrc_peak(t_p, t_p)
    # gain = eta1 / C_f x C_z / C_f2 x h x eta2 = eta1 n_pz h eta2 / C_f2; eta2
    # depends on C_f2 through beta: iterate
    eta2, c_f2 = 1.0, 0.0
    for _ in range(20):
        c_f2 = eta * (c_z / c_f) * h * eta2 / g_target
        beta = c_f2 / (c_z + c_f2 + m5.c_gg)
        eta2 = 1 / (1 + 1 / (a2 * beta))
    r_f2 = t_p / c_f2

    g_a1 = 1 / r2 + best.gm / best.gm_gds
    g_casc = m3.gm * (1 + a_bst)
    split = g_casc / (g_casc + g_a1)
    # the ENC parts: the budget model (necsa.sizing.budget) at the design's currents
    from . import budget as B
    from .optimise import as_drawn_inputs
    a = inputs or as_drawn_inputs(out_dir, table)
    geo_b, op_b, pas_b, tap, dev_b = a.geo, a.op, a.pas, a.tap, a.dev
    bud = B.budget(geo_b.n_pz, op_b, pas_b, dev_b, tap, c_det, t_p, temp_k - 273.15)
    # the same model against detector capacitance (the C_det sweep's points)
    from ..benches.suite import ENC_SLOPE_CDET_PF
    enc_cdet = {f"{c:g}": B.budget(geo_b.n_pz, op_b, pas_b, dev_b, tap, c * 1e-12, t_p, temp_k - 273.15).enc
                for c in ENC_SLOPE_CDET_PF}
    parts = bud.parts

    spread = corner_rc_spread()
    need = max(spread["slow"] - 1, 1 - spread["fast"])

    i_f = best.i_gate
    d = Design(c_det, t_p, best.w, best.l, ng1, best.i_d, best.gm, best.c_gg,
               c_f, side, V_SWING_CSA, q_fs, a_ol, eta, a_bst, split,
               geo.n_pz, c_z, round(cz_side, 3), c_f2, round(cmim_side(c_f2, dens), 3), r_c, r_f2,
               h, a2, eta2, r2, best.i_gate, i_f, UT_N / i_f, c_f * UT_N / i_f,
               parts, _quad(parts), bud.by_source, {}, enc_cdet, eta / c_f * (c_z / c_f2) * h * eta2,
               pn.kf_cox2, pp.kf_cox2, pn.gamma_eff, pp.gamma_eff, cox, temp_k, spread, need)
    d.enc_leakage = {f"{i * 1e9:g} nA": enc_at_leakage(d, i) for i in LEAK_REPORT}
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "as_drawn.json").write_text(json.dumps(d.as_dict(), indent=1))
    return d


def report(d: Design) -> str:
    e = "\n".join(f"    {k:18s} {v:7.1f} e-" for k, v in d.enc_parts.items())
    leak = ", ".join(f"{k}: {v:.0f} e-" for k, v in d.enc_leakage.items())
    return f"""hand analysis (sizing code, v3 channel)
  input device   sg13_lv_nmos W/L = {d.w1:g}/{d.l1:g} um (ng={d.ng1}), I_D = {d.i1 * 1e6:.0f} uA, gm = {d.gm1 * 1e3:.2f} mS, C_gg = {d.c_in * 1e12:.2f} pF
  K_f/Cox^2      nmos {d.kf_nmos * 1e12:.3g} V^2um^2, pmos {d.kf_pmos * 1e12:.3g} V^2um^2 (pmos/nmos = {d.kf_pmos / d.kf_nmos:.1f}); white excess nmos {d.gamma_nmos:.2f}, pmos {d.gamma_pmos:.2f}; Cox = {d.cox * 1e3:.1f} fF/um^2
  C_f            {d.c_f * 1e15:.1f} fF (cmim {d.cf_side:g} um square): {d.q_fs * 1e15:g} fC steps the CSA output by {d.q_fs / d.c_f * 1e3:.0f} mV of its {d.v_swing_csa * 1e3:.0f} mV room
  CSA            open-loop gain ~{d.open_loop_gain:.0f} (loaded by R_c; booster gain {d.booster_gain:.1f}, cascode split {d.split:.3f}), charge-gain factor eta1 = {d.eta_a:.3f}
  reset          no floor sink: MF carries M1's gate current I_G = {d.i_gate1 * 1e12:.1f} pA, R_f = n U_T / I_f ~ {d.r_f / 1e6:.0f} Mohm, C_f R_f = {d.tau_f * 1e6:.0f} us
  pole-zero      n_pz = {d.n_pz}: C_z = {d.c_z * 1e12:.3f} pF (cmim plates of {d.cz_side:.2f} um square)
  shaper         C_f2 = {d.c_f2 * 1e12:.3f} pF (cmim {d.cf2_side:.2f} um square), R_c = {d.r_c / 1e3:.0f} kohm, R_f2 = {d.r_f2 / 1e6:.2f} Mohm; h = {d.h_crrc:.4f}, A2 ~{d.shaper_a2:.0f}, eta2 = {d.eta2:.4f}
  leg resistor   R2 = {d.r2 / 1e3:.2f} kohm
  predicted ENC at {d.c_det * 1e12:g} pF, t_p = {d.t_p * 1e6:g} us: {d.enc_pred:.0f} e-
{e}
  ENC vs leakage {leak}
  predicted gain {d.gain_pred * 1e-12:.2f} mV/fC
  tau spread over corners: slow x{d.rc_spread['slow']:.3f}, fast x{d.rc_spread['fast']:.3f} -> an untrimmed peaking time needs +/-{d.peaking_tol_needed * 100:.1f} %"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(BUILD / "channel" / "sizing"))
    a = ap.parse_args(argv)
    d = size(Path(a.out))
    print(report(d))


if __name__ == "__main__":
    main()
