"""One flow for every block: `python -m necsa.flow STEPS --block channel|bias|all`
(channel by default; `make` runs all, `make BLOCK=bias` one). Each block's files
land in build/<block>/necsa_<block>.{spice,cdl,gds}; the report has one section per
block and ONE unmet list over the blocks."""
import subprocess
import sys

import pytest

from necsa import ROOT
from necsa.blocks import BLOCKS, ORDER
from necsa.blocks.base import paths
from necsa.spec import table as spectable


def test_blocks_in_build_order():
    assert ORDER == spectable.BLOCKS == ("bias", "channel")
    assert list(BLOCKS) == list(ORDER)
    for name, blk in BLOCKS.items():
        assert blk.name == name
        assert blk.netlist().name == f"necsa_{name}"
        assert set(blk.needs) <= set(ORDER[:ORDER.index(name)]), "a block needs only blocks built before it"
    assert BLOCKS["channel"].needs == ("bias",)


def test_paths_per_block(tmp_path):
    for b in ORDER:
        p = paths(tmp_path, b)
        assert p["dir"] == tmp_path / b
        for k, ext in (("spice", "spice"), ("cdl", "cdl"), ("gds", "gds")):
            assert p[k] == tmp_path / b / f"necsa_{b}.{ext}"
        assert p["report"] == tmp_path / "report.md"


def _flow(args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "necsa.flow", *args], cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("block", ["bias", "channel"])
def test_netlist_step_writes_the_blocks_files(tmp_path, block):
    r = _flow(["netlist", "--block", block, "--build", str(tmp_path)])
    assert r.returncode == 0, r.stderr
    p = paths(tmp_path, block)
    assert p["spice"].read_text().count(f".SUBCKT {p['cell']} ") == 1
    assert p["cdl"].exists() and "mm_ok=1" in p["spice_mm"].read_text()
    # the channel's benches use the bias block's netlists: a channel run writes them
    assert paths(tmp_path, "bias")["spice"].exists()
    if block == "bias":
        assert not paths(tmp_path, "channel")["spice"].exists()


def test_default_block_is_the_channel(tmp_path):
    r = _flow(["netlist", "--build", str(tmp_path)])
    assert r.returncode == 0, r.stderr
    assert paths(tmp_path, "channel")["spice"].exists()


@pytest.mark.parametrize("args", [["netlist", "--block", "nokit"], ["nostep"]])
def test_unknown_block_or_step_is_refused(tmp_path, args):
    r = _flow(args + ["--build", str(tmp_path)])
    assert r.returncode == 2 and ("invalid choice" in r.stderr or "unknown step" in r.stderr), r.stderr


@pytest.mark.parametrize("block", ["all", "bias", "channel"])
def test_make_passes_the_block(block):
    r = subprocess.run(["make", "-n", "flow", f"BLOCK={block}", "BUILD=build/x", "PY=python"], cwd=ROOT,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert f"python -m necsa.flow all --block {block} --build build/x" in r.stdout, r.stdout + r.stderr
    if block == "all":
        r = subprocess.run(["make", "-n", "flow", "PY=python"], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert "--block all" in r.stdout


def test_report_has_a_section_per_block_and_one_unmet_list(flow_run):
    text = flow_run["report"].read_text()
    assert text.count("UNMET (one list):") == 1
    for b in ORDER:
        assert f"## Block {b}" in text and f" block={b} " in text
    assert text.index("## Block bias") < text.index("## Block channel")
    for b in ORDER:
        p = paths(flow_run["root"], b)
        for k in ("spice", "cdl", "gds"):
            assert p[k].exists(), p[k]
