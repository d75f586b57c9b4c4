"""The channel's noise budget by hand, source by source: the model the sizing code
optimises and the per-device table holds against ngspice's .noise.

    python -m necsa.sizing.budget [--out build/sizing_budget]   (the as-drawn budget at typical)

A source is one device, or a group of devices that the model refers to the input
through one transfer (SOURCES names the group; necsa.benches.noise_budget sums the
same devices' .noise contributions beside it). Each device's noise comes from the
kit's PSP models at its operating point (necsa.sizing.characterize: its input-
referred white level B and flicker coefficient K_f/Cox^2, so its drain-current
noise is gm^2 (B + K_f/(Cox^2 W L f))); resistors are 4kT/R; the transfers are
written here:

- series noise at the CSA input, through C_t = C_det + C_gg(M1) + C_f:
  M1 (white and flicker); R2's current 4kT/R2 into a1, over gm1^2; the booster's
  input noise, which moves a1 and so the current g_a1 = 1/R2 + g_ds1, over gm1,
  and the charge through M1's C_gd, over C_t (in quadrature);
  the output leg (M4 and its rail diode MB2, the NMOS pair MB0/MB1 that feeds it)
  and the bias reference's tap current (mirrored 1:1 into M4), which land on the
  CSA output node and are referred by gm1 x split (the share of M1's signal
  current that the cascode passes); the tap current also reaches `out` through
  the shaper's output leg M8, as the output stage's noise does (below);
- R_c's voltage noise at the CSA output (charge = v C_f);
- parallel noise at `in`: MF (carrying I_f = I_leak + I_G: v3 has no floor sink,
  M1's gate current is the floor, doc/adr/0017), M1's gate current (2 q I_G); at x, where the signal is n_pz Q: MI (n_pz fingers of
  MF: n_pz times MF's noise power, over n_pz^2) and the I_os sink MOS, over n_pz^2;
  R_f2 at sin, over n_pz^2 and with R_c C_z's zero;
- the shaper amplifier: its input noise e_s (the pair M5A/M5B, the mirror M6A/M6B
  over gm5, the vrs diode MB6 with R3, and the output stage M7/M8 referred through
  the first stage's gain gm5/(w C_m), and R_z's in series with C_m the same way)
  reaches `out` with the noise gain
  N = 1 + (C_z/C_f2) H(s) of the inverting CR-RC (H = s tau/(1 + s tau)^2): in band
  like a voltage at the CSA output, above it flat (N -> 1) up to the amplifier's
  unity-gain frequency gm5/(2 pi C_m), the loop closed through the two-stage
  amplifier's gain and poles (shaper_enc); its ENC is that output noise over the
  ideal CR-RC gain (C_z/C_f2)/(e C_f) per charge.

Not modelled (necsa.benches.noise_budget lists them with their .noise figure): the
cascode M3, the nA rail and replica stack (MB9, MB11-13, MR1-3), the shaper's
tail M5T, the dummies and the cmim series resistance.
"""
import math
from dataclasses import dataclass, asdict, field
from pathlib import Path

import numpy as np

from . import enc as encmod
from .characterize import characterize, K_B

Q_E = encmod.Q_E
C_LOAD = 1e-12      # F: the load at `out` the benches and the datasheet assume (necsa.benches.channel)

# the ngspice devices of each source (schematic instance names without the X, lower
# case; "xb." the bias block's, "xl" the bench's loads of the other taps); the
# sizing part(s) each one is held to. Order: as printed.
SOURCES = (
    ("M1", ("m1",), ("M1 thermal", "M1 1/f", "gate leakage")),
    ("output leg", ("m4", "mb2", "mb0", "mb1"), ("output leg",)),
    ("bias reference", ("xb.*", "xl*"), ("bias reference",)),
    ("shaper amplifier", ("m5a", "m5b", "m6a", "m6b", "m7", "m8", "m5t", "mb6", "r3", "rz", "ccm", "cf2"),
     ("shaper amplifier",)),
    ("MF", ("mf",), ("MF shot",)),
    ("R_c", ("rc",), ("R_c",)),
    ("I_os sink", ("mos",), ("I_os sink",)),
    ("R2 leg", ("r2",), ("R2 leg",)),
    ("R_f2", ("rf2",), ("R_f2",)),
    ("booster", ("mbst", "rbl"), ("booster",)),
    ("MI", ("mi",), ("MI shot",)),
)


@dataclass
class Op:
    """What the model works from at one point: the currents (A) and levels (V)."""
    i1: float            # M1 (R2 leg + the output leg through the cascode)
    i_out: float         # the CSA output leg M4 (and M3)
    i_ref: float         # the reference into ibias (the tap current)
    i_bst: float         # the booster MBST
    i_pair: float        # each side of the shaper's input pair
    i_out2: float        # the shaper's output stage M7 / leg M8
    i_vrs: float         # the vrs diode MB6 (through R3)
    i_os: float          # the I_os sink at x
    i_leak: float = 0.0  # detector leakage drawn from `in`
    v_a1: float = 0.28
    v_cn: float = 0.75
    v_csa: float = 0.90
    v_in: float = 0.29
    v_sin: float = 0.50
    vdd: float = 1.2


@dataclass
class Passives:
    """R (ohm) and C (F) of the channel's passives."""
    r2: float
    rbl: float
    r3: float
    r_c: float
    r_f2: float
    c_f: float
    c_z: float
    c_f2: float
    c_m: float
    r_z: float = 0.0     # the Miller zero resistor (in series with C_m)


@dataclass
class Budget:
    parts: dict                    # sizing part -> ENC (e-)
    enc: float                     # in quadrature
    by_source: dict                # SOURCES name -> ENC (e-)
    gm1: float
    c_gg1: float
    i_gate1: float
    split: float
    g_a1: float
    f_u: float                     # the shaper amplifier's unity-gain frequency (Hz)
    devices: dict = field(default_factory=dict)     # name -> characterized point (dict)

    def as_dict(self):
        return asdict(self)


def current_noise(d) -> callable:
    """Drain-current noise density (A^2/Hz) of a characterized device: the fit
    A/f + B of its own drain-current spectrum."""
    return lambda f: d.i_white + d.i_flicker / f


def voltage_noise(d) -> callable:
    """Input-referred voltage noise density (V^2/Hz): B + K/(W L f)."""
    wl = d.w * d.l * 1e-12
    return lambda f: d.white + d.kf_cox2 / (wl * f)


def _quad(values) -> float:
    return math.sqrt(sum(v * v for v in values))


def device_specs(geo, op: Op) -> dict:
    """What each device of the model is characterized as: {name: (kind, W um, L um,
    fingers, I_D A, V_DS V)}, the netlist's geometry at the op's currents."""
    mu = geo.m_mirror
    return {
        "M1": ("nmos", geo.w1, geo.l1, geo.ng1, op.i1, op.v_a1),
        "M3": ("nmos", geo.w3, geo.l3, geo.ng3, op.i_out, op.v_csa - op.v_a1),
        "MBST": ("nmos", geo.wbst, geo.lbst, geo.ngbst, op.i_bst, op.v_cn),
        "M4": ("pmos", geo.wpb * geo.out_leg_share, geo.lpb, round(geo.ngpb * geo.out_leg_share), op.i_out,
               op.vdd - op.v_csa),
        "MB2": ("pmos", geo.wpb, geo.lpb, geo.ngpb, op.i_ref, 0.45),
        "MB0": ("nmos", geo.wn_u * mu, geo.ln_u * mu, mu, op.i_ref, 0.5),
        "MOS": ("nmos", geo.wos, geo.los, 1, op.i_os, op.v_sin),
        "M5": ("nmos", geo.w5, geo.l5, geo.ng5, op.i_pair, 0.5),
        "M6": ("pmos", geo.w6, geo.l6, 1, op.i_pair, 0.5),
        "M7": ("pmos", geo.w7, geo.l7, geo.ng7, op.i_out2, 0.5),
        "M8": ("nmos", geo.wn_u * mu, geo.ln_u * mu, mu, op.i_out2, 0.7),
        "MB6": ("nmos", geo.wrs, geo.lrs, geo.ngrs, op.i_vrs, 0.5),
        "MF": ("pmos", geo.wf, geo.lf, 1, None, op.v_csa - op.v_in),     # I_f: characterize_devices
    }


class Characterizer:
    """necsa.sizing.characterize at one corner and temperature, each (kind, W, L,
    fingers, I_D, V_DS) run once (its own run folder) and kept."""

    def __init__(self, out_dir: Path, corner="typical", temp=27.0):
        self.out_dir, self.corner, self.temp, self.done = Path(out_dir), corner, temp, {}

    def __call__(self, kind, w, l, ng, i_d, v_ds):
        key = (kind, round(w, 6), round(l, 6), int(ng), float(f"{i_d:.6g}"), round(v_ds, 4))
        if key not in self.done:
            tag = f"{kind}_w{w:g}_l{l:g}_ng{ng}_i{i_d:.4g}_v{v_ds:g}"
            self.done[key] = characterize(kind, w, l, int(ng), i_d, self.out_dir / tag, v_ds=v_ds,
                                          corner=self.corner, temp=self.temp)
        return self.done[key]


WEAK = ("MF",)      # the reset's device, at pA to nA


def characterize_devices(specs: dict, op: Op, chz: Characterizer, chz_weak: Characterizer = None) -> dict:
    """Every device of the model (device_specs) characterized; MF at its current
    I_f = I_leak + I_G(M1), M1's gate current from its own bench.
    chz_weak: where the reset's weak-inversion device (WEAK) is characterized, at
    their current at the point: in weak inversion the channel noise is shot noise,
    2 q I times the model's excess, set by the current. The lone bench at the hot
    fast corners reads up to 14 x 2 q I at V_GS ~ 0 for MF, which MF in the
    channel's own .noise at the same current does not show (1.4 x there), so
    it is characterized at typical and 27 C (the default: chz)."""
    chz_weak = chz_weak or chz
    dev = {name: (chz_weak if name in WEAK else chz)(*spec) for name, spec in specs.items() if name != "MF"}
    kind, w, l, ng, _, v_ds = specs["MF"]
    dev["MF"] = chz_weak(kind, w, l, ng, op.i_leak + dev["M1"].i_gate, v_ds)
    return dev


def tap_noise(bias_spice: Path, out_dir: Path, corner="typical", temp=27.0, vdd=1.2):
    """The bias block's tap-current noise density into a channel: a .noise of the
    bias block alone, each tap loaded as a channel loads it (necsa.benches.channel.
    channel_load: its reference diode and the gates on ibias), tap t0's current read
    through a 0 V source by a CCVS (no noise of its own); the loads' own noise
    stays in their diodes. Returns (white A^2/Hz, flicker coefficient A^2, i.e.
    density x f) from the A/f + B fit of necsa.sizing.characterize."""
    from .. import spice
    from ..benches.channel import channel_load
    from .characterize import fit_flicker_white
    loads = "".join(channel_load(t, prefix="XL") for t in ("t0c", "t1", "t2", "t3"))
    deck = f"""* bias tap current noise
{spice.lib_lines(corner)}
.include {Path(bias_spice).resolve()}
.temp {temp}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vss vss 0 0
Vs t0 t0c 0
Vin vdum 0 DC 0 AC 1
Rdum vdum 0 1e9
XB vdd vss t0 t1 t2 t3 necsa_bias
{loads}H1 out 0 Vs 1
.control
noise v(out) Vin dec 10 1 1e7 1
setplot noise1
wrdata tapnoise.txt onoise_spectrum
setplot noise2
{spice.echo('tap_rms', 'onoise_total')}
.endc
.end
"""
    run_dir = Path(out_dir)
    spice.run(deck, run_dir, "tapnoise")
    nz = np.loadtxt(run_dir / "tapnoise.txt")
    a, b = fit_flicker_white(nz[:, 0], nz[:, 1] ** 2)
    return b, a


def shaper_enc(e_s2, pas: Passives, tau: float, a0: float, f_u: float, f_2: float, c_in2: float) -> float:
    """ENC (e-) of the shaper amplifier's input noise e_s2(f) (V^2/Hz). At `out` it is
    e_s2 |N / (1 + N/A)|^2: N = 1 + Z_f2 (1/Z_in + s C_in2) the noise gain of the
    inverting CR-RC (Z_f2 = R_f2 || C_f2, Z_in = R_c + 1/(s C_z), C_in2 the pair's gate
    at sin), A = a0 / ((1 + j f/f_d)(1 + j f/f_2)) the two-stage amplifier with its
    dominant pole f_d = f_u / a0 and its output pole f_2. In band N ~ (C_z/C_f2) H, a
    voltage at the CSA output; above it N -> 1 + C_in2/C_f2, up to the loop's
    bandwidth. The signal per electron at `out` is q (C_z/C_f2)/(e C_f) (the ideal
    CR-RC's peak)."""
    fc = 1 / (2 * math.pi * tau)
    f = np.logspace(math.log10(fc) - 5, math.log10(max(f_u, f_2, fc)) + 3, 8001)
    s = 2j * np.pi * f
    z_f2 = pas.r_f2 / (1 + s * pas.r_f2 * pas.c_f2)
    z_in = pas.r_c + 1 / (s * pas.c_z)
    n = 1 + z_f2 * (1 / z_in + s * c_in2)
    a = a0 / ((1 + 1j * f * a0 / f_u) * (1 + 1j * f / f_2))
    v2 = np.trapezoid(e_s2(f) * np.abs(n / (1 + n / a)) ** 2, f)
    per_e = Q_E * (pas.c_z / pas.c_f2) / (math.e * pas.c_f)
    return math.sqrt(v2) / per_e


def budget(n_pz: int, op: Op, pas: Passives, dev: dict, tap: tuple, c_det: float, tau: float,
           temp_c: float = 27.0) -> Budget:
    """The ENC parts (e-) of the channel at one point, from its characterized
    devices (characterize_devices), the bias tap's current noise (tap_noise: white,
    flicker coefficient) and the passives."""
    kt = K_B * (273.15 + temp_c)
    m1, m3, bst, mf = dev["M1"], dev["M3"], dev["MBST"], dev["MF"]
    gm1, gds1 = m1.gm, m1.gds
    c_t = c_det + m1.c_gg + pas.c_f
    # the regulated cascode: its conductance into a1 gm3 (1 + A_bst), against
    # g_a1 = 1/R2 + g_ds1: the share of M1's signal current it passes on
    a_bst = bst.gm / (bst.gds + 1 / pas.rbl)
    g_casc = m3.gm * (1 + a_bst)
    g_a1 = 1 / pas.r2 + gds1
    split = g_casc / (g_casc + g_a1)
    white = lambda x: (lambda f: x + 0 * f)
    i_m4, i_mb2, i_mb0 = (current_noise(dev[k]) for k in ("M4", "MB2", "MB0"))
    # M4 itself; its rail diode MB2 and the NMOS pair MB0/MB1 at the reference
    # current, mirrored into the leg with the gain k = I_out / I_ref
    k_out = op.i_out / op.i_ref
    i_leg = lambda f: i_m4(f) + (i_mb2(f) + 2 * i_mb0(f)) * k_out ** 2
    tw, tf = tap
    i_tap = lambda f: (tw + tf / f) * k_out ** 2
    e_bst = voltage_noise(bst)
    parts = {
        "M1 thermal": encmod.enc_series(white(m1.white), c_t, tau),
        "M1 1/f": encmod.enc_series(lambda f: m1.kf_cox2 / (m1.w * m1.l * 1e-12 * f), c_t, tau),
        "gate leakage": encmod.enc_parallel(white(2 * Q_E * m1.i_gate), tau),
        "output leg": encmod.enc_series(lambda f: i_leg(f) / (gm1 * split) ** 2, c_t, tau),
        "bias reference": encmod.enc_series(lambda f: i_tap(f) / (gm1 * split) ** 2, c_t, tau),
        "R2 leg": encmod.enc_series(white(4 * kt / pas.r2 / gm1 ** 2), c_t, tau),
        # the booster's noise moves a1: the current it changes (g_a1) over gm1, and the
        # charge it pushes through M1's C_gd into `in` over C_t, in quadrature (the model
        # does not resolve their phase)
        "booster": encmod.enc_series(lambda f: e_bst(f) * ((g_a1 / gm1) ** 2 + (m1.c_gd / c_t) ** 2), c_t, tau),
        "R_c": encmod.enc_series(white(4 * kt * pas.r_c), pas.c_f, tau),
        "MF shot": encmod.enc_parallel(current_noise(mf), tau),
        "MI shot": encmod.enc_parallel(lambda f: current_noise(mf)(f) / n_pz, tau),
        "I_os sink": encmod.enc_parallel(lambda f: current_noise(dev["MOS"])(f) / n_pz ** 2, tau),
        "R_f2": encmod.enc_parallel(lambda f: 4 * kt / pas.r_f2 / n_pz ** 2 * (1 + (2 * math.pi * f * tau) ** 2),
                                    tau),
    }
    if op.i_leak:
        parts["leakage shot"] = encmod.enc_parallel(white(2 * Q_E * abs(op.i_leak)), tau)
    # the shaper amplifier: pair, mirror over gm5, the vrs source, the output stage
    m5, m6, m7, m8, mb6 = (dev[k] for k in ("M5", "M6", "M7", "M8", "MB6"))
    f_u = m5.gm / (2 * math.pi * pas.c_m)
    f_2 = m7.gm / (2 * math.pi * (C_LOAD + pas.c_m))
    a0 = m5.gm / (m5.gds + m6.gds) * m7.gm / (m7.gds + m8.gds)
    g_vrs = mb6.gm + 1 / pas.r3
    e5, i6, i7, i8, i_rs = (voltage_noise(m5), current_noise(m6), current_noise(m7), current_noise(m8),
                            current_noise(mb6))

    def e_s2(f):
        first = 2 * e5(f) + 2 * i6(f) / m5.gm ** 2
        vrs = (i_rs(f) + 4 * kt / pas.r3) / g_vrs ** 2
        out_stage = (i7(f) + i8(f)) / m7.gm ** 2 * (2 * math.pi * f * pas.c_m / m5.gm) ** 2
        # R_z's voltage noise in series with C_m drives a current j w C_m v into the
        # first stage's output, referred to the input over gm5 like the output stage's
        r_z = 4 * kt * pas.r_z * (2 * math.pi * f * pas.c_m / m5.gm) ** 2
        return first + vrs + out_stage + r_z
    parts["shaper amplifier"] = shaper_enc(e_s2, pas, tau, a0, f_u, f_2, m5.c_gg)
    # the tap's noise also reaches `out` through the shaper's output leg M8 (n_out2:1),
    # as M8's own noise does: with the leg M4's share, in quadrature
    k_out2 = op.i_out2 / op.i_ref
    via_m8 = shaper_enc(lambda f: (tw + tf / f) * k_out2 ** 2 / m7.gm ** 2 *
                        (2 * math.pi * f * pas.c_m / m5.gm) ** 2, pas, tau, a0, f_u, f_2, m5.c_gg)
    parts["bias reference"] = math.hypot(parts["bias reference"], via_m8)
    by_source = {name: _quad(parts[k] for k in keys) for name, _, keys in SOURCES}
    return Budget(parts, _quad(parts.values()), by_source, gm1, m1.c_gg, m1.i_gate, split, g_a1, f_u,
                  {k: d.as_dict() for k, d in dev.items()})


def op_from_design(geo, vdd=1.2) -> Op:
    """The currents the netlist is drawn for (typical): the hand figures of
    necsa.sizing.hand and the netlist's comments."""
    from .hand import I_OUT, I_BST, I_PAIR
    return Op(i1=geo.i1, i_out=I_OUT * geo.out_leg_share, i_ref=geo.i_ref, i_bst=I_BST, i_pair=I_PAIR,
              i_out2=geo.i_ref * geo.n_out2, i_vrs=40e-6, i_os=geo.i_ref * (geo.wos / geo.los) /
              (geo.wn_u / (geo.ln_u * geo.m_mirror)))


OP_DEVICES = ("M1", "M4", "MBST", "M5A", "M7", "MB6", "MOS", "MB0")


def op_from_sim(op: dict, i_leak=0.0, vdd=1.2) -> Op:
    """The model's Op from the channel's operating point: each device's drain current
    (necsa.benches.analytic.op_params over OP_DEVICES) and the node levels
    (v_a1, v_cn, v_csa, v_in, v_sin; necsa.benches.noise_budget.node_levels)."""
    return Op(i1=op["M1.ids"], i_out=op["M4.ids"], i_ref=op["MB0.ids"], i_bst=op["MBST.ids"],
              i_pair=op["M5A.ids"], i_out2=op["M7.ids"], i_vrs=op["MB6.ids"],
              i_os=op["MOS.ids"], i_leak=i_leak, v_a1=op["v_a1"], v_cn=op["v_cn"], v_csa=op["v_csa"],
              v_in=op["v_in"], v_sin=op["v_sin"], vdd=vdd)


def passives_from(values: dict) -> Passives:
    """The netlist's passives from their lone-passive values (necsa.benches.analytic.
    passive_values: {device name: R (ohm) or C (F)})."""
    v = values
    return Passives(v["R2"], v["RBL"], v["R3"], v["RC"], v["RF2"], v["CF"], v["CZ"], v["CF2"], v["CCM"], v["RZ"])
