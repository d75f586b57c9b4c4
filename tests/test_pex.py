"""RC extraction (necsa.signoff.pex) on the toy layout, re-simulated in ngspice.

Builds tests/cases/pex_toy_layout.py into a per-run scratch folder under build/, runs
extract(), and checks: pin order, every schematic device once with the same W/L, parasitic
C present and in the fF range, and the post-layout op point and AC against the schematic.
A missing kit, klayout, kpex or ngspice raises NoKit ('nokit'): never a skip.
"""
import re
import subprocess
import uuid
from pathlib import Path

import numpy as np
import pytest

from necsa import BUILD, ROOT
from necsa.kit import have_tool, kit_dir, prepare_spice_dir, tool_env
from necsa.signoff import pex

CASES = ROOT / "tests" / "cases"
CELL = "pex_toy"
CDL = CASES / "pex_toy_schematic.cdl"
VDD, VIN = 1.2, 0.75


@pytest.fixture(scope="module")
def extracted():
    kit_dir()
    klayout = have_tool("klayout")
    pex.kpex_exe()
    work = BUILD / f"pex_test_{uuid.uuid4().hex[:10]}"
    work.mkdir(parents=True)
    gds = work / f"{CELL}.gds"
    p = subprocess.run([klayout, "-zz", "-r", str(CASES / "pex_toy_layout.py"), "-rd", f"out={gds}"],
                       env=tool_env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0 and gds.is_file(), p.stdout + p.stderr
    spice = pex.extract(gds, CELL, CDL, work / "pex")
    return work, spice, pex.load_summary(spice)


def _subckt_line(text, cell):
    for line in text.splitlines():
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1].lower() == cell.lower():
            return t[2:]
    raise AssertionError(f"no .SUBCKT {cell}")


def test_pin_order(extracted):
    _, spice, summary = extracted
    assert _subckt_line(spice.read_text(), CELL) == _subckt_line(CDL.read_text(), CELL)
    assert summary["pins"] == ["OUT", "IN", "VDD", "VSS"]


def test_devices_same_w_l(extracted):
    _, spice, summary = extracted
    _, sdevs, _ = pex.parse_subckt(CDL.read_text(), CELL)
    _, xdevs, elems = pex.parse_subckt(spice.read_text(), CELL)
    # instances X<name> or X<name>__f<k>; effective W = w*m
    per_name = {}
    for d in xdevs:
        name = re.sub(r"__f\d+$", "", d["name"][1:])
        p = d["params"]
        e = per_name.setdefault(name, {"model": d["model"], "w": 0.0, "l": set(), "n": 0})
        e["w"] += pex.metres(p["w"]) * pex.spice_num(p.get("m", "1"))
        e["l"].add(round(pex.metres(p["l"]) * 1e9))
        e["n"] += 1
    assert set(per_name) == {d["name"] for d in sdevs}, per_name
    for d in sdevs:
        e = per_name[d["name"]]
        p = d["params"]
        assert e["model"] == d["model"]
        assert e["w"] == pytest.approx(pex.metres(p["w"]) * pex.spice_num(p.get("m", "1")), rel=1e-6)
        assert e["l"] == {round(pex.metres(p["l"]) * 1e9)}
        if d["model"].startswith("sg13_"):   # ng kept from the schematic on every finger
            ngs = {x["params"]["ng"] for x in xdevs if re.sub(r"__f\d+$", "", x["name"][1:]) == d["name"]}
            assert ngs == {p["ng"]}
    assert summary["missing_schematic"] == [] and summary["unmatched_layout"] == []
    # parasitics are ideal elements with parasitic names
    assert all(re.match(r"^[RC]par_", n) for n, *_ in elems)


def test_parasitic_caps_plausible(extracted):
    _, spice, s = extracted
    assert s["n_parasitic_c"] > 0 and s["n_parasitic_r"] > 0
    for net in ("OUT", "IN", "VDD"):
        # fF range: a MIM plate that kpex failed to blackbox would put ~150 fF here
        assert 0.05 < s["c_total_fF"][net] < 30.0, (net, s["c_total_fF"])
    _, _, elems = pex.parse_subckt(spice.read_text(), CELL)
    caps = [pex.spice_num(v) for n, _, _, v in elems if n.startswith("C")]
    assert len(caps) == s["n_parasitic_c"] and max(caps) < 5e-15


def _sim(folder: Path, dut_text: str):
    """op + ac of a common-source bench around the DUT subcircuit; returns
    (v_out, i_vdd, freq, |v_out|)."""
    have_tool("ngspice")
    folder = prepare_spice_dir(folder)
    (folder / "dut.spice").write_text(dut_text)
    (folder / "tb.cir").write_text(f"""* pex toy bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
VDD vdd 0 {VDD}
VIN in 0 dc {VIN} ac 1
XDUT out in vdd 0 {CELL}
.control
op
echo "RESULT vout $&v(out)"
echo "RESULT ivdd $&i(VDD)"
ac dec 40 1e5 1e11
wrdata ac.txt vm(out)
.endc
.end
""")
    p = subprocess.run(["ngspice", "-b", "tb.cir"], cwd=folder, env=tool_env(),
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    vals = dict(re.findall(r"RESULT (\w+) (\S+)", out))
    assert p.returncode == 0 and "vout" in vals and (folder / "ac.txt").exists(), out[-3000:]
    d = np.loadtxt(folder / "ac.txt")
    return float(vals["vout"]), float(vals["ivdd"]), d[:, 0], d[:, 1]


def _f3db(f, m):
    g0 = m[0]
    i = int(np.argmax(m < g0 / np.sqrt(2)))
    assert i > 0
    return float(np.interp(g0 / np.sqrt(2), [m[i], m[i - 1]], [f[i], f[i - 1]]))


def test_post_layout_sim(extracted):
    work, spice, s = extracted
    sch = _sim(work / "sim_sch", pex.cdl_to_spice(CDL.read_text()))
    post = _sim(work / "sim_pex", spice.read_text())
    vout_s, i_s, f_s, m_s = sch
    vout_p, i_p, f_p, m_p = post
    print(f"op: vout {vout_s:.4f} -> {vout_p:.4f} V, i(VDD) {i_s*1e6:.2f} -> {i_p*1e6:.2f} uA")
    assert 0.2 < vout_s < VDD - 0.05 and i_s < -1e-6          # the bench is biased sensibly
    assert vout_p == pytest.approx(vout_s, rel=0.02)
    assert i_p == pytest.approx(i_s, rel=0.02)
    a_s, a_p = m_s[0], m_p[0]
    assert a_p == pytest.approx(a_s, rel=0.03)
    fs, fp = _f3db(f_s, m_s), _f3db(f_p, m_p)
    print(f"ac: gain {a_s:.3f} -> {a_p:.3f}, f3dB {fs/1e6:.1f} -> {fp/1e6:.1f} MHz,"
          f" C(OUT) parasitic {s['c_total_fF']['OUT']:.2f} fF")
    # extra C on OUT (a few fF on ~150 fF of cmim) lowers the pole a little, never raises it
    assert 0.85 * fs < fp <= fs * 1.005


def test_kpex_with_its_summary_once_writes_the_same_netlists(extracted):
    """The flow runs kpex through necsa/signoff/kpex_once.py (the extraction summary
    computed once instead of three times); kpex run as itself on the same layout
    writes the same extracted and reduced netlists, line for line but the date."""
    work, spice, summary = extracted
    assert summary["kpex"]["cmd"].split()[1].endswith("kpex_once.py")
    ours = Path(summary["kpex"]["netlist"])
    gds = work / f"{CELL}.gds"
    cmd = pex.kpex_command(gds, CELL, CDL, work / "plain")
    cmd = [pex.kpex_exe()] + cmd[cmd.index("extract"):]
    p = subprocess.run(cmd, env=tool_env(), capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=work)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    undated = lambda f: [ln for ln in f.read_text().splitlines() if "Date:" not in ln]
    for name in (ours.name, ours.name.replace("_reduced", "")):
        (plain,) = (work / "plain").glob(f"**/{name}")
        assert undated(plain) == undated(ours.with_name(name)), name
        assert len(undated(plain)) > 20


def test_small_couplings_go_to_ground_keeping_each_nodes_capacitance(extracted):
    """pex.DECOUPLE_BELOW_F: a coupling capacitance under it between two non-ground nets
    goes to ground at both of its nodes; every node keeps its total capacitance, and
    no coupling at or above it, nor any capacitance to ground, is touched."""
    work, spice, summary = extracted
    kp = Path(summary["kpex"]["netlist"])
    kept = pex.rewrite(kp, CELL, CDL, work / "kept.spice", net_map=summary["net_map"], decouple_below=0.0)
    assert kept["decoupled_c"]["count"] == 0

    def caps(path):
        _, _, elems = pex.parse_subckt(path.read_text(), CELL)
        return [(a, b, pex.spice_num(v)) for n, a, b, v in elems if n[0] in "Cc"]

    def per_node(cs):
        tot = {}
        for a, b, v in cs:
            tot[a] = tot.get(a, 0.0) + v
            tot[b] = tot.get(b, 0.0) + v
        return tot

    full = caps(work / "kept.spice")
    small = [c for c in full if c[2] < pex.DECOUPLE_BELOW_F]
    assert small, "the toy has no coupling under the threshold: the test would test nothing"
    for below in (pex.DECOUPLE_BELOW_F, 1.0):          # the flow's, and every coupling
        s = pex.rewrite(kp, CELL, CDL, work / f"dec{below:g}.spice", net_map=summary["net_map"],
                        decouple_below=below)
        dec = caps(work / f"dec{below:g}.spice")
        got, want = per_node(dec), per_node(full)
        for n in set(want) - {"VSS"}:
            assert got.get(n, 0.0) == pytest.approx(want[n], rel=1e-6, abs=1e-24), n
        assert s["decoupled_c"]["count"] > 0
        assert all(c in dec for c in full if c[2] >= below)     # the rest untouched
        couplings = [c for c in dec if "VSS" not in (c[0].split(".")[0], c[1].split(".")[0])]
        assert all(c[2] >= below for c in couplings if c[0].split(".")[0] != c[1].split(".")[0])


def _dummy_toy(tmp_path, drain_on_out=False):
    """tests/cases/pex_dummy_toy.*: an amplifier transistor and a dummy (all four
    terminals on vss); drain_on_out: the dummy's drain moved to `out`, one terminal
    off its rail."""
    kp, cdl = (CASES / "pex_dummy_toy.spice").read_text(), (CASES / "pex_dummy_toy.cdl").read_text()
    if drain_on_out:
        kp = kp.replace("X$2 vss.P1.nSD", "X$2 out.P1.nSD")
        cdl = cdl.replace("MMD vss vss", "MMD out vss")
    return _rewrite_toy(tmp_path, "dummy_toy", kp, cdl)


def _rewrite_toy(tmp_path, cell, kp, cdl):
    """pex.rewrite of a toy's extracted netlist text kp against its schematic text cdl:
    (summary, the rewritten netlist's text)."""
    (tmp_path / "t.spice").write_text(kp)
    (tmp_path / "t.cdl").write_text(cdl)
    out = tmp_path / f"{cell}_pex.spice"
    return pex.rewrite(tmp_path / "t.spice", cell, tmp_path / "t.cdl", out), out.read_text()


def test_a_dummy_is_paired_and_left_out_of_the_simulation(tmp_path):
    s, text = _dummy_toy(tmp_path)
    assert s["inert_left_out"] == ["MMD"] and s["missing_schematic"] == []
    assert s["devices"]["MMD"]["instances"] == [] and s["devices"]["MMD"]["inert"] == "vss"
    assert s["devices"]["MMD"]["layout"] == ["X$2"]
    xs = [l.split()[0] for l in text.splitlines() if l.startswith("X")]
    assert sorted(xs) == ["XMM1", "XRR1"]
    # the wires stay: the dummy's sub-nodes keep their R and C
    # (names and numbers as klayout.db's reader gives them: the element names upper case)
    par = {tuple(ln.split()[:3]): pex.spice_num(ln.split()[3]) for ln in text.splitlines()
           if ln.startswith(("Rpar_", "Cpar_"))}
    assert par[("Rpar_RED_5", "vss", "vss.P1.GatPoly")] == pytest.approx(9.7)
    assert par[("Cpar_RED_3", "vss.P1.GatPoly", "vss.P1.nSD")] == pytest.approx(0.4e-15)


def test_a_device_with_one_terminal_off_the_rail_is_simulated(tmp_path):
    s, text = _dummy_toy(tmp_path, drain_on_out=True)
    assert s["inert_left_out"] == []
    assert s["devices"]["MMD"]["instances"] == ["XMMD"]
    assert any(l.startswith("XMMD out.P1.nSD vss.P1.GatPoly vss.P2.nSD vss sg13_lv_nmos") for l in text.splitlines())


def _plates_toy(tmp_path, drop_plate=False, schematic_m=2):
    """tests/cases/pex_cap_plates_toy.*: a cmim of m=2 in the schematic, two plates in
    the layout; drop_plate: one plate left out of the layout."""
    kp = (CASES / "pex_cap_plates_toy.spice").read_text()
    cdl = (CASES / "pex_cap_plates_toy.cdl").read_text().replace("m=2", f"m={schematic_m}")
    if drop_plate:
        kp = "\n".join(l for l in kp.splitlines() if not l.startswith("X$3"))
    return _rewrite_toy(tmp_path, "plates_toy", kp, cdl)


def test_a_cap_of_two_plates_pairs_with_its_schematic_m2(tmp_path):
    s, text = _plates_toy(tmp_path)
    assert s["geometry_mismatch"] == [] and s["unmatched_layout"] == []
    assert s["devices"]["CC1"]["instances"] == ["XCC1", "XCC1__p1"]
    assert sorted(s["devices"]["CC1"]["layout"]) == ["X$2", "X$3"] and s["devices"]["CC1"]["m"] == 2
    caps = [l for l in text.splitlines() if l.startswith("XCC1")]
    assert len(caps) == 2 and all("cap_cmim w=10u l=10u m=1" in l for l in caps)


@pytest.mark.parametrize("drop_plate, schematic_m", [(True, 2), (False, 1), (False, 3)])
def test_a_plate_too_few_or_too_many_is_a_geometry_mismatch(tmp_path, drop_plate, schematic_m):
    s, _ = _plates_toy(tmp_path, drop_plate, schematic_m)
    assert s["geometry_mismatch"] or s["unmatched_layout"]
    assert pex.extraction_failures(s)
