"""Independent figures to hold the benches against.

- The charge gain by hand: Q/C_f through the CSA, times the CR-RC shaper's
  analytic peak (C_z/C_f2) h(tau1, tau2), each stage corrected for its finite
  open-loop gain, which comes from the op point's gm and gds (not from a
  transient). R and C are each simulated alone (a lone rppd or cmim in ngspice),
  not read off the channel's waveforms.
- The peaking time of the same CR-RC: t* = tau1 tau2 ln(tau1/tau2)/(tau1 - tau2).
- The adaptive reset's resistance: n U_T / I_f by hand, against MF simulated alone
  at the channel's op-point voltages (reset_resistance_sim).
"""
import math
from pathlib import Path

from .. import spice


def crrc_peak(tau1: float, tau2: float) -> tuple:
    """Peak of the step response of s tau2 / ((1 + s tau1)(1 + s tau2)) (the
    shaper s R_f2 C_c / (...) over C_c/C_f2, with tau1 = R_c C_c the differentiator
    and tau2 = R_f2 C_f2 the integrator): v(t) = tau2/(tau1 - tau2)
    (e^-t/tau1 - e^-t/tau2); returns (height, time). Equal taus: 1/e at t = tau."""
    if abs(tau1 - tau2) < 1e-6 * tau1:
        return 1 / math.e, tau1
    t = tau1 * tau2 / (tau1 - tau2) * math.log(tau1 / tau2)
    h = tau2 / (tau1 - tau2) * (math.exp(-t / tau1) - math.exp(-t / tau2))
    return h, t


def step_peak(tau1: float, tau2: float, tau3: float = 0.0) -> tuple:
    """(height, time) of the step response of s tau2 / ((1 + s tau1)(1 + s tau2)(1 + s tau3))
    by scipy's LTI step; tau3 = 0 is the bare CR-RC of crrc_peak."""
    import numpy as np
    from scipy import signal
    den = np.polymul(np.polymul([tau1, 1], [tau2, 1]), [tau3, 1] if tau3 else [1])
    sys_ = signal.lti([tau2, 0], den)
    t = np.linspace(0, 6 * max(tau1, tau2), 24001)
    t, y = signal.step(sys_, T=t)
    k = int(np.argmax(y))
    return float(y[k]), float(t[k])


def passive_values(subckt, run_dir, corner="typical", temp=27.0) -> dict:
    """Each rppd and cmim of the subckt simulated alone (at temp, C): R from an op
    with 1 V across it, C from the AC current at 100 kHz with 1 V across it."""
    lines, probes = [], []
    for k, d in enumerate(x for x in subckt.devices if x.kind in ("rppd", "cmim")):
        a, b = f"p{k}", f"n{k}"
        lines.append(f"V{k} {a} 0 DC 1 AC 1")
        if d.kind == "rppd":
            lines.append(f"X{d.name} {a} 0 0 rppd {d.param_text()}")
            probes.append(("op", d.name, f"1/abs(i(V{k}))"))
        else:
            lines.append(f"X{d.name} {a} 0 cap_cmim {d.param_text()}")
            probes.append(("ac", d.name, f"abs(imag(i(V{k})))/(2*pi*1e5)"))
    ctrl = ["op"] + [spice.echo(n, e) for kind, n, e in probes if kind == "op"]
    ctrl += ["ac lin 1 1e5 1e5"] + [spice.echo(n, e) for kind, n, e in probes if kind == "ac"]
    deck = "\n".join(["* lone passives", spice.lib_lines(corner), f".temp {temp}"] + lines +
                     [".control"] + ctrl + [".endc", ".end", ""])
    return spice.run(deck, Path(run_dir), "passives")


SIGNAL_MOS = ("M1", "M3", "MBST", "M4", "MF", "MI", "M5A", "M5B", "M6A", "M7", "M8")


def op_params(dut_file, cell, run_dir, corner="typical", names=SIGNAL_MOS, cond=None) -> dict:
    """gm, gds of the named MOS devices at the channel's op point (bench frame of
    necsa.benches.channel, at cond's temperature, supply and leakage), as
    {"M1.gm": .., "M1.gds": .., "M1.ids": .., "M1.sat": |V_DS| - |V_DSsat| (V)}."""
    from .channel import _frame, Conditions, mos_vec
    from ..netlist.model import KINDS
    body = []
    for n in names:
        for kind in ("nmos", "pmos"):
            gm, gds, ids, vds, vdss = (mos_vec(f"X{n}", KINDS[kind][0], q)
                                       for q in ("gm", "gds", "ids", "vds", "vdss"))
            body.append(f"if length({gm}) > 0\n{spice.echo(n + '.gm', gm)}\n"
                        f"{spice.echo(n + '.gds', gds)}\n"
                        f"{spice.echo(n + '.ids', f'abs({ids})')}\n"
                        f"{spice.echo(n + '.sat', f'abs({vds})-abs({vdss})')}\nend")
    deck = _frame(dut_file, cell, corner, cond or Conditions(), "") + ".control\nop\n" + "\n".join(body) + "\n.endc\n.end\n"
    return spice.run(deck, Path(run_dir), "op")


def hand_gain(op: dict, pas: dict, c_det: float, c_in: float, c_load: float = 1e-12) -> dict:
    """Charge gain (V/C) by hand from op-point gm/gds and lone-passive R, C.

    CSA: A1 = gm1 (r_casc || r_o4 || R_c), with the regulated cascode
         r_casc = (1 + A_b)(gm3/gds3)/(gds1 + 1/R2), A_b = gm_bst (R_bl || r_o,bst);
         step per charge = eta1 / C_f with eta1 = 1/(1 + C_t/(A1 C_f)).
    Pole-zero network: C_z and the reset copy MI pass n_pz = C_z/C_f times the CSA
         feedback current into the shaper, so the shaper sees the CSA step through
         C_z as in a plain CR-RC, and the reset's pole is gone.
    Shaper: A2 = gm5/(gds5 + gds6) x gm7/(gds7 + gds8) (two stages); its feedback
         factor beta = C_f2/(C_z + C_f2) gives eta2 = 1/(1 + 1/(A2 beta)).
    Peak = step x (C_z/C_f2) h(R_c C_z, R_f2 C_f2) x eta2.
    """
    g = lambda n, p: op[f"{n}.{p}"]
    r2 = pas["R2"]
    a_b = g("MBST", "gm") / (1 / pas["RBL"] + g("MBST", "gds"))
    r_casc = (1 + a_b) * g("M3", "gm") / g("M3", "gds") / (g("M1", "gds") + 1 / r2)
    r_o4 = 1 / g("M4", "gds")
    # above 1/(2 pi R_c C_z) the shaper's input is R_c to its virtual ground: the
    # step sees the CSA's output resistance shunted by R_c
    r_out = 1 / (1 / r_casc + 1 / r_o4 + 1 / pas["RC"])
    a1 = g("M1", "gm") * r_out
    c_f = pas["CF"]
    c_t = c_det + c_in + c_f
    eta1 = 1 / (1 + c_t / (a1 * c_f))
    step = eta1 / c_f
    a2 = (g("M5B", "gm") / (g("M5B", "gds") + g("M6A", "gds"))
          * g("M7", "gm") / (g("M7", "gds") + g("M8", "gds")))
    c_z, c_f2 = pas["CZ"], pas["CF2"]
    beta = c_f2 / (c_z + c_f2)
    eta2 = 1 / (1 + 1 / (a2 * beta))
    tau1, tau2 = pas["RC"] * c_z, pas["RF2"] * c_f2
    h, _ = crrc_peak(tau1, tau2)
    # timing: the finite loop gain at the integrator's pole moves it to tau2/eta2,
    # and the two-stage core's closed-loop bandwidth beta gm5/C_m adds a third pole
    tau3 = pas["CCM"] / (beta * g("M5B", "gm"))
    _, t_pk = step_peak(tau1, tau2 / eta2, tau3)
    return {"a1": a1, "eta1": eta1, "csa_gain": step, "a2": a2, "eta2": eta2, "n_pz": c_z / c_f,
            "shaper_gain": c_z / c_f2 * h * eta2, "gain": step * c_z / c_f2 * h * eta2,
            "tau1": tau1, "tau2": tau2, "tau3": tau3, "t_peak": t_pk}


N_SLOPE = 1.3          # weak-inversion slope factor of sg13_lv_pmos (kit facts; hand figure)
K_Q = 1.380649e-23 / 1.602176634e-19


def reset_resistance_hand(i_f: float, temp_c: float, n: float = N_SLOPE) -> float:
    """The adaptive reset's small-signal resistance by hand: MF in weak-inversion
    saturation with its well at its source, seen from the CSA output with its gate
    held: R_f = n U_T / I_f."""
    return n * K_Q * (273.15 + temp_c) / i_f


def reset_resistance_sim(dut_file, cell, run_dir, corner="typical", cond=None, dv=1e-4) -> dict:
    """The reset's small-signal resistance from a separate simulation: MF alone, its
    source and well at the channel's op-point V(csa), gate and drain held at the op
    point's V(vg) and V(in); the source stepped by dv: R_f = dv / (change of MF's
    drain current). Also returns MF's current in the channel and alone."""
    from .channel import _frame, Conditions, mos_vec
    from ..netlist.model import KINDS
    cond = cond or Conditions()
    inst = mos_vec("XMF", KINDS["pmos"][0], "ids")
    frame = _frame(dut_file, cell, corner, cond, "")
    ctrl = f""".control
op
let v0 = v(csa)
let i0 = abs({inst})
{spice.echo('v_csa', 'v0')}
{spice.echo('i_f', 'i0')}
{spice.echo('vg0', 'v(x1.vg)')}
{spice.echo('vin0', 'v(in)')}
.endc
.end
"""
    r0 = spice.run(frame + ctrl, Path(run_dir) / "op", "op")
    body = f"""* MF alone at the channel's op point: source+well stepped, gate and drain held
{spice.lib_lines(corner)}
.temp {cond.temp}
Vs s 0 {r0['v_csa']:.6f}
Vg g 0 {r0['vg0']:.6f}
Vd d 0 {r0['vin0']:.6f}
"""
    from ..netlist.channel import channel
    mf = channel(name=cell).device("MF")
    body += f"XMF d g s s sg13_lv_pmos {mf.param_text()}\n"
    ctrl3 = f""".control
op
{spice.echo('i_lone', 'abs(i(Vd))')}
alter Vs dc = {r0['v_csa'] + dv:.6f}
op
{spice.echo('i_step', 'abs(i(Vd))')}
.endc
.end
"""
    r2 = spice.run(body + ctrl3, Path(run_dir) / "lone", "lone")
    r2["r_f"] = dv / abs(r2["i_step"] - r2["i_lone"])
    return {"r_f": r2["r_f"], "i_f": r0["i_f"], "i_lone": r2["i_lone"], "v_csa": r0["v_csa"]}


def enc_parallel(i_density: float, tau1: float, tau2: float, tau3: float = 0.0) -> float:
    """ENC (C rms) of a white current noise i_density (A^2/Hz, one-sided) at the CSA
    input, through an ideal integrator and the CR-RC shaper (tau1, tau2[, tau3]):
    the charge steps of the noise add up as ENC^2 = (i_density / 2) int h^2 dt / h_max^2,
    h the shaper's step response. Equal taus give the textbook (e^2/8) i_density tau."""
    import numpy as np
    from scipy import signal
    den = np.polymul(np.polymul([tau1, 1], [tau2, 1]), [tau3, 1] if tau3 else [1])
    t = np.linspace(0, 30 * max(tau1, tau2), 60001)
    t, y = signal.step(signal.lti([tau2, 0], den), T=t)
    return float(np.sqrt(i_density / 2 * np.trapezoid(y * y, t) / y.max() ** 2))


# the AC impulse check: ngspice solves 20 points a decade; the cosine transform runs
# on 400 a decade, Re Z carried there by a spline. Against 400 points solved by
# ngspice, gain and peak time agree to 2 ppm and 0 ns at every point CI ran,
# pre- and post-layout, in a twentieth of the AC time (doc/adr/0014).
AC_PTS_DEC = 20
AC_GRID_DEC = 400


def ac_impulse(dut_file, cell, run_dir, corner="typical", cond=None, f_lo=1.0, f_hi=5e7, pts_dec=AC_PTS_DEC,
               grid_dec=AC_GRID_DEC, t_max=8e-6, dt=2e-9) -> dict:
    """The channel's response to a charge impulse, from its small-signal AC transfer
    Z(f) = V(out)/I(in) at the op point (ngspice .ac), turned into time here:
    h(t) = (2/pi) int_0^inf Re Z(w) cos(w t) dw = 4 int_0^inf Re Z(f) cos(2 pi f t) df
    (a causal real response). An
    independent simulation of the transient's gain (V/C: -min h, the pulse being
    negative-going) and peaking time (time of that minimum, from the impulse).
    ngspice solves Z at pts_dec points a decade; Re Z, a smooth rational function,
    is carried onto the transform's grid (grid_dec a decade) by a cubic spline in
    log f (doc/adr/0014)."""
    import numpy as np
    from .channel import _frame, Conditions
    cond = cond or Conditions()
    ctrl = f""".control
ac dec {pts_dec} {f_lo} {f_hi}
wrdata zin.txt v(out)
{spice.echo('f_lo', f'{f_lo}')}
.endc
.end
"""
    spice.run(_frame(dut_file, cell, corner, cond, "Iq in 0 DC 0 AC 1") + ctrl, Path(run_dir), "ac")
    d = np.loadtxt(Path(run_dir) / "zin.txt")
    r = impulse_from_ac(d[:, 0], d[:, 1], grid_dec, t_max, dt)     # wrdata: f, re, f, im
    r["ac_points"] = len(d)
    return r


def impulse_from_ac(f_ac, re_ac, grid_dec=AC_GRID_DEC, t_max=8e-6, dt=2e-9) -> dict:
    """Impulse response h(t) = 4 int Re Z(f) cos(2 pi f t) df from Re Z at the
    frequencies f_ac (log-spaced, as ngspice's `ac dec`), on a grid of grid_dec
    points a decade over the same span: gain -min h, its time, and max h."""
    import numpy as np
    from scipy.interpolate import CubicSpline
    f_ac, re_ac = np.asarray(f_ac, float), np.asarray(re_ac, float)
    n = int(round(grid_dec * np.log10(f_ac[-1] / f_ac[0]))) + 1
    f = np.logspace(np.log10(f_ac[0]), np.log10(f_ac[-1]), n)
    re_z = CubicSpline(np.log(f_ac), re_ac)(np.log(f))
    t = np.arange(0.0, t_max, dt)
    h = np.array([4 * np.trapezoid(re_z * np.cos(2 * np.pi * f * tk), f) for tk in t])
    k = int(np.argmin(h))
    return {"gain": float(-h[k]), "t_peak": float(t[k]), "h_max": float(h.max())}
