"""Shared fixtures. The main job runs once per session exactly as the README says,
`make flow BUILD=build/ci` (both blocks, a subprocess, relative build folder, output
streamed to the terminal and kept in build/ci.log); the tests then hold its outputs
to the specs, and the terminal summary prints build/ci/report.md (every block's
figures, the ONE unmet list, the blocks' sections, independent checks and sign-off
with the pin tables).

flow_run is the channel's paths dict (necsa.blocks.base.paths) plus the run's
status, log and time; bias_run the bias block's."""
import json
import os
import shutil
import subprocess
import time

import pytest

from necsa import ROOT, kit

CI_BUILD_REL = os.environ.get("NECSA_CI_BUILD", "build/ci")    # relative to the repo, as a user types it
CI_BUILD = ROOT / CI_BUILD_REL
CI_LOG = ROOT / "build" / "ci.log"
# set by scripts/test.sh: the file with the exit status and seconds of the main job it
# ran (into CI_BUILD, its output in CI_LOG) before the tests that read its outputs
MAIN_JOB_RAN = "NECSA_MAIN_JOB_RAN"
MAIN_JOB_FIXTURES = {"flow_run", "bias_run"}


def pytest_collection_modifyitems(items):
    """Mark every test that reads the main job's outputs `mainjob` (it asks for
    flow_run or bias_run, directly or through another fixture): scripts/test.sh runs
    the others beside the main job, these after it."""
    for item in items:
        if MAIN_JOB_FIXTURES & set(getattr(item, "fixturenames", ())):
            item.add_marker(pytest.mark.mainjob)


def pytest_configure(config):
    os.environ["PDK"] = kit.KIT_NAME      # the machine presets sky130A
    config.addinivalue_line("markers", "mainjob: reads the outputs of the main job (make flow BUILD=build/ci)")


@pytest.fixture(scope="session")
def table():
    from necsa.spec import table as spectable
    return spectable.load(block="channel")


@pytest.fixture(scope="session")
def bias_table():
    from necsa.spec import table as spectable
    return spectable.load(block="bias")


def _stream(cmd, log, config):
    """Run cmd in the repo root; every line goes to the log and, with pytest's capture
    suspended, to the terminal (a long job shows its progress)."""
    capman = config.pluginmanager.getplugin("capturemanager")
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh, subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE,
                                                stderr=subprocess.STDOUT, text=True) as p:
        for line in p.stdout:
            fh.write(line)
            with capman.global_and_fixture_disabled():
                print(line, end="", flush=True)
        return p.wait()


@pytest.fixture(scope="session")
def flow_run(pytestconfig):
    """The README's main job, `make flow BUILD=build/ci` (every block); returns the
    channel's paths dict plus the job's exit status ("status") and log ("log")."""
    from necsa.blocks.base import paths
    kit.kit_dir()                                   # NoKit ("nokit") fails the tests
    ran = os.environ.get(MAIN_JOB_RAN)
    if ran:
        # `make test` (scripts/test.sh) ran the same command beside the tests that do
        # not read its outputs: its exit status and time are in this file
        rc, seconds = (int(x) for x in (ROOT / ran).read_text().split())
    else:
        if CI_BUILD.exists():
            shutil.rmtree(CI_BUILD)
        t0 = time.time()
        rc = _stream(["make", "flow", f"BUILD={CI_BUILD_REL}"], CI_LOG, pytestconfig)
        seconds = round(time.time() - t0)
    p = paths(CI_BUILD, "channel")
    p["status"], p["log"], p["seconds"] = rc, CI_LOG, seconds
    _RAN.append(p)
    return p


@pytest.fixture(scope="session")
def bias_run(flow_run):
    """The bias block's paths of the same main job."""
    from necsa.blocks.base import paths
    p = paths(CI_BUILD, "bias")
    p["status"], p["log"] = flow_run["status"], flow_run["log"]
    return p


_RAN = []     # the flow ran in this session: its report is printed at the end


def block_figures(report_text: str, block: str) -> str:
    """The part of the report's figures section that is one block's spec table and
    figures (from its "spec table ... block=<block>" line to the next block's or the
    unmet list)."""
    out, on = [], False
    for ln in report_text.splitlines():
        if ln.startswith("spec table "):
            on = f" block={block} " in ln + " "
        elif ln.startswith("UNMET (one list):") or ln.startswith("## "):
            on = False
        if on:
            out.append(ln)
    return "\n".join(out)


def pytest_terminal_summary(terminalreporter):
    rep = CI_BUILD / "report.md"
    if _RAN and rep.exists():
        terminalreporter.section(f"necsa figures ({CI_BUILD_REL}/report.md)")
        terminalreporter.write(rep.read_text())
        tim = CI_BUILD / "timing.json"
        if tim.exists():
            from necsa import timing
            terminalreporter.write("\nstep times and tool runs of the main job (timing.json):\n"
                                   + timing.table(json.loads(tim.read_text())) + "\n")
        terminalreporter.write(f"\nmain job (make flow BUILD={CI_BUILD_REL}): exit {_RAN[0]['status']}, "
                               f"{_RAN[0]['seconds']} s\n")
