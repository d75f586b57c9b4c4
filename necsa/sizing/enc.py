"""ENC of a CSA followed by a CR-RC shaper, by numerical integration of the noise
through the shaper's transfer function (no weighting constants to misremember;
tests hold it against the closed forms ENC^2 = (e^2/8) e_w^2 C^2 / tau and
(e^2/8) i_n^2 tau).

Series noise e_n(f) at the CSA input reaches the CSA output as e_n C_t / C_f,
parallel noise i_n(f) as i_n / (w C_f); a charge Q gives a step Q / C_f, whose
CR-RC peak is Q / (C_f e). The C_f cancels: ENC depends on C_t = C_det + C_in + C_f.
"""
import math

import numpy as np

Q_E = 1.602176634e-19


def crrc_gain(f, tau):
    """|H| of the unit CR-RC (tau1 = tau2 = tau): s tau / (1 + s tau)^2."""
    x = 2 * np.pi * np.asarray(f) * tau
    return x / (1 + x * x)


def _grid(tau):
    fc = 1 / (2 * np.pi * tau)
    return np.logspace(math.log10(fc) - 5, math.log10(fc) + 5, 4001)


def enc_series(e2_of_f, c_total, tau) -> float:
    """ENC (electrons) of a series voltage-noise density e2_of_f(f) (V^2/Hz)."""
    f = _grid(tau)
    v2 = np.trapezoid(e2_of_f(f) * crrc_gain(f, tau) ** 2, f)
    return math.sqrt(v2) * c_total * math.e / Q_E


def enc_parallel(i2_of_f, tau) -> float:
    """ENC (electrons) of a parallel current-noise density i2_of_f(f) (A^2/Hz)."""
    f = _grid(tau)
    v2 = np.trapezoid(i2_of_f(f) / (2 * np.pi * f) ** 2 * crrc_gain(f, tau) ** 2, f)
    return math.sqrt(v2) * math.e / Q_E


def enc_closed_white_series(e2, c_total, tau) -> float:
    return math.sqrt(math.e ** 2 / 8 * e2 * c_total ** 2 / tau) / Q_E


def enc_closed_white_parallel(i2, tau) -> float:
    return math.sqrt(math.e ** 2 / 8 * i2 * tau) / Q_E
