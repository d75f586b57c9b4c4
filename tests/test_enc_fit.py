"""The request's acceptance: ENC over peaking time, fitted to sqrt(a/tau_p + b),
gives a consistent curve. The shaper's R_c and R_f2 are scaled together (tau_p
from 0.8 to 2.7 us); at each point the transient gives tau_p and the gain, .noise
the output noise. The fit must hold within 5 %, with a, b > 0; the full form with the reset's
parallel term (a/tau_p + b + c tau_p) must give the sizing's series and parallel
white terms within 30 %."""
import json
from dataclasses import replace

import numpy as np
import pytest

from necsa import BUILD
from necsa.benches import channel as b
from necsa.netlist.channel import ChannelParams, channel

SCALES = (0.5, 0.75, 1.0, 1.5, 2.0)


@pytest.fixture(scope="module")
def sweep():
    p0 = ChannelParams()
    tp, enc = [], []
    for k in SCALES:
        s = channel(replace(p0, rc_l=p0.rc_l * k, rf2_l=p0.rf2_l * k))
        d = BUILD / "test_enc_fit" / f"k{k:g}"
        d.mkdir(parents=True, exist_ok=True)
        (d / "dut.spice").write_text(s.spice())
        tr = b.run_tran(d / "dut.spice", s.name, d / "tran")
        nz = b.run_noise(d / "dut.spice", s.name, d / "noise")
        tp.append(tr["t_peak"])
        enc.append(nz["onoise_total"] / (tr["gain"] * b.Q_E))
    return np.array(tp), np.array(enc)


def fit(tp, enc):
    A = np.vstack([1 / tp, np.ones_like(tp)]).T
    (a, c), *_ = np.linalg.lstsq(A, enc ** 2, rcond=None)
    return a, c, np.sqrt(np.maximum(a / tp + c, 0))


def test_enc_follows_sqrt_a_over_tau_plus_b(sweep):
    tp, enc = sweep
    assert tp.min() < 1.0e-6 and tp.max() > 2.5e-6
    a, c, model = fit(tp, enc)
    assert a > 0 and c > 0
    assert np.max(np.abs(model / enc - 1)) < 0.05


def test_fit_terms_match_sizing(sweep, flow_run):
    """v2's adaptive reset adds a parallel white term (MF's and M0's 2 q I): the
    full form ENC^2 = a/tau_p + b + c tau_p, fitted over the same sweep, must give
    the sizing's series white a (M1 thermal, R2 leg, R_c, the booster and the output
    leg, whose rail devices are large enough for their flicker share to be small)
    and its parallel white c tau_p (MF, M0, MI, gate leakage) within 30 % each."""
    tp, enc = sweep
    A = np.vstack([1 / tp, np.ones_like(tp), tp]).T
    (a, b_, c), *_ = np.linalg.lstsq(A, enc ** 2, rcond=None)
    d = json.loads((flow_run["sizing"] / "design.json").read_text())
    parts = d["enc_parts"]
    series = sum(parts[k] ** 2 for k in ("M1 thermal", "R2 leg", "R_c", "booster", "output leg")) * d["t_p"]
    parallel = sum(parts[k] ** 2 for k in ("MF shot", "M0 shot", "MI shot", "gate leakage")) / d["t_p"]
    assert a == pytest.approx(series, rel=0.30)
    assert c == pytest.approx(parallel, rel=0.30)
    # the two terms are not interchangeable: swapping them misses by far
    assert not a == pytest.approx(parallel * d["t_p"] ** 2, rel=0.30)


def test_fit_rejects_a_curve_of_the_wrong_form(sweep):
    tp, enc = sweep
    # an ENC that grew linearly with tau_p (a swapped series/parallel term) cannot
    # pass as sqrt(a/tau + b)
    wrong = enc[2] * tp / tp[2]
    a, c, model = fit(tp, wrong)
    assert not (a > 0 and c > 0 and np.max(np.abs(model / wrong - 1)) < 0.05)
