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
