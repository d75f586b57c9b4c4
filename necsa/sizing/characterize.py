"""Characterization bench of sg13_lv_nmos / sg13_lv_pmos: gm, gds, V_GS, gate
capacitance and the noise coefficients of v_e^2 = 8kT/(3 gm) + K_f/(Cox^2 W L f),
all measured from the kit's PSP models by ngspice (no retyped constants).

For one geometry at one drain current:
1. a DC sweep of V_GS at fixed V_DS finds the bias (interpolated),
2. at that bias: the op point (gm, gds), an AC gate current (C_gg with overlap and
   fringe, which the PSP op-point `cgg` lacks) and .noise of the drain current
   referred to the gate (CCVS H1 turns i(Vd) into a voltage without noise),
3. a fit of the input-referred spectrum S(f) = A/f + B over 1 Hz..10 MHz gives
   K_f/Cox^2 = A W L (V^2 m^2) and the white level B, held against 8kT/(3 gm).
Cox comes from a large device in strong inversion (C_gg / (W L)).
"""
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from .. import spice

K_B = 1.380649e-23


@dataclass
class DevicePoint:
    kind: str
    w: float          # um, total
    l: float          # um
    ng: int
    i_d: float        # A
    v_gs: float       # V (magnitude)
    v_ds: float
    gm: float         # S
    gds: float        # S
    c_gg: float       # F, from the AC gate current
    kf_cox2: float    # V^2 m^2  (K_f / Cox^2)
    white: float      # V^2/Hz, input-referred white level
    gamma_eff: float  # white / (8kT/(3 gm)): 1 for the textbook channel noise
    i_gate: float     # A, DC gate current (tunnelling) at the bias
    i_white: float = 0.0    # A^2/Hz, drain-current noise: white level of the fit A/f + B
    i_flicker: float = 0.0  # A^2, its flicker coefficient A (density x f)
    c_gd: float = 0.0       # F, gate-drain (the AC drain current's imaginary part, drain held)

    def as_dict(self):
        return asdict(self)


def _dev_line(kind, w, l, ng):
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    return f"XM d g 0 0 {model} w={w}u l={l}u ng={ng}"


def _sweep(kind, w, l, ng, v_ds, corner, run_dir, temp=27.0):
    s = 1 if kind == "nmos" else -1
    deck = f"""* {kind} id(vgs)
{spice.lib_lines(corner)}
.temp {temp}
Vg g 0 0
Vd d 0 {s * v_ds}
{_dev_line(kind, w, l, ng)}
.control
dc Vg 0 {s * 1.0} {s * 0.002}
wrdata sweep.txt {'-' if s > 0 else ''}i(Vd)
{spice.echo('done', '1')}
.endc
.end
"""
    spice.run(deck, run_dir, "sweep")
    d = np.loadtxt(run_dir / "sweep.txt")
    return np.abs(d[:, 0]), np.abs(d[:, 1])


def _v_gs_at(kind, w, l, ng, i_d, run_dir, v_ds, corner, temp) -> float:
    """|V_GS| at which the device carries i_d at v_ds (the sweep, log-interpolated);
    a current outside the sweep is an error."""
    vg, idd = _sweep(kind, w, l, ng, v_ds, corner, run_dir, temp)
    if not (idd.min() < i_d < idd.max()):
        raise ValueError(f"{kind} {w}/{l}: {i_d} A outside the sweep")
    return float(np.interp(np.log(i_d), np.log(np.maximum(idd, 1e-18)), vg))


def characterize(kind, w, l, ng, i_d, run_dir, v_ds=0.3, corner="typical", temp=27.0) -> DevicePoint:
    run_dir = Path(run_dir)
    v_gs = _v_gs_at(kind, w, l, ng, i_d, run_dir, v_ds, corner, temp)
    s = 1 if kind == "nmos" else -1
    inst = f"n.xm.nsg13_lv_{kind}"
    f_c = 1e5
    deck = f"""* {kind} point
{spice.lib_lines(corner)}
.temp {temp}
Vg g 0 DC {s * v_gs} AC 1
Vd d 0 {s * v_ds}
H1 out 0 Vd 1
{_dev_line(kind, w, l, ng)}
.control
op
{spice.echo('id', 'abs(i(Vd))')}
{spice.echo('ig', 'abs(i(Vg))')}
{spice.echo('gm', f'@{inst}[gm]')}
{spice.echo('gds', f'@{inst}[gds]')}
ac lin 1 {f_c} {f_c}
{spice.echo('cgg', f'abs(imag(i(Vg)))/(2*pi*{f_c})')}
{spice.echo('cgd', f'abs(imag(i(Vd)))/(2*pi*{f_c})')}
noise v(out) Vg dec 10 1 1e7 1
setplot noise1
wrdata noise.txt inoise_spectrum
wrdata onoise.txt onoise_spectrum
.endc
.end
"""
    r = spice.run(deck, run_dir, "point")
    nz = np.loadtxt(run_dir / "noise.txt")
    a, b = fit_flicker_white(nz[:, 0], nz[:, 1] ** 2)
    # the drain current's own spectrum (H1 reads it as 1 V/A): in weak inversion at pA
    # the gate's AC drive couples through C_gd above a few kHz, so the input-referred
    # level under-reads the channel's noise there; the output spectrum does not
    nzo = np.loadtxt(run_dir / "onoise.txt")
    ai, bi = fit_flicker_white(nzo[:, 0], nzo[:, 1] ** 2)
    kt = K_B * (273.15 + temp)
    return DevicePoint(kind, w, l, ng, r["id"], v_gs, v_ds, r["gm"], r["gds"], r["cgg"],
                       a * (w * 1e-6) * (l * 1e-6), b, b / (8 * kt / (3 * r["gm"])), r["ig"], bi, ai, r["cgd"])


def fit_flicker_white(f, s) -> tuple:
    """(A, B) of S(f) = A/f + B by least squares, weighted so that each decade counts alike."""
    M = np.vstack([1 / f, np.ones_like(f)]).T / s[:, None]
    (a, b), *_ = np.linalg.lstsq(M, np.ones_like(f), rcond=None)
    return float(a), float(b)


def oxide_capacitance(kind, run_dir, corner="typical") -> float:
    """Cox (F/m^2) from a 10 x 10 um device in strong inversion (|V_GS| = 1.2 V)."""
    s = 1 if kind == "nmos" else -1
    f_c = 1e5
    deck = f"""* cox
{spice.lib_lines(corner)}
Vg g 0 DC {s * 1.2} AC 1
XM 0 g 0 0 {'sg13_lv_nmos' if kind == 'nmos' else 'sg13_lv_pmos'} w=10u l=10u ng=1
.control
ac lin 1 {f_c} {f_c}
{spice.echo('cgg', f'abs(imag(i(Vg)))/(2*pi*{f_c})')}
.endc
.end
"""
    r = spice.run(deck, Path(run_dir), "cox")
    return r["cgg"] / (10e-6 * 10e-6)


def gate_current(kind, w, l, ng, i_d, run_dir, v_ds=0.3, corner="typical", temp=27.0) -> float:
    """The device's gate current (A) at drain current i_d and v_ds, signed: positive
    into the gate (for the input device: drawn out of `in`, the direction of the
    reset's floor), negative out of it (gate-drain tunnelling at a low V_GS and a
    high V_DG pushes current into `in`)."""
    run_dir = Path(run_dir)
    v_gs = _v_gs_at(kind, w, l, ng, i_d, run_dir, v_ds, corner, temp)
    s = 1 if kind == "nmos" else -1
    deck = f"""* {kind} gate current
{spice.lib_lines(corner)}
.temp {temp}
Vg g 0 DC {s * v_gs}
Vd d 0 {s * v_ds}
{_dev_line(kind, w, l, ng)}
.control
op
{spice.echo('ig', f'{-s}*i(Vg)')}
.endc
.end
"""
    return spice.run(deck, run_dir, "gate")["ig"]
