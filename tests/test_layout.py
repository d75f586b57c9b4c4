"""Layout generator + kit DRC/LVS wrappers.

The test Subckt (tests/cases/mirror_amp.py: fingers, m=2, a PMOS on its own
bulk net, a bent rppd) must lay out DRC-clean (0 items, density off) and
LVS-matching, and a bent rppd whose schematic l differs from the drawn one must fail LVS through
the bent-rppd LVS view. The blocks' planted faults (spacing, open, short,
mis-sized device, ...) are in tests/test_faults.py; its clean sign-off is in
tests/test_channel.py.
Scratch output: build/test_layout/<unique run>/<test>/ (never shared).
A missing kit fails with `nokit` (NoKit), never skips.
"""
import os
import sys
import time
from pathlib import Path

import pytest

from necsa import kit
from necsa.layout import tech
from necsa.layout.generate import layout
from necsa.signoff.drc import run_drc
from necsa.signoff.lvs import run_lvs

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "tests" / "cases"))
from mirror_amp import mirror_amp  # noqa: E402

RUN = REPO / "build" / "test_layout" / f"run-{os.getpid()}-{int(time.time() * 1000)}"
RPPD_CACHE = RUN / "rppd_cache.json"


def _dir(name):
    d = RUN / name
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="module")
def clean_build():
    s = mirror_amp()
    d = _dir("clean")
    rep = layout(s, d / f"{s.name}.gds")
    return s, d, rep


def test_rule_numbers_match_kit_deck():
    assert tech.check_against_kit(tech.kit_rule_file() if kit.kit_dir() else None) == []


def test_clean_layout_drc(clean_build):
    s, d, rep = clean_build
    res = run_drc(rep["gds"], d / "drc")
    assert res.count == 0, res.summary()


def test_clean_layout_lvs(clean_build):
    s, d, rep = clean_build
    res = run_lvs(rep["gds"], rep["cdl"], d / "lvs", rppd_cache=RPPD_CACHE)
    assert res.match, res.summary() + "\n" + res.param_table()
    # every schematic device paired with exactly one layout device: the
    # hand-drawn ties extract as nothing (a ptap1/ntap1 would be layout-only)
    assert all(x["layout"] and x["schematic"] for x in res.devices)
    n_sch = sum(1 for _ in s.devices)
    assert len(res.devices) == n_sch
    ext = next(Path(res.run_dir).glob("*_extracted.cir")).read_text().lower()
    assert "ptap1" not in ext and "ntap1" not in ext
    # parameters compared: MOS W/L, rppd w/l/b, cmim A/P
    classes = {x["class"].lower() for x in res.devices}
    assert {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"} <= classes
    assert all(not x["differs"] for x in res.devices)


def test_bent_rppd_length_caught_by_lvs():
    """The bent-rppd length mapping of the LVS view must not blind the compare: the
    schematic's 1fbr at half its l (a copy of the CDL, tests/faults/netlist_size.py)
    against the clean layout fails on l alone."""
    from tests.faults import netlist_size
    s = mirror_amp()
    d = _dir("bent_rppd_l")
    rep = layout(s, d / f"{s.name}.gds")
    cdl = d / "fault" / f"{s.name}.cdl"
    netlist_size.plant(rep["cdl"], cdl, "1fbr", l=0.5)
    res = run_lvs(rep["gds"], cdl, d / "lvs", rppd_cache=RPPD_CACHE)
    assert not res.match
    bad = [x for x in res.devices if x["differs"]]
    assert [x["schematic"].upper() for x in bad] == ["1FBR"] and bad[0]["differs"] == ["l"], res.summary()


def test_missing_kit_raises_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit_here"))
    with pytest.raises(kit.NoKit, match="nokit"):
        layout(mirror_amp(), _dir("nokit") / "x.gds")
    with pytest.raises(kit.NoKit, match="nokit"):
        run_drc(__file__, _dir("nokit") / "drc")


def test_each_thread_and_process_starts_klayout_from_its_own_temp_folder():
    """The kit's PCell library writes and deletes fixed-name files in the temp folder at
    every klayout start: runs started at once from different threads or processes get
    different temp folders, one thread the same one each time."""
    import subprocess
    import sys
    import threading
    from necsa import kit
    mine = kit.tool_env()["TMPDIR"]
    assert kit.tool_env()["TMPDIR"] == mine and Path(mine).is_dir()
    other = []
    t = threading.Thread(target=lambda: other.append(kit.tool_env()["TMPDIR"]))
    t.start()
    t.join()
    child = subprocess.run([sys.executable, "-c", "from necsa import kit; print(kit.tool_env()['TMPDIR'])"],
                           capture_output=True, text=True, check=True).stdout.strip()
    assert len({mine, other[0], child}) == 3, (mine, other, child)


# ------------------------------------------------------------------ the router's order and labels
def _order(nets, wide, shield):
    from necsa.layout import router
    return router._quiet_order(list(nets), lambda n: n in wide, set(shield))


@pytest.mark.parametrize("rev", [False, True])
def test_no_two_shielded_nets_side_by_side_and_the_input_between_supplies(rev):
    nets = ["a1", "csa", "in", "sin", "vdd", "vss"]
    order = _order(nets[::-1] if rev else nets, {"vdd", "vss", "in"}, {"in", "sin"})
    assert sorted(order) == sorted(nets)
    # the wide input at the top between the two supplies (only the top supply's stubs
    # cross under it); the summing node first
    assert order[-3:] in (["vdd", "in", "vss"], ["vss", "in", "vdd"])
    assert order[0] == "sin"
    assert abs(order.index("in") - order.index("sin")) > 1
    # the order v2 used (the shielded nets together between the first two supplies) fails this
    bad = ["vdd", "in", "sin", "vss", "a1", "csa"]
    assert abs(bad.index("in") - bad.index("sin")) == 1


def test_a_pin_is_labelled_above_the_unit_it_names(tmp_path):
    """Subckt.pin_at: the label sits over that unit's terminal of the net on the
    chosen track (the extraction's port), else at the track's centre; a unit with no
    terminal of the net on that track is an error."""
    from necsa.layout import router
    from necsa.layout.devices import Pin

    class U:
        def __init__(self, name, x, pins):
            self.name, self.pins, self.width, self.top, self.oy, self.ox = name, pins, 2000, 1000, 0, 0
        def place(self, x, y):
            self.ox, self.oy = x, y
        def abs_pins(self):
            return [p.moved(self.ox, self.oy) for p in self.pins]

    row = [U("a", 0, [Pin("g", "in", 500, 1000, 300)]), U("b", 0, [Pin("g", "in", 1500, 1000, 300)])]
    rt = router.route([row], lambda n: False, ["in"], pin_at={"in": "b"})
    t = [t for t in rt.tracks if t.net == "in"][0]
    xb = [p.x for p, un in zip(t.pins, t.units) if un == "b"][0]
    xa = [p.x for p, un in zip(t.pins, t.units) if un == "a"][0]
    xs = [x for (_, s, x, _) in rt.shapes.texts if s == "in"]
    assert xs == [xb] and xb != xa and xb != (t.x0 + t.x1) // 2
    row2 = [U("a", 0, [Pin("g", "in", 500, 1000, 300)]), U("b", 0, [Pin("g", "in", 1500, 1000, 300)])]
    with pytest.raises(ValueError):
        router.route([row2], lambda n: False, ["in"], pin_at={"in": "nobody"})
