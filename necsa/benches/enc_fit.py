"""ENC over peaking time, fitted to sqrt(a/tau_p + b) ("Request from the analog
platform group", Acceptance, item 1), run by the main job into
<build>/channel/enc_fit.json.

1. Scale the shaper's R_c and R_f2 together (SCALES: tau_p from about 0.8 to
   2.7 us), so the gain and the pole-zero stay and only the shaping time moves.
2. At each scale, on the system bench (the channel fed by the bias block): the
   step-charge transient gives tau_p and the gain, .noise the output noise;
   ENC = output noise / (gain x q).
3. Fit ENC^2 = a/tau_p + b by least squares; the curve is consistent when a > 0,
   b > 0 and it holds every point within FIT_TOL.
4. Fit the full form with the reset's parallel white term, a/tau_p + b + c tau_p,
   for the comparison of a and c with the sizing's series and parallel terms
   (tests/test_enc_fit.py).
"""
import json
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import pool

SCALES = (0.5, 0.75, 1.0, 1.5, 2.0)
FIT_TOL = 0.05          # the fitted curve within 5 % of every point


def fit(tp, enc) -> tuple:
    """(a, b, model) of ENC^2 = a/tau_p + b."""
    tp, enc = np.asarray(tp), np.asarray(enc)
    A = np.vstack([1 / tp, np.ones_like(tp)]).T
    (a, b), *_ = np.linalg.lstsq(A, enc ** 2, rcond=None)
    return float(a), float(b), np.sqrt(np.maximum(a / tp + b, 0))


def fit3(tp, enc) -> tuple:
    """(a, b, c) of ENC^2 = a/tau_p + b + c tau_p."""
    tp, enc = np.asarray(tp), np.asarray(enc)
    A = np.vstack([1 / tp, np.ones_like(tp), tp]).T
    (a, b, c), *_ = np.linalg.lstsq(A, enc ** 2, rcond=None)
    return float(a), float(b), float(c)


def consistent(tp, enc) -> tuple:
    """(ok, worst relative error, a, b): the sqrt(a/tau_p + b) curve holds."""
    a, b, model = fit(tp, enc)
    err = float(np.max(np.abs(model / np.asarray(enc) - 1)))
    return bool(a > 0 and b > 0 and err < FIT_TOL), err, a, b


def _point(args) -> tuple:
    k, run_dir, bias_spice = args
    from ..netlist.channel import ChannelParams, channel
    from . import channel as bench
    p0 = ChannelParams()
    s = channel(replace(p0, rc_l=p0.rc_l * k, rf2_l=p0.rf2_l * k))
    d = Path(run_dir) / f"k{k:g}"
    d.mkdir(parents=True, exist_ok=True)
    (d / "dut.spice").write_text(s.spice())
    # the system bench: the scaled channel fed by the bias block (necsa.benches.channel.System)
    dut = bench.System(d / "dut.spice", Path(bias_spice))
    tr = bench.run_tran(dut, s.name, d / "tran")
    nz = bench.run_noise(dut, s.name, d / "noise")
    return tr["t_peak"], nz["onoise_total"] / (tr["gain"] * bench.Q_E)


def run(p: dict, jobs: int = 1) -> dict:
    from ..blocks.base import paths
    run_dir = Path(p["runs"]) / "enc_fit"
    bias_spice = paths(p["root"], "bias")["spice"]
    with pool.processes(jobs) as ex:
        pts = list(ex.map(_point, [(k, run_dir, bias_spice) for k in SCALES]))
    tp = [t for t, _ in pts]
    enc = [e for _, e in pts]
    ok, err, a, b = consistent(tp, enc)
    a3, b3, c3 = fit3(tp, enc)
    res = {"scales": list(SCALES), "t_peak_s": tp, "enc_e": enc, "a": a, "b": b, "max_rel_err": err,
           "fit_tol": FIT_TOL, "ok": ok, "full_form": {"a": a3, "b": b3, "c": c3}}
    (Path(p["dir"]) / "enc_fit.json").write_text(json.dumps(res, indent=1))
    return res


def report_lines(res: dict) -> list:
    lines = [f"{'scale':>6s} {'tau_p us':>9s} {'ENC e-':>8s} {'fit e-':>8s}"]
    tp, enc = np.array(res["t_peak_s"]), np.array(res["enc_e"])
    model = np.sqrt(np.maximum(res["a"] / tp + res["b"], 0))
    for k, t, e, m in zip(res["scales"], tp, enc, model):
        lines.append(f"{k:6g} {t * 1e6:9.3f} {e:8.1f} {m:8.1f}")
    lines.append(f"ENC^2 = a/tau_p + b: a = {res['a']:.4g} e-^2 s, b = {res['b']:.4g} e-^2, worst point "
                 f"{100 * res['max_rel_err']:.2f} % (limit {100 * res['fit_tol']:g} %): "
                 f"{'consistent' if res['ok'] else 'NOT consistent'}")
    return lines
