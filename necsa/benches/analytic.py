"""Independent figures to hold the benches against.

- The charge gain by hand: Q/C_f through the CSA, times the CR-RC shaper's
  analytic peak (C_c/C_f2) h(tau1, tau2), each stage corrected for its finite
  open-loop gain, which comes from the op point's gm and gds (not from a
  transient). R and C are each simulated alone (a lone rppd or cmim in ngspice),
  not read off the channel's waveforms.
- The peaking time of the same CR-RC: t* = tau1 tau2 ln(tau1/tau2)/(tau1 - tau2).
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


def op_params(dut_file, cell, run_dir, corner="typical", names=("M1", "M3", "M4", "M5", "M6", "M7", "M8"),
              cond=None) -> dict:
    """gm, gds of the named MOS devices at the channel's op point (bench frame of
    necsa.benches.channel, at cond's temperature, supply and leakage), as
    {"M1.gm": .., "M1.gds": .., "M1.ids": .., "M1.sat": |V_DS| - |V_DSsat| (V)}."""
    from .channel import _frame, Conditions
    from ..netlist.model import KINDS
    body = []
    for n in names:
        for kind in ("nmos", "pmos"):
            inst = f"n.x1.x{n.lower()}.n{KINDS[kind][0]}"
            body.append(f"if length(@{inst}[gm]) > 0\n{spice.echo(n + '.gm', f'@{inst}[gm]')}\n"
                        f"{spice.echo(n + '.gds', f'@{inst}[gds]')}\n"
                        f"{spice.echo(n + '.ids', f'abs(@{inst}[ids])')}\n"
                        f"{spice.echo(n + '.sat', f'abs(@{inst}[vds])-abs(@{inst}[vdss])')}\nend")
    deck = _frame(dut_file, cell, corner, cond or Conditions(), "") + ".control\nop\n" + "\n".join(body) + "\n.endc\n.end\n"
    return spice.run(deck, Path(run_dir), "op")


def hand_gain(op: dict, pas: dict, c_det: float, c_in: float, c_in2: float = 0.0, c_load: float = 1e-12) -> dict:
    """Charge gain (V/C) by hand from op-point gm/gds and lone-passive R, C.

    CSA: A1 = gm1 (r_casc || r_o4 || R_c), r_casc = (gm3/gds3)(1/(gds1 + 1/R2));
         step per charge = eta1 / C_f with eta1 = 1/(1 + C_t/(A1 C_f)).
    Shaper: A2 = gm5 (r_casc2 || r_o8), r_casc2 = (gm7/gds7)/(gds5 + gds6);
         its feedback factor beta = C_f2/(C_c + C_f2 + C_in2) gives eta2 = 1/(1 + 1/(A2 beta)).
    Peak = step x (C_c/C_f2) h(R_c C_c, R_f2 C_f2) x eta2.
    """
    g = lambda n, p: op[f"{n}.{p}"]
    r2 = pas["R2"]
    r_casc = g("M3", "gm") / g("M3", "gds") / (g("M1", "gds") + 1 / r2)
    r_o4 = 1 / g("M4", "gds")
    # above 1/(2 pi R_c C_c) the shaper's input is R_c to its virtual ground: the
    # step sees the CSA's output resistance shunted by R_c
    r_out = 1 / (1 / r_casc + 1 / r_o4 + 1 / pas["RC"])
    a1 = g("M1", "gm") * r_out
    c_f = pas["CF"]
    c_t = c_det + c_in + c_f
    eta1 = 1 / (1 + c_t / (a1 * c_f))
    step = eta1 / c_f
    r_casc2 = g("M7", "gm") / g("M7", "gds") / (g("M5", "gds") + g("M6", "gds"))
    r_o8 = 1 / g("M8", "gds")
    a2 = g("M5", "gm") * r_casc2 * r_o8 / (r_casc2 + r_o8)
    c_c, c_f2 = pas["CC"], pas["CF2"]
    beta = c_f2 / (c_c + c_f2 + c_in2)
    eta2 = 1 / (1 + 1 / (a2 * beta))
    tau1, tau2 = pas["RC"] * c_c, pas["RF2"] * c_f2
    h, _ = crrc_peak(tau1, tau2)
    # timing: the finite loop gain at the integrator's pole moves it to tau2/eta2,
    # and the shaper core's closed-loop bandwidth adds a third pole
    # tau3 = C_out / (beta gm5), C_out = C_load + C_f2 (1 - beta); the height keeps
    # the mid-band loss eta2 above
    tau3 = (c_load + c_f2 * (1 - beta)) / (beta * g("M5", "gm"))
    _, t_pk = step_peak(tau1, tau2 / eta2, tau3)
    return {"a1": a1, "eta1": eta1, "csa_gain": step, "a2": a2, "eta2": eta2,
            "shaper_gain": c_c / c_f2 * h * eta2, "gain": step * c_c / c_f2 * h * eta2,
            "tau1": tau1, "tau2": tau2, "tau3": tau3, "t_peak": t_pk}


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


def ac_impulse(dut_file, cell, run_dir, corner="typical", cond=None, f_lo=1.0, f_hi=5e7, pts_dec=400,
               t_max=8e-6, dt=2e-9) -> dict:
    """The channel's response to a charge impulse, from its small-signal AC transfer
    Z(f) = V(out)/I(in) at the op point (ngspice .ac), turned into time here:
    h(t) = (2/pi) int_0^inf Re Z(w) cos(w t) dw = 4 int_0^inf Re Z(f) cos(2 pi f t) df
    (a causal real response). An
    independent simulation of the transient's gain (V/C: -min h, the pulse being
    negative-going) and peaking time (time of that minimum, from the impulse)."""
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
    f, re_z = d[:, 0], d[:, 1]          # wrdata of a complex vector: f, re, f, im
    t = np.arange(0.0, t_max, dt)
    h = np.array([4 * np.trapezoid(re_z * np.cos(2 * np.pi * f * tk), f) for tk in t])
    k = int(np.argmin(h))
    return {"gain": float(-h[k]), "t_peak": float(t[k]), "h_max": float(h.max())}
