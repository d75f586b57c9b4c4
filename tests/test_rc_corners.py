"""Wire-RC corners (necsa.signoff.rc_corners): factors from the kit's OpenRCX tables, the
RC corners and their pairing, and the scaling of a post-layout netlist.

The factor tests read the kit every run. A missing kit raises NoKit ('nokit'): never a
skip. The netlist tests use tests/cases/rc_scale_toy_pex.spice, whose parasitic names
carry the expected class (Cpar_g* ground, Cpar_c* coupling) and whose header gives hand
totals, so the checks below do not reuse the module's own classification.
"""
import math
import re
import tomllib
import uuid
from pathlib import Path

import pytest

from necsa import BUILD, ROOT
from necsa.kit import KIT_NAME, NoKit, kit_dir
from necsa.signoff import rc_corners as rc

CASE = ROOT / "tests" / "cases" / "rc_scale_toy_pex.spice"
# hand totals of the case (its header): R in ohm, C in F
HAND = {"r": 12.5 + 1000 + 330 + 0.001 + 0.25,
        "c_ground": (3 + 1.23 + 2 + 0.5) * 1e-15,
        "c_coupling": (1.5 + 2.2 + 0.75 + 0.4 + 0.1) * 1e-15}
HAND_N = {"r": 5, "c_ground": 4, "c_coupling": 5}
REL = 1e-9


@pytest.fixture(scope="module")
def factors():
    return rc.derive_factors()


@pytest.fixture
def scratch():
    d = BUILD / f"rc_corners_test_{uuid.uuid4().hex[:10]}"
    d.mkdir(parents=True)
    return d


# --------------------------------------------------------------------------- factors
def test_nom_is_exactly_one(factors):
    assert factors["nom"] == {"r": 1.0, "c_ground": 1.0, "c_coupling": 1.0}


def test_min_below_nom_below_max(factors):
    """Physics: the min corner lowers and the max corner raises wire R, ground C and
    coupling C, in the summary and on every layer; BEOL spreads are tens of %, not x2."""
    for q in rc.QUANTITIES:
        assert 0.7 < factors["min"][q] < 1.0 < factors["max"][q] < 1.3, (q, factors["min"][q], factors["max"][q])
    for layer, d in factors["layers"].items():
        for q in rc.QUANTITIES:
            assert d[q]["min"] <= d[q]["min_least"] < 1.0 < d[q]["max_least"] <= d[q]["max"], (layer, q, d[q])


def test_summary_is_the_extreme_over_the_router_layers(factors):
    assert factors["router_layers"] == ["Metal2", "Metal3", "Metal4"]
    assert set(factors["layers"]) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    for q in rc.QUANTITIES:
        lo = [factors["layers"][l][q]["min"] for l in factors["router_layers"]]
        hi = [factors["layers"][l][q]["max"] for l in factors["router_layers"]]
        assert factors["min"][q] == min(lo) and factors["max"][q] == max(hi)
    # every row at the router's spacings was used: 55 RESOVER rows, 12 OVER 0 rows
    for l in factors["router_layers"]:
        d = factors["layers"][l]
        assert d["r"]["rows"] == 55 and d["c_ground"]["rows"] == 12 and d["width_um"] == 0.2


def _blocks(path: Path) -> dict:
    """An independent reading of one rules file: {(metal, context): [rows]}."""
    out = {}
    for chunk in path.read_text().split("END DIST"):
        lines = [l.strip() for l in chunk.strip().splitlines() if l.strip()]
        dist = [i for i, l in enumerate(lines) if l.startswith("DIST count")]
        if not dist:
            continue
        head = [l for l in lines[:dist[0]] if l.startswith("Metal ")][-1].split()
        rows = [tuple(map(float, l.split())) for l in lines[dist[0] + 1:]]
        if rows:
            out[(int(head[1]), " ".join(head[2:]))] = rows
    return out


def test_summary_values_from_an_independent_reading(factors):
    """The summary is the extreme (not a median or a typical row) of: RESOVER 0 col 4,
    OVER 0 col 3, and col 2 of every non-diagonal context, Metal2..4, spacing >= 0.21."""
    paths = rc.rules_paths(kit_dir())
    b = {c: _blocks(paths[c]) for c in ("min", "nom", "max")}
    lo = {q: [] for q in rc.QUANTITIES}
    hi = {q: [] for q in rc.QUANTITIES}
    for (m, ctx), rows in b["nom"].items():
        if m not in (2, 3, 4) or ctx.startswith("DIAGUNDER"):
            continue
        picks = [("r", 3)] if ctx == "RESOVER 0" else [] if ctx.startswith("RESOVER") else [("c_coupling", 1)]
        if ctx == "OVER 0":
            picks.append(("c_ground", 2))
        for q, col in picks:
            for x, y, z in zip(b["min"][(m, ctx)], rows, b["max"][(m, ctx)]):
                if y[col] > 0 and (q == "r" or y[0] >= 0.21):
                    lo[q].append(x[col] / y[col])
                    hi[q].append(z[col] / y[col])
    for q in rc.QUANTITIES:
        assert math.isclose(factors["min"][q], min(lo[q]), rel_tol=1e-12), q
        assert math.isclose(factors["max"][q], max(hi[q]), rel_tol=1e-12), q


def test_reading_agrees_with_magic_variants_and_itf(factors):
    """The column reading (dist, coupling, fringe, res) checked against the kit's own
    sources: Magic's extraction variants (from which the OpenRCX files were made) and the
    typical ITF. R ratios = Magic's sheet-resistance ratios; lateral coupling ratios =
    Magic's sidewall-coefficient ratios; nominal R column x width = the sheet resistance."""
    itf = (kit_dir() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    rpsq = {m.group(1): float(m.group(2))
            for m in re.finditer(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([0-9.]+)", itf)}
    for layer, d in factors["layers"].items():
        mc = factors["magic_check"][layer]
        assert math.isclose(d["r"]["min"], mc["r_min"], rel_tol=1e-3), layer
        assert math.isclose(d["r"]["max"], mc["r_max"], rel_tol=1e-3), layer
        assert math.isclose(d["rsheet_nom_ohm_sq"], mc["rsheet_nom_ohm_sq"], rel_tol=0.02), layer
        assert math.isclose(d["rsheet_nom_ohm_sq"], rpsq[layer], rel_tol=0.02), layer
    for layer in ("Metal2", "Metal3", "Metal4"):
        d, mc = factors["layers"][layer], factors["magic_check"][layer]
        assert math.isclose(d["c_coupling"]["min"], mc["c_coupling_min"], rel_tol=1e-3), layer
        assert math.isclose(d["c_coupling"]["max"], mc["c_coupling_max"], rel_tol=1e-3), layer


def test_coupling_column_is_the_two_sided_sidewall_cap():
    """Column 2 of OVER 0 is the lateral C to the two neighbours at spacing d, in pF/um:
    2 x Magic's sidewall coefficient (aF/um) / (d + offset), within 6 % (Metal2..4)."""
    kit = kit_dir()
    tables = rc.parse_rules(rc.rules_paths(kit)["nom"])
    sw = rc.parse_magic_extract(kit.joinpath(*rc.MAGIC_TECH))[""]["sidewall"]
    n = 0
    for m in (2, 3, 4):
        coef, off = sw[m]
        for d, cc, fr, res in tables[(m, "OVER 0", 0.2)]:
            if cc > 0:
                assert math.isclose(cc, 2 * coef / (d + off) * 1e-6, rel_tol=0.06), (m, d, cc)
                n += 1
    assert n == 33


def test_vias_reported_from_magic(factors):
    v = factors["vias"]
    assert {"Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"} <= set(v)
    for name, x in v.items():
        assert x["min"] < 1.0 < x["max"], name


def _fake_kit(root: Path, files: dict) -> Path:
    """A kit folder whose rules files are links to the real kit's: files maps the
    corner a link is named for to the real corner it points at."""
    real = kit_dir()
    ox = root / KIT_NAME / "libs.tech" / "librelane" / "openrcx"
    ox.mkdir(parents=True)
    for name, target in files.items():
        (ox / f"{KIT_NAME}.{name}.magic.rules").symlink_to(rc.rules_paths(real)[target])
    mg = root / KIT_NAME / "libs.tech" / "magic"
    mg.mkdir(parents=True)
    (mg / f"{KIT_NAME}-extract.tech").symlink_to(real.joinpath(*rc.MAGIC_TECH))
    return root / KIT_NAME


def test_identity_links_give_the_same_factors(factors, scratch):
    kit = _fake_kit(scratch, {"min": "min", "nom": "nom", "max": "max"})
    f = rc.derive_factors(kit)
    assert f["min"] == factors["min"] and f["max"] == factors["max"]


@pytest.mark.parametrize("plant", [{"min": "max", "nom": "nom", "max": "min"},   # swap
                                   {"min": "nom", "nom": "nom", "max": "max"},   # no min spread
                                   {"min": "min", "nom": "max", "max": "nom"}])  # nom and max swapped
def test_planted_corner_mixup_is_caught(scratch, plant):
    kit = _fake_kit(scratch, plant)
    with pytest.raises(rc.RcRulesError, match="swapped"):
        rc.derive_factors(kit)


def test_nokit_directory_raises_nokit(scratch, monkeypatch):
    nokit = scratch / "nokit"
    with pytest.raises(NoKit, match="nokit"):
        rc.derive_factors(nokit)
    (nokit / "libs.tech").mkdir(parents=True)            # a kit folder without the rules
    with pytest.raises(NoKit, match="nokit"):
        rc.derive_factors(nokit)
    monkeypatch.setenv("PDK_ROOT", str(scratch / "nokit_root"))
    with pytest.raises(NoKit, match="nokit"):
        rc.derive_factors()


# --------------------------------------------------------------------------- corners
def test_corners_and_pairs(factors):
    c = rc.rc_corners(factors)
    assert c["nom"] == factors["nom"] and c["max"] == factors["max"] and c["min"] == factors["min"]
    assert c["rmax_cmin"] == {"r": factors["max"]["r"], "c_ground": factors["min"]["c_ground"],
                              "c_coupling": factors["min"]["c_coupling"]}
    assert c["rmin_cmax"] == {"r": factors["min"]["r"], "c_ground": factors["max"]["c_ground"],
                              "c_coupling": factors["max"]["c_coupling"]}
    for v in c.values():                                  # max bounds every corner, min below all
        for q in rc.QUANTITIES:
            assert c["min"][q] <= v[q] <= c["max"][q]
    # every RES/CAP pairing the project runs has an RC corner, and R follows RES, C follows CAP
    spec = tomllib.loads((ROOT / "spec" / "channel.toml").read_text())
    pairings = {f"{q['cornerRES'].split('_', 1)[1]}/{q['cornerCAP'].split('_', 1)[1]}"
                for q in spec["pvt"]["rc_pairings"]}
    pairs = spec["extraction"]["rc_pairs"]
    assert pairings <= set(pairs)
    side = {"typ": "nom", "wcs": "max", "bcs": "min"}
    for pair, name in pairs.items():
        res, cap = pair.split("/")
        assert rc.RC_CORNER_DEFS[name] == (side[res], side[cap]), pair


def test_spec_toml_round_trips(factors):
    t = tomllib.loads(rc.spec_toml(factors))
    corners = t["extraction"]["rc_corners"]
    exact = rc.rc_corners(factors)
    assert set(corners) == set(exact)
    for name, v in corners.items():
        assert set(v) == {"r", "c_ground", "c_coupling"}
        for q in rc.QUANTITIES:
            assert abs(v[q] - exact[name][q]) <= 5e-4 + 1e-12, (name, q)


# --------------------------------------------------------------------------- netlist
_SUF = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
        "p": 1e-12, "f": 1e-15, "a": 1e-18}


def _num(text: str) -> float:
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    assert m, text
    return float(m.group(1)) * _SUF.get(m.group(2) or "", 1.0)


def _parasitics(path: Path) -> dict:
    out = {}
    for line in Path(path).read_text().splitlines():
        t = line.split()
        if t and t[0].lower().startswith(("rpar_", "cpar_")):
            out[t[0]] = (t[1], t[2], t[3])
    return out


def _klass(name: str) -> str:
    return {"rpar": "r", "cpar_g": "c_ground", "cpar_c": "c_coupling"}[
        "rpar" if name.lower().startswith("rpar") else name.lower()[:6]]


def _assert_scaled(src: Path, out: Path, f: dict):
    """Every parasitic of out is its value in src times the factor of its class (from
    its name), and every other line is unchanged."""
    a, b = _parasitics(src), _parasitics(out)
    assert list(a) == list(b)
    for name, (n1, n2, v) in a.items():
        m1, m2, w = b[name]
        assert (m1, m2) == (n1, n2)
        assert re.fullmatch(r"[0-9]+(\.[0-9]+)?(e[-+]?[0-9]+)?", w), w     # plain float
        assert math.isclose(float(w), _num(v) * f[_klass(name)], rel_tol=REL), (name, v, w)
    la, lb = Path(src).read_text().split("\n"), Path(out).read_text().split("\n")
    assert len(la) == len(lb)
    for x, y in zip(la, lb):
        if not x.split() or not x.split()[0].lower().startswith(("rpar_", "cpar_")):
            assert x == y


def test_case_matches_its_hand_totals():
    tot = {k: 0.0 for k in HAND}
    cnt = {k: 0 for k in HAND}
    for name, (_, _, v) in _parasitics(CASE).items():
        tot[_klass(name)] += _num(v)
        cnt[_klass(name)] += 1
    assert cnt == HAND_N
    for k in HAND:
        assert math.isclose(tot[k], HAND[k], rel_tol=REL), k


@pytest.mark.parametrize("f", [{"r": 1.7, "c_ground": 0.6, "c_coupling": 1.3},
                               {"r": 0.83, "c_ground": 1.173, "c_coupling": 1.108}])
def test_scale_netlist_exact(scratch, f):
    out = scratch / "scaled.spice"
    s = rc.scale_netlist(CASE, out, **f)
    assert (s["n_r"], s["n_c_ground"], s["n_c_coupling"]) == (HAND_N["r"], HAND_N["c_ground"], HAND_N["c_coupling"])
    key = {"r": "r_ohm", "c_ground": "c_ground_F", "c_coupling": "c_coupling_F"}
    for q, k in key.items():
        assert math.isclose(s["before"][k], HAND[q], rel_tol=REL), q
        assert math.isclose(s["after"][k], HAND[q] * f[q], rel_tol=REL), q
    _assert_scaled(CASE, out, f)
    # and again from the written file, independently of the returned totals
    tot = {q: 0.0 for q in HAND}
    for name, (_, _, v) in _parasitics(out).items():
        tot[_klass(name)] += float(v)
    for q in HAND:
        assert math.isclose(tot[q], HAND[q] * f[q], rel_tol=REL), q


def test_scale_netlist_derived_max_corner(scratch, factors):
    out = scratch / "max.spice"
    f = rc.rc_corners(factors)["max"]
    rc.scale_netlist(CASE, out, **f)
    _assert_scaled(CASE, out, f)


@pytest.mark.parametrize("wrong", ["r", "c_ground", "c_coupling"])
def test_factor_two_error_is_caught(scratch, wrong):
    f = {"r": 1.17, "c_ground": 1.173, "c_coupling": 1.108}
    bad = dict(f, **{wrong: 2 * f[wrong]})
    out = scratch / "bad.spice"
    s = rc.scale_netlist(CASE, out, **bad)
    with pytest.raises(AssertionError):
        _assert_scaled(CASE, out, f)
    k = {"r": "r_ohm", "c_ground": "c_ground_F", "c_coupling": "c_coupling_F"}[wrong]
    assert not math.isclose(s["after"][k], HAND[wrong] * f[wrong], rel_tol=1e-3)


def test_ground_vs_coupling_swap_is_caught(scratch):
    """Scaling ground caps by the coupling factor and vice versa fails the check."""
    f = {"r": 1.0, "c_ground": 0.6, "c_coupling": 1.3}
    out = scratch / "swap.spice"
    rc.scale_netlist(CASE, out, r=1.0, c_ground=1.3, c_coupling=0.6)
    with pytest.raises(AssertionError):
        _assert_scaled(CASE, out, f)


def test_ground_nets_parameter(scratch):
    s = rc.scale_netlist(CASE, scratch / "g.spice", 1.0, 2.0, 1.0, ground_nets=("VSS", "vdd"))
    assert (s["n_c_ground"], s["n_c_coupling"]) == (5, 4)       # Cpar_c2 (in-vdd) is ground now
    assert math.isclose(s["after"]["c_ground_F"], 2 * (HAND["c_ground"] + 2.2e-15), rel_tol=REL)


@pytest.mark.parametrize("text", [
    ".SUBCKT t a b\nRpar_1 a b 10 tc=1\n.ENDS t\n",          # extra token
    "Rpar_1 a b 10\n.SUBCKT t a b\n.ENDS t\n",              # outside a subcircuit
    ".SUBCKT t a b\nCpar_1 a b 1f\n+ 2f\n.ENDS t\n",        # continuation
    ".SUBCKT t a b\nCpar_1 a b f1\n.ENDS t\n",              # not a number
])
def test_malformed_parasitics_raise(scratch, text):
    src = scratch / "bad_in.spice"
    src.write_text(text)
    with pytest.raises(ValueError):
        rc.scale_netlist(src, scratch / "bad_out.spice", 1.1, 1.1, 1.1)
