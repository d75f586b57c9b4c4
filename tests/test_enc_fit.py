"""ENC over peaking time, fitted to sqrt(a/tau_p + b), gives a consistent curve
("Request from the analog platform group", Acceptance, item 1). The main job sweeps
it (necsa.benches.enc_fit -> enc_fit.json: R_c and R_f2 scaled together, tau_p
from 0.8 to 2.7 us; at each point the transient gives tau_p and the gain, .noise
the output noise); these tests hold its record. The fit must hold within 5 %, with
a, b > 0; the full form with the reset's parallel term (a/tau_p + b + c tau_p)
must give the sizing's series and parallel white terms within 30 %."""
import json

import numpy as np
import pytest

from necsa.benches import enc_fit


@pytest.fixture(scope="module")
def sweep(flow_run):
    res = json.loads((flow_run["dir"] / "enc_fit.json").read_text())
    return res, np.array(res["t_peak_s"]), np.array(res["enc_e"])


def test_enc_follows_sqrt_a_over_tau_plus_b(sweep):
    res, tp, enc = sweep
    assert tp.min() < 1.0e-6 and tp.max() > 2.5e-6
    a, c, model = enc_fit.fit(tp, enc)
    assert a > 0 and c > 0
    assert np.max(np.abs(model / enc - 1)) < 0.05
    # the record agrees with the fit redone here
    assert res["ok"] and (res["a"], res["b"]) == pytest.approx((a, c), rel=1e-9)


def test_fit_terms_match_sizing(sweep, flow_run):
    """The parallel noise (the reset's MF and its copy MI, M1's gate current, and at the
    shaper's input the I_os sink and R_f2, over n_pz) adds a term c tau_p: the
    full form ENC^2 = a/tau_p + b + c tau_p, fitted over the same sweep, must give
    the sizing's series white a (M1 thermal, R2 leg, R_c, the booster and the output
    leg, whose rail devices are large enough for their flicker share to be small)
    and its parallel c tau_p (MF, MI, gate leakage, I_os sink, R_f2) within 30 % each
    (v3's reset floor is M1's gate current alone, so the shaper's parallel sources
    weigh as much as the reset's)."""
    _, tp, enc = sweep
    A = np.vstack([1 / tp, np.ones_like(tp), tp]).T
    (a, b_, c), *_ = np.linalg.lstsq(A, enc ** 2, rcond=None)
    d = json.loads((flow_run["sizing"] / "as_drawn.json").read_text())
    parts = d["enc_parts"]
    series = sum(parts[k] ** 2 for k in ("M1 thermal", "R2 leg", "R_c", "booster", "output leg")) * d["t_p"]
    parallel = sum(parts[k] ** 2 for k in ("MF shot", "MI shot", "gate leakage", "I_os sink", "R_f2")) / d["t_p"]
    assert a == pytest.approx(series, rel=0.30)
    assert c == pytest.approx(parallel, rel=0.30)
    # the two terms are not interchangeable: swapping them misses by far
    assert not a == pytest.approx(parallel * d["t_p"] ** 2, rel=0.30)


def test_fit_rejects_a_curve_of_the_wrong_form(sweep):
    _, tp, enc = sweep
    # an ENC that grew linearly with tau_p (a swapped series/parallel term) cannot
    # pass as sqrt(a/tau + b)
    wrong = enc[2] * tp / tp[2]
    assert not enc_fit.consistent(tp, wrong)[0]


def test_fit_edge_of_its_tolerance():
    """A curve off the fit by just more than FIT_TOL at one point is not consistent;
    the same point just inside is."""
    tp = np.array([0.8, 1.2, 1.5, 2.2, 2.8]) * 1e-6
    enc = np.sqrt(0.008 / tp + 3.3e4)
    assert enc_fit.consistent(tp, enc)[0]
    for k, want in ((1.07, False), (1.06, True), (0.94, False), (0.945, True)):
        bent = enc.copy()
        bent[2] *= k
        ok, err, *_ = enc_fit.consistent(tp, bent)
        assert ok is want, (k, err)
